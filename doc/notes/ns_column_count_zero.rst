Column: count 0 decided before the preamp had moved
===================================================

With the drawn column at tt every channel was flagged uflow (``signoff sim
signoff/notch_stripe.toml convert --corner tt``). CMP was high through the release and
stayed high at edge 45, which decides count 0, and fell only at edge 46.

Cause
-----

The bench's ramp stepped to its start 25 to 35 ns after PHAZ fell, 5 ns before edge 45. The
drawn output wiring brings the preamp's bandwidth from RAMP to about 1.7 MHz (a 94 ns time
constant), so by edge 45 its output had moved by about a tenth of the 24 LSB step, and the
release step of about +0.5 mV at XP - XN, which acts the other way, still dominated.

Fix
---

The ramp steps 8 to 18 ns after PHAZ falls, once the auto-zero switches are open, in the line
and full-scale benches. This is a requirement on the ramp generator, which is not part of this
block. With it no channel is flagged at any of the five corners in the CI run's convert bench. A faster preamp was tried first: the
tail current raised to 4.1 uA through the bias mirror moved the auto-zero level to 0.77 V at
tt, leaving 15 mV of tail headroom (9 mV at ss_cold), and lowered the bandwidth from RAMP to
1.39 MHz, so it was reverted.

With mismatch
-------------

The third draw of ``make mismatch`` (tt, fixed seed 3) flagged column 0 with uflow. Its
channel's CMP, high through the auto-zero as on every channel, fell only at edge 46, so count
0 was captured as tripped. The other channels fell at edge 45. A few millivolts of latch and
preamp offset in that draw were enough to hold the decision of edge 45, one clock after the
release, against the part of the 24 LSB step that the preamp had followed by then.

The release now comes three edges ahead of count 0: PHR falls at edge 40 and PHAZ at edge 42,
and ramp_rst holds the ramp at its start from edge 42 to edge 45. Count 0 is then decided
120 ns after the release, and the measurements start their search for the offset decision at
edge 45 as before. In the same draw the bus of column 0 rose by 2.6 LSB instead of stepping
down, because the bench pixels carry mismatch as well, so that column still converts to 0 with
uflow. That flag is correct, and ``convert_post`` now names the bus step in its message.
