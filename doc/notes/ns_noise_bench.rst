Noise bench
===========

The noise bench (``scripts/noise_bench.py``, bench ``noise``) estimates the
input-referred noise of one result, the difference of the offset count and the
signal count. It runs ngspice .noise of one column at its trip point, weights the
output spectrum by the difference of the two decisions, and adds the sampled kT/C
that the difference leaves. The figure is an estimate, and the bench prints a line
that says so, because ngspice has no periodic noise analysis and its devices make
no noise in a transient.

Circuit and operating point
---------------------------

The column is ns_column (ns_sample, ns_preamp and ns_latch) biased by ns_bias from
an ideal 1 uA IREF. Its latch output drives a kit buffer. The bus source is
instantiated, not replaced by a small-signal model: a bench pixel follower
(``ns_pixel``) with its 1 pF bus reaches the channel through ns_switch6 in the
identity state, so two hv switches are in series, and then through Ss. The other
two buses of the even cell carry their own pixels, and the odd buses are grounded. RAMP and VREF come through 500 ohm
and 1 kohm as in the line benches.

The bus sits at 1.6 V, the highest reset level, where the switches have the most
resistance. A first run closes the auto-zero (PHAZ, PHR and PHS high) and reads
XP, XN and PR. The noise run then opens PHAZ and PHR, keeps PHS closed and holds
the three floating nodes at those levels, so the preamp input differential is zero
and its outputs are at their auto-zero levels. The latch clock is low, so stage 1
is in reset and loads the preamp as it does between decisions.

Difference of two decisions
---------------------------

The output is OUTP minus OUTN and the input source is a zero-volt source in series
with the bus. The output density is weighted by 4 sin^2(pi f dt), which is
\|1 - exp(-j 2 pi f dt)\|^2, and integrated from 1 Hz to 1 GHz. The bench treats
the density as linear between the sweep points and integrates the weight in
closed form, because dt is tens of microseconds and the weight oscillates far
faster than a 20-point-per-decade sweep above a few kilohertz. The result is
divided by the bus-to-output gain at 10 kHz, which must be flat within 1 % from
3 kHz to 30 kHz.

With 25 MHz clocks the offset decision falls 24 clocks into the offset
conversion, and the signal decision falls 24 plus the code clocks into the signal
conversion, 73 clocks later. So dt is 73 to 1096 clocks (2.92 us to 43.84 us). The
bench evaluates every code and reports the worst, which has been the full-scale
code at every corner.

Sampled kT/C
------------

==============================  ===============================  =================
Sample                          When                             In the difference
==============================  ===============================  =================
PR as Sr opens                  once, before both conversions    cancels
XP and XN as PHAZ falls         once, before both conversions    cancels
PS                              never, Ss stays closed           in .noise
latch stage 1 (A1, A2)          at every clock edge              adds twice
==============================  ===============================  =================

The latch term is kT times the capacitance of A1 and A2 (A1 measured by an AC
probe in reset, A2 taken as equal), referred to the latch input by transient
runs: the input offset that balances the decision is found first, then a 10 uV
step at XP and a 2 aC charge on A1 are compared once the latch has amplified
either to 10 mV. The bus-to-output gain refers it to the bus.

Results
-------

Schematic, ``signoff sim signoff/notch_stripe.toml noise --corner CORNER``, first
with the preamp as first drawn:

=======  ===========  ==========  ======  ======  ===========
Corner   vn_noise_uv  vn_ktc_uv   vn_uv   Gain    Preamp part
=======  ===========  ==========  ======  ======  ===========
tt       425.7        23.3        426.4   11.07   417.7
ss_hot   500.8        29.3        501.6   9.77    490.8
ss_cold  378.0        14.1        378.3   12.66   371.6
ff_cold  416.5        24.6        417.2   11.16   408.2
=======  ===========  ==========  ======  ======  ===========

The row (300 uV) was missed at every corner, and the preamp made nearly all of
the noise. At tt the preamp's input pair M2 and M3 carry 1.61 uA with gm 23 uS
(gm/Id 14, moderate inversion), the loads M4 and M5 have gm 11.5 uS, and the
bandwidth was 3.5 MHz. The white density is 138 nV/rtHz at the bus, which is
66 nV/rtHz at XP, so one decision had about 150 uV at XP against a budget of
70 uV for the preamp with latch. Channel noise made 71 % of the power, the
induced gate noise generator 19 % and flicker noise 3 %.

The preamp outputs now carry 110 fF each (CLP and CLN), which puts the output
pole near 1 MHz, below the plan's 2 to 4 MHz. The comparator delay grows to about
four clocks, but it is the same in both conversions and cancels. The same bench
then gives (schematic, ``signoff sim signoff/notch_stripe.toml noise``, with CX
on XN as well):

=======  ===========  ==========  ======
Corner   vn_noise_uv  vn_ktc_uv   vn_uv
=======  ===========  ==========  ======
tt       204.6        21.4        205.7
ss_hot   231.4        27.3        233.0
ss_cold  173.9        12.9        174.4
ff_cold  211.2        22.3        212.4
=======  ===========  ==========  ======

Bench pitfalls
--------------

Hold of the floating nodes
   A noiseless 1e-12 S hold let the off auto-zero switches pull XP from 0.83 V
   to 0.34 V at tt, because they leak about half a picoampere. The noise run now
   holds DC through a 1e8 H inductor, with 5e-11 S across it to damp the
   resonance near 50 Hz. The same inductors stopped the latch transient with
   "timestep too small" at 0.3 ps for some XP offsets, so the transient uses a
   noiseless 1 Mohm hold instead, whose time constant is 0.4 us.

Stage 2 of the latch
   The operating point of stage 2 is bistable and came out in either state, or
   balanced at 0.51 V, depending on microvolts at XP. Either state kicks back
   into stage 1 by about 1 mV, which broke the linear referral at ss_cold. A
   50 uA, 1 ns pulse into B2 now sets the state it holds before the trip (CMP
   low) before the clock edge.

Switch noise
   The hv switches showed no negative thermal noise. The bench compares the
   output noise of both matrix switches and of Ss with 4kT/gds at their
   operating point and fails outside 0.7 to 1.4. At every corner run the ratio
   was 1.005 to 1.008.
