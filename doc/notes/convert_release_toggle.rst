Convert: the offset decision read at the release toggle
=======================================================

The convert bench reads each channel's reset level at its offset decision, the first rising
edge of CMP after the release. With the StrongARM latch and the thick-oxide preamp, CMP rose
0.15 clocks after PHAZ fell, then at edge 44, and fell again a clock later: the decision of edge 44, taken
while the preamp outputs were still balanced from the auto-zero, lands just after the release.
The controller ignores it, because count 0 holds the decision of edge 45, but the measurement
took it as the offset decision. The bus there still carries the kick of the release, so d read
about 0.9 LSB low and codes_typ printed 1.49 LSB on the schematic at tt
(``signoff run signoff/notch_stripe.toml`` on a clone, convert at tt).

Fix
---

The search for the offset decision starts at edge 45, as the controller's count does. The
release has since moved to edge 42 (design note "Column: count 0 decided before the preamp had
moved"), and the search still starts at edge 45, three clocks after it. The same run then gives 0.58 LSB. ``tests/test_line_meas.py`` has a
case with the toggle at the release.
