Model benches
=============

The real-number model in ``model/`` converts whole frames with the controller
``rtl/ns_ctrl.sv`` unchanged. ``ns_column_model`` is one comparator that decides at every
rising clock edge, ``ns_slice_model`` puts six of them behind a switch map of ns_switch6, and
``ns_ramp_model`` is the bench ramp. ``ns_frame_tb`` places slices side by side, each with
its own controller, on one ramp. Every bus shows its reset level from the rise of PHAZ and
steps to its signal level when the offset conversion ends, delta LSB below the reset level,
with delta = base + column step x column + line step x line. The testbench writes one row per
line: the line, its DCS state, the codes in column order and their flags.

Three command benches in ``signoff/notch_stripe.toml`` run the model. Each takes its
parameters from block runs at its own corner through ``scripts/model_params.py``, since
benches share no results.

Parameters
----------

====================  ===========  ==================================================
Parameter             tt           Source
====================  ===========  ==================================================
offset                sigma        the offset row's deck (``benches/offset.sp``) with
                      1.029 mV     mismatch, seeds 1 to 12, measured by ``scripts/offset_post.py``
decision delay        5.76 ns      CMP's rise after its deciding clock edge, same runs
gain CS/CR            sigma        200 pairs of the drawn CS and CR sizes, each capacitor its
                      0.117 %      own cap_cmim mismatch draw, one AC run
noise per decision    157 uV       the noise bench's .noise run at the trip point, worst
                                   two-decision difference over the root of two
noise per release     319 uV       kT/C of XP and XN (AC probes at 1 MHz) over the ramp's
                                   gain to XP
switch map            weights      DC runs of ns_switch6 in all six states, each bus stepped
                      1.0000       by 10 mV in turn, 1 Gohm on each channel
====================  ===========  ==================================================

The mismatch header is the corner's header with every MOS, resistor, capacitor and HBT
section switched to its ``_mismatch`` twin and ``.option seed`` set to the sample. The offset
runs start the release three clocks earlier than the row's deck, which leaves the figure
unchanged (sample 1 at tt: -1.6773 mV in both) and saves a tenth of the run. Each offset is
measured on the ramp's 1 LSB steps, so the samples take few distinct values and their sigma
contains the 0.14 mV of that quantisation.

The noise per decision leaves out the latch's reset kT/C (14 uV at tt in the noise bench),
which needs a transient referral of several runs and adds under half a percent of the noise
power. Leakage drift is not modelled here (``drift_v_per_us`` is 0), because the full-scale row
holds it on the transistors. The frame channels draw their offsets from a normal distribution
with the samples' mean and sigma and their gains from 1 with the capacitor pairs' sigma, from
fixed generator seeds per sensor.

Benches
-------

============  =================================================================================
Bench         What it runs
============  =================================================================================
frame         16 sensors of 16 slices (96 x 256) on a flat field 512.5 LSB below a 1.5 V reset,
              raw codes without and with switching and subtracted codes with switching, then a
              DNL sweep of 2747 lines
synthetic     the same sensors with a Gaussian offset of 3% of full scale (15 mV) on every
              comparator, raw codes without and with switching, at tt only
order         one slice, its buses on a staircase of codes 100 to 285 in steps of 37 (each
              level half an LSB above its code), 24 lines that visit all six states, noise and
              mismatch off, in Icarus
============  =================================================================================

Column FPN is the standard deviation over the columns of each column's mean over the lines of
a frame, so temporal noise is averaged down by the 256 lines. ``fpn_ratio`` is the column FPN
of raw codes (``raw`` = 1) without switching over that with switching, pooled as the root of
the ratio of the mean column variances of the 16 sensors. The bench also prints the smallest,
the largest and the sigma of the 16 single-sensor ratios. ``fpn_after_pct`` is the pooled
column FPN of subtracted codes with switching as a percentage of 1024 LSB. ``dnl_lsb`` is the
largest DNL of codes 1 to 1022 from a code-density histogram: every bus of the 16 slices lies
1/256 LSB above the one before and each line continues the sweep, from 3 LSB below code 0 to
1027 LSB, so each code collects about 256 conversions of full 1072-clock ramps. A flagged
code inside the range, a flagged flat-field code, or a frame that misses a DCS state fails the
bench. The frames run in Verilator (see design note "Slice model: run time in Verilator"),
the order bench in Icarus, whose build of one slice takes a second against Verilator's 15 s.

``order.err_lsb`` is the largest ``|code - expected|`` over the six columns and 24 lines after
the controller's order restore. A flagged code counts as at least 1 LSB.

Results
-------

``signoff sim signoff/notch_stripe.toml frame --corner tt`` and the same for synthetic and
order, with ns_column and ns_switch6 extracted:

=====================================  =========  =========  ======================
Figure                                 tt         ss_cold    Row
=====================================  =========  =========  ======================
frame.offset_sigma_mv                  1.029      1.340      printed
frame.fpn_ratio                        1.740      1.740      at least 1.5
frame.fpn_ratio_min, max               1.455,     1.453,     printed
                                       2.329      2.317
frame.fpn_ratio_sigma                  0.236      0.229      printed
frame.fpn_after_pct                    0.0324     0.0325     at most 0.1 (stretch)
frame.dnl_lsb                          0.141      0.160      at most 0.5 (stretch)
synthetic.fpn_ratio_synthetic          1.774                 1.58 to 1.88, tt only
synthetic.fpn_ratio_synthetic_sigma    0.195                 printed
order.err_lsb                          0          0          at most 0
=====================================  =========  =========  ======================

The order bench gives 0 at all five corners. The frame bench was not run at ss_hot, ff_cold
and sf_cold. Every corner draws the same unit normal numbers for its offsets and scales them
by its own sigma, so the ratio hardly moves between corners (1.7399 at tt, 1.7398 at
ss_cold), and only the gain spread and the noise differ.

With the mismatch offsets (2.1 LSB sigma) the single sensors' ratios spread from 1.45 to 2.33,
which is why the row pools 16 sensors.

The planted fault ``dcs_state`` (``tests/faults/dcs_state.patch``) puts the SELH5 switch of
OUT2 in ns_dcs3 on node n2, in the schematic and the layout script. On a copy with the patch
applied and ``make netlists layout`` run, the order bench at tt reads the fault from the
extracted ns_switch6 (channels 0 and 4 on one bus in state 3) and prints ``err_lsb`` = 148,
with errors in states 3, 4 and 5 only.

Run time
--------

The architecture budgets 18 CPU-minutes for the frame bench and 5 for the order bench over
five corners. Measured at tt, on a machine shared with other simulations:

=========  ===============  ==================================================
Bench      CPU-minutes      Parts
=========  ===============  ==================================================
frame      13.0 (tt)        12 offset runs and the parameter runs 6.2, Verilator build
           10.4 (ss_cold)   0.95, 48 frames and the DNL sweep 5.8 (tt)
synthetic  4.6              parameter runs 0.14, build 0.84, 32 frames 3.6
order      0.05 to 0.09     switch map and a 24-line Icarus run
=========  ===============  ==================================================

The frame bench is more than three times its share of 3.6 CPU-minutes a corner. An offset run
costs 0.41 to 0.65 CPU-minutes (24 to 39 s of analysis) against the plan's 0.3, because its
0.2 ns step limit, which keeps the latch's regeneration right (design note "Offset bench: a 0.3
ns step limit moves a trip"), sets most of its 7000 time points. A one-slice model frame of
256 lines takes 0.45 s, so the 48 frames of 16 slices take about 5.5 minutes. A ramp window
starting at -10 LSB instead of -12 LSB would save two clocks a run, but it moved the trip of
sample 1 at tt by one clock (-1.68 mV to -2.17 mV), so the runs keep the row's window. The order bench
is within its budget. ``signoff/pending`` keeps the frame bench's run time as an open row.
