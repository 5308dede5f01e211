* fullscale: one column through a whole line with a bright pixel
.include sg13g2_stdcell.spice
.include spice/ns_column.sp
.include benches/pixel.sp

* line timing
* Rising clock edge k comes at t0 + k tclk, and the phases follow it by tout. PHR falls at edge 40
* and PHAZ at edge 42, the offset conversion counts edges 45 to 92, the pixel steps at edge 94, and
* the signal conversion counts edges 118 to 1189.
.param tclk=40n t0=200n tedge=1n tout=0.3n lsb={0.5/1024}
.param tphr={t0+40*tclk+tout} tphaz={t0+42*tclk+tout}
.param toff={t0+45*tclk} txfer={t0+93*tclk} tstep={t0+94*tclk} tsig={t0+118*tclk}
.param tend={t0+1190*tclk}

* levels
* The bright pixel steps the bus by 1000.5 LSB, so the code lies half an LSB from either
* neighbour and the error reads the line's drift and gain alone.
.param vref=0.6 vbus_reset=1.5 bright=1000.5

* supplies
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vvddh vddh 0 {vddh}
vpix vpix 0 {vddh}

* clock through the slice's kit inverters on AVDD
vclk clk_s 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 100
xck1 clkb clk avdd 0 sg13g2_inv_2
xck2 clki clkb avdd 0 sg13g2_inv_4

* phases from the controller's output buffers
* Every phase starts high, as after the controller's reset, so that no plate floats at the
* operating point.
vphaz phaz_s 0 pwl(0 {vdd} {tphaz} {vdd} {tphaz+0.1n} 0)
vphr phr_s 0 pwl(0 {vdd} {tphr} {vdd} {tphr+0.1n} 0)
vphs phs_s 0 {vdd}
xbphaz phaz phaz_s dvdd 0 sg13g2_buf_2
xbphr phr phr_s dvdd 0 sg13g2_buf_1
xbphs phs phs_s dvdd 0 sg13g2_buf_1

* phases to VDDH, as in the slice
xinvaz phazn phaz dvdd 0 sg13g2_inv_1
xlsaz phaz phazh dvdd vddh 0 ns_lvlsh
xlsazb phazn phazbh dvdd vddh 0 ns_lvlsh
xlsr phr phrh dvdd vddh 0 ns_lvlsh
xlss phs phsh dvdd vddh 0 ns_lvlsh

* loads of the other five columns and the wire across them
xwphazh phazh 0 cparasitic c=15f
xwphazbh phazbh 0 cparasitic c=15f
xwphrh phrh 0 cparasitic c=15f
xwphsh phsh 0 cparasitic c=15f
xwclk clki 0 cparasitic c=15f

* ramp: VREF through the auto-zero, 24 LSB below it at each count 0, 1 LSB per clock
* The ramp steps to its start 8 to 18 ns after PHAZ falls, once the auto-zero switches are open.
* Count 0 is decided at the next edge, so a later step leaves the preamp too little time.
vramp ramp_s 0 pwl(0 {vref} {tphaz+8n} {vref} {tphaz+18n} {vref-24*lsb} {toff} {vref-24*lsb}
+ {txfer} {vref+24*lsb} {txfer+10n} {vref-24*lsb} {tsig} {vref-24*lsb}
+ {tend} {vref+1048*lsb} {tend+10n} {vref})
rramp ramp_s ramp 500
vvref vref_s 0 {vref}
rvref vref_s vref 1k
xcvref vref 0 cap_cmim w=30u l=30u

* bias from the chip reference
iref avdd iref 1u
xbias iref vbn vbp vbl avdd 0 ns_bias

* gate levels of the reset and bright buses, each from a replica pixel on a bench servo
vlevr colr 0 {vbus_reset}
bgr gr 0 v=2.5+tanh(-4e7*i(vlevr))
xpr colr gr vpix 0 ns_pixel
vlevb colb 0 {vbus_reset-bright*lsb}
bgb gb 0 v=2.5+tanh(-4e7*i(vlevb))
xpb colb gb vpix 0 ns_pixel

* pixel, bright from the transfer to the end of the signal conversion
vsig sig 0 pwl(0 0 {tstep} 0 {tstep+tedge} 1 {tend} 1 {tend+tedge} 0)
bg g_s 0 v=v(gr)+v(sig)*(v(gb)-v(gr))
rg g_s g 1k
xpixel ch g vpix 0 ns_pixel

* column, its comparator output on a kit input
xcol ch ramp vref phsh phrh phazh phazbh clki cmp vbn vbp vbl avdd dvdd 0 ns_column
xload cmpb cmp dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(ch) v(cmp) v(clk) v(phaz) v(ramp)
tran 2n 47.9u
linearize
wrdata fullscale.txt v(ch) v(cmp) v(clk) v(phaz) v(ramp)
rusage all
.endc
.end
