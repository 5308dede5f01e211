Auto-zero switch: subthreshold leakage in a bright line
=======================================================

With the auto-zero switches at the thick-oxide minimum length (W 0.6 um, L 0.45 um), the drift
bench gave 0.26 LSB at ff_cold and 85 C (``signoff sim signoff/notch_stripe.toml drift
--corner ff_cold --at temp=85``), within the 0.5 LSB of the plan but ten times the figure of
the pair alone. XN fell by 49 uV over the line while XP held within 2 uV.

Cause
-----

A full-scale bright pixel drives XP about 0.2 V down for the whole signal conversion. M2 turns
off, the whole tail current flows through M3, and OUTP falls to about 0.1 V. The switch MS2
from XN to OUTP then has 0.65 V across it and its gate 0.1 V below its source. At 0.45 um its
drain-induced barrier lowering lets 0.52 pA through it (average over the line, read from the
device's operating point in the drift run), which carries about 22 fC off XN. MS1 sees the
opposite polarity, with OUTN at AVDD, and leaks under 1 fA.

Fix
---

The switches and their dummies are 0.6 um long. A single device at ff, 85 C, Vgs -0.1 V and
Vds 0.65 V leaks 279 fA at 0.45 um, 49 fA at 0.6 um and 35 fA at 0.9 um, so 0.6 um takes most
of the gain for a third more channel charge. The drift bench now gives 0.05 LSB at ff_cold and
85 C.
