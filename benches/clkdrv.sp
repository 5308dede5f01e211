* Latch clock driver alone: gating, edges and idle current
.include sg13g2_stdcell.spice

* set the timing
* Rising clock edge k comes at t0 + k tclk for edges 0 to 19. CMPEN follows edge 4 and edge 12
* by tout, as the controller's outputs do, so the gated clock must pulse at edges 5 to 12 only.
* The clock then stops low, high, low and high for 400 ns each (from 0.9, 1.3, 2.1 and 2.5 us),
* and CMPEN rises at 1.7 us while the clock is held high.
.param tclk=40n tedge=1n t0=100n tout=0.4n
.param ton={t0+4*tclk+tout} toff={t0+12*tclk+tout}
.csparam t0={t0} tclk={tclk}

* apply the supplies
* The driver has its own AVDD and DVDD sources, so its current is read apart from the load's,
* the CMPEN inverter's and the kit inverters' that it replaces.
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vavddo avddo 0 {avdd}
vavddl avddl 0 {avdd}
vdvddc dvddc 0 {vdd}

* drive the clock, 20 edges and then the held levels
vclk clk_p 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk} 20)
vhold clk_s clk_p pwl(0 0 1.3u 0 {1.3u+tedge} {vdd} 2.1u {vdd} {2.1u+tedge} 0
+ 2.5u 0 {2.5u+tedge} {vdd} 2.9u {vdd} {2.9u+tedge} 0)
rclk clk_s clk 100

* drive CMPEN from a kit inverter on DVDD, as the controller does
vcmpen cmpen_n 0 pwl(0 {vdd} {ton} {vdd} {ton+0.1n} 0 {toff} 0 {toff+0.1n} {vdd}
+ 1.7u {vdd} {1.7u+0.1n} 0)
xcmpen cmpen cmpen_n dvddc 0 sg13g2_inv_1

* place the driver and the kit inverters it replaces, each on its own load
xdrv clk cmpen lclk avdd dvdd 0 ns_clkdrv
xck1 clkb clk avddo 0 sg13g2_inv_2
xck2 clko clkb avddo 0 sg13g2_inv_4

* load each with the six columns' clock input
* Each extracted column carries four reset PMOS gates of 0.15/0.13 um and 3.6 fF of wire on its
* CLK net, and the slice adds a 5 fF stub.
xgl avddl lclk avddl avddl sg13_lv_pmos w=3.6u l=0.13u ng=24
xwl lclk 0 cparasitic c=26.6f
xglo avddl clko avddl avddl sg13_lv_pmos w=3.6u l=0.13u ng=24
xwlo clko 0 cparasitic c=26.6f

* start the driver's flop with its enable low
* Its state before the first falling edge is otherwise whatever the operating point finds, and
* the first clock pulse may pass or not.
.nodeset v(xdrv.en)=0 v(xdrv.slv)={avdd}

.control
set num_threads=1
save v(clk) v(cmpen) v(lclk) v(clko) v(avdd) v(dvdd) v(xdrv.en) i(vavdd) i(vdvdd) i(vavddo)
tran 0.02n 3.0u 0 0.1n

* average the idle currents over the last 200 ns of each held level
meas tran i_low_off_a avg i(vavdd) from=1.1u to=1.3u
meas tran i_low_off_d avg i(vdvdd) from=1.1u to=1.3u
meas tran i_high_off_a avg i(vavdd) from=1.5u to=1.7u
meas tran i_high_off_d avg i(vdvdd) from=1.5u to=1.7u
meas tran i_high_armed_a avg i(vavdd) from=1.9u to=2.1u
meas tran i_high_armed_d avg i(vdvdd) from=1.9u to=2.1u
meas tran i_low_on_a avg i(vavdd) from=2.3u to=2.5u
meas tran i_low_on_d avg i(vdvdd) from=2.3u to=2.5u
meas tran i_high_on_a avg i(vavdd) from=2.7u to=2.9u
meas tran i_high_on_d avg i(vdvdd) from=2.7u to=2.9u
meas tran i_old_low avg i(vavddo) from=1.1u to=1.3u
meas tran i_old_high avg i(vavddo) from=1.5u to=1.7u

* average the supply power over eight running and eight stopped clocks
let t_run = t0 + 5*tclk - tclk/2
let t_mid = t_run + 8*tclk
let t_end = t_mid + 7*tclk
meas tran i_run_a avg i(vavdd) from=$&t_run to=$&t_mid
meas tran i_run_d avg i(vdvdd) from=$&t_run to=$&t_mid
meas tran i_stop_a avg i(vavdd) from=$&t_mid to=$&t_end
meas tran i_stop_d avg i(vdvdd) from=$&t_mid to=$&t_end
meas tran i_old_run avg i(vavddo) from=$&t_run to=$&t_mid
meas tran v_a find v(avdd) at=1u
meas tran v_d find v(dvdd) at=1u

* print the figures, currents out of each supply
let na = -1e9
let idle_a = vector(5)
let idle_d = vector(5)
let idle_a[0] = i_low_off_a
let idle_a[1] = i_high_off_a
let idle_a[2] = i_high_armed_a
let idle_a[3] = i_low_on_a
let idle_a[4] = i_high_on_a
let idle_d[0] = i_low_off_d
let idle_d[1] = i_high_off_d
let idle_d[2] = i_high_armed_d
let idle_d[3] = i_low_on_d
let idle_d[4] = i_high_on_d
let i_idle_avdd_na = na*vecmin(idle_a)
let i_idle_dvdd_na = na*vecmin(idle_d)
echo "i_idle_avdd_na = $&i_idle_avdd_na"
echo "i_idle_dvdd_na = $&i_idle_dvdd_na"
let kit_idle_low_na = na*i_old_low
let kit_idle_high_na = na*i_old_high
echo "kit_idle_low_na = $&kit_idle_low_na"
echo "kit_idle_high_na = $&kit_idle_high_na"
let p_run_uw = -(i_run_a*v_a + i_run_d*v_d)*1e6
let p_stop_uw = -(i_stop_a*v_a + i_stop_d*v_d)*1e6
let kit_p_run_uw = -i_old_run*v_a*1e6
echo "p_run_uw = $&p_run_uw"
echo "p_stop_uw = $&p_stop_uw"
echo "kit_p_run_uw = $&kit_p_run_uw"

* write the run on a 20 ps grid
linearize v(clk) v(cmpen) v(lclk) v(clko) v(avdd) v(dvdd) v(xdrv.en)
wrdata clkdrv.txt v(clk) v(cmpen) v(lclk) v(clko) v(avdd) v(dvdd) v(xdrv.en)
rusage all
.endc
.end
