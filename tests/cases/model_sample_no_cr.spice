* ns_sample without its ramp capacitor
.subckt ns_sample CH PHSH PHRH RAMP VREF XP XN VSS
XCS XP PS cap_cmim w=11.5u l=11.5u m=1
XCSP XN PR cap_cmim w=11.5u l=11.5u m=1
.ends
.subckt ns_column CH RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP VBN VBP VBL AVDD DVDD VSS
xs CH PHSH PHRH RAMP VREF XP XN VSS ns_sample
.ends ns_column
