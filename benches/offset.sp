* Column offset after the auto-zero release
.include sg13g2_stdcell.spice
.include spice/ns_column.sp
.include benches/pixel.sp

* set the line timing
* Rising clock edge k comes at t0 + k tclk, and the controller's outputs follow it by tout. PHR
* falls at edge 5 and PHAZ at edge 7, as at edges 40 and 42 of a line, and the ramp holds its
* start for eight clocks while the preamp, whose output pole lies near 1 MHz, settles from the step.
.param tclk=40n t0=20n tedge=1n tout=0.3n
.param tphr={t0+5*tclk+tout} tphaz={t0+7*tclk+tout} trun={t0+15*tclk} tstop={t0+39*tclk}

* set the levels
* The ramp sits at VREF through the auto-zero, then rises from 12 LSB below VREF to 12 LSB above
* it at the line's slope of 1 LSB per clock.
.param vref=0.6 vg=2.3
.param below={12*0.5/1024} above={12*0.5/1024}

* apply the supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}

* drive the clock through the slice's kit inverters on AVDD
vclk clk_s 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 100
xck1 clkb clk avdd 0 sg13g2_inv_2
xck2 clki clkb avdd 0 sg13g2_inv_4

* drive the phases from the controller's output buffers
* Every phase starts high, because the operating point fails with PS and PR floating behind open
* switches. The run begins inside the auto-zero.
vphaz phaz_s 0 pwl(0 {vdd} {tphaz} {vdd} {tphaz+0.1n} 0)
vphr phr_s 0 pwl(0 {vdd} {tphr} {vdd} {tphr+0.1n} 0)
vphs phs_s 0 {vdd}
xbphaz phaz phaz_s dvdd 0 sg13g2_buf_2
xbphr phr phr_s dvdd 0 sg13g2_buf_1
xbphs phs phs_s dvdd 0 sg13g2_buf_1

* shift the phases to VDDH as in the slice, the auto-zero dummies from an inverted PHAZ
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
xwclk clki 0 cparasitic c=15f

* drive the ramp and the reference
vramp ramp_s 0 pwl(0 {vref} {tphaz+25n} {vref} {tphaz+35n} {vref-below} {trun} {vref-below}
+ {tstop} {vref+above})
rramp ramp_s ramp 500
vvref vref_s 0 {vref}
rvref vref_s vref 1k
xcvref vref 0 cap_cmim w=30u l=30u

* bias the column from the chip reference
iref avdd iref 1u
xbias iref vbn vbp vbl avdd 0 ns_bias

* hold the bus at its reset level with a pixel, and find its gate level on a replica
vg g_s 0 {vg}
rg g_s g 1k
xpixel ch g vddh 0 ns_pixel
vgcal gcal 0 2.3
xpcal colcal gcal vddh 0 ns_pixel

* place the column, its comparator output on a kit input
xcol ch ramp vref phsh phrh phazh phazbh clki cmp vbn vbp vbl avdd dvdd 0 ns_column
xload cmpb cmp dvdd 0 sg13g2_buf_1

* start the latch's second stage with CMP high, so the first decisions must overturn it
.ic v(xcol.xl.b1)={vdd} v(xcol.xl.b2)=0

.control
set num_threads=1

* find the gate level of a 1.5 V bus
save v(gcal) v(colcal)
dc vgcal 1.8 3.2 5m
let vbus = 1.5
meas dc vg_bus when v(colcal)=$&vbus
alterparam vg = $&vg_bus
reset

* run the release and the ramp up to CMP's first rise after the hold
* Limit the step to 0.2 ns. Longer Gear steps damp the latch's regeneration near the threshold
* and move the trip by one or two clocks. The stop level of 0.5 V lies inside CMP's swing at
* every DVDD, and 640 ns is half a clock after the hold's last edge.
save v(ramp) v(xcol.xp) v(xcol.xn) v(phazh) v(clki) v(cmp)
stop when time > 640n when v(cmp) > 0.5
tran 0.5n 1.7u 0 0.2n

* go on for four clocks after the trip, so that a latch that toggles or falls back shows
* A sample that never trips has run to the end of the window and fails in the post script.
let t_halt = time[length(time)-1]
if t_halt < 1.69u
  let t_end = t_halt + 160n
  delete all
  stop when time > $&t_end
  resume
end

* write the run at its own time points
* linearize would fill the rest of the window after an early stop.
wrdata offset.txt v(ramp) v(xcol.xp) v(xcol.xn) v(phazh) v(clki) v(cmp)
rusage all
.endc
.end
