Slice model: run time in Verilator
==================================

The frame bench runs 16 slices of the model with their controllers, 256 lines a frame. The
first build ran at 6.7 ms per slice and line in Verilator 5.046, so one frame took 27 s and the
bench's 48 frames about 22 minutes, against a budget of 3.6 CPU-minutes for the whole bench at
one corner.

Cause
-----

Each comparator drove its output with ``cmp <= #(delay_ns) decision`` at every rising clock
edge. Verilator runs a process that holds a timed assignment as a coroutine and schedules one
delayed event per comparator and clock. A one-slice run of 40 lines took 0.20 s, and 0.06 s
with the delay removed altogether.

Fix
---

The decision is computed in the clocked block and the delayed assignment is made in a block of
its own that wakes only when the decision changes. Scheduling only the changes gives the same
output waveform, since the delay is fixed, and the 40 lines take 0.075 s. The noise is now
drawn only where the decision lies within 8 sigma of the threshold, which made no measurable
difference to the run time. Icarus and Verilator still give the same codes
(``tests/test_model.py``).

A frame now takes about 6.8 s (1.7 ms per slice and line), and the controller's own logic and
Verilator's scheduling make up most of what is left. The image is built with ``-O1``
(``OPT_FAST=-O1``), which took 44 s of CPU for 16 slices against 78 s with Verilator's -O3
and ``OPT_FAST=-O2``, and ran slightly faster. A frame runs about forty times faster than in
Icarus (0.37 s against 14.3 s for 200 lines of one slice). The frame bench still exceeds its budget (see design note
"Model benches").
