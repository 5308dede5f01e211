Latch inputs at the thick-oxide preamp's level
==============================================

With the thick-oxide preamp and the present ns_latch, the offset bench lost every sample at
ss_cold (``signoff sim -j 1 signoff/notch_stripe.toml offset --corner ss_cold --samples 5``).
CMP stayed high from the start of the run to its end, so each sample read as an offset below
the window. The same bench at tt gave a sigma of 0.60 mV over five samples. The convert bench
at ss_cold still gave codes, but two channels read 1.42 LSB high, against 0.71 LSB at worst at
tt (``signoff sim -j 1 signoff/notch_stripe.toml convert --corner ss_cold``).

Cause
-----

The preamp's outputs rest at its auto-zero level, which must sit inside the window of the
thick-oxide pair, above Vgs(M2) + Vdsat(M1) + V(T). At ss_cold that level is 0.895 V, where the
thin-oxide preamp rested at 0.679 V. Stage 1 of the latch has its NMOS input pair on OUTP and
OUTN, so its tail node TL rises to about 0.40 V, and the low side of stage 1 falls only to TL.
The stage-2 PMOS set device (0.3 um by 0.13 um) then has 0.68 V of gate drive against the
0.15 um by 4 um NMOS that holds the old state, and B2 stops at 0.37 V. In the same run with the
common-mode reference lowered by about 60 mV, TL fell to 0.35 V and stage 2 set.

Levels
------

The auto-zero level, which is also the resting level of OUTP and OUTN, from the stability
bench (``az_level_v``):

.. list-table::
   :header-rows: 1

   * - Corner
     - AVDD
     - Level
   * - tt
     - 1.20 V
     - 0.837 V
   * - ss_cold
     - 1.08 V
     - 0.895 V
   * - sf_cold
     - 1.08 V
     - 0.869 V
   * - ss_hot
     - 1.08 V
     - 0.856 V
   * - ff_cold
     - 1.32 V
     - 0.795 V

Fix
---

None in the preamp. Its window at ss_cold runs from about 0.81 V to 0.97 V, and a level low
enough for the present stage 2 would leave no margin at its bottom. The latch must resolve with
its inputs at these levels, and with the low side of stage 1 near 0.4 V at 1.08 V and 0 C.
