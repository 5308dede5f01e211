* line: a first, a clean and a disturbed line of the slice, codes from the controller

* levels: reset 1.5 V, bus steps at the centres of their code bins, each on one column of
* either switch group
.param vbus_reset=1.5
.param step0=16.5 step1=16.5 step2=52.5 step3=52.5 step4=88.5 step5=88.5
.param dcs_on=1

* disturbance of the third line: 60 mV DVDD steps, a 20 mV 1 MHz sine on AVDD
.param a_avdd=0.02 a_dvdd=0.06 disturbed_line=3

* controller with the 168-clock signal conversion
.param signal_clocks=168
.include spice/ns_ctrl_io.sp
.include benches/line.sp

.control
* XSPICE would lower trtol to 1 for the bridges, so the analog default is set. Twice the default
* saved a sixth of the Newton iterations, but its step collapsed at ss_cold (design note "Line
* bench: the step collapsed behind the clock driver").
set xtrtol=7
save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(phaz) v(ramp) v(clk) v(avdd) v(dvdd) v(xs.xc0.xp) v(xs.xc0.xn) v(xs.xc1.xp) v(xs.xc1.xn) v(xs.xc2.xp) v(xs.xc2.xn) v(xs.xc3.xp) v(xs.xc3.xn) v(xs.xc4.xp) v(xs.xc4.xn) v(xs.xc5.xp) v(xs.xc5.xn) v(xs.xc0.outp) v(xs.xc0.outn) v(xs.xc1.outp) v(xs.xc1.outn) v(xs.xc2.outp) v(xs.xc2.outn) v(xs.xc3.outp) v(xs.xc3.outn) v(xs.xc4.outp) v(xs.xc4.outn) v(xs.xc5.outp) v(xs.xc5.outn) vavdd#branch vdvdd#branch vvddh#branch

* run three 288-clock lines and the last one's read-out
* The 1 ns step limit keeps the step from collapsing behind the gated clock driver, where the
* free step stopped with "timestep too small" (design note "Line bench: the step collapsed behind
* the clock driver").
tran 2n 35.06u 0 1n

* write the supply currents at every time point, so that their integrals keep the clock edges
wrdata supply.txt i(vavdd) i(vdvdd) i(vvddh)

* write the waveforms on a 2 ns grid
linearize v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(phaz) v(ramp) v(clk) v(avdd) v(dvdd) v(xs.xc0.xp) v(xs.xc0.xn) v(xs.xc1.xp) v(xs.xc1.xn) v(xs.xc2.xp) v(xs.xc2.xn) v(xs.xc3.xp) v(xs.xc3.xn) v(xs.xc4.xp) v(xs.xc4.xn) v(xs.xc5.xp) v(xs.xc5.xn) v(xs.xc0.outp) v(xs.xc0.outn) v(xs.xc1.outp) v(xs.xc1.outn) v(xs.xc2.outp) v(xs.xc2.outn) v(xs.xc3.outp) v(xs.xc3.outn) v(xs.xc4.outp) v(xs.xc4.outn) v(xs.xc5.outp) v(xs.xc5.outn)
wrdata line.txt v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(phaz) v(ramp) v(clk) v(avdd) v(dvdd) v(xs.xc0.xp) v(xs.xc0.xn) v(xs.xc1.xp) v(xs.xc1.xn) v(xs.xc2.xp) v(xs.xc2.xn) v(xs.xc3.xp) v(xs.xc3.xn) v(xs.xc4.xp) v(xs.xc4.xn) v(xs.xc5.xp) v(xs.xc5.xn) v(xs.xc0.outp) v(xs.xc0.outn) v(xs.xc1.outp) v(xs.xc1.outn) v(xs.xc2.outp) v(xs.xc2.outn) v(xs.xc3.outp) v(xs.xc3.outn) v(xs.xc4.outp) v(xs.xc4.outn) v(xs.xc5.outp) v(xs.xc5.outn)
rusage all
.endc
.end
