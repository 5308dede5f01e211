* Ideal stand-ins for the stability deck's cells, around a known two-pole preamp
* The auto-zero loop is A0 / ((1 + s/p1)(1 + s/p2)) with A0 = 100, f1 = 100 kHz and f2 = 5 MHz.
* The common-mode loop is 30 / ((1 + s/q1)(1 + s/q2)) with q1 = 200 kHz and q2 = 20 MHz.

.subckt ns_preamp_open XP XN OUTP OUTN PHAZH PHAZBH VBN VBP AVDD VSS OUTP_SW OUTN_SW GATE_P GATE_N
bcm cm VSS v=0.8+1e-3*(v(AVDD)-1.2)
xm1 s VBN t VSS sg13_lv_nmos w=1u l=1u
rs s AVDD 100k
rt t VSS 10k
xm4 d VBP AVDD AVDD sg13_lv_pmos w=1u l=1u
rd d VSS 100k
rswn XP OUTN_SW {10+(1-az)*1e15}
rswp XN OUTP_SW {10+(1-az)*1e15}
cgp GATE_P VSS 5f
cgn GATE_N VSS 5f
gan an cm XP XN 0.25m
gap cm ap XP XN 0.25m
r1n an cm 200k
r1p ap cm 200k
c1n an cm 7.9577p
c1p ap cm 7.9577p
g2n cm OUTN an cm 1m
g2p cm OUTP ap cm 1m
r2n OUTN cmo 1k
r2p OUTP cmo 1k
c2n OUTN cmo 31.831p
c2p OUTP cmo 31.831p
bsense sense VSS v=(v(GATE_P)+v(GATE_N))/2
gca ca cm sense cm 0.3m
rca ca cm 100k
cca ca cm 7.9577p
gcb cm cmo ca cm 1m
rcb cmo cm 1k
ccb cmo cm 7.9577p
.ends ns_preamp_open

.subckt ns_sample CH PHSH PHRH RAMP VREF XP XN VSS
rpr CH pr 1k
cs XP CH 1f
cr XP RAMP 1f
csp XN pr 1f
crp XN VREF 1f
cx XN VREF 1f
.ends ns_sample

.subckt ns_latch OUTP OUTN CLK CMP VBL AVDD DVDD VSS
cp OUTP VSS 1f
cn OUTN VSS 1f
rcmp CMP VSS 1meg
.ends ns_latch

.subckt ns_column CH RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP VBN VBP VBL AVDD DVDD VSS
xs CH PHSH PHRH RAMP VREF xp xn VSS ns_sample
rxp xp VSS 1g
rxn xn VSS 1g
rcmp CMP VSS 1meg
.ends ns_column

.subckt ns_switch6 COL0 COL1 COL2 COL3 COL4 COL5 CH0 CH1 CH2 CH3 CH4 CH5 SELH1 SELH2 SELH3 SELH4 SELH5 VSS
r0 COL0 CH0 1k
r1 COL1 CH1 1k
r2 COL2 CH2 1k
r3 COL3 CH3 1k
r4 COL4 CH4 1k
r5 COL5 CH5 1k
.ends ns_switch6

.subckt ns_pixel COL G VDDH VSS
efollow COL x G VSS 1
vdrop x VSS -0.8
.ends ns_pixel

.subckt ns_lvlsh IN OUTH DVDD VDDH VSS
bout OUTH VSS v=v(IN)*3
.ends ns_lvlsh

.subckt ns_bias IREF VBN VBP VBL AVDD VSS
riref IREF VSS 100k
vbn VBN VSS 0.6
vbp VBP VSS 0.6
vbl VBL VSS 0.5
.ends ns_bias

.subckt sg13g2_inv_1 Y A VDD VSS
bout Y VSS v=v(VDD)-v(A)
.ends sg13g2_inv_1

.subckt sg13g2_inv_2 Y A VDD VSS
bout Y VSS v=v(VDD)-v(A)
.ends sg13g2_inv_2

.subckt sg13g2_inv_4 Y A VDD VSS
bout Y VSS v=v(VDD)-v(A)
.ends sg13g2_inv_4

.subckt sg13g2_buf_1 X A VDD VSS
rin A VSS 1meg
rout X VSS 1meg
.ends sg13g2_buf_1
