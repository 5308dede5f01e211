# notch-stripe

notch-stripe is a six-column, 10-bit column-parallel single-slope ADC slice for a
capsule-endoscope image sensor on IHP SG13G2. Each column samples its pixel bus on MIM
capacitors, compares it with a shared ramp in a seven-transistor preamp and a two-stage latch,
and a shared controller counts the ramp in Gray code. Dynamic column switching (DCS) sets it
apart: at every line start a 10-bit LFSR picks one of the six permutations of two interleaved
three-way switch cells, so each comparator reads a different column of its group and its
residual offset is spread over three interleaved columns instead of drawing a stripe. The
principle, the switching cell and the comparator follow "A CMOS Imager With Column-Level ADC
Using Dynamic Column Fixed-Pattern Noise Reduction" (IEEE Journal of Solid-State Circuits,
2006), Sections II to IV.

## Block diagram

```
 pixel buses       ns_switch6 (2 x ns_dcs3)       ns_column (x6)
 COL0..COL5 ---[hv sel1..3]--n--[hv sel4,5]-- CH --[Ss]-- PS --||CS--+-- XP --+
                                                 \--[Sr]-- PR --||CS'-+-- XN --+-- ns_preamp -- ns_latch -- CMP
                                      RAMP --||CR-- XP    VREF --||CR'-- XN
 SEL1..5, PHR, PHS, PHAZ --[ns_lvlsh x9]-- SELH1..5, PHRH, PHSH, PHAZH, PHAZBH (VDDH)
 CLK --[kit inverters on AVDD]-- latch clock
 IREF --[ns_bias]-- VBN, VBP, VBL (shared by the six columns; latch tails at 4 uA)
 CMP0..5 --> ns_ctrl (sequencer, LFSR, Gray counter, captures, subtraction, column-order restore)
```

## Results

Every figure names the run that made it and whether it comes from the schematic, an extracted
layout or the model. The limits are the specification's.

ns_column and ns_switch6 are drawn in Magic, so every transistor row below simulates them from
their extracted netlists (wiring capacitance only), with ns_bias, ns_lvlsh and the kit cells as
schematics and estimated loads on the line stubs of ns_slice. The figures come from a
`bash .ci/run` on a clean clone of commit 54a637b with an empty HOME (`signoff run` on each
configuration), at the corners that each row names, or all five locked corners where it names
none. Every configuration ended SIGNOFF PASS, and the four planted faults were caught. Later
commits change documents, the datasheet and its plots, and take one helper of the agree bench
from the model's parameter module (no change in behaviour, pytest). The datasheet
(doc/datasheet.md) lists every row with its source, generated from that run.

| Row | Figure | Limit | Worst (corner) | Range over corners | From |
|---|---|---|---|---|---|
| codes_typ | convert.err_lsb | 1 LSB at tt | 0.49 LSB (tt) | | extracted core |
| codes_corners | convert.err_lsb | 2 LSB | 0.61 LSB (ss_cold) | 0.49 to 0.61 LSB | extracted core |
| offset_sigma | offset.vos_mv, sigma of 40 samples | 1.5 mV | 1.14 mV (ss_cold) | 0.90 mV (tt) to 1.14 mV | extracted core |
| noise | noise.vn_uv, estimate from .noise and kT/C | 300 uV | 251 uV (ss_hot) | 214 to 251 uV | extracted core |
| supply_shift | supply.shift_lsb | 1 LSB | 0.083 LSB (tt, ss_hot) | 0 to 0.083 LSB | extracted core |
| settle | settle.t_us | 1 us at ss_hot | 0.88 us (ss_hot) | | extracted core |
| power | power.p_col_uw | 15 uW at tt | 9.5 uW (tt) | | extracted core |
| az_stability | stab.pm_az_deg | at least 45 deg | 91.3 deg (ff_cold) | 91.3 to 92.5 deg | extracted core |
| cm_stability | stab.pm_cm_deg, the worse of auto-zero and conversion | at least 45 deg | 88.6 deg (ff_cold) | 88.6 to 92.1 deg | extracted core |
| fpn_ratio | frame.fpn_ratio, 16 sensors pooled | at least 1.5 | 1.738 (sf_cold) | 1.738 to 1.740 | model |
| dnl (stretch) | frame.dnl_lsb | 0.5 LSB | 0.18 LSB (ss_hot) | 0.14 to 0.18 LSB | model |
| fpn_after (stretch) | frame.fpn_after_pct | 0.1 %FS | 0.032 % (ss_cold) | | model |
| model_agree | agree.diff_lsb | 1 LSB | 1 LSB (tt, ss_hot) | 0 to 1 LSB | model against extracted core |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 | | RTL and model, Icarus |
| flow_setup, flow_hold | flow slack, slow and fast Liberty, 5% derate | at least 0 | 16.79 ns, 0.10 ns | | routed controller |
| flow_violations | routing and antenna violations | 0 | 0 | | routed controller |
| cm_sense (own row) | stab.cm_balance | at least 0.9 | 1.0 | 1.0 at every corner | extracted core |
| fullscale (own row) | fullscale.err_lsb, 85 C | 1 LSB | 0.40 LSB (ff_cold) | 0.01 to 0.40 LSB | extracted core |
| fpn_synthetic (own row) | synthetic.fpn_ratio_synthetic, 3% column FPN | 1.58 to 1.88 at tt | 1.774 (tt) | | model |
| order (own row) | order.err_lsb | 0 LSB | 0 | 0 at every corner | model, extracted switch block |

The circuit and the benches have changed since that run, and no clean-clone CI run of the
present circuit had finished when this page was written, so the table keeps that run's
figures. The changes are these.

- One line bench (`scripts/line_bench.py`, design note "Line bench") replaces the convert,
  supply, power and agree benches. It runs a first, a clean and a disturbed line of the slice
  at each corner, so the codes, supply, power and agreement rows read line.err_lsb,
  line.shift_lsb, line.p_col_uw and line.agree_lsb. The project's row trip (line.trip_lsb,
  0.5 LSB at every corner) holds each column's error from the interpolated trips of both
  conversions. Before the preamp change below, it ran at tt, sf_cold and ss_hot (`signoff
  sim`, extracted core) with every row it serves met: err_lsb 0.50 to 0.58 LSB, trip_lsb 0.015
  to 0.039 LSB, shift_lsb 0, p_col_uw 9.44 uW at tt and agree_lsb 1, 0 and 1 LSB, at 21.6 to
  22.3 CPU-minutes a corner. Its deck now runs with a 1 ns step limit (design note "Line
  bench: the step collapsed behind the clock driver").
- The drawn column is signed off on the project's own extraction, and the preamp runs at 4 uA
  with a MOS capacitor on each output (see below).
- The controller has an output cmp_en and a driver ns_clkdrv that shifts the latch clock to
  AVDD and gates it, but the slice keeps its kit inverters, because the line deck's time step
  collapsed behind the driver (listed in `signoff/pending`).

The model places each conversion one code above the transistors at tt and ss_hot
(design note "Model: one code above the transistors at tt"). The routed controller has 2,603
cells, above the plan's 2,000.

Each drawn block has its own configuration with one row on the block alone. Both ended SIGNOFF
PASS in the same CI run: zero DRC errors, an LVS match and the row on the extracted netlist.
ns_column is 20 um wide and 185.1 um high (169.1 um in the CI run, before the preamp change), and its configuration also catches the planted swap
of the input pair's cross-connection in LVS.

| Block | Row | Limit | Figure |
|---|---|---|---|
| ns_column | decision_delay, from the deciding clock edge to CMP at 1 LSB of overdrive | 40 ns | 4.99 to 6.47 ns, worst at ss_cold (CI run, `signoff run signoff/ns_column.toml`) |
| ns_switch6 | path_res, worst path from a bus at 1.6 V, VDDH 3.0 V | 25 kohm | 9.7 to 20.2 kohm, worst at ss_hot (CI run, `signoff run signoff/ns_switch6.toml`) |

Magic gives each device whose drain and source share a net that net's whole Metal1 as a
junction, 25 to 27 um2 on each preamp output, which made the CI run's noise figure above read
optimistic. The drawn column is therefore signed off on the project's own extraction:
`make layout` runs `scripts/own_extraction.py`, which sets those devices' junctions from the
drawn diffusion in the command's netlist and writes `build/drawn/ns_column.spice` (design note
"Column: preamp bandwidth of the drawn outputs"). ns_switch6 has no such device. On that
netlist the old preamp gave 285.3 uV at ss_hot, and the preamp now runs at 4 uA with a MOS
capacitor on each output (design note "Preamp: noise margin on the drawn junctions"). With it
`signoff sim` gives 211.6 to 253.1 uV (ss_hot) for the noise row and 2.06 (ss_hot) to
2.65 MHz (ss_cold) for the project's own row `preamp_bandwidth` (`stab.bw_hz`, 2 to 3 MHz at
every corner), on the extracted core. The CI run above predates both changes. A clean-clone
CI run of commit ba8b953, still running when this page was written, gave the same noise and
bandwidth figures (211.6 to 253.1 uV, 2.06 to 2.65 MHz) and fullscale 0.018 to 0.154 LSB at
the four corners that had finished, while its line bench stopped with "timestep too small" at
ff_cold and sf_cold (listed in `signoff/pending`). At the other corners its line bench gave
err_lsb 0.503 (tt), 0.568 (ss_cold) and 0.614 LSB (ss_hot), trip_lsb 0.024 to 0.044 LSB,
shift_lsb 0, 0 and 1 LSB (ss_hot, at the limit), p_col_uw 10.40 uW at tt and agree_lsb 0, 1
and 1 LSB, at 29.1 to 32.9 CPU-minutes a corner with the 1 ns step limit.

The records outside CI ran on commit 5c9170a, whose circuit is that of the CI run.
`make crossings` (doc/crossings.rst) gives every block's row at the seven crossings, with the
full-scale line at 0.40 and 0.59 LSB at ff and 85 C with the supplies split both ways.
`make mismatch` (doc/mismatch.rst) gives errors of -0.60 to +0.99 LSB on the 24 columns of
draws 1, 2, 4 and 5. Draw 3 stops at a column whose bench pixel carries mismatch as well and
steps its bus by -2.6 LSB, which converts to 0 with uflow, as it must. The drift bench and the
latch bench are diagnostics outside CI (`signoff sim sweeps/crossings.toml drift --corner C
--at temp=85`).

The benches take far more than the plan's 170 CPU-minutes of analysis: `make times` on the CI
run's folder gave 570 CPU-minutes of ngspice analysis (supply 263, agree 89, convert 78,
fullscale 54, offset 40, frame 30, power 16, settle 1), with all corners sharing 8 cores, and
the run took about 105 minutes on this machine (13:16 to 15:00). `make times` now also prints
each bench's time points and Newton iterations, which do not move with the machine's load,
every planted fault's runs, and the wall and CPU time of each CI step (`build/times/steps.txt`),
with the total over two cores against the plan's 100 minutes.

## Using it

You need the tools of this machine: ngspice 45 with XSPICE d_cosim, xschem, Magic, Icarus Verilog,
Verilator, Yosys, OpenROAD with the stock flow (ORFS) in `$FLOW_HOME`, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy and pytest (and Matplotlib for the datasheet's
plots), and `signoff`, the sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff`
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`).

```
make sim     # the line bench at tt: the clean line's input, code, error and trip error per column
make test    # Python tests, signoff run on each configuration in signoff/, bench and step times, the pending list
make logic   # the controller's self-checking bench on the slice model, in Icarus
make flow    # the controller through the stock OpenROAD flow, with its slack and violations
```

The datasheet (doc/datasheet.md) is generated from a CI run's sign-off folder:

```
python3 scripts/datasheet.py BUILD/signoff --run "the clean-clone CI run of COMMIT"
python3 scripts/datasheet_plots.py BUILD/signoff --run "the clean-clone CI run of COMMIT"
```

`make` alone builds the netlists of the leaf cells from their xschem schematics, the layout of
each drawn block from its Magic script (`make layout`), and the Icarus image of the controller.
A drawn block has its own configuration (`signoff/ns_switch6.toml`, `signoff/ns_column.toml`),
which `make test` runs too.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: ns_dcs3, ns_sample, ns_preamp, ns_latch, ns_bias, ns_lvlsh |
| spice/ | levels above the leaves: ns_switch6, ns_column, ns_slice, and the controller's bench wrapper ns_ctrl_io |
| layout/ | Magic scripts of the drawn blocks: ns_switch6, ns_column |
| rtl/ | ns_ctrl (SystemVerilog) and its d_cosim wrapper |
| flow/ | the controller's configuration, constraints and timing script for the stock OpenROAD flow |
| model/ | real-number SystemVerilog model of the comparator, the slice and the bench ramp, and the frame testbench |
| benches/ | ngspice decks, one per sign-off bench |
| scripts/ | measurements and post-processing in Python |
| tests/ | pytest tests, the Icarus controller bench, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review findings and design notes |
