* convert: three input levels on six columns, one line at the corner, codes from the controller

* levels: reset 1.5 V, bus steps of n + 0.5 LSB, each on one column of either switch group
.param vbus_reset=1.5
.param step0=16.5 step1=16.5 step2=52.5 step3=52.5 step4=88.5 step5=88.5
.param dcs_on=1 a_avdd=0 a_dvdd=0

* controller with the 168-clock signal conversion
.param signal_clocks=168
.include spice/ns_ctrl_io.sp
.include benches/line.sp

.control
* one line and the next line's read-out
* XSPICE would lower trtol to 1 for the bridges; the analog default keeps the run short
set xtrtol=7
save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(phaz) v(ramp) v(xs.xc0.xp) v(xs.xc0.xn) v(xs.xc1.xp) v(xs.xc1.xn) v(xs.xc2.xp) v(xs.xc2.xn) v(xs.xc3.xp) v(xs.xc3.xn) v(xs.xc4.xp) v(xs.xc4.xn) v(xs.xc5.xp) v(xs.xc5.xn)
tran 2n 12.0u
linearize
wrdata line.txt v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(phaz) v(ramp) v(xs.xc0.xp) v(xs.xc0.xn) v(xs.xc1.xp) v(xs.xc1.xn) v(xs.xc2.xp) v(xs.xc2.xn) v(xs.xc3.xp) v(xs.xc3.xn) v(xs.xc4.xp) v(xs.xc4.xn) v(xs.xc5.xp) v(xs.xc5.xn)
rusage time
.endc
.end
