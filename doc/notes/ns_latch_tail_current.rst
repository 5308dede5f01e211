Latch: the drawn first stage needs more tail current
====================================================

With the drawn column's wiring on A1 and A2 (7.3 fF each), the first stage at its 1 uA tail
took 16 ns to decide at 1 LSB of overdrive (decision_delay at tt, extracted), against 3.8 ns on
the schematic. The clock's high phase is 20 ns, so a decision near the threshold could run past
it, and the stage would be reset before it had set the second stage.

Fix
---

ns_bias sends 2 uA into the latch tail diode (MPL W 32 um), so each first stage runs at 4 uA.
decision_delay at tt falls to 5.4 ns on the extracted column (``signoff sim
signoff/ns_column.toml column_delay --corner tt``). The column draws about 3.6 uW more at tt,
within the 15 uW of the power row.
