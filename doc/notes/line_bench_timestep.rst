Line bench: the step collapsed behind the clock driver
======================================================

A clean-clone CI run with the line bench, the gated latch clock driver (ns_clkdrv) and
the 4 uA preamp together stopped the line deck with "timestep too small" at every corner:
at 2.78 us at ff_cold and 2.62 us at sf_cold (edges 63 to 67 of the first line, in the offset
conversion), 7.10 us at ss_hot, 9.78 us at ss_cold and 15.74 us at tt. Each stop lies 0.4 to
3 ns after a clock edge. The three parts had each passed the line or convert deck alone.

Cause
-----

The latch clock driver. sf_cold's deck, cut to 1.2 us, stopped at 0.62 us, 0.3 ns after the
rising edge of clock 13, while the latch clock was stopped, so no latch was deciding. The same
deck with the two kit inverters in place of ns_clkdrv ran to its end, and so did the deck with
1 fF on each inner node of ns_clkdrv. The driver's schematic carried wire loads on its
shifters' outputs and its gate only, so the flip-flop's inner nodes and the gate's stack node
held nothing but device capacitance, and the step collapsed as they switched on every edge.
A 1 ns step limit alone moved the stop (to 8.98 us at ff_cold, 0.62 us at sf_cold) but did not
remove it.

Fix
---

ns_clkdrv carries an estimated 1 fF wire load on each of its ten inner nodes (CLKB, FCK, FCKB,
ENB, MST, MSTB, MSTF, SLV, SLVF and the gate's stack node). The line deck keeps the 1 ns step
limit (``tran 2n 35.06u 0 1n``) that the supply deck needed at sf_cold, because a whole line
with the loads was not run on every corner before the CI run. The limit costs time points
between the clock edges: ff_cold's first 4 us took 13390 time points and 226 CPU-seconds with
it, on a machine running two other simulations.
