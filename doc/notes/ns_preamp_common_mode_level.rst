Preamp: the auto-zero level missed its reference by up to 0.24 V
=================================================================

The thick-oxide input pair needs about 0.7 V of Vgs at ss and 0 C, so at AVDD 1.08 V the
auto-zero level has a window only about 0.16 V wide, from Vgs(M2) + Vdsat(M1) + V(T) up to
AVDD - Vdsat(M4). The first thick-oxide cut kept the thin-oxide triode devices M6 and M7 and
took the common-mode reference from a poly resistor below AVDD. In a one-column operating
point (plain ngspice, ns_sample, preamp, latch and bias) the level came out at 0.887 V against
a reference of 0.993 V at tt, and at 0.886 V against 1.126 V at ff_cold. At ss_cold it left
only 47 mV above the bottom of the window.

Cause
-----

The triode devices sense the output level weakly. With their gates about 0.65 V above
threshold and V(T) near 22 mV, a change of the output level moves V(T) by only V(T)/Vov, about
3.5 % of it. The level is found where the tail carries the loads' current, so any error in
V(T) between the preamp and its replica in ns_bias appears about 30 times larger in the level.
Such errors were large. The thin-oxide mirrors from IREF have an Early voltage near 2 V, and
MB2 gave 1.14 uA with its drain at VBP, so the preamp drew 3.41 uA at tt instead of 3 uA, and
the tail ran at a different Vds from its diode-connected replica.

Fix
---

M6 and M7 and their replicas MB11 and MB12 are thick-oxide NMOS. Their threshold lies close to
the output level, so the sense is about seven times steeper, and the level follows the
reference within 4 to 16 mV at every corner. The reference is a thick-oxide diode (MC) fed
with 0.5 uA, which sits about 0.2 V above the pair's Vgs and tracks it over the corners. The
mirrors from IREF are narrow and long (0.75 um by 8 um), which brings the preamp current to
3.0 to 3.3 uA. The stability bench now prints the level and both margins (``az_level_v``,
``az_low_mv``, ``az_high_mv``). At ss_cold the margins are 80 mV and 79 mV, and at sf_cold
84 mV and 105 mV (``signoff sim signoff/notch_stripe.toml stab --corner ss_cold``).
