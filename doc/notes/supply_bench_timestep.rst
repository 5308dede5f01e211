Supply bench: time step too small at the fourth line's auto-zero
================================================================

The first supply run with the thick-oxide preamp stopped at 30.14 us with "timestep too
small" (``signoff sim -j 1 signoff/notch_stripe.toml supply --corner tt``), 0.16 us before
the end of the run and before the last code of the third line had left the controller. At that
time the fourth line's PHAZ rises, and the new auto-zero switches close on VDDH phases while
DVDD steps and AVDD carries its sine.

Cause
-----

Not found. A one-line run of the same deck with both disturbances applied from the first line,
and carried past the second line's rising PHAZ (10.45 us), finished without a complaint, so the
switch closing under the disturbances is not enough to stop the solver by itself.

Fix
---

ns_slice now carries the estimated wire loads of the two auto-zero phase lines (15 fF each),
which it lacked, as it lacks them on the other lines across the columns. With them the same
run finished and gave a shift of 0 LSB. The cause remains open, so a later change may bring the
failure back.
