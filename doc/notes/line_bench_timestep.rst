Line bench: the step collapsed at a latch decision
==================================================

The first clean-clone CI run with the line bench, the gated latch clock driver (ns_clkdrv) and
the 4 uA preamp together stopped the line deck with "timestep too small" at every corner:
at 2.78 us at ff_cold and 2.62 us at sf_cold (edges 63 to 67 of the first line, in the offset
conversion), 7.10 us at ss_hot, 9.78 us at ss_cold and 15.74 us at tt. Each stop lies 0.4 to
3 ns after a clock edge. The three parts had each passed the line or convert deck alone.

Cause
-----

Not separated further. ff_cold's deck, cut to 4 us, stopped at the same place with the
truncation tolerance at 7 or at 14 (2.82 and 2.78 us), so the step control of the XSPICE
bridges is not the cause. The supply deck stopped in the same way at sf_cold before it had a
step limit (design note "Supply bench: time step too small at sf_cold").

Fix
---

The line deck runs with a 1 ns step limit (``tran 2n 35.06u 0 1n``), as the supply deck did.
ff_cold's 4 us deck then ran to its end: 13390 time points and 226 CPU-seconds on a machine
running two other simulations, against 158 CPU-seconds to the stop without the limit. The limit
costs time points between the clock edges, so the bench's cost rises above the 21.6 to
22.3 CPU-minutes a corner that it took without it.
