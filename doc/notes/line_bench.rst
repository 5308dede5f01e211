Line bench
==========

The line bench (``python3 scripts/line_bench.py``, bench ``line`` in
``signoff/notch_stripe.toml``) runs the six-column slice with the controller in d_cosim through
three 288-clock lines at the corner, each with the 168-clock signal conversion of the
transistor image. It serves the locked codes, supply, power and agreement rows and the
project's own trip row, so that one simulation of the line feeds all of them.

The first line follows the operating point and is not measured. The second is the clean line
and the third the disturbed line, so each of them follows a whole line. The DVDD steps (60 mV
for the first half of every clock) and the 20 mV, 1 MHz AVDD sine act in the third line only,
the sine locked to that line's start. The DVDD step source starts with the third line, so the
clean lines carry none of its breakpoints. DCS is on, and the LFSR gives the three lines
states 1, 3 and 2. The transient ends eight clocks after the third line, once its codes have
left the controller. The six buses step by 16.5, 52.5 and 88.5 LSB, each on one column of
either switch group, so every level sits at the centre of its code bin.

What is sampled where
---------------------

Edge k is the rising clock edge at position k from the line start (PHAZ falls after edge 42).

.. list-table::
   :header-rows: 1

   * - Figure
     - Line
     - Where it is taken
   * - ``code_colN``, ``err_colN``, ``err_lsb``
     - clean
     - the controller's codes, against d, the bus at the channel's CMP rise in the offset
       conversion less the bus at its CMP rise in the signal conversion
   * - ``trip_colN``, ``trip_lsb``
     - clean
     - OUTP - OUTN is read 2 ns ahead of edges 45 to 93 (offset ramp) and 118 to 286 (signal
       ramp), and its zero crossing is interpolated between two reads. The ramp and the bus
       are read at the same two times and interpolated to the crossing, which keeps the
       kick of the clock edge out. The trip is the ramp at the signal crossing less the ramp
       at the offset crossing, and the error is the trip less the bus step between the two
       crossings.
   * - ``shift_lsb``
     - disturbed against clean
     - mean code of the disturbed line less that of the clean line. With more than one
       disturbed line the bench takes the line of larger magnitude, never the mean.
   * - ``shift_trip_lsb``
     - disturbed against clean
     - mean trip of the disturbed line less that of the clean line
   * - ``avdd_pp_mv``, ``dvdd_pp_mv``, ``avdd_clean_pp_mv``
     - disturbed, clean
     - peak to peak from edge 42 to the line's last edge
   * - ``e_clocked_pj``, ``e_idle_pj``
     - clean
     - supply energy of one clock of the slice's AVDD, DVDD and VDDH (the controller side's
       supply is left out), integrated over every time point. Clocked clocks are edges 122 to
       282, idle ones edges 0 to 42 and 96 to 116.
   * - ``p_avdd_uw``, ``p_dvdd_uw``, ``p_vddh_uw``, ``p_col_uw``
     - clean
     - the energies scaled to a whole 1192-clock line, and the sum over six columns
   * - ``agree_colN``, ``agree_lsb``
     - clean
     - the model's code less the transistors', the model's second line (state 3) converting
       the clean line's d
   * - ``cpu_min``, ``timepoints``, ``iterations``
     - every run
     - ``rusage all`` of the line and of the four block runs

The power is P = (N_clocked E_clocked + N_idle E_idle) / (1192 Tclk) / 6 with
N_clocked = 1120, the clocks of the 48 offset and 1072 signal decisions that the conversions
count, and N_idle = 72, those of the select, reset and auto-zero phases, the release, the
transfer and the end. The slice still clocks its latches on every edge (ns_clkdrv is not
placed, see design note "Line bench: the step collapsed behind the clock driver"), so both
energies include a regeneration, and the split will count once the clock is gated.

The model's column offset and decision delay come from ``model_params.column_parameters``: the
offset row's deck (with the three clocks shorter lead-in of the other model benches) runs once
at the line's slope and three more times with its ramp shifted by part of a clock step, as
the agreement bench did before (design note "Model: one code above the transistors at tt").

Results
-------

``signoff sim signoff/notch_stripe.toml line --corner C``, extracted core with ns_bias,
ns_lvlsh and the kit cells as schematics, on a machine shared with other simulations.

====================  =========  =========  =========
Figure                tt         sf_cold    ss_hot
====================  =========  =========  =========
codes, each line      16 16 52   17 17 53   16 16 52
                      52 88 88   53 89 89   52 88 88
``err_lsb``           0.4966     0.5806     0.5333
``trip_lsb``          0.0377     0.0394     0.0149
trips by level        +0.038     +0.013     +0.008
                      +0.009     -0.013     -0.003
                      -0.025     -0.039     -0.015
``shift_lsb``         0          0          0
``shift_trip_lsb``    -0.0751    -0.0677    -0.0608
``avdd_pp_mv``        40.03      40.02      40.02
``dvdd_pp_mv``        60.29      60.14      60.05
``e_clocked_pj``      2.2621     1.9182     1.9051
``e_idle_pj``         2.3313     2.0080     1.9667
``p_col_uw``          9.4418     8.0139     7.9525
``agree_lsb``         1          0          1
``cpu_min``           21.58      21.83      22.27
line CPU-minutes      20.51      20.81      21.25
``timepoints``        112404     111471     108107
``iterations``        514527     515808     483120
====================  =========  =========  =========

The codes are those of all three lines, which agree at every corner, and the trips are those
of the clean line at 16.5, 52.5 and 88.5 LSB. The power row holds at tt only. sf_cold ran
without a step limit. ff_cold and ss_cold have not been run on this bench.

``trip_lsb`` stays below 0.04 LSB while ``err_lsb`` reads 0.50 to 0.58 LSB. The codes error is
the quantisation of two counts, and the trips show that the analog error of the line lies
under a tenth of that. The disturbed line moves the trips by 0.06 to 0.08 LSB and no code. The
model reads one code above the transistors at tt and ss_hot, as the earlier agreement bench
did (design note "Model: one code above the transistors at tt"), and at sf_cold, where the
transistors convert ceil(d), it agrees.

Run time
--------

The plan allows the line bench 16 CPU-minutes of analysis a corner, block runs included. The
attempts below ran at tt on the deck of the first table row, changing one thing at a time.
The first-line runs compare trips with the first line of the reference run, which reads
+0.038, +0.009 and -0.025 LSB at the three levels.

.. list-table::
   :header-rows: 1

   * - Deck
     - Run
     - CPU-minutes
     - Time points
     - Iterations
     - Codes
     - Trips (LSB)
   * - reference: reltol 1e-4, ``xtrtol`` 7, 2 ns print step
     - three lines
     - 24.69
     - 99303
     - 491553
     - 16 16 52 52 88 88 in every line
     - +0.038, +0.009, -0.025 in the first and the clean line
   * - ``xtrtol`` 14
     - first line, stopped before its read-out
     - 7.48
     - 26782
     - 140383
     - not read
     - the reference's within 0.001
   * - ``option reltol=1e-3`` in the deck
     - first line
     - 4.90
     - 17131
     - 88772
     - five read, unchanged
     - +0.027, -0.001, -0.037
   * - ``option reltol=1e-3`` in the deck
     - three lines
     - 10.09 up to the stop
     - 33664
     - 352022
     - first line unchanged
     - stopped with "timestep too small" at 23.43 us, five clocks into the disturbed line
   * - reltol 1e-3 and ``xtrtol`` 14
     - first line
     - 4.18
     - 13949
     - 70475
     - 17 17 53 53 89 89, every code one up
     - 0.000, -0.027, -0.062
   * - clock from the tanh of a sine, without breakpoints
     - first line
     - not reached
     -
     -
     -
     - stopped with "timestep too small" at 4.48 us
   * - ``xtrtol`` 14, later dropped
     - the bench at tt
     - 20.51 (line), 21.58 (bench)
     - 80478 (line)
     - 408810 (line)
     - unchanged
     - the reference's within 0.001

The first-line runs ran the deck of the bench's first tt run by hand on one thread, to 11.72 us
or 11.92 us. The three-line runs are ``signoff sim`` runs. The bus steps sit at the centres of
their code bins, but the two quantised counts put the code's own threshold close to the same
half LSB (the codes read floor(d) at tt and ceil(d) at sf_cold). A trip that moved by 0.04 LSB
therefore moved every code, and the codes alone cannot tell a harmless tolerance from a harmful
one. The trips can. With xtrtol 14 the line cost 19 % fewer time points and 17 % fewer
iterations than the reference.

Most of a line's points lie at the clock edges. In the reference run, 33 % of the time points
fall in the 1.5 ns after the start of the falling clock edge, where the latches reset, and
about a quarter at the rising edge, where they regenerate. The clock's and the DVDD steps'
breakpoints restart the time step there, and the points between the edges are those of the 2 ns
print step. A clock without breakpoints did not run, and a looser relative tolerance either
moved every code or stopped the run. The truncation tolerance of 14 was dropped again, and a
1 ns step limit added, once the deck's step collapsed with the 4 uA preamp at ss_cold (design
note "Line bench: the step collapsed behind the clock driver").
``make sim`` repeated the tt run later with the same codes, trips, 80478 time points and 408810
iterations, at 24.10 CPU-minutes of line on a busier machine, so the CPU figures above carry
the load of the moment. The bench stays over its share, and ``signoff/pending`` lists it with
the CI total. The latch clock gating will remove part of the regenerations.
