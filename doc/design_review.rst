Design review findings
======================

The plan was reviewed before any design work by reading the specification, the plan and the
locked limits, working concrete cases by hand. Nothing was simulated in the review. The table
keeps each finding with the test or run that now covers it. A second reading of the plan
added S1 and S2. S3 and S4 were found by the first transistor runs of the whole slice. T1 to
T12 come from reading the first transistor cut, its benches and its waveforms. The second
table holds the findings of a reading of the drawn core, the model and the sign-off run, and
of a second reading of the plan changed after it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - Sr opens after PHAZ, so its charge (about 1.5 fC) lands on PR with nothing to match it
       on XP: about 28 LSB at the input, beyond a 16 LSB pedestal. Every channel trips at
       count 0.
     - blocks codes rows
     - PHR falls two clocks before PHAZ, so the closed auto-zero loop stores Sr's step. Sr is
       near minimum width with a half-size dummy. The pedestal is 24 LSB over a 48-clock
       offset conversion, and a channel already high at count 0 is flagged.
     - The convert bench prints the release step of every channel (``rel_lsb``, XP - XN
       referred to the input) at every corner: at most 0.14 LSB (ss_cold). The offset bench
       prints ``release_mv`` for every sample, and no channel of the convert bench was flagged.
   * - R2
     - A full-scale input on a channel with a negative offset trips at count 1024 to 1039,
       which a 10-bit count records as 0 to 15. A dark result of -1 wraps to 1023.
     - risks codes rows
     - 11-bit Gray counter and captures, signed difference clamped to 0..1023 with uflow and
       oflow, 1072-clock signal conversion.
     - Sign-off logic bench (controller on the slice model in Icarus): a result of -1,
       full scale on channels whose trips lie at 1037 and 1039, a channel high at count 0 and
       one that never trips, and a whole frame of codes.
   * - R3
     - Six codes leave one per clock but the output phase lasts two clocks, so four codes
       would carry the next line's permutation.
     - risks codes rows
     - Codes and their permutation are double-buffered and leave during the next line's
       select and reset phases. The transistor benches run 8 clocks past the line.
     - Sign-off logic bench across two lines with different states, each code checked at
       edge 0 to 5 of the next line. The convert bench reads all six codes from the
       controller's output.
   * - R4
     - fpn_ratio taken after offset subtraction cannot exceed about 1.3, because the
       per-line offset conversion dithers the quantisation.
     - blocks fpn_ratio
     - The ratio is taken on raw signal codes (``raw = 1``). fpn_after stays on subtracted
       codes.
     - The frame bench prints ``fpn_ratio`` on raw codes (``raw = 1``) and ``fpn_after_pct``
       on subtracted codes with switching: 1.74 and 0.032 % at tt and ss_cold
       (``signoff sim`` on the extracted core's offsets, model).
   * - R5
     - One fixed 96-column draw fails 1.5 about one time in six across four corners with a
       sound design.
     - risks fpn_ratio
     - The frame bench pools 16 fixed-seed sensors at each corner and prints their spread.
     - The frame bench pools 16 sensors and prints ``fpn_ratio_min``, ``_max`` and
       ``_sigma``: single sensors range 1.45 to 2.33 at tt, sigma 0.236, against the pooled
       1.74. The spread is wider than the finding assumed, so the pooling is needed.
   * - R6
     - The planted "two channels read one column" fault cannot move any figure on a flat
       field.
     - blocks the faults check
     - A column-staircase frame and its restored-order error.
     - The project's row ``order`` (``order.err_lsb``, at most 0) runs a staircase frame
       through the model in all six states with the switch map from DC runs of the extracted
       ns_switch6: 0 at the five corners. The planted fault ``dcs_state`` gives 148 LSB at tt.
   * - R7
     - Seventeen six-column line transients and 80 offset samples add up to 250 to 280
       CPU-minutes, over 120 minutes on a 2-core machine.
     - blocks CI on 2 cores
     - A CPU budget per bench, 180 CPU-minutes in all. The offset bench is one column and
       at most 4 us.
     - ``make test`` prints each bench's simulation time from ngspice's logs after the
       sign-off run (``scripts/bench_times.py``). The complete CI run on a clean clone took 37
       minutes on an 8-core machine, and its benches 202 CPU-minutes of analysis time, over
       the 180 of the plan: the offset
       samples (about 1.4 CPU-minutes each at a 0.2 ns step) and the three-line supply
       transients take most of it. It stands in ``signoff/pending``.
   * - R8
     - At ss_hot a pixel-sized follower settles 0.5 V in 1.0 to 1.1 us.
     - risks settle
     - The bench follower is sized for weak inversion (W/L of at least 10 at L = 0.45 um).
     - settle bench at ss_hot.
   * - R9
     - The level shifter's contention is worst with slow NMOS, 0 C, DVDD 1.08 V and VDDH
       3.6 V, which no locked corner had.
     - risks codes_corners
     - ss_cold runs VDDH at 3.6 V.
     - Every row runs at ss_cold with VDDH 3.6 V. The sf crossing of ns_lvlsh is a run
       outside CI.
   * - R10
     - Noise at 85 C leaves about 140 uV for 1/f noise between the two decisions, which the
       plan did not count.
     - risks noise
     - The noise bench takes .noise through the two-decision difference, 1/f included.
     - noise bench at every corner.
   * - S1
     - With AVDD at 1.32 V and DVDD at 1.08 V, a PHAZB driver on DVDD leaves the auto-zero
       PMOS 0.24 V of gate drive while a bright pixel drives OUTN to AVDD. Its leakage onto
       XP costs several LSB over a line.
     - risks codes rows
     - The PHAZ and PHAZB drivers in ns_slice were kit inverters supplied from AVDD. The
       auto-zero switches are now thick-oxide NMOS on VDDH phases (PHAZH, and PHAZBH for
       their dummies), so no switch gate depends on AVDD or DVDD.
     - The drift bench (``benches/drift.sp``) holds a full-scale bright pixel on one column for
       a whole 1072-clock line. Its crossing runs split AVDD and DVDD both ways at ff and
       85 C. XP moved by 2.4 mV at most there, while XN fell by 15 to 19 mV (S3), so the
       split itself is not what limits a bright line.
   * - S2
     - The supply row compared single integer codes at one sine phase, so a true mean shift
       of up to 2 LSB could read as 1, and the sine locked to the line can cancel or double.
     - risks supply_shift
     - The supply bench uses six columns whose levels lie a sixth of an LSB apart and
       averages two disturbed lines of opposite sine phase against a clean line.
     - supply bench at every corner.
   * - S3
     - The input pair of ns_preamp is thin-oxide, and its gate current (about 20 pA per device
       at tt, 120 pA at ff, more with its drain pulled low) discharges the floating XP and XN.
       With CX on XN the common part cancels, but a bright pixel unbalances the pair for a
       whole line. The drift bench gives 18 LSB at the input at tt, 4.4 LSB at ss_cold and
       86 LSB at ff, 85 C with either supply split (schematic, ``signoff sim
       signoff/notch_stripe.toml drift --corner C``, and ``--corner ff_cold --at vdd=1.32
       --at temp=85`` or ``vdd=1.08``). The bench refers XP - XN to the input with an
       assumed gain of 0.43; the offset bench measured 0.34 from the ramp to XP - XN
       before CX was added, so the input figures may be up to a quarter higher.
     - blocks full-scale codes
     - Every gate and junction on XP and XN is thick oxide: an sg13_hv_nmos pair in weak
       inversion, and sg13_hv_nmos auto-zero switches 0.6 um long with half-size dummies, on
       VDDH phases from two more level shifters. The loads and the tail run in weak
       inversion, and thick-oxide triode devices with a thick-oxide reference place the
       auto-zero level at least 72 mV inside its window at ss_cold, sf_cold and ss_hot.
     - The drift bench refers XP - XN to the input through its own gain near balance and
       gives at most 0.05 LSB at 85 C at every corner (``signoff sim
       signoff/notch_stripe.toml drift --corner C --at temp=85``). The full-scale row is
       still listed in ``signoff/pending``.
   * - S4
     - The latch decides at a rising edge and the controller samples ``cmp`` at the next one,
       so count 0 of the offset conversion read the decision taken at edge 44, still in
       auto-zero, and flagged every channel with uflow.
     - blocks codes rows
     - The capture windows trail the conversions by one edge, so count k holds the decision
       of edge 45 + k or 118 + k. A mismatch draw at tt later held one channel's decision of
       edge 45 high, one clock after the release, so PHR and PHAZ now fall at edges 40 and 42
       and the preamp has three clocks to leave its auto-zero state (design note "Column:
       count 0 decided before the preamp had moved").
     - convert bench at every corner (no flag, codes within 0.81 LSB in the CI run); the Icarus controller
       bench drives ``cmp`` one edge after each decision.
   * - T1
     - A full-scale pixel held for a 1072-clock line moved XP - XN by 18 LSB at tt and 75 to
       86 LSB at ff and 85 C, through the gate current of the thin-oxide pair and the leakage
       of the thin-oxide auto-zero switch.
     - blocks codes above the window
     - Thick oxide on XP, XN, PS and PR (see S3). The auto-zero switches and their dummies
       take complementary VDDH phases from two level shifters.
     - The project's row ``fullscale`` (``benches/fullscale.sp``): one column with a bench
       pixel through a whole line with a bright step of 1000.5 LSB, the code from the clock
       edges of its two decisions, at 85 C at every corner. A schematic run at tt gave
       0.06 LSB. The first drawn column read 7.0 to 8.6 LSB, because the signal coupled onto
       the floating PR (design note "Column: full-scale gain of the drawn column"). The
       restacked capacitors read 0.06 LSB at tt and 0.40 LSB at ff_cold (``signoff sim
       signoff/notch_stripe.toml fullscale``, extracted).
   * - T2
     - With AVDD 1.32 V and DVDD 1.08 V at ff and 85 C the latch's first stage fell only to
       0.6 V, and the PMOS set devices of the second stage never set it for +-2 mV.
     - breaks function in the specified ranges
     - The first stage is a StrongARM latch on AVDD whose low side falls to VSS. Inverters on
       AVDD drive NMOS set devices of the second stage, a static latch on DVDD. The latch
       clock inverters sit on AVDD.
     - ``benches/latch.sp`` at every corner and at both splits at ff and 85 C: every case
       sets, and the 7 mV decision lies within 0.3 ns of the equal-supply one. Every row runs
       at sf_cold. The crossings record (``make crossings``) repeats the latch bench at the
       splits.
   * - T3
     - The convert bench read the reset level at the fall of PHAZ, while the bus still
       recovered from Sr's kick, so d read 0.23 to 0.33 LSB low.
     - understates codes rows
     - The reset level is read at each channel's offset decision.
     - ``tests/test_line_meas.py`` with a decaying kick at the release; convert at every
       corner. A schematic run at tt gave 0.48 LSB where the old reading gave 0.22.
   * - T4
     - The stab bench with its injections flipped printed 268 deg, and the noise referral
       passed its tests with the gain inverted, not squared or the latch term halved.
     - a wrong figure could pass
     - Known answers and a range check: a margin outside 0 to 180 deg voids the stab run, and
       a measure that fails no longer leaves the previous loop's value behind.
     - ``tests/test_stab_known_answer.py`` runs the stability deck on an ideal two-pole
       preamp (40 dB, 100 kHz and 5 MHz; 29.5 dB, 200 kHz and 20 MHz) and checks both margins
       within 1 deg, and that one reversed injection does not reproduce them.
       ``tests/test_noise_bench.py`` refers a white spectrum with a gain of 0.4 and a latch
       term with known values.
   * - T5
     - The common-mode loop was measured only in auto-zero, where it has 11 to 13 dB less
       loop gain than in the conversion state.
     - margin read in the easier state
     - The stab bench measures the loop in both states (floating nodes held in the
       conversion state) and reports the worse as ``pm_cm_deg``.
     - stab bench at every corner.
   * - T6
     - The supply bench's clean reference was the first line after the operating point.
     - a first-line effect counts as supply shift
     - Four lines: the first is not used, the second and fourth are disturbed with opposite
       sine phases, and the third is the clean reference.
     - The line bench at every corner, whose clean and disturbed lines each follow a whole
       line (D10); ``tests/test_line_bench.py``.
   * - T7
     - ns_slice had no estimated wire load on the lines that cross the six columns.
     - schematic rows read optimistic
     - The phase, clock and select lines cross the columns inside the drawn ns_column and
       ns_switch6, whose extraction carries them, and ns_slice adds a 5 fF stub from each
       driver. RAMP and VREF reach each column at a pin and carry 20 fF across the six columns.
     - convert, power, supply.
   * - T8
     - The offset bench started the latch in an unknown state and ramped at a quarter of the
       real slope.
     - a sample could be lost or misread
     - The ramp rises 1 LSB per clock from 12 LSB below the auto-zero level, the latch's
       second stage starts with CMP high through an initial condition, and a sample that
       does not start high, never goes low before the ramp or never trips fails.
     - ``tests/test_offset_post.py``; offset at tt and ss_cold.
   * - T9
     - With AVDD 1.08 V, DVDD 1.32 V, slow NMOS and fast PMOS an equal-width second stage
       never sets.
     - breaks function in the specified ranges
     - sf_cold is a locked corner, and the set devices are 16.5 times as strong as the PMOS
       they overturn there (latch bench, ``set_ratio``).
     - every row at sf_cold.
   * - T10
     - The model's frame bench with its own offset runs and a fault aimed at it would pass
       120 minutes on two cores.
     - blocks CI on 2 cores
     - A short order bench takes the switch fault, and offset runs are kept short.
     - The order bench takes the switch fault at 0.05 to 0.09 CPU-minutes a corner. The frame
       bench costs 13.0 CPU-minutes at tt against 3.6, most of it in its 12 offset runs (0.41
       to 0.65 each against 0.3), and stays listed in ``signoff/pending`` with the CI total.
   * - T11
     - The thick-oxide pair's shot noise at 4 MHz of bandwidth gives about 300 uV at 85 C.
     - risks noise
     - The ramp-to-output bandwidth is set by the preamp's own output capacitance, with
       neutralising devices that cancel the pair's gate-drain feedback onto XP and XN.
     - The stab bench's ``bw_hz`` is the row ``preamp_bandwidth`` (2 to 3 MHz at every corner)
       on the own extraction of the column (see D1), and the noise bench runs at every corner.
   * - T12
     - Without CX, XN holds about half of XP's capacitance once PR floats.
     - risks codes rows
     - CX from XN to VREF, equal to CR', stays in ns_sample and in the drawn column.
     - convert and full-scale benches.

Drawn core, model and sign-off run
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1
     - Magic gives each device whose drain and source share a net that net's whole Metal1 as
       a junction: 27.2 um² on OUTP, 25.2 on OUTN, 11.7 on XP and XN, 3.4 and 4.1 on the
       latch's X1 and X2. On that netlist the noise row read 250.6 uV at ss_hot instead of
       285.3 uV with the drawn junctions, and the preamp bandwidth 1.52 MHz instead of
       2.12 MHz.
     - a locked figure 11 % optimistic
     - The drawn blocks are signed off on the own extraction, the command's netlist with the
       tied devices' junctions set from the drawn diffusion at build time (ns_switch6 has no
       such device). The preamp bandwidth is a row of the project's own, and the preamp runs
       at 4 uA with a MOS capacitor on each output, which wins the noise back (design note
       "Preamp: noise margin on the drawn junctions").
     - Every extracted row runs on the own extraction. ``preamp_bandwidth`` (``stab.bw_hz``,
       2 to 3 MHz): 2.06 (ss_hot) to 2.65 MHz (ss_cold). Noise: 211.6 to 253.1 uV (ss_hot),
       ``signoff sim`` on commit 39fb147. pytest of the junction edit, a garbled line
       included.
   * - D2
     - Abutted columns put one column's XN lane 2 um from its neighbour's XP lane for about
       40 um (2.96 fF, 0.7 % of XN), so a full-scale neighbour moves a dark column by about
       7 LSB. Every bench repeats one column's extraction, so none sees it.
     - image crosstalk far beyond 1 LSB
     - A VSS or VREF track at the column edge, and the whole slice extracted as one layout.
     - Not built yet. The drawn slice carries a crosstalk row of the project's own (a dark
       column between full-scale neighbours, 0.5 LSB).
   * - D3
     - The stack CS', CX, CS, CR, CR' puts XP's centroid 11 um from XN's, and XN's lane is
       27 um longer (30.5 fF of wiring against 25.5).
     - matching that the plan claims and the layout lacks
     - Stack CS', CX/2, CS, CR, CX/2, CR' with lanes of equal length (see P1).
     - Not built yet. The redrawn core is judged by LVS, the extracted XP and XN wiring within
       5 % and at most 0.05 fF from PS to PR.
   * - D4
     - The convert bench ran three pairs of equal levels at n + 0.5 LSB with no mismatch, so
       every channel shared one fraction and each code was floor(d) at tt and ceil(d) at the
       other corners. The 1 LSB row then admits an analog error anywhere in a 2 LSB window.
     - the codes rows cannot see a sub-LSB error
     - The levels stay at the centres of their code bins for the locked figure, and the line
       bench prints each column's own error from the interpolated trips of both conversions,
       held to 0.5 LSB by the project's row ``trip``.
     - The line bench at tt, sf_cold and ss_hot (``signoff sim``, extracted core): ``err_lsb``
       0.50 to 0.58 LSB and ``trip_lsb`` 0.015 to 0.039 LSB, so the analog error is under a
       tenth of the quantisation. ff_cold and ss_cold have not been run on it.
       ``tests/test_line_bench.py`` holds the trip interpolation to known answers.
   * - D5
     - The full-scale bench's servo leaves d = 998.6 LSB at ff and 85 C, and a 1 LSB code
       limit admits a 2 LSB window, so the 0.5 LSB leakage budget is not resolved.
     - the leakage budget is unmeasured
     - The drift as the interpolated trip less d.
     - Not built yet. A drift row of the project's own at 0.5 LSB, 85 C, every corner.
   * - D6
     - The model's offset comes from the one-column deck, 0.1 to 1.4 LSB below the ramp's
       auto-zero level, while the six-column line trips 2 to 5 LSB below it. The agreement on
       subtracted codes sees only the fraction of that error.
     - a model several LSB off passes
     - The offset from a short run with the slice's input network, ramp loading and drivers,
       and agreement on raw offset and signal counts per channel.
     - Not built yet. The line bench keeps the model's block runs in one function of the
       model's parameter module, which that run replaces.
   * - D7
     - The frame bench's DNL (0.14 to 0.18 LSB) is the histogram's sampling noise, since the
       model has an ideal ramp, a fixed delay and a linear gain, and fpn_after leaves out the
       drift.
     - a figure presented as the converter's
     - The decision delay against overdrive and the measured drift in the model, and the DNL
       labelled as the model's floor until the ramp is on chip.
     - Not built yet (frame bench and datasheet).
   * - D8
     - The level shifters rise in 0.36 to 0.75 ns and fall in 2.1 to 2.8 ns, so PHAZBH turns
       the dummies on 1.5 to 2 ns before PHAZH opens the switches. The release step is
       positive in all 40 ss_cold samples (0.54 to 1.18 mV).
     - the dummies do not cancel
     - The dummy's edge follows the switch's, checked on the phases at the column.
     - Not built yet. A release-step check at every corner.
   * - D9
     - The first latch clock inverter sits on AVDD with a DVDD-level input: 1.37 uA static at
       ff, 85 C, AVDD 1.32 V, DVDD 1.08 V (9 nA with equal supplies), and a clock edge that
       depends on the split.
     - power at the split crossing
     - ns_clkdrv shifts CLK and CMPEN from DVDD to AVDD in cross-coupled shifters, takes
       CMPEN at the falling edge and gates the clock on AVDD. ns_ctrl's ``cmp_en`` runs the
       latch clock at the counted decisions only (edges 45 to 92 and 118 to 117 + N), and
       the clock idles low, the latch's reset. The stopped latch draws its tail current in
       reset, so the gating saves neither power nor time points.
     - Not placed yet: the line deck's time step collapsed behind the driver at every corner
       (design note "Line bench: the step collapsed behind the clock driver"), so the slice
       keeps the kit inverters and ``signoff/pending`` lists it. Driver bench at every locked
       corner and crossing (``sweeps/crossings.toml``,
       ``clkdrv``): leakage only, 39 nA from AVDD and 6 nA from DVDD at the split crossing,
       ``gate_ok`` 1 everywhere; the controller's Icarus bench checks ``cmp_en`` and a gated
       model clock; convert, offset and power at tt (design note "Latch clock driver").
   * - D10
     - Convert, supply, power and agree simulated the same six-column line four times, 338
       CPU-minutes of ngspice analysis in the clean-clone CI run on an idle 8-core machine,
       against a 2-core limit of two hours.
     - no landing on a 2-core machine
     - One line bench serves the codes, supply, power and agreement rows: a first, a clean and
       a disturbed line, the supply row from the worse disturbed line, the power from clocked
       and idle clock energies scaled to a whole line, and the bench prints its CPU time,
       time points and Newton iterations.
     - The line bench costs 21.6 to 22.3 CPU-minutes a corner at tt, sf_cold and ss_hot (line
       20.5 to 21.3, block runs about 1.05), against its share of 16, on a machine shared with
       other simulations (design note "Line bench"). Twice the analog truncation tolerance
       saved a sixth of the iterations but collapsed the step at ss_cold once the 4 uA
       preamp was in, so the deck runs the default with a 1 ns step limit, which costs more.
       A relative tolerance of 1e-3 moved every code or stopped the run, and a clock without
       breakpoints stopped the run. The bench stays in ``signoff/pending`` with the CI total.
   * - P1
     - Stacking CS', CS, CX, CR, CR' for D3 puts PS's plate beside PR's again, which cost
       0.9 % of gain in the first drawing (1.43 fF).
     - would fail fullscale and drift at every corner
     - Stack CS', CX/2, CS, CR, CX/2, CR', with at most 0.05 fF from PS to PR.
     - Not built yet (LVS, the extracted coupling, fullscale and drift rows).
   * - P2
     - A crosstalk allowance of 0.2 fF lets two neighbours move a dark column 1 to 2 LSB.
     - the shield would be sized too small
     - Net differential coupling of 0.05 fF from each neighbour's PS and 0.1 fF from its XP.
     - Not built yet (the crosstalk row on the extracted slice).
   * - P3
     - A ramp that held VREF on ramp_rst would auto-zero against the last line's top, and
       every channel would flag oflow.
     - ramp and controller each pass alone and fail together
     - The ramp follows the controller's present encoding of ramp_rst and ramp_run.
     - Not built yet. A bench in which ns_ctrl drives ns_ramp.
   * - P4
     - Gains 2 and 4 change the slope but not the start or the windows, so every code flags
       at gain 4. The ramp cannot reach VREF + 1048 LSB inside AVDD at 1.08 V with VREF at
       0.6 V.
     - gain modes and full scale fail on the on-chip ramp
     - ns_ctrl takes the gain and scales its windows, and VREF moves to 0.3 V.
     - Not built yet (codes at gains 2 and 4, controller bench cases, ramp INL).
