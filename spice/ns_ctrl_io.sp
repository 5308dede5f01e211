* Conversion controller with kit cells at its outputs

.subckt ns_ctrl_io CLK RSTN LINE_START DCS_EN RAW CMP0 CMP1 CMP2 CMP3 CMP4 CMP5
+ PHAZ PHR PHS SEL1 SEL2 SEL3 SEL4 SEL5 CMPEN DVDD VSS

* Inputs, one threshold at DVDD/2
* Equal thresholds keep X out of the controller, because a clock that passes through X
* gives Verilog two rising edges.
ain [CLK RSTN LINE_START DCS_EN RAW CMP0 CMP1 CMP2 CMP3 CMP4 CMP5]
+ [d_clk d_rstn d_line_start d_dcs_en d_raw d_cmp0 d_cmp1 d_cmp2 d_cmp3 d_cmp4 d_cmp5] ns_ctrl_in
.model ns_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Controller in Icarus, built by make ctrl
* delay is about the clock-to-output time of sg13g2_dfrbpq_1 with a light load.
* signoff replaces $ROOT with the project root.
actrl [d_clk d_rstn d_line_start d_dcs_en d_raw d_cmp0 d_cmp1 d_cmp2 d_cmp3 d_cmp4 d_cmp5]
+ [d_phaz_n d_phr_n d_phs_n d_sel1_n d_sel2_n d_sel3_n d_sel4_n d_sel5_n d_ramp_rst_n d_ramp_run_n
+ d_cmp_en_n]
+ ns_ctrl_sim
.model ns_ctrl_sim d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/ctrl/ns_ctrl_cosim.vvp"]

* Inverted outputs onto kit inverter inputs
* The ramp controls stay digital, since the benches supply the ramp.
aout [d_phaz_n d_phr_n d_phs_n d_sel1_n d_sel2_n d_sel3_n d_sel4_n d_sel5_n d_cmp_en_n]
+ [phaz_n phr_n phs_n sel1_n sel2_n sel3_n sel4_n sel5_n cmp_en_n] ns_ctrl_out
.model ns_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* Output inverters on DVDD
* d_cosim holds its outputs low at the operating point, before Icarus runs, so the
* inverters give every phase and select high there, as the reset state does.
xphaz PHAZ phaz_n DVDD VSS sg13g2_inv_2 $ drives two of the slice's level shifters
xphr  PHR  phr_n  DVDD VSS sg13g2_inv_1 $ one level shifter input
xphs  PHS  phs_n  DVDD VSS sg13g2_inv_1 $ one level shifter input
xsel1 SEL1 sel1_n DVDD VSS sg13g2_inv_1 $ one level shifter input
xsel2 SEL2 sel2_n DVDD VSS sg13g2_inv_1 $ one level shifter input
xsel3 SEL3 sel3_n DVDD VSS sg13g2_inv_1 $ one level shifter input
xsel4 SEL4 sel4_n DVDD VSS sg13g2_inv_1 $ one level shifter input
xsel5 SEL5 sel5_n DVDD VSS sg13g2_inv_1 $ one level shifter input
xcmpen CMPEN cmp_en_n DVDD VSS sg13g2_inv_1 $ one clock driver input

.ends ns_ctrl_io
