* supply: two lines with DVDD steps and an AVDD sine of opposite phases around a clean line

* six levels a sixth of an LSB apart, so the mean code resolves a fraction of an LSB
.param vbus_reset=1.5
.param step0={64+0.5/6} step1={64+1.5/6} step2={64+2.5/6}
.param step3={64+3.5/6} step4={64+4.5/6} step5={64+5.5/6}

* the identity state keeps each column on one channel in every line
* The first line follows the operating point and is not used. The clean reference is the third
* line, so that it follows a whole line as the disturbed second and fourth do.
.param dcs_on=0 a_avdd=0.02 a_dvdd=0.06

* controller with a 112-clock signal conversion
* Codes near 64 trip by count 105 with up to 16 LSB of offset, so the ramp ends at least 6 LSB
* above the highest trip. The disturbance and the sine phase are locked to the line start and
* do not depend on the line's length.
.param signal_clocks=112
.include build/ctrl/ns_ctrl_io_112.sp
.include benches/line.sp

.control
* XSPICE would lower trtol to 1 for the bridges; the analog default keeps the run short
set xtrtol=7

* keep the supplies only
save v(avdd) v(dvdd)

* run four 232-clock lines and the last read-out
* The 1 ns step limit keeps the step from collapsing at a latch decision in the first line at
* sf_cold, where the free step stopped with "timestep too small".
tran 2n 37.8u 0 1n

* measure the disturbances in the second line and the clean third line
meas tran avdd_pp pp v(avdd) from=12u to=17u
meas tran avdd_clean_pp pp v(avdd) from=22u to=27u
meas tran dvdd_pp pp v(dvdd) from=12u to=17u
let avdd_mv = avdd_pp*1000
let dvdd_mv = dvdd_pp*1000
echo "avdd_pp_mv = $&avdd_mv"
let avdd_clean_mv = avdd_clean_pp*1000
echo "avdd_clean_pp_mv = $&avdd_clean_mv"
echo "dvdd_pp_mv = $&dvdd_mv"
rusage time
.endc
.end
