Supply bench: over its run-time budget
======================================

The supply bench runs the whole slice with the controller in d_cosim through four lines. The
plan allows 5 CPU-minutes of analysis a corner. The 288-clock deck took 60.3 CPU-minutes at tt
(``signoff sim -j 1 signoff/notch_stripe.toml supply --corner tt``, schematic, on a machine
shared with other simulations) and gave ``shift_lsb`` = 0.

Cause
-----

A 2.5 us stretch of the deck at tt with both disturbances applied from the start took 6723
accepted time points and 33384 Newton iterations, about 108 points and 556 iterations a clock.
Device evaluation took 86 % of the analysis time, 4.3 ms an iteration. Two thirds of the points
fall in the 2 ns after the clock edges, where the clock's and the DVDD step's breakpoints
restart the time step at about 10 ps and the six latches regenerate. The 18 points a clock
between the edges are those of the 2 ns print step and take few iterations. With
``reltol=1e-3``, a 10 ns limit there removed 13 % of the points but only 4 % of the iterations.
The cost therefore follows the number of clocks, and the edges hold about 500 iterations a
clock.

Fix
---

- The supply bench loads a controller image with a 112-clock signal conversion
  (``build/ctrl/ns_ctrl_cosim_112.vvp``), so a line takes 232 clocks instead of 288. Its codes
  trip by count 105 with up to 16 LSB of offset, and the ramp keeps its slope of 1 LSB a clock.
  The disturbances are locked to the clock and to the line start, so each decision sees the
  same DVDD step and sine phase as before.
- The deck saves only AVDD and DVDD, which its measures use. It had kept every node, 2.9 GB
  of memory near the end of the run.

The 232-clock deck took 44.2 CPU-minutes in the same kind of run and gave the same codes in
every line, so the figures are unchanged:

=========== ====================== ======================
Line        288 clocks             232 clocks
=========== ====================== ======================
first       64 64 64 64 64 65      64 64 64 64 64 65
plus        64 64 64 64 64 64      64 64 64 64 64 64
clean       64 64 64 64 64 65      64 64 64 64 64 65
minus       64 64 64 64 65 65      64 64 64 64 65 65
=========== ====================== ======================

``shift_plus_lsb`` is -0.1667 and ``shift_minus_lsb`` 0.1667 in both, so ``shift_lsb`` is 0.
The disturbances read 40.6 mV (AVDD, peak to peak), 0.7 mV (AVDD in the clean line) and
60.2 mV against 60.4 mV (DVDD), the last from another 5 us stretch of the second line.

At ss_cold the first line of the 232-clock deck, run alone to 9.8 us from a copy of the
sign-off deck, took 13.8 CPU-minutes and read 63 64 64 64 64 64 with no flag, which puts a whole
run near 53 CPU-minutes. The 288-clock deck was not run to its end at ss_cold.

The bench remains over the plan's budget, and the row stays in ``signoff/pending``. With four
whole lines of 232 clocks, the edges alone cost about 460000 iterations, or about 33
CPU-minutes at 4.3 ms an iteration. The default relative tolerance would halve the
iterations but moves the codes (design note "Supply bench: the default relative tolerance
moves the codes").
