Noise bench: switch names in the extracted matrix
=================================================

Once ns_switch6 had its layout key, the noise bench stopped at tt with "no such
device or model name n.xdcs.xmin0_1.nsg13_hv_nmos". The bench reads the on
conductance of the first two switches of the path from their operating point, to
compare their noise with 4kT/R. Magic numbers the devices of an extracted cell
(x20 and x8 in the first extraction), and the schematic now places them one level
deeper (xdcs.xeven.xmin0_1), so no fixed name serves both.

The bench now finds the two switches in the netlist that signoff hands it: the hv
NMOS gated by SELH1 with one side on COL0, and the one gated by SELH4 with one side
on CH0, following subcircuit instances down from ns_switch6. The names in its
switch table are the schematic's and serve the unit tests. A bench that probes a
device of a drawn block must find it the same way, because the numbering changes
whenever the layout changes.
