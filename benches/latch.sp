* Latch decision delay and supply current
.include sg13g2_stdcell.spice
.include build/cells/ns_latch.spice

* set the timing
* Rising clock edge k comes at t0 + k tclk. The input steps at falling edges, in the middle of
* the latch's reset, every 30 clocks: to +large, to -large, to +small, to -small. Each case
* starts from the level of the one before, so the input of the third crosses zero later.
.param tclk=40n tedge=1n t0=100n
.param tstep={t0+6*tclk+tclk/2} tcase={30*tclk}
.csparam tstep={tstep} tcase={tcase} tclk={tclk}

* set the input levels
* The latch input sits at 0.9 V, the middle of the preamp's output window at AVDD 1.08 V (above
* the hv pair's Vgs, tail and triode drops near 0.82 V, below AVDD less the load's Vdsat near
* 0.98 V). One LSB at the ADC input is 7 mV at the preamp output (gain 30 times 0.48).
.param vcm=0.9 large=7m small=1m

* apply the supplies
* The latch has its own AVDD and DVDD sources, so its current is read apart from the clock
* inverters, the bias and the load.
vavdd avdd 0 {avdd}
vdvdd dvdd 0 {vdd}
vavddl avddl 0 {avdd}
vdvddl dvddl 0 {vdd}

* drive the clock through the slice's kit inverters on AVDD
vclk clk_s 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 100
xck1 clkb clk avdd 0 sg13g2_inv_2
xck2 clki clkb avdd 0 sg13g2_inv_4

* load the clock line with the other five latches and the wire across six columns
* The estimate is 5 fF of reset gates and 20 fF of wire.
xwclk clki 0 cparasitic c=25f

* bias the latch tail from the chip reference
iref avdd iref 1u
xbias iref vbn vbp vbl avdd 0 ns_bias

* drive the differential input, starting from the sign opposite to the first case
* Each side sees about the preamp's output resistance and its 110 fF load, so kickback and the
* input's time constant (115 ns) are those of the column.
vdiff diff 0 pwl(0 {-large} {tstep} {-large} {tstep+tedge} {large}
+ {tstep+tcase} {large} {tstep+tcase+tedge} {-large}
+ {tstep+2*tcase} {-large} {tstep+2*tcase+tedge} {small}
+ {tstep+3*tcase} {small} {tstep+3*tcase+tedge} {-small})
bp outp_s 0 v={vcm}+v(diff)/2
bn outn_s 0 v={vcm}-v(diff)/2
rp outp_s outp 1meg
rn outn_s outn 1meg
xcp outp 0 cap_cmim w=8.5u l=8.5u
xcn outn 0 cap_cmim w=8.5u l=8.5u
xwp outp 0 cparasitic c=5f
xwn outn 0 cparasitic c=5f

* place the latch, its output on a kit input
xlatch outp outn clki cmp vbl avddl dvddl 0 ns_latch
xload cmpb cmp dvdd 0 sg13g2_buf_1

* load the latch's nodes with the wiring of the drawn column
* The latch schematic has no wire loads since ns_column is drawn. The values are the totals that
* signoff extract gives for the latch's nets in ns_column, each taken to ground.
xwa1 xlatch.a1 0 cparasitic c=7.4f
xwa2 xlatch.a2 0 cparasitic c=7.3f
xwx1 xlatch.x1 0 cparasitic c=2.9f
xwx2 xlatch.x2 0 cparasitic c=3.0f
xwtl xlatch.tl 0 cparasitic c=2.7f
xwd1 xlatch.d1 0 cparasitic c=2.5f
xwd2 xlatch.d2 0 cparasitic c=2.6f
xwb1 xlatch.b1 0 cparasitic c=6.5f
xwb2 xlatch.b2 0 cparasitic c=7.4f
xwcmp cmp 0 cparasitic c=2.7f

* start the second stage off its balance point
* Without it the operating point can sit on the balance of the second stage's cross-coupled pair,
* which the first steps then resolve with time steps near zero.
.nodeset v(xlatch.b1)=0 v(xlatch.b2)={vdd}

* hold a second latch at the second stage's switching point
* B2 sits at half DVDD with B1 low, so the PMOS that holds B2 high is fully on. The current into B2
* is read with the set device's gate at AVDD and then at 0 V, and their difference is the set
* device's own current.
vprobep probep 0 {vcm}
xprobe probep probep 0 probecmp vbl avdd dvdd 0 ns_latch
vsetgate xprobe.d1 0 {avdd}
vlow xprobe.b1 0 0
vhalf xprobe.b2 0 {vdd/2}

.control
set num_threads=1

* measure the set device against the PMOS at the switching point
op
let both = i(vhalf)
set both = $&both
alter vsetgate dc=0
op
let pmos = i(vhalf)
let set_ratio = (pmos - $both)/pmos
echo "set_ratio = $&set_ratio"

* run the four cases
* Limit the step to 0.2 ns. Longer Gear steps damp the regeneration of the first stage.
save v(clki) v(outp) v(outn) v(cmp) v(dvdd) v(avdd) i(vavddl) i(vdvddl)
tran 0.1n 5.16u 0 0.2n

* average the latch's currents over the 20 clocks before the second step, with CMP steady
let t_to = tstep + tcase - tclk/2
let t_from = t_to - 20*tclk
meas tran i_a avg i(vavddl) from=$&t_from to=$&t_to
meas tran i_d avg i(vdvddl) from=$&t_from to=$&t_to
let i_avdd_ua = -i_a*1e6
let i_dvdd_ua = -i_d*1e6
meas tran v_a find v(avdd) at=$&t_to
meas tran v_d find v(dvdd) at=$&t_to
let p_latch_uw = -(i_a*v_a + i_d*v_d)*1e6
echo "i_avdd_ua = $&i_avdd_ua"
echo "i_dvdd_ua = $&i_dvdd_ua"
echo "p_latch_uw = $&p_latch_uw"

* write the run on a 0.1 ns grid
linearize v(clki) v(outp) v(outn) v(cmp) v(dvdd)
wrdata latch.txt v(clki) v(outp) v(outn) v(cmp) v(dvdd)
rusage all
.endc
.end
