* drift: XP and XN over a full line with a bright pixel, one column

.include sg13g2_stdcell.spice
.include spice/ns_column.sp
.param tclk=40n t0=180n lsb={0.5/1024} vref=0.6
.param tbright={t0+94*tclk} tback={t0+(118+1072)*tclk}

* supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}

* bias
iref avdd iref 1u
xbias iref vbn vbp vbl avdd 0 ns_bias

* bus: reset level 1.6 V, a 2 mV dip for the small-signal gain, a full-scale bright step
* for the whole signal window, then back
vbus bus_s 0 pwl(0 1.6 2.7u 1.6 2.701u 1.598 3.5u 1.598 3.501u 1.6
+ {tbright} 1.6 {tbright+1n} 1.1 {tback} 1.1 {tback+1n} 1.6)
rbus bus_s ch 40k

* phases from DVDD logic: PHR falls at edge 40, PHAZ at edge 42, PHS stays high;
* PHAZ reaches the preamp through two level shifters, one behind an inverter for the dummies
vphr phr_s 0 pwl(0 {vdd} {t0+40*tclk} {vdd} {t0+40*tclk+1n} 0)
vphaz phaz_s 0 pwl(0 {vdd} {t0+42*tclk} {vdd} {t0+42*tclk+1n} 0)
vphs phs dvdd 0
rphr phr_s phr 1k
rphaz phaz_s phazr 1k
xlsr phr phrh dvdd vddh 0 ns_lvlsh
xlss phs phsh dvdd vddh 0 ns_lvlsh
xbphaz phaz phazr dvdd 0 sg13g2_buf_1
xphazb phazb phaz dvdd 0 sg13g2_inv_1
xlsaz phaz phazh dvdd vddh 0 ns_lvlsh
xlsazb phazb phazbh dvdd vddh 0 ns_lvlsh

* ramp and reference at VREF; the latch clock is held low, since leakage needs no decisions
vramp ramp 0 {vref}
vvref vref_s 0 {vref}
rvref vref_s vref 1k
vclk clk 0 0

xcol ch ramp vref phsh phrh phazh phazbh clk cmp vbn vbp vbl avdd dvdd 0 ns_column
xload cmpb cmp dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(xcol.xp) v(xcol.xn) v(xcol.outp) v(xcol.outn) v(ch)
tran 10n 49.8u

* differential input at edge 60, before the bright line, and 2 us after it, with the bus back at reset
let dxy = v(xcol.xp) - v(xcol.xn)
meas tran d_before find dxy at=2.58u
meas tran d_after find dxy at=49.76u
meas tran xp_before find v(xcol.xp) at=2.58u
meas tran xp_after find v(xcol.xp) at=49.76u
meas tran xn_before find v(xcol.xn) at=2.58u
meas tran xn_after find v(xcol.xn) at=49.76u
meas tran outn_bright find v(xcol.outn) at=47.7u

* Take the gain from the bus to XP - XN from the 2 mV dip, with the preamp near balance as at
* a decision and at both readings of XP - XN. The bright step (edge 94, 3.94 us) rails the
* outputs, so its gain leaves out their feedback through the pair's gate-drain capacitance.
meas tran bus_level find v(ch) at=2.68u
meas tran bus_dip find v(ch) at=3.48u
meas tran d_level find dxy at=2.68u
meas tran d_dip find dxy at=3.48u
meas tran bus_bright find v(ch) at=4.94u
meas tran d_bright find dxy at=4.94u
let gain_xp = (d_dip - d_level) / (bus_dip - bus_level)
let gain_bright = (d_bright - d_level) / (bus_bright - bus_level)

* drift referred to the input
let drift_lsb = (d_after - d_before) / gain_xp / (0.5/1024)
let xp_droop_mv = (xp_after - xp_before) * 1000
let xn_droop_mv = (xn_after - xn_before) * 1000
echo "gain_xp = $&gain_xp"
echo "gain_bright = $&gain_bright"
echo "drift_lsb = $&drift_lsb"
echo "xp_droop_mv = $&xp_droop_mv"
echo "xn_droop_mv = $&xn_droop_mv"
echo "outn_bright_v = $&outn_bright"
rusage all
.endc
.end
