Stability bench: a failed measure repeated the previous loop's margin
=====================================================================

Running the stability deck on an ideal two-pole preamp (``tests/test_stab_known_answer.py``)
first printed the auto-zero loop's margin, 39.6 deg, for both common-mode loops as well. The
ideal sense gates took no current, so the current injection gave an infinite Ti and the
combined loop gain was not a number. Every ``meas`` on it failed, and ngspice keeps the old
value of a failed measure, so ``pm_cross`` still held the auto-zero loop's result.

Fix
---

The deck sets ``f_cross`` to -1 and ``pm_cross`` to -1000 before each search, so a failed
search prints a margin outside 0 to 180 deg, which the bench refuses. The ideal preamp now has
5 fF on each sense gate, and the test checks both margins within 1 deg of their closed form.
