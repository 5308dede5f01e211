Column-bus settling through the switch matrix
.include sg13g2_stdcell.spice
.include spice/ns_switch6.sp
.include spice/ns_column.sp
.include benches/pixel.sp

.param vdd=1.2 vddh=3.3
.param gate_high=2.45 gate_low=1.87
.param t_fall=2u t_rise=3.5u

* supplies
vdvdd DVDD 0 {vdd}
vvddh VDDH 0 {vddh}
vvss VSS 0 0

* pixels, all six stepped by one gate source through their own 1 kohm
vgate GATE 0 pwl(0 {gate_high} {t_fall} {gate_high} {t_fall+1n} {gate_low} {t_rise} {gate_low} {t_rise+1n} {gate_high})
rg0 GATE G0 1k
rg1 GATE G1 1k
rg2 GATE G2 1k
rg3 GATE G3 1k
rg4 GATE G4 1k
rg5 GATE G5 1k
xpixel0 COL0 G0 VDDH VSS ns_pixel
xpixel1 COL1 G1 VDDH VSS ns_pixel
xpixel2 COL2 G2 VDDH VSS ns_pixel
xpixel3 COL3 G3 VDDH VSS ns_pixel
xpixel4 COL4 G4 VDDH VSS ns_pixel
xpixel5 COL5 G5 VDDH VSS ns_pixel

* replica pixel for finding the gate levels of a 1.6 V and a 1.1 V bus
vcal GCAL 0 2.4
xcal COLCAL GCAL VDDH VSS ns_pixel

* select and phase logic: state 0, then state 4 (SELH2 and SELH5) from 40 ns.
* PHS and PHR start high because the operating point does not converge with PS and
* PR floating behind open switches; PHR falls as at edge 40 of a line.
vsel1 SEL1S 0 pwl(0 {vdd} 40n {vdd} 41n 0)
vsel2 SEL2S 0 pwl(0 0 40n 0 41n {vdd})
vsel3 SEL3S 0 0
vsel4 SEL4S 0 pwl(0 {vdd} 40n {vdd} 41n 0)
vsel5 SEL5S 0 pwl(0 0 40n 0 41n {vdd})
vphs PHSS 0 {vdd}
vphr PHRS 0 pwl(0 {vdd} 1680n {vdd} 1681n 0)
rsel1 SEL1S SEL1R 1k
rsel2 SEL2S SEL2R 1k
rsel3 SEL3S SEL3R 1k
rsel4 SEL4S SEL4R 1k
rsel5 SEL5S SEL5R 1k
rphs PHSS PHSR 1k
rphr PHRS PHRR 1k
xbsel1 SEL1 SEL1R DVDD VSS sg13g2_buf_1
xbsel2 SEL2 SEL2R DVDD VSS sg13g2_buf_1
xbsel3 SEL3 SEL3R DVDD VSS sg13g2_buf_1
xbsel4 SEL4 SEL4R DVDD VSS sg13g2_buf_1
xbsel5 SEL5 SEL5R DVDD VSS sg13g2_buf_1
xbphs PHS PHSR DVDD VSS sg13g2_buf_1
xbphr PHR PHRR DVDD VSS sg13g2_buf_1
xshift1 SEL1 SELH1 DVDD VDDH VSS ns_lvlsh
xshift2 SEL2 SELH2 DVDD VDDH VSS ns_lvlsh
xshift3 SEL3 SELH3 DVDD VDDH VSS ns_lvlsh
xshift4 SEL4 SELH4 DVDD VDDH VSS ns_lvlsh
xshift5 SEL5 SELH5 DVDD VDDH VSS ns_lvlsh
xshifts PHS PHSH DVDD VDDH VSS ns_lvlsh
xshiftr PHR PHRH DVDD VDDH VSS ns_lvlsh

* select and phase lines across six columns
xwire1 SELH1 VSS cparasitic c=15f
xwire2 SELH2 VSS cparasitic c=15f
xwire3 SELH3 VSS cparasitic c=15f
xwire4 SELH4 VSS cparasitic c=15f
xwire5 SELH5 VSS cparasitic c=15f
xwires PHSH VSS cparasitic c=15f
xwirer PHRH VSS cparasitic c=15f

* switch matrix
xmatrix COL0 COL1 COL2 COL3 COL4 COL5 CH0 CH1 CH2 CH3 CH4 CH5 SELH1 SELH2 SELH3 SELH4 SELH5 VSS ns_switch6

* ramp and reference, held at 0.6 V as between conversions
vramp RAMPS 0 0.6
vvref VREFS 0 0.6
rramp RAMPS RAMP 1k
rvref VREFS VREF 1k

* bias, clock and auto-zero phases of the columns
* PHAZ falls two clocks after PHR, as at edge 42 of a line, so XP and XN float on their
* auto-zero levels through both steps. It reaches the preamps through two level shifters,
* one of them behind a kit inverter for the dummies' phase.
vavdd AVDD 0 {avdd}
iref AVDD IREF 1u
xbias IREF VBN VBP VBL AVDD VSS ns_bias
vphaz PHAZS 0 pwl(0 {vdd} 1760n {vdd} 1761n 0)
rphaz PHAZS PHAZR 1k
xbphaz PHAZ PHAZR DVDD VSS sg13g2_buf_1
xphazb PHAZB PHAZ DVDD VSS sg13g2_inv_1
xshiftaz PHAZ PHAZH DVDD VDDH VSS ns_lvlsh
xshiftazb PHAZB PHAZBH DVDD VDDH VSS ns_lvlsh
xwireaz PHAZH VSS cparasitic c=15f
xwireazb PHAZBH VSS cparasitic c=15f
* The latch clock is held low: its kickback puts clock-rate spikes of about 0.4 mV on PS,
* which are no part of the bus settling and are judged by the conversion benches.
vclk CLKS 0 0
rclk CLKS CLKR 100
xclk CLKB CLKR DVDD VSS sg13g2_inv_2
xclkd CLK CLKB DVDD VSS sg13g2_inv_4

* six columns, each with its comparator and a kit buffer on its output
xcolumn0 CH0 RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP0 VBN VBP VBL AVDD DVDD VSS ns_column
xcolumn1 CH1 RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP1 VBN VBP VBL AVDD DVDD VSS ns_column
xcolumn2 CH2 RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP2 VBN VBP VBL AVDD DVDD VSS ns_column
xcolumn3 CH3 RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP3 VBN VBP VBL AVDD DVDD VSS ns_column
xcolumn4 CH4 RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP4 VBN VBP VBL AVDD DVDD VSS ns_column
xcolumn5 CH5 RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP5 VBN VBP VBL AVDD DVDD VSS ns_column
xload0 CMPB0 CMP0 DVDD VSS sg13g2_buf_1
xload1 CMPB1 CMP1 DVDD VSS sg13g2_buf_1
xload2 CMPB2 CMP2 DVDD VSS sg13g2_buf_1
xload3 CMPB3 CMP3 DVDD VSS sg13g2_buf_1
xload4 CMPB4 CMP4 DVDD VSS sg13g2_buf_1
xload5 CMPB5 CMP5 DVDD VSS sg13g2_buf_1

.control
set num_threads=1
let band = 0.25 * 0.5 / 1024

* find the gate levels on the replica
save v(gcal) v(colcal)
dc vcal 1.0 3.0 1m
meas dc gate_at_high find v(gcal) when v(colcal)=1.6
meas dc gate_at_low find v(gcal) when v(colcal)=1.1
alterparam gate_high = $&gate_at_high
alterparam gate_low = $&gate_at_low
reset

* run both steps
save v(gate) v(col0) v(xcolumn0.xs.ps) v(xcolumn1.xs.ps) v(xcolumn2.xs.ps) v(xcolumn3.xs.ps) v(xcolumn4.xs.ps) v(xcolumn5.xs.ps)
tran 0.5n 5u 0 2n
let edge_fall = 2u + 0.5n
let edge_rise = 3.5u + 0.5n

* settle time of each channel and direction
let worst_fall = 0
let worst_rise = 0
* Name each plate once in full, so that the probe follows the column into its extracted netlist.
let plate0 = v(xcolumn0.xs.ps)
let plate1 = v(xcolumn1.xs.ps)
let plate2 = v(xcolumn2.xs.ps)
let plate3 = v(xcolumn3.xs.ps)
let plate4 = v(xcolumn4.xs.ps)
let plate5 = v(xcolumn5.xs.ps)
foreach channel 0 1 2 3 4 5
  let plate = plate{$channel}
  meas tran final_low find plate at=3.499u
  meas tran final_high find plate at=4.999u
  let miss_low = abs(plate - final_low)
  let miss_high = abs(plate - final_high)
  let leave_low = -1
  let leave_high = -1
  meas tran leave_low when miss_low=band cross=last from=2u to=3.499u
  meas tran leave_high when miss_high=band cross=last from=3.5u to=4.999u
  if leave_low < 0 or leave_high < 0
    echo "Error: channel $channel has no settling edge"
  end
  let settle_fall = leave_low - edge_fall
  let settle_rise = leave_high - edge_rise
  echo "channel $channel: bus $&final_high V to $&final_low V, fall $&settle_fall s, rise $&settle_rise s"
  if settle_fall > worst_fall
    let worst_fall = settle_fall
  end
  if settle_rise > worst_rise
    let worst_rise = settle_rise
  end
end

* report in microseconds
let t_fall_us = worst_fall * 1e6
let t_rise_us = worst_rise * 1e6
let t_us = t_fall_us
if t_rise_us > t_us
  let t_us = t_rise_us
end
echo "t_fall_us = $&t_fall_us"
echo "t_rise_us = $&t_rise_us"
echo "t_us = $&t_us"
rusage all
.endc
.end
