Supply bench: the default relative tolerance moves the codes
============================================================

A 2.5 us stretch of the supply deck at tt with both disturbances applied from the start took
33384 Newton iterations with the configuration's ``reltol=1e-4`` and 18059 with
``reltol=1e-3``, the simulator's default, at about half the analysis time. The supply bench was
then run with the 112-clock controller and ``option reltol=1e-3`` in its control section
(``signoff sim signoff/notch_stripe.toml supply --corner tt``, schematic). Its first two lines
read these codes, against the same lines of the earlier 168-clock deck with ``reltol=1e-4``:

=========== ====================== ======================
Line        reltol 1e-4            reltol 1e-3
=========== ====================== ======================
first       64 64 64 64 64 65      63 63 63 62 63 65
disturbed   64 64 64 64 64 64      63 63 63 63 63 63
=========== ====================== ======================

The first line is clean and converts the same counts with either controller image, so the
tolerance alone moved five of its six codes by one or two LSB.

Cause
-----

Not separated between the operating point and the transient. The gate levels come from servos
at the operating point, where a relative tolerance of 1e-3 admits about 2 mV of Newton error on
a 2.3 V gate, four LSB at the bus. The sampling nodes XP and XN float through the conversion,
so the error of each time step also adds up there. Either can move a code by one LSB, the size
of the supply row's limit.

Fix
---

The supply bench keeps ``reltol=1e-4``. The run was stopped after its second line.
