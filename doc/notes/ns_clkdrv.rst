Latch clock driver
==================

ns_clkdrv (``cells/ns_clkdrv.sch``) drives the latch clock of the six columns. It takes the
25 MHz CLK and the controller's CMPEN at DVDD levels, shifts both to AVDD, and passes a clock
pulse only while the controller counts the latch's decisions. It replaces the two kit
inverters on AVDD (sg13g2_inv_2 and sg13g2_inv_4) whose first stage drew 1.37 uA with AVDD
above DVDD, because its PMOS saw a gate at only DVDD.

The cell contains:

* an input inverter on DVDD for each of CLK and CMPEN, which gives each shifter both input
  phases;
* two cross-coupled shifters on AVDD, one for the clock and one for CMPEN, whose NMOS
  pull-downs have their gates at DVDD and are three times the width of the PMOS they
  overturn;
* a buffer (CK) after the clock shifter, and two inverters behind it that clock the flop;
* a static master-slave flip-flop that takes the shifted CMPEN at the falling edge of CLK
  (EN);
* a NAND of CK and EN and an output inverter sized as sg13g2_inv_4, which gives LCLK.

Every node swings from rail to rail of its own supply and no gate sits between the rails, so
no path draws current once the edges have settled, whichever supply is higher. LCLK idles
low, which resets the latch's first stage (its four reset PMOS are on while the clock is
low). The second stage of the latch is static and holds CMP while the clock is stopped.

Each inner node carries an estimated 1 fF wire load, added after the figures below were taken,
because the bare device capacitance of the flip-flop's nodes collapsed the line deck's time
step (design note "Line bench: the step collapsed behind the clock driver").

======== ===== ====================================================
Port     Dir   Use
======== ===== ====================================================
CLK      in    25 MHz clock, DVDD levels
CMPEN    in    clock enable from ns_ctrl (``cmp_en``), DVDD levels
LCLK     out   latch clock of the six columns, AVDD levels
AVDD           shifters, flop, gate and output
DVDD           input inverters
VSS            ground
======== ===== ====================================================

Timing
------

ns_ctrl registers ``cmp_en`` at a rising edge like every other output, so CMPEN changes
about 0.5 ns after CLK rises. The flop's master is open while CLK is high and the slave while
it is low, so EN follows CMPEN just after the next falling edge, and the first pulse that EN
passes is the rising edge after that. ``cmp_en`` therefore rises at edges 44 and 117 and
falls at edges 92 and 117 + N, and the latch decides at edges 45 to 92 and 118 to 117 + N,
exactly the decisions that the conversions count. A pulse is never cut or stretched, because
EN changes only while CLK is low.

A latch-based clock gate (transparent while CLK is low) would take CMPEN 0.3 to 0.5 ns after
the rising edge that moved it, with no more margin than the controller's clock-to-output
time against the shifter's delay. The falling-edge flop gives 19 ns of setup and hold
instead. The flop's clocks run two inverters behind CK, so the gate sees CK fall before EN
can change.

The driver bench (``benches/clkdrv.sp``) gives the following at tt (``signoff sim
sweeps/crossings.toml clkdrv --corner tt``, schematic). CLK edge k lies at 100 + 40 k ns,
and CMPEN is driven 0.4 ns after edges 4 and 12 through a kit inverter, as in ns_ctrl_io.

=================================== ==================
Event                               Time at tt (ns)
=================================== ==================
CLK rises, edge 4                   260.00
CMPEN rises                         260.48
CLK falls                           280.00
EN rises                            280.46
first LCLK pulse, edge 5            300.43 to 320.45
CLK rises, edge 12; CMPEN falls     580.00; 580.49
last LCLK pulse, edge 12            580.43 to 600.45
EN falls                            600.53
no LCLK pulse at edge 13            620.00
=================================== ==================

Results of the driver alone
---------------------------

The bench loads LCLK, and a copy of the kit inverters beside it, with the six columns' clock
input as the extracted column gives it: four reset PMOS gates of 0.15/0.13 um and 3.6 fF of
wire per column, plus the slice's 5 fF stub. After 20 running edges the clock is held low and
high for 400 ns each with CMPEN low and high, and the idle current is the worst of the five
held states (``i_idle_avdd_na``). ``scripts/clkdrv_post.py`` names each LCLK pulse by its
clock edge, and ``gate_ok`` is 1 only when the pulses are exactly those of edges 5 to 12 and
the held high after 2.5 us, every pulse has the same width, nothing pulses while CMPEN is
low, no runt reaches 10 % of AVDD, and EN changes only while CLK is low
(``tests/test_clkdrv_post.py``). The bench takes about 15 CPU-seconds a corner.

Schematic, one run at each corner of ``sweeps/crossings.toml`` and of the locked corners.
ff_hot_split is ff at 85 C with AVDD at 1.32 V and DVDD at 1.08 V, and the reverse swaps the
two supplies.

================================= ========== ========== =========== ======== ======== ===========
Corner                            Idle AVDD  Idle DVDD  Kit idle    LCLK     Kit      Delay, kit
                                  (nA)       (nA)       high (nA)   rise/    rise/    (ns)
                                                                    fall ps  fall ps
================================= ========== ========== =========== ======== ======== ===========
tt                                0.64       0.07       0.24        71/69    86/81    0.43, 0.20
ff_hot_split                      39.2       5.6        1371.5      55/57    80/75    0.42, 0.25
ff_hot_split_reverse              32.4       6.7        4.9         70/71    80/78    0.28, 0.08
ss_cold                           0.13       0.01       0.01        106/104  111/100  0.63, 0.32
ss_hot                            0.60       0.08       0.22        110/108  119/107  0.60, 0.29
ff_cold                           2.39       0.29       0.75        51/50    69/64    0.31, 0.14
sf_cold                           0.42       0.08       0.08        83/87    90/89    0.42, 0.16
sf_lvlsh                          0.42       0.06       0.16        80/87    97/94    0.58, 0.28
fs_lvlsh                          0.28       0.04       0.07        93/86    105/90   0.51, 0.24
================================= ========== ========== =========== ======== ======== ===========

At every corner ``gate_ok`` is 1. The idle current is leakage alone: 39 nA from AVDD and
6 nA from DVDD at the split crossing, against 1.37 uA for the kit inverters with CLK high
there. With the supplies reversed the kit inverters draw only 5 nA in that state, so the
split hurt them in one direction only. LCLK switches at least as fast as the kit inverter's
output at every corner. The driver adds 0.2 to 0.3 ns of delay from CLK, which delays each
decision alike and is far inside the 40 ns decision-delay row. A gated pulse is 25 ps
shorter (ff_cold) to 167 ps longer (ss_cold) than CLK's, because the clock shifter's falling
path is slower than its rising one, and the spread within a run is below 1 ps.

The driver costs more than the kit inverters while the clock runs (3.6 uW against 2.1 uW at
tt, 4.6 against 4.8 uW at ff_hot_split), because its shifter fights its cross-coupled PMOS at
every edge and the flop and the gate load CK. With the clock stopped it still draws 1.6 uW
at tt, since the shifter and the flop's clocks switch on every edge.

Results in the slice
--------------------

The convert line steps the buses by 16.5, 52.5 and 88.5 LSB. Every figure below is from ``signoff sim signoff/notch_stripe.toml BENCH --corner tt`` (and
``--corner ss_cold`` for the offset, the row's other corner) on
the extracted ns_column and ns_switch6 with the other cells as schematics, once with the kit
inverters (commit 2fd20cf) and once with ns_clkdrv, each run with ``rusage all`` in a copy
of the deck. The analysis times are single-thread CPU seconds on a shared machine and move
with its load, so the time points and Newton iterations are the figures to compare.

========================================= ==================== ====================
Figure, tt                                Kit inverters        ns_clkdrv
========================================= ==================== ====================
convert codes                             16 16 52 52 88 88    17 17 52 52 88 88
convert.err_lsb                           0.49                 0.56
interpolated code, channels 2, 4, 0       16.31, 52.29, 88.27  16.37, 52.36, 88.33
convert time points, accepted, rejected   44534, 34292, 10242  46385, 35166, 11219
convert Newton iterations                 165144               176051
convert analysis time                     524 s                591 s
offset.vos_mv, mean and sigma of 40       -0.10, 0.90 mV       -0.01, 0.82 mV
offset.release_mv, mean of 40             0.30 mV              0.74 mV
offset.vos_mv at ss_cold, mean and sigma   -0.67, 1.13 mV       -0.52, 0.95 mV
offset.release_mv at ss_cold, mean         0.86 mV              0.71 mV
power.p_col_uw                            9.52 uW              9.94 uW
power, AVDD and DVDD of the slice         56.54, 0.11 uW       58.95, 0.25 uW
power time points, Newton iterations      42483, 155256        44422, 166886
========================================= ==================== ====================

The interpolated code is the preamp output's crossing of zero in the signal conversion less
that in the offset conversion, in clocks, less the 73 clocks between the two counts 0. It
moved by 0.06 to 0.07 LSB, far inside the 0.33 LSB rms noise of a result, and that was
enough to move the two codes of the 16.5 LSB level by one, because their result lies near a
bin edge (the convert levels share one fraction, so a small shift moves codes in pairs). The
first cut of the driver, with a gate twice as large and a wider clock shifter, moved all six
codes by one in the same way for a shift of 0.05 to 0.06 LSB. The offset bench now drives the column
through ns_clkdrv as well. Its mismatch draws differ from the earlier run because the cell
adds devices to the netlist, so the samples are compared as sets. At tt the mean moved
by 0.1 mV and the sigma by 0.08 mV, both within the standard error of 40 samples (0.14 and
0.10 mV). At ss_cold the sigma fell by 0.19 mV, about 1.1 times the standard error of the
difference between two independent sets of 40 (0.17 mV), and the mean moved by 0.15 mV.
The release step is larger because the latch no longer kicks back onto the preamp outputs at
the release, but the trip, which is the figure, does not follow it.

Gating saves no power and no simulation time
--------------------------------------------

The latch clock stops in the latch's reset state. In reset the first stage's tail flows
through the reset PMOS, while after a decision the decided side cuts it, so a stopped latch
is expected to draw more than a clocked one. On the 288-clock power line, where 72 of 288
clocks are stopped, the slice draws 2.55 uW more in all (9.52 to 9.94 uW per column). The
driver bench puts about 1.0 uW of that on the driver (3.1 uW at this duty against 2.1 uW for
the kit inverters), which leaves about 1.5 uW on the six stopped latches. That split is
inferred and was not measured on the latch alone. In the product's 1192-clock line only 72
clocks stop, so the driver's own excess dominates there. Both stay far below the 15 uW limit.

The convert line took 4 % more time points and 7 % more Newton iterations with the gated
clock, not fewer. The driver's shifter, buffer and flop clocks still switch at every edge, so
the breakpoints and the short steps after each edge remain, and the cell adds fast nodes of
its own. The gating therefore does not give the run time that the plan expected of it, and
the line's cost must fall by its length and its step control.

Power-up state
--------------

The second cut of the driver bench failed ``gate_ok`` at tt with a pulse at edge 0, before
CMPEN had ever been high. The operating point had left the flop's slave holding EN high, and
nothing clears it before the first falling edge. The first cut had happened to start with EN
low. The bench now sets EN low with a ``.nodeset``, as after any falling edge with CMPEN low.
In the slice the controller is in reset at that time, and CMPEN is high at the operating
point anyway, so a pulse before the first falling edge does no harm there.

Not run
-------

The slice benches ran at tt only, and the offset bench also at ss_cold. Supply, agree, frame,
full scale, noise, settle and the other corners of convert, offset and power were not run
with the new cell. The full-scale, settle,
stab, latch and column delay decks keep their own copies of the kit inverters, because they
instantiate neither ns_slice nor ns_ctrl_io. The line bench that the locked rows now name was
not run. ns_clkdrv has no layout.
