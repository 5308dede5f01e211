Supply bench: time step too small at sf_cold
============================================

In the clean-clone CI run of b94d524 the supply bench stopped at sf_cold with "Timestep too
small" at 8.26 us, 202 clocks into its first line, after 11 CPU-minutes (extracted core). The
other four corners ran to the end and gave ``shift_lsb`` of 0 to 0.083 LSB. The first line
carries no disturbance, and its signal conversion there is near the channels' trips of codes
close to 64, so the step collapsed at a latch decision with the controller's events on the same
edge.

The same bench had run to the end at sf_cold in the CI run of 41b5edf, with 288-clock lines
and the release at edge 44. Both changed since: the bench now loads a controller image with a
112-clock signal conversion, and the release comes three edges ahead of count 0. The convert
bench, which runs the same line deck with the 168-clock image, converts at sf_cold.

Fix
---

Two variants were run at sf_cold (``signoff sim signoff/notch_stripe.toml supply --corner
sf_cold``, extracted core): the XSPICE truncation tolerance at its default (``xtrtol`` 1
instead of 7), and a 1 ns step limit. The second ran all four lines in 41.6 CPU-minutes and
gave ``shift_lsb`` = 0 (-0.1667 LSB on the plus line, +0.1667 on the minus line), the figures
of the other corners. The first was still in its third line when the second ended. The bench
keeps the 1 ns limit. It has been run at sf_cold only, not yet through the whole sign-off.
