* ns_column sampling capacitors in the form of its layout netlist, written for the test
.subckt ns_column CH RAMP VREF PHSH PHRH PHAZH PHAZBH CLK CMP VBN VBP VBL AVDD DVDD VSS
X9 xp xs_ps cap_cmim l=11.5u w=11.5u
X29 xn xs_pr cap_cmim l=11.5u w=11.5u
X37 xn VREF cap_cmim l=11.5u w=11.5u
X60 xp RAMP cap_cmim l=12u w=10u
C1 xp VSS 1.2f
.ends ns_column
