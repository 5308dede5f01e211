* preamp netlist in the form the sign-off tool supplies, one device on two lines
.subckt ns_bias IREF VBN VBP VBL AVDD VSS
XMB0 IREF IREF VSS VSS sg13_lv_nmos w=0.75u l=8u ng=1 m=1
.ends ns_bias

.subckt ns_preamp XP XN OUTP OUTN PHAZH PHAZBH VBN VBP AVDD VSS
XM1 S VBN T VSS sg13_lv_nmos w=48u l=2u ng=6 m=1
XM2A OUTN XP S VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1
XM2B OUTN XP S VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1
XM3A OUTP XN S VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1
XM3B OUTP XN S VSS sg13_hv_nmos w=40u l=0.5u ng=4 m=1
XM4 OUTN VBP AVDD AVDD sg13_lv_pmos w=24u l=2u ng=3 m=1
XM5 OUTP VBP AVDD AVDD sg13_lv_pmos w=24u l=2u ng=3 m=1
XM6 T OUTP VSS VSS sg13_hv_nmos w=1.8u l=0.9u ng=3 m=1
XM7 T OUTN VSS VSS
+ sg13_hv_nmos w=1.8u l=0.9u ng=3 m=1
XMS1 XP PHAZH OUTN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMD1 XP PHAZBH XP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMS2 OUTP PHAZH XN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMD2 XN PHAZBH XN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XCWOP OUTP VSS cparasitic C=5f
XCWON OUTN VSS cparasitic C=5f
.ends ns_preamp
