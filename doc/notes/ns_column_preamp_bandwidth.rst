Column: preamp bandwidth of the drawn outputs
=============================================

The plan asks for 2 to 3 MHz from RAMP to OUTP - OUTN in the conversion state at every corner.
On the schematic the stability bench gives 2.13 to 2.79 MHz. With the drawn column it gave
1.43 MHz at tt (``signoff sim signoff/notch_stripe.toml stab --corner tt``, extracted), so
the drawn outputs carried about 60 fF more than the schematic at that corner.

Causes
------

Three loads on each output add up to that figure:

#. The wiring. OUTP and OUTN ran on neighbouring tracks in all four channels between the
   auto-zero row and the latch, so 6 fF coupled them. For a differential signal that
   coupling counts twice.
#. The drains of the input pair. The column script took M2A to M3B down with the drains on
   the outer strips, which gives each output 13.6 um² and 83 um of drain edge. The kit's
   model, and so the schematic, puts the drain of an even finger count on the middle
   strips, which gives 7.6 um² and 42 um.
#. An extraction error. MN1 and MN2 have their source and drain on one output. Magic writes
   such a device with a second terminal of zero length and no area, and ext2spice then gives
   that terminal the whole Metal1 area and perimeter of the output net. The extracted
   netlist therefore simulates OUTN's 30 um² and 241 um of Metal1 as the source junction of
   one finger of MN2, and OUTP's likewise on MN1. The same error puts XP's and XN's Metal1
   (10.8 um²) on MD1 and MD2, and X1's and X2's on MX2 and MX1. The extra junction slows
   the outputs, so the bandwidth read low and the noise figure read optimistic: 250.6 uV at
   ss_hot on that netlist, against about 280 uV with the drawn junctions.

You can size each part by editing a copy of the extracted netlist and running
``scripts/stab_bench.py`` on it with the ``SIGNOFF_*`` variables of a bench run. At tt,
taking out the false junction alone raised the bandwidth from 1.43 to 1.86 MHz, and taking out
the wiring on OUTP and OUTN alone raised it to 1.85 MHz.

Attempts
--------

Every figure below is ``bw_hz`` of the stability bench. The last two rows come from copies
of the extracted netlist of attempt 1, edited by hand as described. Neither was built.

=====  ==========================================================  ========  ================
No.    Change                                                       tt        worst corner
=====  ==========================================================  ========  ================
0      none (extracted)                                             1.43 MHz  not measured
1      output tracks spaced, pair drains on the middle strips,      1.78 MHz  1.52 MHz ss_hot
       M6 and M7 under their outputs' risers (extracted)
2      loads M4 and M5 at 18u/1.5u, then 12u/1.0u (netlist copy)    not run   1.57, 1.59 MHz
                                                                              ss_hot
3      MN1 and MN2 turned round: gate on the output, source and     2.36 MHz  2.08 MHz ss_hot
       drain on XP or XN (netlist copy)
=====  ==========================================================  ========  ================

Attempt 1 is in the column script. Each output now has an empty track on either side in the
input, pair and load channels. The pair's drains take the middle strips, as the model
assumes. M7 is placed under OUTN's riser and M6 under OUTP's, so the outputs no longer cross
in the tail channel. The coupling between the outputs fell from 5.9 to 1.5 fF and the total
on each output from 26 to 20 fF. The false junction fell with the Metal1 of the drains, from
30 to 25 um². At the five corners the bench now gives:

=======  ========  ==========  ==========  ==========  =========
Corner   bw_hz     pm_az_deg   pm_cm_deg   az_level_v  cm_balance
=======  ========  ==========  ==========  ==========  =========
tt       1.78 MHz  91.6        89.2        0.837       1
ss_hot   1.52 MHz  92.5        90.0        0.856       1
ss_cold  2.01 MHz  91.7        92.1        0.895       1
ff_cold  2.03 MHz  91.3        88.6        0.795       1
sf_cold  2.01 MHz  91.7        91.2        0.869       1
=======  ========  ==========  ==========  ==========  =========

On the schematic ss_hot gives 2.31 MHz (``--schematic``), so the drawn column still loses a
third of the bandwidth at that corner. With the wiring on the outputs removed from the
netlist of attempt 1, tt reaches only 2.09 MHz, and with the false junction removed instead
it reaches 2.30 MHz. The false junction is thus about two thirds of the load that the drawn
outputs still add at tt, and better wiring alone cannot meet the plan while it stays.

Attempt 2 failed because the output conductance belongs mostly to the thick-oxide pair at
L 0.5 um. A shorter load moved the gain by 0.2 and 0.4 dB and the bandwidth by 3 and 4 %.
More current in the loads and the tail together would raise the bandwidth in proportion, at
the cost of power. The earlier tail of 4.1 uA raised the tail alone. The triode loop must then
hold the tail at the loads' 3 uA, which it can only do with the outputs lower, and this fits
the lower auto-zero level that was seen.

Attempt 3 removes the false junction from the outputs, because the turned neutralisers put
their shared diffusion on XP and XN. MD1 and MD2 already carry the false area of those nets,
and the real junction of the neutralisers then loads the large capacitors on XP and XN
instead of the outputs. The overlap capacitance that neutralises the pair's gate-drain
capacitance is the same on both sides of the gate, and at the auto-zero level the devices
stay off with either connection. This change needs the schematic and the layout of the
preamp, a stability bench that tells the neutralisers from the triode devices when it cuts
the gates on the outputs, and new runs of the noise, offset and conversion benches. It has
not been done. The bandwidth is therefore still short of 2 MHz at tt and ss_hot.

Own extraction with the drawn junctions
---------------------------------------

The drawn column is signed off on the project's own extraction (``extracted`` of ns_column in
``signoff/notch_stripe.toml`` and ``signoff/ns_column.toml``). ``make layout`` runs
``scripts/own_extraction.py``, which takes ``signoff extract`` of the column and gives every
device whose drain and source share a net the junctions of its drawn diffusion, and writes
``build/drawn/ns_column.spice``. It prints the area and perimeter of each such device before
and after. The fingers of one device carry every drawn strip but one end strip, and the kit's
cells draw both end strips alike, so a false terminal takes the narrowest drawn strip of its
device. A finger whose source has no area gets its strip moved to the source, because the
kit's model recomputes both junctions of a finger whose ``as`` is 0. Each output then carries
exactly the three strips of its neutraliser (6.48 um²). ns_switch6 has no device with drain
and source on one net, so its extraction is used as the command writes it.

The earlier hand check copied the other terminal of each finger and left the fingers with
``as = 0`` to the model, so it counted 3 to 6 um² too much on each output, and its 2.01 to
2.63 MHz read low. On the own extraction of the column of this note (commit c7aef94,
``signoff sim signoff/notch_stripe.toml stab``) the bench gives:

=======  ========
Corner   bw_hz
=======  ========
tt       2.42 MHz
ss_hot   2.12 MHz
ss_cold  2.77 MHz
ff_cold  2.71 MHz
sf_cold  2.76 MHz
=======  ========

The bandwidth is now the project's own row ``preamp_bandwidth`` (``stab.bw_hz``, 2 to 3 MHz
at every corner). The preamp was then changed for the noise row (design note "Preamp: noise
margin on the drawn junctions"), which gives 2.06 to 2.65 MHz.
