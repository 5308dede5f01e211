v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ns_clkdrv: latch clock, DVDD to AVDD shift and enable gate} -400 -620 0 0 0.5 0.5 {}
T {CMPEN is taken at the falling edge of CLK and gates the next rising edge,
so a pulse is never cut or stretched. LCLK idles low, the latch's reset.} -400 -540 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=CMPEN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=LCLK}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=DVDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mckin_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 320 -330 0 1 {name=l2 lab=DVDD}
C {lab_pin.sym} 320 -270 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} 320 -300 0 1 {name=l4 lab=DVDD}
T {clock input inverter on DVDD,
as in the phase shifters} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -300 0 0 {name=Mckin_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -300 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 840 -330 0 1 {name=l6 lab=CLKB}
C {lab_pin.sym} 840 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 840 -300 0 1 {name=l8 lab=VSS}
T {clock input inverter on DVDD,
as in the phase shifters} 880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -300 0 0 {name=Mckpd_b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -300 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 1360 -330 0 1 {name=l10 lab=SCKB}
C {lab_pin.sym} 1360 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1360 -300 0 1 {name=l12 lab=VSS}
T {pulls SCKB low on the rising edge:
3x the width of the PMOS it overturns,
so it wins with AVDD 0.24 V above DVDD
at ss, 0 C} 1400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -300 0 0 {name=Mckpd
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -300 0 0 {name=l13 lab=CLKB}
C {lab_pin.sym} 1880 -330 0 1 {name=l14 lab=SCK}
C {lab_pin.sym} 1880 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1880 -300 0 1 {name=l16 lab=VSS}
T {pulls SCK low on the falling edge,
sized as its twin} 1920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -300 0 0 {name=Mckpu_b
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 -300 0 0 {name=l17 lab=SCK}
C {lab_pin.sym} 2400 -330 0 1 {name=l18 lab=AVDD}
C {lab_pin.sym} 2400 -270 0 1 {name=l19 lab=SCKB}
C {lab_pin.sym} 2400 -300 0 1 {name=l20 lab=AVDD}
T {cross-coupled pull-up, narrow
so that the pull-downs win;
its contention costs power every clock} 2440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=Mckpu
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 -300 0 0 {name=l21 lab=SCKB}
C {lab_pin.sym} 2920 -330 0 1 {name=l22 lab=AVDD}
C {lab_pin.sym} 2920 -270 0 1 {name=l23 lab=SCK}
C {lab_pin.sym} 2920 -300 0 1 {name=l24 lab=AVDD}
T {cross-coupled pull-up, narrow
so that the pull-downs win;
its contention costs power every clock} 2960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mckbuf_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l25 lab=SCKB}
C {lab_pin.sym} 320 -30 0 1 {name=l26 lab=AVDD}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=CK}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=AVDD}
T {restores the shifter's slow rise;
drives the gate input and the flop clocks} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=Mckbuf_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 0 0 0 {name=l29 lab=SCKB}
C {lab_pin.sym} 840 -30 0 1 {name=l30 lab=CK}
C {lab_pin.sym} 840 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l32 lab=VSS}
T {restores the shifter's slow rise;
drives the gate input and the flop clocks} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=Mfckb_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 0 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 1360 -30 0 1 {name=l34 lab=AVDD}
C {lab_pin.sym} 1360 30 0 1 {name=l35 lab=FCKB}
C {lab_pin.sym} 1360 0 0 1 {name=l36 lab=AVDD}
T {flop clocks two stages behind CK,
so that EN moves only after
the gate has seen CK fall} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=Mfckb_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 0 0 0 {name=l37 lab=CK}
C {lab_pin.sym} 1880 -30 0 1 {name=l38 lab=FCKB}
C {lab_pin.sym} 1880 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1880 0 0 1 {name=l40 lab=VSS}
T {flop clock inverter, light load} 1920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=Mfck_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 0 0 0 {name=l41 lab=FCKB}
C {lab_pin.sym} 2400 -30 0 1 {name=l42 lab=AVDD}
C {lab_pin.sym} 2400 30 0 1 {name=l43 lab=FCK}
C {lab_pin.sym} 2400 0 0 1 {name=l44 lab=AVDD}
T {flop clock inverter, light load} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=Mfck_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 0 0 0 {name=l45 lab=FCKB}
C {lab_pin.sym} 2920 -30 0 1 {name=l46 lab=FCK}
C {lab_pin.sym} 2920 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=l48 lab=VSS}
T {flop clock inverter, light load} 2960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Menin_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 300 0 0 {name=l49 lab=CMPEN}
C {lab_pin.sym} 320 270 0 1 {name=l50 lab=DVDD}
C {lab_pin.sym} 320 330 0 1 {name=l51 lab=ENB}
C {lab_pin.sym} 320 300 0 1 {name=l52 lab=DVDD}
T {enable input inverter on DVDD;
CMPEN has 19 ns to settle} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 300 0 0 {name=Menin_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 300 0 0 {name=l53 lab=CMPEN}
C {lab_pin.sym} 840 270 0 1 {name=l54 lab=ENB}
C {lab_pin.sym} 840 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 840 300 0 1 {name=l56 lab=VSS}
T {enable input inverter on DVDD} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 300 0 0 {name=Menpd_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 300 0 0 {name=l57 lab=CMPEN}
C {lab_pin.sym} 1360 270 0 1 {name=l58 lab=SENB}
C {lab_pin.sym} 1360 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1360 300 0 1 {name=l60 lab=VSS}
T {enable shifter pull-down,
3x the PMOS width as on the clock} 1400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 300 0 0 {name=Menpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 300 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1880 270 0 1 {name=l62 lab=SEN}
C {lab_pin.sym} 1880 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1880 300 0 1 {name=l64 lab=VSS}
T {enable shifter pull-down,
sized as its twin} 1920 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 300 0 0 {name=Menpu_b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 300 0 0 {name=l65 lab=SEN}
C {lab_pin.sym} 2400 270 0 1 {name=l66 lab=AVDD}
C {lab_pin.sym} 2400 330 0 1 {name=l67 lab=SENB}
C {lab_pin.sym} 2400 300 0 1 {name=l68 lab=AVDD}
T {cross-coupled pull-up,
minimum width} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 300 0 0 {name=Menpu
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 300 0 0 {name=l69 lab=SENB}
C {lab_pin.sym} 2920 270 0 1 {name=l70 lab=AVDD}
C {lab_pin.sym} 2920 330 0 1 {name=l71 lab=SEN}
C {lab_pin.sym} 2920 300 0 1 {name=l72 lab=AVDD}
T {cross-coupled pull-up,
minimum width} 2960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mmtg_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 600 0 0 {name=l73 lab=FCK}
C {lab_pin.sym} 320 570 0 1 {name=l74 lab=MST}
C {lab_pin.sym} 320 630 0 1 {name=l75 lab=SEN}
C {lab_pin.sym} 320 600 0 1 {name=l76 lab=VSS}
T {master switch, open while CLK is high} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 600 0 0 {name=Mmtg_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 600 0 0 {name=l77 lab=FCKB}
C {lab_pin.sym} 840 570 0 1 {name=l78 lab=SEN}
C {lab_pin.sym} 840 630 0 1 {name=l79 lab=MST}
C {lab_pin.sym} 840 600 0 1 {name=l80 lab=AVDD}
T {master switch, open while CLK is high} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 600 0 0 {name=Mminv_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 600 0 0 {name=l81 lab=MST}
C {lab_pin.sym} 1360 570 0 1 {name=l82 lab=AVDD}
C {lab_pin.sym} 1360 630 0 1 {name=l83 lab=MSTB}
C {lab_pin.sym} 1360 600 0 1 {name=l84 lab=AVDD}
T {master inverter, minimum size} 1400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 600 0 0 {name=Mminv_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 600 0 0 {name=l85 lab=MST}
C {lab_pin.sym} 1880 570 0 1 {name=l86 lab=MSTB}
C {lab_pin.sym} 1880 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1880 600 0 1 {name=l88 lab=VSS}
T {master inverter, minimum size} 1920 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 600 0 0 {name=Mmfb_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 600 0 0 {name=l89 lab=MSTB}
C {lab_pin.sym} 2400 570 0 1 {name=l90 lab=AVDD}
C {lab_pin.sym} 2400 630 0 1 {name=l91 lab=MSTF}
C {lab_pin.sym} 2400 600 0 1 {name=l92 lab=AVDD}
T {master keeper inverter, minimum size} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 600 0 0 {name=Mmfb_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 600 0 0 {name=l93 lab=MSTB}
C {lab_pin.sym} 2920 570 0 1 {name=l94 lab=MSTF}
C {lab_pin.sym} 2920 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2920 600 0 1 {name=l96 lab=VSS}
T {master keeper inverter, minimum size} 2960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mmkeep_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 900 0 0 {name=l97 lab=FCKB}
C {lab_pin.sym} 320 870 0 1 {name=l98 lab=MST}
C {lab_pin.sym} 320 930 0 1 {name=l99 lab=MSTF}
C {lab_pin.sym} 320 900 0 1 {name=l100 lab=VSS}
T {master keeper switch, closed while CLK is low} 360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 900 0 0 {name=Mmkeep_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 900 0 0 {name=l101 lab=FCK}
C {lab_pin.sym} 840 870 0 1 {name=l102 lab=MSTF}
C {lab_pin.sym} 840 930 0 1 {name=l103 lab=MST}
C {lab_pin.sym} 840 900 0 1 {name=l104 lab=AVDD}
T {master keeper switch, closed while CLK is low} 880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 900 0 0 {name=Mstg_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 900 0 0 {name=l105 lab=FCKB}
C {lab_pin.sym} 1360 870 0 1 {name=l106 lab=SLV}
C {lab_pin.sym} 1360 930 0 1 {name=l107 lab=MSTB}
C {lab_pin.sym} 1360 900 0 1 {name=l108 lab=VSS}
T {slave switch, open while CLK is low} 1400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 900 0 0 {name=Mstg_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 900 0 0 {name=l109 lab=FCK}
C {lab_pin.sym} 1880 870 0 1 {name=l110 lab=MSTB}
C {lab_pin.sym} 1880 930 0 1 {name=l111 lab=SLV}
C {lab_pin.sym} 1880 900 0 1 {name=l112 lab=AVDD}
T {slave switch, open while CLK is low} 1920 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 900 0 0 {name=Msinv_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 900 0 0 {name=l113 lab=SLV}
C {lab_pin.sym} 2400 870 0 1 {name=l114 lab=AVDD}
C {lab_pin.sym} 2400 930 0 1 {name=l115 lab=EN}
C {lab_pin.sym} 2400 900 0 1 {name=l116 lab=AVDD}
T {slave inverter, drives the gate's
enable input (about 6 fF)} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 900 0 0 {name=Msinv_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 900 0 0 {name=l117 lab=SLV}
C {lab_pin.sym} 2920 870 0 1 {name=l118 lab=EN}
C {lab_pin.sym} 2920 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2920 900 0 1 {name=l120 lab=VSS}
T {slave inverter, drives the gate's
enable input} 2960 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Msfb_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1200 0 0 {name=l121 lab=EN}
C {lab_pin.sym} 320 1170 0 1 {name=l122 lab=AVDD}
C {lab_pin.sym} 320 1230 0 1 {name=l123 lab=SLVF}
C {lab_pin.sym} 320 1200 0 1 {name=l124 lab=AVDD}
T {slave keeper inverter, minimum size} 360 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1200 0 0 {name=Msfb_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1200 0 0 {name=l125 lab=EN}
C {lab_pin.sym} 840 1170 0 1 {name=l126 lab=SLVF}
C {lab_pin.sym} 840 1230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 840 1200 0 1 {name=l128 lab=VSS}
T {slave keeper inverter, minimum size} 880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1200 0 0 {name=Mskeep_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1200 0 0 {name=l129 lab=FCK}
C {lab_pin.sym} 1360 1170 0 1 {name=l130 lab=SLV}
C {lab_pin.sym} 1360 1230 0 1 {name=l131 lab=SLVF}
C {lab_pin.sym} 1360 1200 0 1 {name=l132 lab=VSS}
T {slave keeper switch, closed while CLK is high} 1400 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1200 0 0 {name=Mskeep_p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1200 0 0 {name=l133 lab=FCKB}
C {lab_pin.sym} 1880 1170 0 1 {name=l134 lab=SLVF}
C {lab_pin.sym} 1880 1230 0 1 {name=l135 lab=SLV}
C {lab_pin.sym} 1880 1200 0 1 {name=l136 lab=AVDD}
T {slave keeper switch, closed while CLK is high} 1920 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1200 0 0 {name=Mgate_pa
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1200 0 0 {name=l137 lab=CK}
C {lab_pin.sym} 2400 1170 0 1 {name=l138 lab=AVDD}
C {lab_pin.sym} 2400 1230 0 1 {name=l139 lab=GATEB}
C {lab_pin.sym} 2400 1200 0 1 {name=l140 lab=AVDD}
T {gate PMOS, as in sg13g2_nand2_1} 2440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1200 0 0 {name=Mgate_pb
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 1200 0 0 {name=l141 lab=EN}
C {lab_pin.sym} 2920 1170 0 1 {name=l142 lab=AVDD}
C {lab_pin.sym} 2920 1230 0 1 {name=l143 lab=GATEB}
C {lab_pin.sym} 2920 1200 0 1 {name=l144 lab=AVDD}
T {gate PMOS, as in sg13g2_nand2_1} 2960 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=Mgate_na
l=0.13u
w=1.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1500 0 0 {name=l145 lab=CK}
C {lab_pin.sym} 320 1470 0 1 {name=l146 lab=GATEB}
C {lab_pin.sym} 320 1530 0 1 {name=l147 lab=GSTK}
C {lab_pin.sym} 320 1500 0 1 {name=l148 lab=VSS}
T {CK on the device at the output;
half of sg13g2_nand2_2, since LCLK
still switches faster than with the kit's
inverters and CK toggles every clock} 360 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1500 0 0 {name=Mgate_nb
l=0.13u
w=1.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1500 0 0 {name=l149 lab=EN}
C {lab_pin.sym} 840 1470 0 1 {name=l150 lab=GSTK}
C {lab_pin.sym} 840 1530 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 840 1500 0 1 {name=l152 lab=VSS}
T {EN at the foot of the stack,
sized as its partner} 880 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1500 0 0 {name=Mout_p
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1500 0 0 {name=l153 lab=GATEB}
C {lab_pin.sym} 1360 1470 0 1 {name=l154 lab=AVDD}
C {lab_pin.sym} 1360 1530 0 1 {name=l155 lab=LCLK}
C {lab_pin.sym} 1360 1500 0 1 {name=l156 lab=AVDD}
T {output as sg13g2_inv_4,
which drove the six columns} 1400 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1500 0 0 {name=Mout_n
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1500 0 0 {name=l157 lab=GATEB}
C {lab_pin.sym} 1880 1470 0 1 {name=l158 lab=LCLK}
C {lab_pin.sym} 1880 1530 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1880 1500 0 1 {name=l160 lab=VSS}
T {output as sg13g2_inv_4,
which drove the six columns} 1920 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1900 0 0 {name=Csckb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1870 0 1 {name=l161 lab=SCKB}
C {lab_pin.sym} 300 1930 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1900 0 0 {name=Csck model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1870 0 1 {name=l163 lab=SCK}
C {lab_pin.sym} 500 1930 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1900 0 0 {name=Csenb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 1870 0 1 {name=l165 lab=SENB}
C {lab_pin.sym} 700 1930 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1900 0 0 {name=Csen model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1870 0 1 {name=l167 lab=SEN}
C {lab_pin.sym} 900 1930 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1900 0 0 {name=Cck model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 1870 0 1 {name=l169 lab=CK}
C {lab_pin.sym} 1100 1930 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 1900 0 0 {name=Cen model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1870 0 1 {name=l171 lab=EN}
C {lab_pin.sym} 1300 1930 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1900 0 0 {name=Cgateb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1870 0 1 {name=l173 lab=GATEB}
C {lab_pin.sym} 1500 1930 0 1 {name=l174 lab=VSS}
T {cell wiring, 1 to 2 fF a net} 300 1980 0 0 0.3 0.3 {}
T {wire loads on the inner nodes, 1 fF each:
a node with only its device capacitance
collapsed the time step in the line bench} 300 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2100 0 0 {name=Cwclkb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2070 0 1 {name=lw0 lab=CLKB}
C {lab_pin.sym} 300 2130 0 1 {name=lw1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 2100 0 0 {name=Cwfck model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2070 0 1 {name=lw2 lab=FCK}
C {lab_pin.sym} 500 2130 0 1 {name=lw3 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 2100 0 0 {name=Cwfckb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 2070 0 1 {name=lw4 lab=FCKB}
C {lab_pin.sym} 700 2130 0 1 {name=lw5 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 2100 0 0 {name=Cwenb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2070 0 1 {name=lw6 lab=ENB}
C {lab_pin.sym} 900 2130 0 1 {name=lw7 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 2100 0 0 {name=Cwmst model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 2070 0 1 {name=lw8 lab=MST}
C {lab_pin.sym} 1100 2130 0 1 {name=lw9 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 2100 0 0 {name=Cwmstb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 2070 0 1 {name=lw10 lab=MSTB}
C {lab_pin.sym} 1300 2130 0 1 {name=lw11 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 2100 0 0 {name=Cwmstf model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 1 {name=lw12 lab=MSTF}
C {lab_pin.sym} 1500 2130 0 1 {name=lw13 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 2100 0 0 {name=Cwslv model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 1 {name=lw14 lab=SLV}
C {lab_pin.sym} 1700 2130 0 1 {name=lw15 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 2100 0 0 {name=Cwslvf model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1900 2070 0 1 {name=lw16 lab=SLVF}
C {lab_pin.sym} 1900 2130 0 1 {name=lw17 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=Cwgstk model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 1 {name=lw18 lab=GSTK}
C {lab_pin.sym} 2100 2130 0 1 {name=lw19 lab=VSS}
