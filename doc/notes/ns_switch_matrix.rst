Switch matrix, level shifter and bench pixel
============================================

The switch matrix places dynamic column switching between the six column buses
and the six sampling networks. It is two interleaved three-way cells after the
unit switching cell of "A CMOS Imager With Column-Level ADC Using Dynamic Column
Fixed-Pattern Noise Reduction" (Section IV-B). Each cell has five hv NMOS
switches per column, three from the bus to the intermediate nodes n0 to n2 and
two from those nodes to the channel, so every path has exactly two switches in
series. The select lines SELH1 to SELH5 swing to VDDH through seven ns_lvlsh
shifters in the slice, together with PHSH and PHRH.

Switching cell
--------------

In ns_dcs3, SELH(1+r) connects IN i to n((i + r) mod 3). SELH4 connects OUT j
to n(j), and SELH5 connects OUT j to n(2 - j). Both output switches of the
middle column reach n1. For a state s from 0 to 5 you assert SELH(1 + s mod 3)
and SELH4 for s below 3 or SELH5 otherwise. State 0 is the identity.

ns_switch6 holds two ns_dcs3 on the same select lines. The cell on buses 0, 2
and 4 feeds channels 0, 2 and 4, and the cell on buses 1, 3 and 5 feeds channels
1, 3 and 5. A DC run of all six states (buses at distinct levels, tt) gave six
distinct permutations in each group, with state 0 the identity.

==========  ============================================================
Cell        Ports
==========  ============================================================
ns_dcs3     IN0 IN1 IN2 OUT0 OUT1 OUT2 SELH1 SELH2 SELH3 SELH4 SELH5 VSS
ns_switch6  COL0..COL5 CH0..CH5 SELH1..SELH5 VSS
ns_lvlsh    IN OUTH DVDD VDDH VSS
==========  ============================================================

Layout
------

ns_switch6 is drawn flat in ``layout/ns_switch6.tcl``, a Magic script that places the
kit's sg13_hv_nmos generator cells and writes every wire and label itself. ``make
layout`` runs it in batch mode and writes ``build/layout/ns_switch6.gds``. The two
cells interleave, so column k holds the five switches of bus k, which belong to the
even cell for even k and to the odd cell otherwise.

The block is 120 um wide and 14 um high, at the column pitch of 20 um (``pitch`` in the
script), which is the width of the drawn ns_column, so the six channels line up with six
columns placed below the block. From the top, each column has
its three input switches in rows on SELH1, SELH2 and SELH3, then six Metal2 tracks for
n0 to n2 of both cells with a substrate tie strip under them, then the output switches
on SELH4 and SELH5. Every gate sits under its select line, which runs on Metal2
across the whole block. The bus and the channel are Metal1 lines on the left of the
column, and each switch reaches its track through a Metal3 riser.

==========  ======  =================================================
Port        Layer   Position
==========  ======  =================================================
COLk        Metal1  top edge, x = 20 k + 0.85 um
CHk         Metal1  bottom edge, x = 20 k + 0.85 um
SELH1..3    Metal2  left edge, centred at y = 13.16, 11.16, 9.16 um
SELH4, 5    Metal2  left edge, centred at y = 3.76, 1.76 um
VSS         Metal1  tie strip at y = 5.9 um, across the block
==========  ======  =================================================

The substrate is tied to VSS only through that strip, which is at most 7 um from
any switch. ``scripts/layout_png.py ns_switch6`` draws ``doc/ns_switch6_layout.png``
from the built GDS.

Path resistance
---------------

Every switch is W 0.8 um, L 0.45 um. Two of them and Ss (W 2 um) in series
measure as follows with 1 uA through the path:

====================  =========  =========  =========
Corner                Bus 0.6 V  Bus 1.1 V  Bus 1.6 V
====================  =========  =========  =========
ss, 85 C, VDDH 3.0 V  7.9 kohm   11.2 kohm  23.8 kohm
ss, 0 C, VDDH 3.0 V   5.7 kohm   7.9 kohm   16.8 kohm
tt, 27 C, VDDH 3.3 V  5.3 kohm   6.7 kohm   10.3 kohm
====================  =========  =========  =========

The budget is 30 kohm at VDDH 3.0 V and a 1.6 V bus. A 0.6 um switch reaches
30.6 kohm there. The path resistance hardly matters for settling, because with
the 200 fF plate it gives a time constant of a few nanoseconds against the
follower's 40 ns.

The block's own row (``path_res`` in ``signoff/ns_switch6.toml``) holds the two
switches alone. Its testbench, ``benches/switch_res.sp``, runs six copies of
ns_switch6 at DC, one in each state, with every bus at 1.6 V and 1 uA drawn from
every channel, and prints the worst of the 36 paths as ``switch_res.r_kohm``. The
row runs VDDH at 3.0 V at every corner. Ss has the length of a matrix switch and
2.5 times its width, so it adds 0.2 of the two switches, and the block may take
30 / 1.2 = 25 kohm of the 30 kohm budget.

=======================  ==========  ==============================
Corner, VDDH 3.0 V        r_kohm      Netlist
=======================  ==========  ==============================
ss_hot (ss, 85 C)         20.15       extracted and schematic
ss, 0 C                   14.23       extracted
tt                        13.20       extracted
ff_cold                   9.75        extracted
=======================  ==========  ==============================

Magic extracts capacitance only, so all 36 paths measure alike and the pitch does not move
them: ``signoff run signoff/ns_switch6.toml`` gave the same figures at the 10 um and the
20 um pitch. The layout adds 158 fF of wiring in all at 20 um (``ns_switch6.wiring_fF``,
100 fF at 10 um), most of it on the select lines, which now cross 120 um.

Level shifter
-------------

ns_lvlsh is an input inverter on DVDD, two hv NMOS pull-downs (3 um, two
fingers), a cross-coupled pair of long hv PMOS (0.3 um by 2 um) and an hv
output inverter. OUTH is in phase with IN and swings from VSS to VDDH. The cell
draws no current once settled. The pull-downs have only DVDD on their gates, so
the worst contention is at ss, 0 C, DVDD 1.08 V and VDDH 3.6 V (the ss_cold
corner). The heaviest line is PHSH, with six Ss gates and an estimated 15 fF of
wire, about 30 fF in all.

Bench pixel
-----------

benches/pixel.sp holds ns_pixel (COL G VDDH VSS), an hv NMOS source follower
of W 9 um and L 0.45 um, a 1 uA bench sink and a 1 pF cap_cmim bus. At W/L 20
the follower runs in weak inversion at 1 uA (gm/Id of 23.5 /V at ss, 85 C), so
its output time constant stays near C Ut / I. Drive G through a source
impedance. The gate levels for a given bus level depend on the corner, so the
settling bench finds them on a replica pixel first.

Testbenches
-----------

benches/settle.sp holds the row ``settle.t_us``. Six pixels step their gates
by the same source through 1 kohm with 1 ns edges. The buses fall from 1.6 V to
1.1 V at 2 us and rise again at 3.5 us, through ns_switch6 in state 4 and Ss to
PS. The select and phase lines come from kit buffers and ns_lvlsh. The bench
prints the time from the gate edge to the last moment that PS leaves a band of
0.25 LSB (122 uV) around its final value, for each direction (``t_fall_us``,
``t_rise_us``) and the worse of the two (``t_us``), worst over the six
channels. Each channel is a whole ns_column biased by ns_bias, and PHAZ falls
two clocks after PHR, so XP and XN float on their auto-zero levels through both
steps. The latch clock is held low, because its kickback puts clock-rate spikes
on PS that are no part of the bus settling.

benches/lvlsh.sp drives PHSH of six ns_sample and SELH1 of an ns_switch6, each
from its own ns_lvlsh, and prints the worse delay (``fall_ns``, ``rise_ns``,
``delay_ns``, input at DVDD/2 to line at VDDH/2), the settled line levels
(``low_v``, ``high_v``) and the VDDH current once settled (``idle_na``).

Results
-------

Schematic runs. The lvlsh figures and the tt, ss_cold and ff_cold settling
figures come from the first version of the settle bench, which had bare
ns_sample cells with XP and XN held by 1 Gohm. The ss_hot settling figures come
from the bench as it is now (``signoff sim signoff/notch_stripe.toml settle``,
which runs the row's corner only):

================  ======  =====  =======  =======  =================
Figure            ss_hot  tt     ss_cold  ff_cold  Limit or target
================  ======  =====  =======  =======  =================
settle.t_us       0.873   0.750  0.805    0.660    1.0 us at ss_hot
settle.t_rise_us  0.276   0.201  0.202    0.163
lvlsh.delay_ns    3.34    2.21   2.23     1.68     20 ns at ss_cold
lvlsh.idle_na     0.012   0.002  < 0.001  0.016    no static current
================  ======  =====  =======  =======  =================

The falling step sets ``t_us`` at every corner, since the follower turns off and
the 1 uA sink slews the bus. At sf, 0 C, DVDD 1.08 V and VDDH 3.6 V the shifter
switches in 2.0 ns. At ss_cold it still switches with DVDD at 0.8 V (23 ns) and
fails at 0.75 V.

With ns_switch6 extracted from its layout and the other cells as schematics,
``signoff sim signoff/notch_stripe.toml settle --corner ss_hot`` gives
``settle.t_us`` = 0.871 us (``t_rise_us`` 0.275 us), against 0.873 us with the
schematic and its estimated wire loads. The bench still puts its own 15 fF on
each select line, which the extracted block now partly repeats (7 to 12 fF of wiring
on each select line inside the block at the 10 um pitch, which the 20 um pitch lengthens).
