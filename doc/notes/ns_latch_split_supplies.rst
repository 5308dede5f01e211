Latch: second stage across split supplies
=========================================

``ns_latch`` has a clocked first stage on AVDD and a static second stage on DVDD. The first
stage is a StrongARM latch with its tail held near 1 uA by VBL. While CLK is low, four PMOS
reset A1, A2, X1 and X2 to AVDD. After the rising edge, the input pair discharges X1 and X2,
the NMOS and PMOS pairs regenerate, and the side of the larger input falls to VSS. Two
inverters on AVDD turn A1 and A2 into the set gates D1 and D2, which are low through the reset
and swing from 0 to AVDD. The second stage is a cross-coupled inverter pair on DVDD whose
nodes B1 and B2 are pulled down by the NMOS set devices MS1 and MS2. The clock does not reset
it, so CMP holds its decision until a decision of the other sign arrives.

CMP is high when OUTP is above OUTN, as in the first cut.

Second stage that never set
---------------------------

With AVDD at 1.32 V and DVDD at 1.08 V (ff, 85 C), the first cut never set CMP for three of the
four steps of the latch bench (7 mV and 1 mV), and set it one clock late for the first
(``signoff sim signoff/notch_stripe.toml latch --corner ff_cold --at temp=85 --at avdd=1.32
--at vdd=1.08``, first cut of the cell).

Cause
~~~~~

In the first cut the PMOS on the high side stayed on after a decision and fed the tail through
that side's input device, so the tail node stayed up and the low side could not fall below
it. The second stage was set by PMOS on DVDD with their gates on the low side, which at this
split left them too little drive against the keepers.

Fix
~~~

The NMOS pair of the StrongARM stage cuts both current paths once the stage has decided, so
the tail current stops and the low side falls to VSS. The second stage is set by NMOS whose
gates swing to AVDD, and its PMOS are long and narrow so that the set devices win with either
supply higher. The set devices must be the stronger side at sf_cold (slow NMOS with 1.08 V on
their gates, fast PMOS with 1.32 V). The latch bench holds a second latch with B2 at half DVDD
and B1 at VSS, and reads the current into B2 with D1 at AVDD and at 0 V. Their difference is
the set device's current, and the ratio to the PMOS current is ``set_ratio``. At sf_cold it is
16.5 (W/L 1/0.13 um against 0.15/0.5 um), where at least 2.5 is required.

The latch clock drivers in ``ns_slice`` moved to AVDD. A clock that rises only to a lower
DVDD would leave the first stage's reset PMOS, whose sources are on AVDD, partly on through a
decision.

Latch bench figures
-------------------

The table gives the delay from each input step to the CMP crossing, for steps of 7 mV (one LSB
at the preamp output) and 1 mV, with the common mode at 0.9 V. The input crosses zero 80 ns
after a 7 mV step and 240 ns after the step to +1 mV, because of the 115 ns source time
constant, so the latch's own share is the time after the deciding edge (5 to 10 ns at every
corner). Every case set at every corner. The current is the latch's AVDD current over 20
clocks with CMP steady. Its DVDD current is 0.1 nA at tt and under 10 nA at ff, 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - set_ratio
     - 7 mV up, down (ns)
     - 1 mV up, down (ns)
     - AVDD current (uA)
   * - tt
     - 35.3
     - 106.1, 106.6
     - 266.6, 147.1
     - 1.10
   * - ss_hot
     - 36.3
     - 108.1, 109.2
     - 268.8, 150.0
     - 0.97
   * - ss_cold
     - 30.5
     - 108.5, 109.3
     - 269.5, 150.0
     - 0.92
   * - ff_cold
     - 36.1
     - 105.1, 105.4
     - 225.5, 105.9
     - 1.52
   * - sf_cold
     - 16.5
     - 107.0, 107.6
     - 267.8, 148.1
     - 0.97
   * - ff, 85 C, AVDD 1.32 V, DVDD 1.08 V
     - 59.1
     - 105.3, 105.8
     - 225.7, 106.4
     - 1.81
   * - ff, 85 C, AVDD 1.08 V, DVDD 1.32 V
     - 26.0
     - 105.2, 105.6
     - 225.7, 146.1
     - 1.26
   * - ff, 85 C, AVDD and DVDD 1.2 V
     - 39.8
     - 105.0, 105.4
     - 225.5, 106.2
     - 1.52

The crossings come from ``signoff sim signoff/notch_stripe.toml latch --corner ff_cold --at
temp=85 --at avdd=1.32 --at vdd=1.08`` and the same with the supplies swapped or equal. The
step to +1 mV comes one clock earlier at ff_cold and at ff, 85 C, mainly because the bcs
capacitors shorten the source time constant. The step to -1 mV comes one clock later where
the latch's threshold lies beyond the input at the first edge (see the next section), which
is why AVDD 1.08 V with DVDD 1.32 V at ff, 85 C reads 40 ns above the equal supplies there.

Balanced decisions in a run without mismatch
--------------------------------------------

The first convert run at sf_cold with this latch stopped with "Timestep too small" 3.6 ns after
a clock edge in the auto-zero, where column 0 was regenerating from a near balance. With
0.5 fF of estimated wire on every internal node (X1, X2, TL, D1, D2, B1, B2), a second run
stopped at 545 ns, before the first line, while all six latches regenerated from an exact
balance with identical waveforms. The line benches run without a step limit, and long Gear
steps damp a growing mode, so a decision that starts from an exact balance has nothing to grow
from.

A1 carries 1 fF of estimated wire and A2 1.02 fF, so a balanced decision has a direction. The
convert run at sf_cold then completed with an error of 0.66 LSB. The deliberate 2 % moves the
latch's threshold by a few tenths of a millivolt at its input, and the noise bench at tt
balances a decision with -5.6 uV at XP. With it, the latch bench's 1 mV step from +1 mV to
-1 mV decides one clock later at tt, ss and sf_cold, because its input passes the threshold
just after an edge, while the 7 mV steps are unchanged.

The latch bench needs ``.nodeset`` on B1 and B2. Its operating point otherwise can sit on the
balance of the second stage's cross-coupled pair (B1 = B2 = 0.43 V at ff, 85 C), and the
first clock edges then resolve it with time steps near zero.

Common-mode kickback
--------------------

The StrongARM stage takes X1 and X2 from AVDD to VSS at every decision, so it kicks the
preamp outputs harder in common mode than the first cut did. Through 1 Mohm and 115 fF per
side at tt, the common-mode ripple at the latch input is 19.4 mV peak to peak against 2.7 mV
for the first cut, while the differential ripple is 0.51 mV against 0.48 mV. The convert and
offset benches judge what of it reaches the codes.
