Column layout
=============

ns_column is drawn flat in ``layout/ns_column.tcl``, a Magic script that places the kit's
MOS and cap_cmim generator cells and writes every wire and label itself. ``make layout``
runs it in batch mode and writes ``build/layout/ns_column.gds``. The schematic that LVS
compares it with is ``build/cells/ns_column.spice``, the netlists of ns_sample, ns_preamp
and ns_latch followed by ``spice/ns_column.sp``.

The column is 20 um wide and 185.1 um high. Its top edge is at y = 0 and the block lies
below it, so ns_switch6 at its 20 um pitch sits on top of six columns with each CHk pin on
the CH pin of its column.

Floorplan
---------

From the top, the column holds:

#. the sampling switches MSS, MSR and MSRD under the PHSH, PHRH and VSS lines, with CH
   entering on Metal1 at the left;
#. the five 11.5 um capacitors stacked in the order CS', CX, CS, CR, CR' from the top. CS',
   the plate of the floating PR, sits next to its switch with only VREF's plate (CX) beside
   it, and CS and CR, whose ratio sets the gain, sit side by side;
#. the auto-zero switches, their dummies and the neutralising devices, mirrored about the
   centre line (MS1, MD1, MN1 on the left, MN2, MD2, MS2 on the right);
#. the input pair, four halves of W 20 um in the order M2A, M3A, M3B, M2B (ABBA);
#. six fingers of the tail M1, then its last two fingers (M1B) between the output
   capacitors MCN and MCP, the triode sense devices M6 and M7 (M7 on the left under OUTN's
   riser, M6 on the right under OUTP's), and the loads M4 and M5 in one well;
#. the latch, in the middle of the column: the first stage, the reset and cross-coupled
   PMOS on AVDD, the inverters and set devices, and the output stage on DVDD.

Every device row has its gate lines above it and its drain and source lines below it, all
on Metal2. Gates and diffusions reach their lines on Metal1, and a net that appears in more
than one channel is joined by a Metal3 riser. The script names the riser and the line of
every connection, so the cross-connection of the pair is the four entries of ``pair_gate``.

The capacitors' top plates are XP and XN. Each side has its own TopMetal1 lane down the
column edge (XP on the left, XN on the right), and both lanes step down to Metal3 just above
the auto-zero row, so XP and XN stay within the capacitor stack and the first two device
rows, whose lowest XP line is at y = -95.7 um. The latch clock line is 53 um and CMP 73 um
below it. RAMP and VREF cross the
column on Metal5 through their bottom plates, and a Metal4 strap on the right joins the two
VREF plates. PS and PR reach their plates on Metal4.

The substrate is tied to VSS by one tap strip along the right edge, which also joins the
VSS lines of every channel. Each PMOS row has an n-tap on its left edge, tied to its supply
line below.

Ports
-----

All ports are labelled on metal in the top cell. The lines that cross the six columns run
the whole width and carry their label at the left edge. y is measured from the top edge.

=======  ======  ===============================================
Port     Layer   Position
=======  ======  ===============================================
CH       Metal1  top edge, x = 0.85 um
PHSH     Metal2  left edge, y = -0.8 um
PHRH     Metal2  left edge, y = -1.4 um
VSS      Metal2  left edge, y = -2.0 um (and the right tap strip)
VREF     Metal5  left edge, y = -28.7 um (and y = -69.2 um)
RAMP     Metal5  left edge, y = -55.7 um
PHAZH    Metal2  left edge, y = -80.95 um
PHAZBH   Metal2  left edge, y = -81.55 um
VBN      Metal2  left edge, y = -111.45 um
VBP      Metal2  left edge, y = -127.35 um
AVDD     Metal2  left edge, y = -137.93 um
VBL      Metal2  left edge, y = -141.53 um
CLK      Metal2  left edge, y = -148.98 um
DVDD     Metal2  left edge, y = -168.09 um
CMP      Metal3  bottom edge, x = 10.7 um
=======  ======  ===============================================

XP, XN, OUTP and OUTN are labelled as inner nets for probes. ``scripts/layout_png.py
ns_column --width 200`` draws ``doc/ns_column_layout.png`` from the built GDS.
