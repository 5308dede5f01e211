Column layout: wiring on the latch's regenerating nodes
=======================================================

The first layout of the column placed the latch's devices across the whole 20 um width,
mirrored about the centre, with A1 and A2 carried on Metal2 lines of 12 to 14 um in three
channels. The extracted netlist had 13 to 14 fF of wiring on A1 and A2 and 6 to 7 fF on X1
and X2, against the 1 fF and 0.5 fF that the schematic estimates.

On that netlist the decision delay bench at tt found no decision at all: with RAMP swept from
6 LSB below to 6 LSB above the auto-zero level, CMP stayed high. A run that saved the latch's
nodes showed why. With 35 mV between OUTP and OUTN, A1 and A2 had only fallen to 0.83 and
0.88 V when the clock fell 20 ns after its rising edge. The first stage runs on about 1 uA, so
the extra wiring stretches its first discharge past the half clock, and the latch is reset
before it regenerates.

The latch is now drawn in the middle of the column: the first stage with MT in the centre and
the cross-coupled pair next to it, the reset and cross-coupled PMOS at a 1.2 um pitch, and
the inverters that drive the set devices below their own inputs. Local lines are 0.22 um wide
and the risers 0.22 um. A1 and A2 now carry 7.3 fF and X1 and X2 2.9 to 3.0 fF, and the same
bench gives a decision delay of 16.3 ns at tt against 3.8 ns on the schematic
(``signoff sim signoff/ns_column.toml column_delay --corner tt``, with and without
``--schematic``). About 2 fF of the 7.3 fF on A1 is coupling to the well and 1.7 fF to the
substrate, so a smaller figure needs a shorter or narrower first stage rather than shorter
lines. A latch that takes a larger share of the 20 ns half clock should be sized against the
extracted column, not against the schematic's estimates.
