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
 IREF --[ns_bias]-- VBN, VBP, VBL (shared by the six columns)
 CMP0..5 --> ns_ctrl (sequencer, LFSR, Gray counter, captures, subtraction, column-order restore)
```

## Results

Every figure names the run that made it and whether it comes from the schematic, an extracted
layout or the model. The limits are the specification's.

All figures below are schematic runs with estimated wire loads: no block is drawn yet, and the
real-number model does not exist yet. They come from the sign-off run of `make test` in CI on a
clean clone (`signoff run signoff/notch_stripe.toml`, verdict SIGNOFF OPEN), at the corners that
each row names, or all four locked corners where it names none. The per-corner ranges come from
the run logs of that run.

| Row | Figure | Limit | Worst (corner) | Range over corners |
|---|---|---|---|---|
| codes_typ | convert.err_lsb | 1 LSB at tt | 0.22 LSB (tt) | |
| codes_corners | convert.err_lsb | 2 LSB | 0.81 LSB (ff_cold) | 0.15 to 0.81 LSB |
| offset_sigma | offset.vos_mv, sigma of 40 samples | 1.5 mV | 0.95 mV (tt) | 0.83 mV (ss_cold) to 0.95 mV (tt) |
| noise | noise.vn_uv, estimate from .noise and kT/C | 300 uV | 233 uV (ss_hot) | 174 to 233 uV |
| supply_shift | supply.shift_lsb | 1 LSB | 0.58 LSB (ss_cold) | 0 to 0.58 LSB |
| settle | settle.t_us | 1 us at ss_hot | 0.87 us (ss_hot) | |
| power | power.p_col_uw | 15 uW at tt | 6.4 uW (tt) | |
| az_stability | stab.pm_az_deg | at least 45 deg | 78.6 deg (ss_cold) | 78.6 to 87.8 deg |
| cm_stability | stab.pm_cm_deg | at least 45 deg | 100.0 deg (ss_hot) | 100.0 to 113.5 deg |

### Drawn blocks

ns_switch6 and ns_column are drawn in Magic and listed with their layouts, so the rows above
now simulate them from their extracted netlists (wiring capacitance only), and ns_sample,
ns_preamp and ns_latch have lost their estimated wire loads. The table above predates this and
has not been rerun at every corner. Each drawn block has its own configuration with one row on
the block alone, and `signoff run` on each ended SIGNOFF PASS: zero DRC errors, an LVS match,
and the row below on the extracted netlist. ns_column is 20 um wide and 164.9 um high, and
its configuration also catches the planted swap of the input pair's cross-connection in LVS.

| Block | Row | Limit | Figure at each corner |
|---|---|---|---|
| ns_column | decision_delay, delay from the deciding clock edge to CMP at 1 LSB of overdrive | 40 ns | tt 16.3, ss_cold 19.3, ff_cold 16.1, sf_cold 16.1 ns |
| ns_switch6 | path_res, worst path from a bus at 1.6 V, VDDH 3.0 V | 25 kohm | tt 13.2, ss_hot 20.2, ff_cold 9.7 kohm |

With the extracted column, single runs at tt gave (`signoff sim signoff/notch_stripe.toml BENCH
--corner tt`, the offset bench with `--samples 0`): offset.vos_mv 0.23 mV, noise.vn_uv 206 uV,
settle.t_us 0.76 us, stab.pm_az_deg 90.6 deg and stab.pm_cm_deg 90.0 deg. The drift bench,
which now runs outside CI (`signoff sim sweeps/crossings.toml drift --corner tt`), gave
0.003 LSB. The convert bench at tt gave codes_typ 1.37 LSB, over its 1 LSB limit, with every
channel's error negative (-0.45 to -1.37 LSB); this run also has the slice's new estimated
loads on the lines across the columns, and the cause is not yet found. The preamp's
bandwidth from RAMP falls from 2.6 MHz on the schematic to 1.4 MHz with the drawn output
wiring (design note "Column layout: wiring on the preamp outputs").

The whole CI run took 37 minutes on 8 cores, and its benches 202 CPU-minutes of ngspice analysis
time (`make times`), over the plan's 180.

The rows fpn_ratio, model_agree, logic_bench, logic_reset, flow_setup, flow_hold and
flow_violations have no bench yet, and `signoff/pending` lists them with every cell and planted
fault still to be built.

The drift bench is not a row. It holds a full-scale bright pixel on one column for a whole
1072-clock line and reports the change of XP - XN referred to the input, through the gain from
the bus to XP - XN that it measures on a 2 mV dip near balance. The input pair and the
auto-zero switches are thick-oxide, and the bench gives at most 0.05 LSB (ff_cold at 85 C;
schematic, `signoff sim signoff/notch_stripe.toml drift --corner C --at temp=85` at every
corner). The benches of the rows run a 128-code window and do not reach this case, so the
codes rows above say nothing about codes near full scale until the full-scale row exists.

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
