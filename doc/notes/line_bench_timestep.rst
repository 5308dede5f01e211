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

Not found yet. 1 fF of wire load on each of the driver's ten inner nodes (CLKB, FCK, FCKB,
ENB, MST, MSTB, MSTF, SLV, SLVF and the gate's stack node) let sf_cold's 1.2 us deck run to its
end, and the loads stay in the cell. The next clean-clone CI run with them and the 1 ns step
limit still stopped at four corners, each 0.3 ns after a rising clock edge: 2.18 us (with
"trouble with node avdd"), 6.58 us, 7.84 us and 8.30 us. The CLK shifter switches on every
edge, whether the latch clock runs or not, so it is the first suspect.

The slice therefore keeps the two kit inverters on AVDD for its latch clock, with which the
same deck ran, and ns_clkdrv and the controller's cmp_en stay built but unplaced. The offset
deck follows the slice. The line deck keeps the 1 ns step limit that the supply deck needed
at sf_cold. ``signoff/pending`` lists the driver (``latch_clock``).

With the kit inverters back, the line deck with ``xtrtol=14`` and the 1 ns step limit still
stopped at ss_cold, 2 ns after the rising edge of clock 35 (1.50 us, in the auto-zero). The
same deck cut to 1.8 us ran to its end with ``xtrtol=7``, with no step limit, or with a 1 TOhm
shunt on every node, so the stop is a fragile balance of the step control, not one circuit
fault. A shunt would leak about 0.6 pA from XP and XN, which the leakage budget cannot take.
The line deck therefore runs with the analog default ``xtrtol=7`` and the 1 ns step limit,
which cost more than the 21.6 to 22.3 CPU-minutes a corner of the line bench's first runs.

