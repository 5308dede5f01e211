Offset bench: the auto-zero level was read inside the release edge
===================================================================

To shorten each sample, the offset bench now stops a few clocks after CMP first rises on the
ramp. Because ``linearize`` fills the rest of the window with zeros after an early stop, the
deck writes the run at its own time points instead of on a 0.5 ns grid. The first sample run
this way, with a 0.3 ns step limit and six clocks after the trip (sample 1 of
``signoff sim signoff/notch_stripe.toml offset --corner tt``, schematic), tripped at the same
clock edge as before but read ``vos_mv`` 0.38 mV against 0.26 mV, and ``release_mv`` 0.52 mV
against 0.54 mV.

Cause
-----

The post script took the auto-zero level of RAMP, and the start of the release step on
XP - XN, 2 ns before PHAZH's mid-swing. The level shifter's edge reaches RAMP and XP about
2.2 ns ahead of the mid-swing, so that reading fell on the first nanosecond of the kick, which
moves RAMP by up to 1.2 mV. On the 0.5 ns grid the reading was an interpolation across the start
of the kick, and on the simulator's own time points it took part of it. In sample 1 RAMP reads
-1.2 uV from 8 ns to 2.5 ns before the mid-swing and -111 uV at 2 ns before it.

Fix
---

The post script now reads both levels 3 ns before the mid-swing (``BEFORE`` in
``scripts/offset_post.py``), where RAMP and XP - XN are quiet. A known-answer test places a
2 mV kick from 2.2 ns before the release and fails with the old reading.

The 40 samples of the earlier run at tt, read again with the new post script, give a sigma of
0.960 mV against 0.958 mV, and no sample moves by more than 0.064 mV. ``release_mv`` drops by
about 0.28 mV in every sample, because it no longer holds the start of the kick.

The error was larger at ss_cold, where the level shifter's edge is slower. The first 10 samples
of the earlier deck at ss_cold (``signoff sim signoff/notch_stripe.toml offset --corner ss_cold
--samples 10``, schematic) read 0.35 mV to 0.56 mV lower with the old post script than with the
new one, and their sigma is 0.764 mV against 0.744 mV. The new deck trips at the same clock edge
in all 10 and reads 0.026 mV above the new post script's reading of the earlier run. Over all 40
samples at ss_cold the new deck gives a sigma of 1.236 mV.
