Design review findings
======================

The plan was reviewed before any design work by reading the specification, the plan and the
locked limits, working concrete cases by hand. Nothing was simulated in the review. The table
keeps each finding with the test or run that now covers it. A second reading of the plan
added S1 and S2. S3 and S4 were found by the first transistor runs of the whole slice.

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
     - Icarus controller bench (``tests/rtl``, run by pytest): a result of -1, trips at
       1024 to 1039, a channel high at count 0 and one that never trips.
   * - R3
     - Six codes leave one per clock but the output phase lasts two clocks, so four codes
       would carry the next line's permutation.
     - risks codes rows
     - Codes and their permutation are double-buffered and leave during the next line's
       select and reset phases. The transistor benches run 8 clocks past the line.
     - Icarus controller bench across two lines with different states. The convert bench
       reads all six codes from the controller's output.
   * - R4
     - fpn_ratio taken after offset subtraction cannot exceed about 1.3, because the
       per-line offset conversion dithers the quantisation.
     - blocks fpn_ratio
     - The ratio is taken on raw signal codes (``raw = 1``). fpn_after stays on subtracted
       codes.
     - Open: belongs to the model's frame bench, which is not built yet.
   * - R5
     - One fixed 96-column draw fails 1.5 about one time in six across four corners with a
       sound design.
     - risks fpn_ratio
     - The frame bench pools 16 fixed-seed sensors at each corner and prints their spread.
     - Open: belongs to the model's frame bench, which is not built yet.
   * - R6
     - The planted "two channels read one column" fault cannot move any figure on a flat
       field.
     - blocks the faults check
     - A column-staircase frame and its restored-order error.
     - Open: belongs to the model's frame bench, which is not built yet.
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
       of edge 45 + k or 118 + k.
     - convert bench at every corner (no flag, codes within 0.81 LSB in the CI run); the Icarus controller
       bench drives ``cmp`` one edge after each decision.

