Column: one code short at the top of the window
===============================================

With the drawn column, the 88.5 LSB step reads one code short on the channels that convert
it in some runs: 87 for a d of 88.47 LSB at ff_cold (error -1.47 LSB) in the CI run's convert
bench, and -1.32 and -1.29 LSB on two channels of the first mismatch draw at tt (``make
mismatch``). At tt, ss_hot, ss_cold and sf_cold every error lies within -0.53 to 0.51 LSB, a
constant offset within the quantisation. The row that holds the corners allows 2 LSB, so the codes
rows pass, but the margin at ff_cold is small. The full-scale line reads about 991 for a step of
about 999 LSB at every corner (7.0 to 8.6 LSB), which fits a gain about 0.8 % low better than
leakage, since it hardly changes from ss_cold to ff_cold.

Read so far
-----------

The clock edges of the failing decisions fit a signal path (bus to XP through CS) about 1 to
3 % weaker than the ramp path (RAMP to XP through CR). The extracted couplings onto XP and XN
(RAMP 1.46 and 0.66 fF, PS 1.06 and 0.48 fF, PR to PS 1.43 fF) account for about 0.2 % of
that, and the 6.8 fF from XP to XN acts alike on both paths. The cause is still open.

An earlier run at tt that read 16, 52 and 87 for steps of 16.49, 52.45 and 88.42 LSB was made
with a stale bias netlist from the reverted 4.1 uA preamp tail (design note "Column: count 0
decided before the preamp had moved"), whose tail had only 15 mV of headroom.
