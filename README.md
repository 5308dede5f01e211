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

ns_column and ns_switch6 are drawn in Magic, so every row below simulates them from their
extracted netlists (wiring capacitance only), with ns_bias, ns_lvlsh and the kit cells as
schematics and estimated loads on the line stubs of ns_slice. The figures come from a
`bash .ci/run` on a clean clone of commit b94d524 with an empty HOME (`signoff run
signoff/notch_stripe.toml`), at the corners that each row names, or all five locked corners
where it names none. That run ended SIGNOFF FAIL, because its supply bench stopped at sf_cold
(below). Later commits change only documents, the pending list and the supply bench's step
limit. The model rows (fpn_ratio, dnl, fpn_after, the synthetic 3% test and order) come
from `signoff sim` runs of the model benches, listed in design note "Model benches".

| Row | Figure | Limit | Worst (corner) | Range over corners |
|---|---|---|---|---|
| codes_typ | convert.err_lsb | 1 LSB at tt | 0.49 LSB (tt) | |
| codes_corners | convert.err_lsb | 2 LSB | 0.61 LSB (ss_cold) | 0.49 to 0.61 LSB |
| offset_sigma | offset.vos_mv, sigma of 40 samples | 1.5 mV | 1.14 mV (ss_cold) | 0.90 mV (tt) to 1.14 mV (ss_cold) |
| noise | noise.vn_uv, estimate from .noise and kT/C | 300 uV | 251 uV (ss_hot) | 214 to 251 uV |
| supply_shift | supply.shift_lsb | 1 LSB | 0.083 LSB (ss_hot) | 0 to 0.083 LSB at four corners; not measured at sf_cold |
| settle | settle.t_us | 1 us at ss_hot | 0.88 us (ss_hot) | |
| power | power.p_col_uw | 15 uW at tt | 9.5 uW (tt) | |
| az_stability | stab.pm_az_deg | at least 45 deg | 91.3 deg (ff_cold) | 91.3 to 92.5 deg |
| cm_stability | stab.pm_cm_deg, the worse of auto-zero and conversion | at least 45 deg | 88.6 deg (ff_cold) | 88.6 to 92.1 deg |
| cm_sense (own row) | stab.cm_balance | at least 0.9 | 1.0 | 1.0 at every corner |
| fullscale (own row) | fullscale.err_lsb, 85 C | 1 LSB | 0.40 LSB (ff_cold) | 0.01 to 0.40 LSB |

At sf_cold the supply bench stopped with "timestep too small" 8.26 us into its first line
(design note "Supply bench: time step too small at sf_cold"). After that run the bench gained
a 1 ns step limit, and at sf_cold it then gives 0 LSB (`signoff sim signoff/notch_stripe.toml
supply --corner sf_cold`, extracted); it has not been through the whole sign-off since. The planted fault in which both triode devices sense OUTP was caught in the same
run.

Each drawn block has its own configuration with one row on the block alone. Both ended SIGNOFF
PASS in the same CI run: zero DRC errors, an LVS match and the row on the extracted netlist.
ns_column is 20 um wide and 169.1 um high, and its configuration also catches the planted swap
of the input pair's cross-connection in LVS.

| Block | Row | Limit | Figure |
|---|---|---|---|
| ns_column | decision_delay, from the deciding clock edge to CMP at 1 LSB of overdrive | 40 ns | 4.99 to 6.47 ns, worst at ss_cold (CI run, `signoff run signoff/ns_column.toml`) |
| ns_switch6 | path_res, worst path from a bus at 1.6 V, VDDH 3.0 V | 25 kohm | 9.7 to 20.2 kohm, worst at ss_hot (CI run, `signoff run signoff/ns_switch6.toml`) |

The plan's preamp bandwidth of 2 to 3 MHz holds on the schematic (2.13 to 2.79 MHz). On the
extracted column the stab bench gives 1.52 MHz (ss_hot) to 2.03 MHz (ff_cold) in the CI run,
but the extraction gives each device whose drain and source share a net that net's whole
Metal1 as a second junction, 25 to 27 um2 on each preamp output. `make junction`
(`scripts/junction_check.py`) reruns the stab bench on the sign-off run's netlists with the
drawn junctions and gives 2.01 MHz (ss_hot) to 2.63 MHz (ss_cold), 2.30 MHz at tt, on the
CI run's netlists (run by hand after that run, whose failed sign-off stopped `make test`
before it; design note "Column: preamp bandwidth of the drawn outputs"). `signoff/pending` keeps the
bandwidth as a tool item.

The records outside CI ran on commit 5c9170a, whose circuit is that of the CI run.
`make crossings` (doc/crossings.rst) gives every block's row at the seven crossings, with the
full-scale line at 0.40 and 0.59 LSB at ff and 85 C with the supplies split both ways.
`make mismatch` (doc/mismatch.rst) gives errors of -0.60 to +0.99 LSB on the 24 columns of
draws 1, 2, 4 and 5. Draw 3 stops at a column whose bench pixel carries mismatch as well and
steps its bus by -2.6 LSB, which converts to 0 with uflow, as it must. The drift bench and the
latch bench are diagnostics outside CI (`signoff sim sweeps/crossings.toml drift --corner C
--at temp=85`).

The benches take more than the plan's 190 CPU-minutes of analysis: `make times` on the CI
run's folder gives 418 CPU-minutes (convert 97, fullscale 62, offset 50, supply 191, power 17,
settle 1), with all corners sharing 8 cores.

## Using it

You need the tools of this machine: ngspice 45 with XSPICE d_cosim, xschem, Magic, Icarus Verilog,
Verilator, Yosys, OpenROAD with the stock flow (ORFS) in `$FLOW_HOME`, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy and pytest (and Matplotlib for the datasheet's
plots), and `signoff`, the sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff`
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`).

```
make sim     # the six-column conversion at tt: input, code and error per column
make test    # Python tests, signoff run on each configuration in signoff/, the bandwidth check, bench times, the pending list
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
