Loop gain of the preamp's auto-zero and common-mode loops
.include spice/ns_switch6.sp
.include spice/ns_column.sp
.include benches/pixel.sp
.include sg13g2_stdcell.spice

.param vref=0.6 vg_reset=2.3
.param az=1 rhold=1e15 vxp=0.8 vxn=0.8 vpr=1.5

* supplies
vavdd avdd 0 dc {avdd} ac 0
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vpix vpix 0 {vddh}

* pixels, gates at the reset level found on the calibration pixel
vg g_s 0 {vg_reset}
rg0 g_s g0 1k
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k
rg5 g_s g5 1k
xpix0 col0 g0 vpix 0 ns_pixel
xpix1 col1 g1 vpix 0 ns_pixel
xpix2 col2 g2 vpix 0 ns_pixel
xpix3 col3 g3 vpix 0 ns_pixel
xpix4 col4 g4 vpix 0 ns_pixel
xpix5 col5 g5 vpix 0 ns_pixel
vgcal gcal 0 2.3
xpixcal colcal gcal vpix 0 ns_pixel

* phases: state 0 (sel1 and sel4), PHS high, PHR and PHAZ high in auto-zero (az=1)
* and low in the conversion state (az=0)
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 {vdd}
vsel5 sel5 0 0
vphr phr 0 {az*vdd}
vphs phs 0 {vdd}
vphaz phaz 0 {az*vdd}
xls1 sel1 selh1 dvdd vddh 0 ns_lvlsh
xls2 sel2 selh2 dvdd vddh 0 ns_lvlsh
xls3 sel3 selh3 dvdd vddh 0 ns_lvlsh
xls4 sel4 selh4 dvdd vddh 0 ns_lvlsh
xls5 sel5 selh5 dvdd vddh 0 ns_lvlsh
xlsr phr phrh dvdd vddh 0 ns_lvlsh
xlss phs phsh dvdd vddh 0 ns_lvlsh
xazb phazb phaz dvdd 0 sg13g2_inv_1
xlsaz phaz phazh dvdd vddh 0 ns_lvlsh
xlsazb phazb phazbh dvdd vddh 0 ns_lvlsh

* The latch clock is held low, so the latch loads the preamp in its reset state;
* a clock held high leaves it at a metastable operating point.
vclk clk 0 0
xck1 clkb clk avdd 0 sg13g2_inv_2
xck2 clki clkb avdd 0 sg13g2_inv_4

* ramp and reference at their auto-zero level
vramp ramp_s 0 dc {vref} ac 0
rramp ramp_s ramp 500
vvref vref_s 0 {vref}
rvref vref_s vref 1k
xcvref vref 0 cap_cmim w=30u l=30u

* shared bias and switch matrix
iref avdd iref 1u
xbias iref vbn vbp vbl avdd 0 ns_bias
xsw col0 col1 col2 col3 col4 col5 ch0 ch1 ch2 ch3 ch4 ch5 selh1 selh2 selh3 selh4 selh5 0
+ ns_switch6

* channel 0; ns_preamp_open is the listed preamp with both feedback paths cut,
* written for each run by scripts/stab_bench.py
xs0 ch0 phsh phrh ramp vref xp xn 0 ns_sample
xp0 xp xn outp outn phazh phazbh vbn vbp avdd 0 outp_sw outn_sw gate_p gate_n ns_preamp_open
xl0 outp outn clki cmp0 vbl avdd dvdd 0 ns_latch

* channels 1 to 5
xc1 ch1 ramp vref phsh phrh phazh phazbh clki cmp1 vbn vbp vbl avdd dvdd 0 ns_column
xc2 ch2 ramp vref phsh phrh phazh phazbh clki cmp2 vbn vbp vbl avdd dvdd 0 ns_column
xc3 ch3 ramp vref phsh phrh phazh phazbh clki cmp3 vbn vbp vbl avdd dvdd 0 ns_column
xc4 ch4 ramp vref phsh phrh phazh phazbh clki cmp4 vbn vbp vbl avdd dvdd 0 ns_column
xc5 ch5 ramp vref phsh phrh phazh phazbh clki cmp5 vbn vbp vbl avdd dvdd 0 ns_column

* comparator loads
xcb0 cmpb0 cmp0 dvdd 0 sg13g2_buf_1
xcb1 cmpb1 cmp1 dvdd 0 sg13g2_buf_1
xcb2 cmpb2 cmp2 dvdd 0 sg13g2_buf_1
xcb3 cmpb3 cmp3 dvdd 0 sg13g2_buf_1
xcb4 cmpb4 cmp4 dvdd 0 sg13g2_buf_1
xcb5 cmpb5 cmp5 dvdd 0 sg13g2_buf_1

* Hold XP, XN and PR of every channel at their auto-zero levels in the conversion state.
* Each hold is a resistor of {rhold} (1e15 ohm, open, in auto-zero; 1 ohm in the conversion
* state) and an inductor that shorts it at DC and, at 1e12 H, resonates with the node near
* 0.2 Hz, far below the sweep.
.subckt level_hold node level
rhold level mid {rhold}
lhold mid node 1e12
.ends level_hold
vhxp hxp 0 {vxp}
vhxn hxn 0 {vxn}
vhpr hpr 0 {vpr}
xhxp0 xp hxp level_hold
xhxn0 xn hxn level_hold
xhpr0 xs0.pr hpr level_hold
xhxp1 xc1.xp hxp level_hold
xhxn1 xc1.xn hxn level_hold
xhpr1 xc1.xs.pr hpr level_hold
xhxp2 xc2.xp hxp level_hold
xhxn2 xc2.xn hxn level_hold
xhpr2 xc2.xs.pr hpr level_hold
xhxp3 xc3.xp hxp level_hold
xhxn3 xc3.xn hxn level_hold
xhpr3 xc3.xs.pr hpr level_hold
xhxp4 xc4.xp hxp level_hold
xhxn4 xc4.xn hxn level_hold
xhpr4 xc4.xs.pr hpr level_hold
xhxp5 xc5.xp hxp level_hold
xhxn5 xc5.xn hxn level_hold
xhpr5 xc5.xs.pr hpr level_hold

* Break points, each a series voltage and a shunt current source (zero at DC).
* The P side of the auto-zero pair is driven in antiphase for a differential break.
vazn outn_sw outn dc 0 ac 0
vazp outp_sw outp dc 0 ac 0 180
iazn 0 outn dc 0 ac 0
iazp 0 outp dc 0 ac 0 180
vcmn gate_n outn dc 0 ac 0
vcmp gate_p outp dc 0 ac 0
icmn 0 outn dc 0 ac 0
icmp 0 outp dc 0 ac 0

.control
set num_threads=1
let vbus_reset = 1.5

* find the pixel gate for the reset level
save v(gcal) v(colcal)
dc vgcal 1.6 3.0 5m
meas dc vg_at_reset when v(colcal)=$&vbus_reset
alterparam vg_reset = $&vg_at_reset
reset

* auto-zero operating point and the window of its level
* The level must sit above Vgs(M2) + Vdsat(M1) + V(T), so M1 keeps Vds - Vdsat above zero,
* and below AVDD - Vdsat(M4), so M4 does.
save v(col0) v(ch0) v(xp) v(xn) v(outp) v(outn) v(xp0.t) v(xp0.s) v(xs0.pr) v(avdd)
save v(outn_sw) v(outp_sw) v(gate_n) v(gate_p) i(vazn) i(vazp) i(vcmn) i(vcmp)
op
echo "stab: auto-zero state"
echo "stab: bus $&v(col0) V, CH $&v(ch0) V, XP $&v(xp) V, XN $&v(xn) V, PR $&v(xs0.pr) V"
echo "stab: OUTP $&v(outp) V, OUTN $&v(outn) V, tail $&v(xp0.t) V, source $&v(xp0.s) V"
let az_low_mv = 1000 * (v(xp0.s) - v(xp0.t) - @n.xp0.xm1.nsg13_lv_nmos[vdss])
let az_high_mv = 1000 * (v(avdd) - v(outn) - @n.xp0.xm4.nsg13_lv_pmos[vdss])
echo "az_level_v = $&v(xp)"
echo "az_low_mv = $&az_low_mv"
echo "az_high_mv = $&az_high_mv"
set hold_xp = $&v(xp)
set hold_xn = $&v(xn)
set hold_pr = $&v(xs0.pr)

* auto-zero loop, voltage then current injection
alter vazn acmag=1
alter vazp acmag=1
ac dec 40 10 10g
let tv_az = -(v(outn) - v(outp)) / (v(outn_sw) - v(outp_sw))
set plot_az_v = $curplot
alter vazn acmag=0
alter vazp acmag=0
alter iazn acmag=1
alter iazp acmag=1
ac dec 40 10 10g
let ti_az = ((1 + i(vazn)) - (-1 + i(vazp))) / (i(vazp) - i(vazn))
set plot_az_i = $curplot
alter iazn acmag=0
alter iazp acmag=0

* common-mode loop in auto-zero, voltage then current injection
alter vcmn acmag=1
alter vcmp acmag=1
ac dec 40 10 10g
let tv_cm = -(v(outn) + v(outp)) / (v(gate_n) + v(gate_p))
let cm_response = mag((v(outn) + v(outp)) / 2)
set plot_cm_az_v = $curplot
alter vcmn acmag=0
alter vcmp acmag=0
alter icmn acmag=1
alter icmp acmag=1
ac dec 40 10 10g
let ti_cm = ((1 + i(vcmn)) + (1 + i(vcmp))) / (-i(vcmn) - i(vcmp))
set plot_cm_az_i = $curplot
alter icmn acmag=0
alter icmp acmag=0

* balance of the common-mode sense: the output common mode for a differential injection at the
* sensing gates against that for a common-mode one, at the lowest frequency
* A sense that follows both outputs alike gives no common mode from the differential injection,
* so cm_balance is 1. One that follows a single output gives 0.5.
alter vcmn acmag=1
alter vcmp acmag=1
alter vcmp acphase=180
ac dec 40 10 10g
let cm_from_dm = mag((v(outn) + v(outp)) / 2)
let cm_from_cm = {$plot_cm_az_v}.cm_response
let cm_balance = cm_from_cm[0] / (cm_from_cm[0] + cm_from_dm[0])
echo "cm_balance = $&cm_balance"
alter vcmn acmag=0
alter vcmp acmag=0
alter vcmp acphase=0

* conversion state: switches open, XP, XN and PR held at their auto-zero levels
alterparam vxp = $hold_xp
alterparam vxn = $hold_xn
alterparam vpr = $hold_pr
alterparam rhold = 1
alterparam az = 0
reset
op
echo "stab: conversion state"
echo "stab: XP $&v(xp) V, XN $&v(xn) V, PR $&v(xs0.pr) V"
echo "stab: OUTP $&v(outp) V, OUTN $&v(outn) V, tail $&v(xp0.t) V, source $&v(xp0.s) V"

* common-mode loop in the conversion state, voltage then current injection
alter vcmn acmag=1
alter vcmp acmag=1
ac dec 40 10 10g
let tv_cm = -(v(outn) + v(outp)) / (v(gate_n) + v(gate_p))
set plot_cm_conv_v = $curplot
alter vcmn acmag=0
alter vcmp acmag=0
alter icmn acmag=1
alter icmp acmag=1
ac dec 40 10 10g
let ti_cm = ((1 + i(vcmn)) + (1 + i(vcmp))) / (-i(vcmn) - i(vcmp))
set plot_cm_conv_i = $curplot
alter icmn acmag=0
alter icmp acmag=0

* preamp gain from XP - XN to OUTP - OUTN, driven through the ramp
* The bandwidth that sets the noise is that of the whole path from the ramp (or the bus) to
* the outputs, which includes the feedback of the outputs onto the floating XP and XN through
* the pair's gate-drain capacitance; bw_open_hz leaves that feedback out.
alter vramp acmag=1
ac dec 40 10 10g
let gain = mag((v(outp) - v(outn)) / (v(xp) - v(xn)))
let gain_db = db(gain[0])
let corner_gain = gain[0] / sqrt(2)
meas ac f_open when gain=corner_gain fall=1
meas ac gain_1m find gain at=1e6
let path = mag(v(outp) - v(outn))
let corner_path = path[0] / sqrt(2)
meas ac f_path when path=corner_path fall=1
echo "gain_db = $&gain_db"
echo "bw_hz = $&f_path"
echo "bw_open_hz = $&f_open"
set gain_at_1m = $&gain_1m
alter vramp acmag=0

* supply rejection at 1 MHz: differential gain over the output common mode per volt of AVDD
alter vavdd acmag=1
ac dec 40 10 10g
let supply = mag((v(outp) + v(outn)) / 2)
meas ac supply_1m find supply at=1e6
let psrr_db = db($gain_at_1m / supply_1m)
echo "psrr_db = $&psrr_db"
alter vavdd acmag=0

* combined loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2)
let t_az = ({$plot_az_v}.tv_az * {$plot_az_i}.ti_az - 1) / ({$plot_az_v}.tv_az + {$plot_az_i}.ti_az + 2)
let t_cm_az = ({$plot_cm_az_v}.tv_cm * {$plot_cm_az_i}.ti_cm - 1) / ({$plot_cm_az_v}.tv_cm + {$plot_cm_az_i}.ti_cm + 2)
let t_cm_conv = ({$plot_cm_conv_v}.tv_cm * {$plot_cm_conv_i}.ti_cm - 1) / ({$plot_cm_conv_v}.tv_cm + {$plot_cm_conv_i}.ti_cm + 2)
wrdata loops.txt db(t_az) 180/pi*cph(t_az) db(t_cm_az) 180/pi*cph(t_cm_az) db(t_cm_conv) 180/pi*cph(t_cm_conv)

* margin at every unity crossing, the least one reported
let points = length(frequency)
foreach loop az cm_az cm_conv
  let gain = mag(t_{$loop})
  let margin = 180 + 180/pi*cph(t_{$loop})
  let lf_db = db(gain[0])
  let lf_phase = margin[0] - 180
  let above = gain gt 1
  let crossings = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
  if abs(lf_phase) > 90
    echo "stab: the $loop loop has positive feedback at low frequency, phase $&lf_phase deg"
  else
    if crossings < 1
      echo "stab: the $loop loop gain has no unity crossing, $&lf_db dB at the lowest frequency"
    else
      let k = 1
      while k <= crossings
        let edge = floor((k + 1) / 2)
        let f_cross = -1
        let pm_cross = -1000
        if (k - 2*floor(k/2)) = above[0]
          meas ac f_cross when gain=1 fall=$&edge
        else
          meas ac f_cross when gain=1 rise=$&edge
        end
        meas ac pm_cross find margin at=$&f_cross
        if k = 1
          let worst = pm_cross
          let f_worst = f_cross
        end
        if pm_cross < worst
          let worst = pm_cross
          let f_worst = f_cross
        end
        let k = k + 1
      end
      echo "stab: the $loop loop crosses unity $&crossings times"
      echo "pm_{$loop}_deg = $&worst"
      echo "ugf_{$loop}_hz = $&f_worst"
      echo "a0_{$loop}_db = $&lf_db"
    end
  end
end
rusage all
.endc
.end
