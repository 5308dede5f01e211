Stability bench: the loops close inside the preamp
==================================================

The first stability bench was a plain deck like the other benches, meant to
open each loop at a port of ns_preamp. Neither loop passes through a port. The
auto-zero switches run from XP to OUTN and from XN to OUTP inside the cell, and
the triode devices M6 and M7 take their gates from OUTP and OUTN and act on the
tail node T, which is not a port. A source placed at XP or at an output is
therefore in shunt with a closed loop and cannot open it. A renamed copy of the
preamp in the deck would be kept by signoff, but it would no longer follow the
cell or its extracted netlist.

The bench is now a command bench. ``scripts/stab_bench.py`` reads the preamp
from the netlist that signoff supplies for the corner and writes a copy,
ns_preamp_open, in which the output ends of the auto-zero switches and the
gates that sense OUTP and OUTN are on ports of their own. It then runs
``benches/stab.sp`` with that copy in channel 0 of a six-column slice. In the
deck each cut is joined again by a 0 V source in series and a 0 A source in
shunt, so the operating point and the loading are those of the closed loop.
The loop gain comes from one voltage and one current injection at each cut
(Middlebrook's double injection in Tian's form), differential for the
auto-zero loop and common-mode for the triode loop. The deck's formulas were
checked on an ideal differential loop whose loop gain is known in closed form,
and they agreed to rounding error.

The devices are found by their connections, not by their names, so the copy
follows an extracted preamp. When the preamp is no longer a cell of its own
(for example once ns_column is drawn), the script stops with "no subcircuit
ns_preamp", and it must learn to cut the loop inside the new cell.

The common-mode loop has more gain and bandwidth in a conversion than in auto-zero, where
the closed switches tie the outputs to XP, XN and their capacitors. The deck therefore
measures it twice. After
the auto-zero sweeps it sets PHAZ and PHR low and holds XP, XN and PR of every channel at
their auto-zero levels, each through 1 ohm and a 1e12 H inductor, which resonates with the
node near 0.2 Hz, far below the sweep. It prints ``pm_cm_az_deg`` and ``pm_cm_conv_deg``, and
the script reports the worse as ``pm_cm_deg``. The conversion state also gives the preamp's
gain, its bandwidth from the ramp to the outputs (``bw_hz``) and from XP - XN
(``bw_open_hz``), and ``psrr_db``, the gain at 1 MHz over the output common mode per volt of
AVDD at 1 MHz. A matched preamp puts no supply signal into its differential output, so this
is the single-ended rejection, which the latch's own common-mode rejection then improves.
