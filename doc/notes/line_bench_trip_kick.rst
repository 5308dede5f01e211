Line bench: trips read inside the clock edge's kick
===================================================

The first cut of the line bench's trip measure gave errors of -0.23 to -0.40 LSB at tt
(``signoff sim signoff/notch_stripe.toml line --corner tt``, extracted core), with a bus step of
16.84 LSB at the trips where the codes read 16.49 LSB at the CMP edges.

Cause
-----

OUTP - OUTN is read 2 ns ahead of every rising clock edge, and its zero crossing is
interpolated between two reads. The ramp and the bus were then read at the interpolated time,
which often lies a few nanoseconds after an edge. There the latch's regeneration kicks the
bus by about 0.14 mV (0.29 LSB), so the bus step carried part of a kick.

Fix
---

The ramp and the bus are read at the same two times as the preamp outputs and interpolated to
the crossing with the same fraction. The same run then gave trip errors of +0.038, +0.009 and
-0.025 LSB at the three levels, with a bus step of 16.487 LSB. ``tests/test_line_bench.py``
kicks every bus for 15 ns after each edge and checks that the trip error does not move.
