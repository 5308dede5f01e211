Model: one code above the transistors at tt
===========================================

The agree bench compares the real-number model with the six-column line of the extracted core
on the three test levels (``signoff sim signoff/notch_stripe.toml agree --corner tt``). The
model's column offset comes from the one-column offset deck at the corner. With one run of that
deck the offset is known only to the ramp's clock step, -0.44 LSB in the middle of a step from
-0.94 to +0.06 LSB, and the model gave 17, 17, 53, 53, 88 and 88 against the transistors' 16,
16, 52, 52, 88 and 88 (bus steps 16.49, 52.46 and 88.42 LSB). ``diff_lsb`` was 1.

Cause
-----

The model's code is the signal count less the offset count, so only the fraction of the
threshold decides whether a step of n + 0.49 LSB converts to n or n + 1. The transistors give
n for every level, which puts their signal conversion's threshold at least 0.36 LSB below
their offset conversion's, or puts both at a fraction below 0.51 LSB. Three more runs of the
offset deck with the ramp shifted by a part of a step narrow the block's threshold to -0.175
to -0.096 LSB. With that offset the model gives n + 1 on every column, so the difference lies
between the two conversions of the line and not in the precision of the block run. The line
returns the ramp and steps the pixel between its conversions, which the one-column offset deck
does not do.

Fix
---

None yet. The bench keeps the narrowed offset (four runs, about 1.8 CPU-minutes at tt), and
``diff_lsb`` is 1 at tt, at the limit of 1 LSB. A second threshold for the signal conversion,
taken from a one-column block run through both conversions, would close the gap. A shift of
the transistors' signal threshold beyond one LSB at some corner would make the row fail.
