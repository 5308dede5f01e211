* ns_slice: six columns, switch matrix, bias and phase drivers

.subckt ns_slice COL0 COL1 COL2 COL3 COL4 COL5 RAMP VREF IREF CLK SEL1 SEL2 SEL3 SEL4 SEL5
+ PHR PHS PHAZ CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 AVDD DVDD VDDH VSS

* switch matrix, two interleaved three-way cells
xsw COL0 COL1 COL2 COL3 COL4 COL5 CH0 CH1 CH2 CH3 CH4 CH5 SELH1 SELH2 SELH3 SELH4 SELH5 VSS
+ ns_switch6

* select and sampling phases to VDDH
xls1 SEL1 SELH1 DVDD VDDH VSS ns_lvlsh
xls2 SEL2 SELH2 DVDD VDDH VSS ns_lvlsh
xls3 SEL3 SELH3 DVDD VDDH VSS ns_lvlsh
xls4 SEL4 SELH4 DVDD VDDH VSS ns_lvlsh
xls5 SEL5 SELH5 DVDD VDDH VSS ns_lvlsh
xlsr PHR PHRH DVDD VDDH VSS ns_lvlsh
xlss PHS PHSH DVDD VDDH VSS ns_lvlsh

* auto-zero phases to VDDH, the switches on PHAZH and their dummies on PHAZBH
xazb phazb PHAZ DVDD VSS sg13g2_inv_1
xlsaz PHAZ PHAZH DVDD VDDH VSS ns_lvlsh
xlsazb phazb PHAZBH DVDD VDDH VSS ns_lvlsh

* line stubs from the drivers to the column array
* The phase and clock lines cross the six columns inside the drawn ns_column, whose extraction
* carries that wire, so only the stub from the driver to the first column is estimated here,
* about 5 fF. RAMP and VREF reach each column at a pin, so their 120 um across the six columns
* at the 20 um pitch are estimated at 20 fF.
xwphazh PHAZH VSS cparasitic c=5f
xwphazbh PHAZBH VSS cparasitic c=5f
xwphrh PHRH VSS cparasitic c=5f
xwphsh PHSH VSS cparasitic c=5f
xwclk clki VSS cparasitic c=5f
xwramp RAMP VSS cparasitic c=20f
xwvref VREF VSS cparasitic c=20f

* latch clock
* Both drivers sit on AVDD. The reset PMOS of the latch's first stage have their sources on
* AVDD, so a clock that rises only to a lower DVDD would leave them partly on through a decision.
* ns_clkdrv, which shifts the clock to AVDD and gates it with CMPEN, is not placed here yet,
* because the line deck's time step collapsed behind it.
xck1 clkb CLK AVDD VSS sg13g2_inv_2
xck2 clki clkb AVDD VSS sg13g2_inv_4

* shared bias
xbias IREF VBN VBP VBL AVDD VSS ns_bias

* six channels
xc0 CH0 RAMP VREF PHSH PHRH PHAZH PHAZBH clki CMP0 VBN VBP VBL AVDD DVDD VSS ns_column
xc1 CH1 RAMP VREF PHSH PHRH PHAZH PHAZBH clki CMP1 VBN VBP VBL AVDD DVDD VSS ns_column
xc2 CH2 RAMP VREF PHSH PHRH PHAZH PHAZBH clki CMP2 VBN VBP VBL AVDD DVDD VSS ns_column
xc3 CH3 RAMP VREF PHSH PHRH PHAZH PHAZBH clki CMP3 VBN VBP VBL AVDD DVDD VSS ns_column
xc4 CH4 RAMP VREF PHSH PHRH PHAZH PHAZBH clki CMP4 VBN VBP VBL AVDD DVDD VSS ns_column
xc5 CH5 RAMP VREF PHSH PHRH PHAZH PHAZBH clki CMP5 VBN VBP VBL AVDD DVDD VSS ns_column

.ends ns_slice
