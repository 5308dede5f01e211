* power: one line of the slice at 25 MHz; AVDD, DVDD and VDDH of the slice with its bias and shifters

* every column converts a mid-scale step
.param vbus_reset=1.5
.param step0=52.5 step1=52.5 step2=52.5 step3=52.5 step4=52.5 step5=52.5
.param dcs_on=1 a_avdd=0 a_dvdd=0

* controller with the 168-clock signal conversion
.param signal_clocks=168
.include spice/ns_ctrl_io.sp
.include benches/line.sp

.control
* average over exactly one line period, from one line start to the next
* XSPICE would lower trtol to 1 for the bridges; the analog default keeps the run short
set xtrtol=7
tran 2n 11.9u
let t_from = 180n
let t_to = 180n + 288*40n
meas tran i_avdd avg i(vavdd) from=$&t_from to=$&t_to
meas tran i_dvdd avg i(vdvdd) from=$&t_from to=$&t_to
meas tran i_vddh avg i(vvddh) from=$&t_from to=$&t_to
meas tran v_dd find v(avdd_0) at=1u
meas tran v_ddh find v(vddh_s) at=1u
let p_a = -i_avdd*v_dd*1e6
let p_d = -i_dvdd*v_dd*1e6
let p_h = -i_vddh*v_ddh*1e6
let p_col = (p_a + p_d + p_h)/6
echo "p_avdd_uw = $&p_a"
echo "p_dvdd_uw = $&p_d"
echo "p_vddh_uw = $&p_h"
echo "p_col_uw = $&p_col"
rusage time
.endc
.end
