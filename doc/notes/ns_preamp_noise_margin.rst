Preamp: noise margin on the drawn junctions
===========================================

The preamp runs at 4 uA, and each output carries a thin-oxide MOS capacitor (MCP, MCN,
W/L 1.3/1 um) that holds the bandwidth inside 2 to 3 MHz. On the own extraction of the column
the noise bench gives 211.6 to 253.1 uV over the five corners, against the plan's 250 uV at
85 C and a target of 265 uV.

Cause
-----

With the drawn junctions (design note "Column: preamp bandwidth of the drawn outputs") the
noise row reads 285.3 uV at ss_hot instead of 250.6 uV, because the outputs lost about 25 um²
of false junction and their bandwidth rose from 1.52 to 2.12 MHz. The figure comes from commit
c7aef94 (``signoff sim signoff/notch_stripe.toml noise --corner ss_hot``, extracted).

The .noise spectrum of that run, weighted for the full-scale code, splits the 282.6 uV of
.noise as follows:

===============================  =============  ========================================
Source                           Share (power)  Main generator
===============================  =============  ========================================
loads M4 and M5 (six fingers)    55 %           channel noise, then induced gate noise
pair M2 and M3 (eight fingers)   38 %           channel noise, then induced gate noise
pixel follower                   3.3 %          flicker and channel noise
matrix switches                  3.0 %          channel noise
RVREF, Ss, RRAMP, bias           1.4 %
===============================  =============  ========================================

The loads and the pair both sit in weak inversion, where gm over Id cannot rise further. At
a fixed bandwidth the noise power at the input therefore falls only as the preamp current
rises, and at a fixed current it falls with the bandwidth. ss_hot already has the lowest
bandwidth of the five corners (2.12 MHz), so the bandwidth alone gives back at most 3 %.
The latch's kT/C term is 39 uV, 2 % of the power, so its reset capacitance and its tail were
left as they are.

Attempts
--------

Attempts 1 to 4 edit copies of the extracted netlist of commit c7aef94 and run
``scripts/noise_bench.py`` and ``scripts/stab_bench.py`` on them with the variables of a
bench run. Attempt 5 is drawn. Every figure is at ss_hot unless a corner is named.

=====  ===============================================  ========  =========  ================
No.    Change                                           vn_uv     bw_hz      Result
=====  ===============================================  ========  =========  ================
0      none (own extraction)                            285.3 uV  2.12 MHz   reference
1      10 fF from each output to VSS                    269.1 uV  1.86 MHz   rejected
2      1 pF from VBP to AVDD                            285.3 uV  2.12 MHz   rejected
3      preamp current x 4/3 by wider fingers,           251.0 uV  2.02 MHz   rejected
       17 fF on each output
4      preamp current x 7/6 (seven tail fingers),       267.4 uV  2.09 MHz   rejected
       9 fF on each output
5      preamp current x 4/3 with 8 um tail fingers,     253.1 uV  2.06 MHz   kept
       MOS capacitors W/L 1.3/1 um (drawn)
=====  ===============================================  ========  =========  ================

Attempt 1 puts ss_hot below the 2 MHz of the bandwidth row. It shows that the noise follows
the square root of the bandwidth (12.6 % less bandwidth, 5.8 % less noise).

Attempt 2 shows that the loads' induced gate noise does not pass through VBP, which is
common to both loads.

Attempt 3 widened the fingers of the loads and of the tail M1 from 8 to 10.67 um and gave
the triode devices M6 and M7 a fourth finger each. The noise met the target, but the tail's saturation margin
(``az_low_mv``) fell from 73 to 35 mV at ss_hot and from 80 to 40 mV at ss_cold, against the
plan's 50 mV. A thin-oxide NMOS in weak inversion passes more current per um in a wider
finger: at ss_hot, 0.198 V on the gate and 33 mV on the source, an L 2 um finger carries
62.0 nA/um at W 8 um, 74.0 nA/um at 10.67 um and 95.2 nA/um at 16 um. The wide tail fingers
therefore outran their replica MB1 in ns_bias (8 um fingers), and the common-mode loop
lowered the outputs by 28 mV to hold the tail at the loads' current. A shorter L is no way
out either, since L 1.5 um gives only 5.5 % more current than 2 um at tt. The lv PMOS varies
by 1 % between 8 and 10.67 um, and the hv triode devices by 2 % between 0.6 and 0.8 um.

Attempt 4 keeps 8 um tail fingers and fits seven of them in the tail row, but leaves only
0.7 % of margin on 265 uV.

Attempt 5 is in the schematic and the layout:

=========  ==========================  ==========================================
Device     Before                      After
=========  ==========================  ==========================================
M1         48/2 um, 6 fingers          64/2 um, 8 fingers of 8 um (6 in the tail
                                       row, M1B with 2 in a row of its own)
M4, M5     24/2 um, 3 fingers          32/2 um, 3 fingers
M6, M7     1.8/0.9 um, 3 fingers       2.4/0.9 um, 3 fingers
MCP, MCN   none                        lv NMOS 1.3/1 um, gate on the output, drain,
                                       source and bulk on VSS
=========  ==========================  ==========================================

The first drawing had MOS capacitors of 1.5/1 um and gave 250.4 uV with 2.005 MHz at ss_hot,
which leaves no margin on the bandwidth row, so they were cut to 1.3 um. The column is now
185.1 um high (169.1 before). The capacitors' drain and source share VSS, which the own
extraction sets to the drawn strips like the other tied devices. Each capacitor's gate
tunnels a few picoamperes from a driven output, which the auto-zero holds alike on both
sides.

Results
-------

Own extraction of the drawn column, commit 39fb147, ``signoff sim signoff/notch_stripe.toml
noise`` and ``stab`` at each corner:

=======  ========  ===========  =========  =========  ==========  ==========  ==========
Corner   vn_uv     vn_ktc_uv    bw_hz      gain_db    pm_cm_deg   az_low_mv   az_high_mv
=======  ========  ===========  =========  =========  ==========  ==========  ==========
tt       221.3     18.2         2.33 MHz   33.6       88.0        73.3        255.9
ss_hot   253.1     38.2         2.06 MHz   32.8       88.4        59.0        94.3
ss_cold  217.2     32.5         2.65 MHz   32.6       90.9        66.3        87.8
ff_cold  211.6     12.3         2.58 MHz   34.0       87.5        81.5        428.6
sf_cold  213.8     26.8         2.63 MHz   32.9       89.9        68.9        114.2
=======  ========  ===========  =========  =========  ==========  ==========  ==========

The auto-zero phase margin is 91.2 to 92.9 deg and ``cm_balance`` is 1 at every corner.
The other rows that the preamp reaches were run once on the same commit:

==============================================  ==========================================
Run                                             Figure
==============================================  ==========================================
offset, 40 samples at tt and ss_cold            sigma 0.62 mV (tt), 0.93 mV (ss_cold)
settle at ss_hot                                0.881 us
``signoff run signoff/ns_column.toml``          SIGNOFF PASS, DRC and LVS clean, decision
                                                delay 3.97 (ff_cold) to 5.04 ns (ss_cold),
                                                the centroid fault caught by LVS
stab at tt with the cm_sense fault applied      ``cm_balance`` 0.5, so the row catches it
power bench at tt                               10.46 uW per column (9.5 uW in the CI run)
==============================================  ==========================================

The power bench is the one of the CI run, which the locked power row no longer reads. The
line bench (codes, supply, power and agreement), the full-scale bench and the model's
benches were not run on this commit.
