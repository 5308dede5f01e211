* Column decision delay at one LSB of overdrive
.include sg13g2_stdcell.spice
.include benches/pixel.sp
.include build/cells/ns_bias.spice
.include build/cells/ns_lvlsh.spice

* set the line timing
* Rising clock edge k comes at t0 + k tclk. PHR falls at edge 5 and PHAZ at edge 7, as at
* edges 40 and 42 of a line.
.param tclk=40n t0=20n tedge=1n tout=0.3n
.param tphr={t0+5*tclk+tout} tphaz={t0+7*tclk+tout}
.param tlow={t0+9*tclk+tclk/2}

* set the levels
* One LSB is 0.5 V / 1024 at the input. The search ramp crosses vref +- span at 0.2 LSB per clock,
* up and then down, so the mean of the two crossings cancels the preamp's lag.
.param vref=0.6 vg=2.3 lsb={0.5/1024} span={5*lsb}
.param tup={t0+18*tclk} tpeak={tup+50*tclk} tend={tpeak+50*tclk}

* set the step run
* The clock stops low after edge 20 while RAMP steps from 2 LSB below the trip to 1 LSB above
* it, and restarts for edge 46 once the preamp has settled, so that edge decides at exactly 1 LSB.
.param vbelow=0.6 vover=0.6
.param toff={t0+20*tclk+0.75*tclk} tstep={t0+21*tclk} ton={t0+45*tclk+0.75*tclk}
.param tdecide={t0+46*tclk} tstop={t0+50*tclk}
.param search=1
.csparam tclk={tclk} t0={t0} lsb={lsb} span={span} vref={vref} tup={tup} tpeak={tpeak}
.csparam tend={tend} tdecide={tdecide} tstop={tstop} vdd_level={vdd} avdd_level={avdd}

* apply the supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}

* drive the clock through kit inverters on AVDD, gated off for the step run
vclkp clkp 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
ven en 0 pwl(0 1 {toff} 1 {toff+tedge} {search} {ton} {search} {ton+tedge} 1)
bclk clk_s 0 v=v(clkp)*v(en)
rclk clk_s clk 100
xck1 clkb clk avdd 0 sg13g2_inv_2
xck2 clki clkb avdd 0 sg13g2_inv_4

* drive the phases from the controller's output buffers
vphaz phaz_s 0 pwl(0 {vdd} {tphaz} {vdd} {tphaz+0.1n} 0)
vphr phr_s 0 pwl(0 {vdd} {tphr} {vdd} {tphr+0.1n} 0)
vphs phs_s 0 {vdd}
xbphaz phaz phaz_s dvdd 0 sg13g2_buf_2
xbphr phr phr_s dvdd 0 sg13g2_buf_1
xbphs phs phs_s dvdd 0 sg13g2_buf_1

* shift the phases to VDDH as in the slice
xazb phazb phaz dvdd 0 sg13g2_inv_1
xlsaz phaz phazh dvdd vddh 0 ns_lvlsh
xlsazb phazb phazbh dvdd vddh 0 ns_lvlsh
xlsr phr phrh dvdd vddh 0 ns_lvlsh
xlss phs phsh dvdd vddh 0 ns_lvlsh

* load the phase and clock lines with the other five columns and the wire across them
xwphazh phazh 0 cparasitic c=15f
xwphazbh phazbh 0 cparasitic c=15f
xwphrh phrh 0 cparasitic c=15f
xwphsh phsh 0 cparasitic c=15f
xwclk clki 0 cparasitic c=25f

* drive the ramp: the search sweep, or the step around the trip found by it
vsweep sweep 0 pwl(0 {search*vref} {tlow} {search*vref} {tlow+tclk} {search*(vref-span)}
+ {tup} {search*(vref-span)} {tpeak} {search*(vref+span)} {tend} {search*(vref-span)})
vstep ramp_s sweep pwl(0 {(1-search)*vref} {tlow} {(1-search)*vref} {tlow+tclk} {(1-search)*vbelow}
+ {tstep} {(1-search)*vbelow} {tstep+tedge} {(1-search)*vover})
rramp ramp_s ramp 500
vvref vref_s 0 {vref}
rvref vref_s vref 1k
xcvref vref 0 cap_cmim w=30u l=30u

* bias the column from the chip reference
iref avdd iref 1u
xbias iref vbn vbp vbl avdd 0 ns_bias

* hold the bus at 1.5 V with a pixel, its gate level found on a replica
vg g_s 0 {vg}
rg g_s g 1k
xpixel ch g vddh 0 ns_pixel
vgcal gcal 0 2.3
xpcal colcal gcal vddh 0 ns_pixel

* place the column, its comparator output on a kit input
xcol ch ramp vref phsh phrh phazh phazbh clki cmp vbn vbp vbl avdd dvdd 0 ns_column
xload cmpb cmp dvdd 0 sg13g2_buf_1

.control
set num_threads=1

* find the gate level of a 1.5 V bus
save v(gcal) v(colcal)
dc vgcal 1.8 3.2 5m
meas dc vg_bus when v(colcal)=1.5
alterparam vg = $&vg_bus
reset

* sweep the ramp up and down through the trip
* Limit the step to 0.2 ns, as in the offset bench, so that Gear steps do not damp the
* latch's regeneration near the threshold.
save v(ramp) v(cmp) v(clki)
tran 0.5n $&tend 0 0.2n
let half = vdd_level / 2
let high = v(cmp) gt half
let rising = (time gt tup) * (time lt tpeak) * high
let falling = (time gt tpeak) * (1 - high)
let t_rise = vecmin(time + 1 - rising)
let t_fall = vecmin(time + 1 - falling)
let slope = 2 * span / (tpeak - tup)
let v_rise = vref - span + slope * (t_rise - tup)
let v_fall = vref + span - slope * (t_fall - tpeak)
let trip = (v_rise + v_fall) / 2
let found = (t_rise lt tpeak) * (t_fall lt tend)
let trip_lsb = (trip - vref) / lsb
echo "trip_lsb = $&trip_lsb"
echo "search_found = $&found"
set search_found = $&found
rusage all

* step from 2 LSB below the trip to 1 LSB above it, clock stopped, then one deciding edge
let v_below = trip - 2 * lsb
let v_over = trip + lsb
alterparam search = 0
alterparam vbelow = $&v_below
alterparam vover = $&v_over
reset
save v(ramp) v(cmp) v(clki)
tran 0.5n $&tstop 0 0.2n
let clock_half = avdd_level / 2
let edge = (time gt tdecide - 5e-9) * (v(clki) gt clock_half)
let t_edge = vecmin(time + 1 - edge)
let before = (time gt t_edge - 2e-9) * (time lt t_edge)
let low_before = vecmax(before * (v(cmp) gt vdd_level / 2)) lt 0.5
let decided = (time gt t_edge) * (v(cmp) gt vdd_level / 2)
let t_cmp = vecmin(time + 1 - decided)
let ok = $search_found * low_before * (t_cmp lt tstop)
let delay_ns = ok * (t_cmp - t_edge) * 1e9 + (1 - ok) * 1e6
echo "low_before = $&low_before"
echo "delay_ns = $&delay_ns"
rusage all
.endc
.end
