* One line of the six-column slice with the controller in the loop

.include spice/ns_switch6.sp
.include spice/ns_column.sp
.include spice/ns_slice.sp
.include benches/pixel.sp
.include sg13g2_stdcell.spice

* line timing
* The bench sets signal_clocks to the signal conversion of the controller image it includes.
.param tclk=40n tedge=1n t0=180n lsb={0.5/1024} tline={(signal_clocks+120)*tclk}
.param trel={42*tclk} toff={45*tclk} txfer={93*tclk} tsig={118*tclk}
.param tend={(signal_clocks+118)*tclk}

* levels; the gate levels are found from the calibration pixel before the transient
* The bench sets vbus_reset, step0 to step5 (bus steps in LSB), dcs_on, a_avdd, a_dvdd and
* disturbed_line.
.param vref=0.6

* supplies: the slice's own, the pixels' and the controller side's
* The disturbance sources are zero unless a bench sets a_avdd or a_dvdd, and act in line
* disturbed_line only (the first line is 1). There AVDD carries a 1 MHz sine locked to the line
* start, and DVDD drops by a_dvdd for the first half of every clock period. The DVDD step source
* starts with that line, so that the clean lines carry none of its breakpoints.
.param fsine=1meg tdist={t0+(disturbed_line-1)*tline}
vdist dist 0 pwl(0 0 {tdist} 0 {tdist+1n} 1 {tdist+tline} 1 {tdist+tline+1n} 0)
vavdd avdd_0 0 {avdd}
bavdd avdd_s avdd_0 v=a_avdd*v(dist)*sin(2*pi*fsine*(time-tdist))
ravdd avdd_s avdd 1
vdstep dstep 0 pulse(0 1 {tdist} 0.5n 0.5n {tclk/2-0.5n} {tclk})
vdvdd dvdd_0 0 {vdd}
bdvdd dvdd_s dvdd_0 v=-a_dvdd*v(dist)*v(dstep)
rdvdd dvdd_s dvdd 1
vvddh vddh_s 0 {vddh}
rvddh vddh_s vddh 1
vpix vpix 0 {vddh}
vdvddc dvddc 0 {vdd}

* clock, 25 MHz, first rising edge at 100 ns
vclk clk_s 0 pulse(0 {vdd} 100n {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 100

* controller inputs
vrst rst_s 0 pwl(0 0 130n 0 {130n+tedge} {vdd})
rrst rst_s rstn 1k
vls ls_s 0 pulse(0 {vdd} {t0-30n} {tedge} {tedge} {tclk} {tline})
rls ls_s line_start 1k
vdcs dcs_s 0 {dcs_on*vdd}
rdcs dcs_s dcs_en 1k
vraw raw 0 0

* ramp, every line: VREF through auto-zero, 24 LSB below it at count 0, 1 LSB per clock for
* the signal conversion, so that with 168 clocks codes 0 to 127 convert with up to 16 LSB of offset
* The ramp steps to its start 8 to 18 ns after PHAZ falls, once the auto-zero switches are open,
* and holds it until count 0, three edges after the release.
vramp ramp_s 0 pwl(0 {vref} {trel+8n} {vref} {trel+18n} {vref-24*lsb} {toff} {vref-24*lsb}
+ {txfer} {vref+24*lsb} {txfer+10n} {vref-24*lsb} {tsig} {vref-24*lsb}
+ {tend} {vref+(signal_clocks-24)*lsb} {tend+10n} {vref} {tline} {vref}) td={t0} r=0
rramp ramp_s ramp 500
vvref vref_s 0 {vref}
rvref vref_s vref 1k
xcvref vref 0 cap_cmim w=30u l=30u

* reference current into the bias cell
iref avdd iref 1u

* gate levels from replica pixels, each gate set by an ideal servo so that its follower carries
* exactly the bias current with its source held at the wanted bus level
* Icarus in d_cosim runs once per ngspice process, so the levels come from this operating point
* and not from a DC sweep ahead of the transient. The servo senses the current of a source that
* holds the replica's bus, so its loop holds no capacitor and costs no time steps. Its output is
* bounded to 1.5 to 3.5 V. Its gain leaves a bus error of about 0.2 mV, nearly common to all
* levels, so each step lies within about 0.1 LSB of its target. A gain ten times higher gives
* an operating point that only source stepping finds, and not at every corner.
vlevr colr 0 {vbus_reset}
bgr gr 0 v=2.5+tanh(-4e7*i(vlevr))
xpr colr gr vpix 0 ns_pixel
vlev0 cols0 0 {vbus_reset-step0*lsb}
vlev1 cols1 0 {vbus_reset-step1*lsb}
vlev2 cols2 0 {vbus_reset-step2*lsb}
vlev3 cols3 0 {vbus_reset-step3*lsb}
vlev4 cols4 0 {vbus_reset-step4*lsb}
vlev5 cols5 0 {vbus_reset-step5*lsb}
bgs0 gs0 0 v=2.5+tanh(-4e7*i(vlev0))
bgs1 gs1 0 v=2.5+tanh(-4e7*i(vlev1))
bgs2 gs2 0 v=2.5+tanh(-4e7*i(vlev2))
bgs3 gs3 0 v=2.5+tanh(-4e7*i(vlev3))
bgs4 gs4 0 v=2.5+tanh(-4e7*i(vlev4))
bgs5 gs5 0 v=2.5+tanh(-4e7*i(vlev5))
xps0 cols0 gs0 vpix 0 ns_pixel
xps1 cols1 gs1 vpix 0 ns_pixel
xps2 cols2 gs2 vpix 0 ns_pixel
xps3 cols3 gs3 vpix 0 ns_pixel
xps4 cols4 gs4 vpix 0 ns_pixel
xps5 cols5 gs5 vpix 0 ns_pixel

* pixels, every line: the gate steps to its signal level early in the transfer phase
vsig sig 0 pwl(0 0 {94*tclk} 0 {94*tclk+tedge} 1 {tend} 1 {tend+tedge} 0 {tline} 0) td={t0} r=0
bg0 g0_s 0 v=v(gr)+v(sig)*(v(gs0)-v(gr))
bg1 g1_s 0 v=v(gr)+v(sig)*(v(gs1)-v(gr))
bg2 g2_s 0 v=v(gr)+v(sig)*(v(gs2)-v(gr))
bg3 g3_s 0 v=v(gr)+v(sig)*(v(gs3)-v(gr))
bg4 g4_s 0 v=v(gr)+v(sig)*(v(gs4)-v(gr))
bg5 g5_s 0 v=v(gr)+v(sig)*(v(gs5)-v(gr))
rg0 g0_s g0 1k
rg1 g1_s g1 1k
rg2 g2_s g2 1k
rg3 g3_s g3 1k
rg4 g4_s g4 1k
rg5 g5_s g5 1k
xp0 col0 g0 vpix 0 ns_pixel
xp1 col1 g1 vpix 0 ns_pixel
xp2 col2 g2 vpix 0 ns_pixel
xp3 col3 g3 vpix 0 ns_pixel
xp4 col4 g4 vpix 0 ns_pixel
xp5 col5 g5 vpix 0 ns_pixel

* the slice
xs col0 col1 col2 col3 col4 col5 ramp vref iref clk sel1 sel2 sel3 sel4 sel5 phr phs phaz
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 avdd dvdd vddh 0 ns_slice

* comparator loads and controller
xcb0 cmpb0 cmp0 dvddc 0 sg13g2_buf_1
xcb1 cmpb1 cmp1 dvddc 0 sg13g2_buf_1
xcb2 cmpb2 cmp2 dvddc 0 sg13g2_buf_1
xcb3 cmpb3 cmp3 dvddc 0 sg13g2_buf_1
xcb4 cmpb4 cmp4 dvddc 0 sg13g2_buf_1
xcb5 cmpb5 cmp5 dvddc 0 sg13g2_buf_1
* cmpen is left open, because the slice still clocks its latches on every edge
xctrl clk rstn line_start dcs_en raw cmpb0 cmpb1 cmpb2 cmpb3 cmpb4 cmpb5
+ phaz phr phs sel1 sel2 sel3 sel4 sel5 cmpen dvddc 0 ns_ctrl_io
