Column: the drawn signal path is weaker than the ramp path
==========================================================

On the extracted column at tt the codes are 16, 52 and 87 for bus steps of 16.49, 52.45 and
88.42 LSB (``signoff sim signoff/notch_stripe.toml convert --corner tt``), and ss_cold gives a
similar pattern. The clock edges of each decision do not fit a constant offset, and a ratio of
the signal path (bus to XP through CS) to the ramp path (RAMP to XP through CR) of about 0.97
to 0.99 fits most of them. On the schematic the errors are 0.51 to 0.58 LSB, a constant offset
within the quantisation.

Read so far
-----------

The extracted couplings onto XP and XN (RAMP 1.46 and 0.66 fF, PS 1.06 and 0.48 fF, PR to PS
1.43 fF) account for about 0.2 % of gain. The 6.8 fF from XP to XN and the bottom plates of
CS and CR act alike on both paths. The cause is still open, and codes_typ stays in
``signoff/pending`` with its figure.
