# notch-stripe datasheet

notch-stripe is a six-column, 10-bit column-parallel single-slope ADC slice for image sensors
on IHP SG13G2. Each column samples its pixel bus on MIM capacitors, compares it with a shared
ramp in a seven-transistor preamp with capacitive auto-zero and a two-stage latch, and a shared
controller counts the ramp in Gray code. Dynamic column switching (DCS) spreads each
comparator's residual offset over three interleaved columns. At every line start a 10-bit LFSR
picks one of the six permutations of two interleaved three-way switch cells, so the column
pattern that a plain column ADC shows in dark frames falls by about the square root of three.
The technique follows "A CMOS Imager With Column-Level ADC Using Dynamic Column Fixed-Pattern
Noise Reduction" (IEEE Journal of Solid-State Circuits, 2006), Sections II to IV.

The performance tables below are generated from {{run}}. Each row says where its figure comes
from: the transistors with ns_column and ns_switch6 from their extracted layouts (wiring
capacitance only) and ns_bias, ns_lvlsh and the kit cells as schematics, the real-number model,
the controller RTL in Icarus, or the routed controller.

## Block diagram

```
 pixel buses       ns_switch6 (2 x ns_dcs3)       ns_column (x6)
 COL0..COL5 ---[hv sel1..3]--n--[hv sel4,5]-- CH --[Ss]-- PS --||CS--+-- XP --+
                                                 \--[Sr]-- PR --||CS'-+-- XN --+-- ns_preamp -- ns_latch -- CMP
                                      RAMP --||CR-- XP    VREF --||CR'-- XN
 SEL1..5, PHR, PHS, PHAZ --[ns_lvlsh x9]-- SELH1..5, PHRH, PHSH, PHAZH, PHAZBH (VDDH)
 CLK --[kit inverters on AVDD]-- latch clock
 IREF --[ns_bias]-- VBN, VBP, VBL
 CMP0..5 --> ns_ctrl (sequencer, LFSR, Gray counter, captures, subtraction, column-order restore)
```

## Supplies and operating range

| Supply | Range | Use |
|---|---|---|
| AVDD | 1.08 to 1.32 V | preamp, latch first stage, bias, latch clock drivers |
| DVDD | 1.08 to 1.32 V | latch second stage, level-shifter inputs, controller |
| VDDH | 3.0 to 3.6 V | select lines, sampling and auto-zero switch gates, pixel supply |
| VSS | 0 V | single ground, substrate tie |

AVDD and DVDD may sit anywhere in their range independently of each other. The slice is
specified from 0 to 85 C. IREF is 1 uA from the chip reference.

## Ports of the slice

| Port | Direction | Description |
|---|---|---|
| COL0..COL5 | analog in | pixel column buses, 0.6 to 1.6 V, reset level at most 1.6 V, signal up to 0.5 V below it |
| RAMP | analog in | single-slope ramp, 1 LSB (0.488 mV) per clock, from the ramp generator |
| VREF | analog in | ramp reference and auto-zero level of the ramp plates, 0.6 V |
| IREF | analog in | 1 uA bias reference |
| CLK | in | 25 MHz conversion clock |
| SEL1..SEL5 | in | DCS select lines from ns_ctrl, DVDD logic |
| PHR, PHS, PHAZ | in | reset-sample, signal-sample and auto-zero phases from ns_ctrl, DVDD logic |
| CMP0..CMP5 | out | comparator decisions, one per channel, DVDD logic |

## Ports of the controller (ns_ctrl)

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | in | 25 MHz clock and asynchronous active-low reset |
| line_start | in | starts one line |
| dcs_en | in | 1 switches the DCS state at every line, 0 holds the identity permutation |
| raw | in | 1 sends the raw signal count instead of the offset-subtracted code |
| cmp[5:0] | in | comparator outputs |
| phaz, phr, phs, sel[5:1] | out | phases and switch state |
| ramp_rst, ramp_run | out | ramp generator controls |
| dout[10:0], dcol[2:0], dvalid | out | one code per clock in column order |
| uflow, oflow | out | range flags of the code on dout |

## Line timing

The clock is 25 MHz. A line takes 1192 clocks (47.7 us), so a 256-line frame takes 12.2 ms.

| Phase | Clocks | Action |
|---|---|---|
| Select | 4 | the LFSR steps and the select lines switch |
| Reset and auto-zero | 36 | PHAZ, PHR and PHS are high while the bus settles to the reset level |
| Release | 5 | PHR falls at clock 40 and PHAZ at clock 42, and the ramp holds its start until count 0 at clock 45 |
| Offset conversion | 48 | the ramp rises from 24 LSB below VREF and each channel's Gray count is captured |
| Transfer | 25 | the ramp returns to its start and the pixel steps to its signal level |
| Signal conversion | 1072 | the ramp rises 1 LSB per clock and the counts are captured |
| End | 2 | PHS falls, and the codes and their permutation move to the output buffer |

The six codes of a line leave on dout, one per clock in column order, during the next line's
select and reset phases.

## Codes and modes

The counts are 11-bit Gray codes. The code is the signal count less the offset count, clamped
to 0..1023. A channel that is already high at count 0 of either conversion is flagged uflow,
and one that has not tripped by the end of a conversion, or whose difference exceeds 1023, is
flagged oflow.

| dcs_en | raw | Output |
|---|---|---|
| 1 | 0 | offset-subtracted codes, DCS on (normal operation) |
| 0 | 0 | offset-subtracted codes, identity permutation |
| 1 or 0 | 1 | raw signal counts, for FPN measurements of the comparators' offsets |

## Performance

The limits are the specification's and the project's own rows. A figure is the worst over
the corners that the row names, or over the five corners of the sign-off configuration where it
names none: tt (27 C, 1.2 V, VDDH 3.3 V), ss_hot (85 C, 1.08 V, VDDH 3.0 V), ss_cold (0 C,
1.08 V, VDDH 3.6 V), ff_cold (0 C, 1.32 V, VDDH 3.6 V) and sf_cold (0 C, AVDD 1.08 V, DVDD
1.32 V, VDDH 3.6 V), with wcs passives at the slow corners and bcs at the fast one. The
sign-off status is the text of the run's own table. That table calls the transistor rows
"on the schematic", because the configuration's library key names the schematics, while the
cell netlist of every one of those runs holds ns_column and ns_switch6 as extracted by Magic.

{{rows:notch_stripe}}

### Drawn blocks on their own

{{rows:ns_column}}

{{rows:ns_switch6}}

## Plots

![Transfer curve and DNL of the model over the full ramp](datasheet_transfer.png)

The frame bench takes its column pattern on raw codes of a flat field at half scale, where
the comparators' offsets show as they would in a dark frame.

![Raw codes of a flat field with and without switching, model](datasheet_frame.png)

![Input-referred noise density of the column, .noise on the extracted core at tt](datasheet_noise.png)

![ns_column layout](ns_column_layout.png)

![ns_switch6 layout](ns_switch6_layout.png)

## Not built

The ramp generator and the 4T pixel column bias are not part of this slice. The benches drive
RAMP from a source through 500 ohm and bias each pixel bus with a 1 uA source.
