* ns_column: one channel, sampling network, preamp and latch

.subckt ns_column CH RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP VBN VBP VBL AVDD DVDD VSS
xs CH PHSH PHRH RAMP VREF XP XN VSS ns_sample
xp XP XN OUTP OUTN PHAZH PHAZBH VBN VBP AVDD VSS ns_preamp
xl OUTP OUTN CLK CMP VBL AVDD DVDD VSS ns_latch
.ends ns_column
