Offset bench: a 0.3 ns step limit moves a trip
==============================================

The offset bench was run at tt with its step limit raised from 0.2 ns to 0.3 ns, stopping six
clocks after the trip (``signoff sim signoff/notch_stripe.toml offset --corner tt``, 40
samples, schematic). A sample then cost 28 s of analysis against 41 s for the 0.2 ns deck run
to the end of the window, both on a machine shared with other simulations. Sample 10 tripped
one clock earlier than with 0.2 ns, so its ``vos_mv`` fell from -0.25 mV to -0.70 mV, and the
sigma of the 40 samples rose from 0.960 mV to 0.970 mV.

Cause
-----

Sample 10 lies close to a threshold. With 0.3 ns, CMP reached mid-swing between 5 ns and 10 ns
after the earlier edge, a slow decision, while with 0.2 ns it stayed low there and rose about
5 ns after the next edge. A latch that regenerates this slowly is where a longer Gear step
damps the growth, as found earlier for 0.5 ns, which moved one trip in four samples (design
note "Offset bench: the first decisions and the time step", section "Long time steps and the
latch's regeneration").

Fix
---

The bench keeps the 0.2 ns limit and stops four clocks after the trip. Its 40 samples at tt
then trip at the same clock edge as the 0.2 ns deck run to the end of the window, and
``vos_mv`` lies 0.032 mV above that run's in every sample (0.031 mV to 0.033 mV), with the
same post script. This offset comes from reading RAMP at the clock edges on the simulator's
own time points instead of the 0.5 ns grid, and the sigma is 0.960 mV in both.

In three alternating runs of sample 1, the final deck took 33 s of analysis against 41 s for
the earlier one, with 29941 Newton iterations against 38551. A sample therefore costs about 0.8
of its former 0.45 CPU-minutes, still above the plan's 0.3, and ``signoff/pending`` lists it.
The 0.2 ns limit holds about 190 of the 270 time points of every clock.
