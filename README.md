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
`bash .ci/run` on a clean clone of commit 41b5edf (`signoff run signoff/notch_stripe.toml`),
at the corners that each row names, or all five locked corners where it names none. Later
commits change only documents and the pending list. The real-number model does not exist yet.

| Row | Figure | Limit | Worst (corner) | Range over corners |
|---|---|---|---|---|
| codes_typ | convert.err_lsb | 1 LSB at tt | 0.51 LSB (tt) | |
| codes_corners | convert.err_lsb | 2 LSB | 1.47 LSB (ff_cold) | 0.49 to 1.47 LSB |
| offset_sigma | offset.vos_mv, sigma of 40 samples | 1.5 mV | 1.25 mV (ss_cold) | 0.96 mV (tt) to 1.25 mV (ss_cold) |
| noise | noise.vn_uv, estimate from .noise and kT/C | 300 uV | 232 uV (ss_hot) | 198 to 232 uV; not measured at ss_cold |
| settle | settle.t_us | 1 us at ss_hot | 0.88 us (ss_hot) | |
| power | power.p_col_uw | 15 uW at tt | 9.5 uW (tt) | |
| az_stability | stab.pm_az_deg | at least 45 deg | 90.6 deg (ff_cold) | 90.6 to 90.9 deg |
| cm_stability | stab.pm_cm_deg, the worse of auto-zero and conversion | at least 45 deg | 89.3 deg (ff_cold) | 89.3 to 92.8 deg |
| cm_sense (own row) | stab.cm_balance | at least 0.9 | 1.0 | 1.0 at every corner |
| fullscale (own row) | fullscale.err_lsb, 85 C | 1 LSB | 8.6 LSB (ff_cold) | 7.0 to 8.6 LSB; missed |

The supply row's four-line bench was still running when this table was written, and its
figures are in the CI log of the landing. `signoff/pending` lists the rows that are missed or
not measured (fullscale, and noise at ss_cold), with their figures, and every row, cell and
fault not yet built.

Each drawn block has its own configuration with one row on the block alone, and `signoff run`
on each ended SIGNOFF PASS in the helper branches that drew them: zero DRC errors, an LVS match
and the row on the extracted netlist. ns_column is 20 um wide and 169.1 um high, and its
configuration also catches the planted swap of the input pair's cross-connection in LVS. The
planted fault in which both triode devices sense OUTP moves stab.cm_balance to 0.5 at tt
(`signoff sim signoff/notch_stripe.toml stab --corner tt` on a patched clone, extracted).

| Block | Row | Limit | Figure |
|---|---|---|---|
| ns_column | decision_delay, from the deciding clock edge to CMP at 1 LSB of overdrive | 40 ns | 5.4 ns at tt with the latch tails at 4 uA (`signoff sim signoff/ns_column.toml column_delay --corner tt`) |
| ns_switch6 | path_res, worst path from a bus at 1.6 V, VDDH 3.0 V | 25 kohm | tt 13.2, ss_hot 20.2, ff_cold 9.7 kohm |

The plan's preamp bandwidth of 2 to 3 MHz holds on the schematic (2.13 to 2.79 MHz) but not
with the drawn output wiring: the stab bench gives 1.22 MHz (ss_hot) to 1.63 MHz (ff_cold) on
the extracted column. The ramp must therefore step to its start within about 18 ns of the
release (design note "Column: count 0 decided before the preamp had moved").

The drift bench and the latch bench are diagnostics that run outside CI
(`signoff sim sweeps/crossings.toml drift --corner C --at temp=85`). The crossings record
(`make crossings`) has not run to its end on the final circuit, and the mismatch record
(`make mismatch`, doc/mismatch.rst) holds the nominal run and one of its five draws.

The benches take more than the plan's 190 CPU-minutes of analysis: under the load of the CI run
a convert line took about 25 minutes, a full-scale line about 13 and an offset sample about
1.1, and `make times` prints each bench's time after the sign-off run.

## Using it

You need the tools of this machine: ngspice 45 with XSPICE d_cosim, xschem, Magic, Icarus Verilog,
the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy and pytest, and `signoff`,
the sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff`
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`).

```
make sim     # the six-column conversion at tt: input, code and error per column
make test    # Python tests, then signoff run on each configuration in signoff/, then the pending list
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
| benches/ | ngspice decks, one per sign-off bench |
| scripts/ | measurements and post-processing in Python |
| tests/ | pytest tests, the Icarus controller bench, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review findings and design notes |
