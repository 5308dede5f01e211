v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ns_latch: clocked first stage on AVDD, static second stage on DVDD} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -280 0 0 {name=p4 lab=CMP}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VBL}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=DVDD}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MT
l=1u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=TL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBL}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {tail near 1 uA from VBL limits the supply spikes} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=MI1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -330 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=TL}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=VSS}
T {input pair} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=MI2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -330 0 1 {name=l9 lab=X2}
C {lab_pin.sym} 820 -300 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=TL}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=VSS}
T {input pair} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -300 0 0 {name=MX1
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -330 0 1 {name=l13 lab=X2}
C {lab_pin.sym} 1240 -300 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} 1280 -270 0 1 {name=l15 lab=X2}
C {lab_pin.sym} 1280 -300 0 1 {name=l16 lab=VSS}
T {kickback neutralisation} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MX2
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=X1}
C {lab_pin.sym} -20 -40 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 20 -10 0 1 {name=l19 lab=X1}
C {lab_pin.sym} 20 -40 0 1 {name=l20 lab=VSS}
T {kickback neutralisation} 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -40 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -70 0 1 {name=l21 lab=A1}
C {lab_pin.sym} 400 -40 0 0 {name=l22 lab=A2}
C {lab_pin.sym} 440 -10 0 1 {name=l23 lab=X1}
C {lab_pin.sym} 440 -40 0 1 {name=l24 lab=VSS}
T {NMOS half of the latch: cuts the decided side's path,
so its output falls to VSS} 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -40 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -70 0 1 {name=l25 lab=A2}
C {lab_pin.sym} 820 -40 0 0 {name=l26 lab=A1}
C {lab_pin.sym} 860 -10 0 1 {name=l27 lab=X2}
C {lab_pin.sym} 860 -40 0 1 {name=l28 lab=VSS}
T {NMOS half of the latch: cuts the decided side's path,
so its output falls to VSS} 900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -40 0 0 {name=MC1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -10 0 1 {name=l29 lab=A1}
C {lab_pin.sym} 1240 -40 0 0 {name=l30 lab=A2}
C {lab_pin.sym} 1280 -70 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 1280 -40 0 1 {name=l32 lab=AVDD}
T {PMOS half of the latch} 1320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MC2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=A2}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=A1}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=AVDD}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=AVDD}
T {PMOS half of the latch} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MR1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 250 0 1 {name=l37 lab=A1}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 440 190 0 1 {name=l39 lab=AVDD}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=AVDD}
T {reset while CLK is low} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MR2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 250 0 1 {name=l41 lab=A2}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 860 190 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=AVDD}
T {reset while CLK is low} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MR3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 250 0 1 {name=l45 lab=X1}
C {lab_pin.sym} 1240 220 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 1280 190 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 1280 220 0 1 {name=l48 lab=AVDD}
T {reset while CLK is low} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MR4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=X2}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=AVDD}
T {reset while CLK is low} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 480 0 0 {name=MDP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 510 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 400 480 0 0 {name=l54 lab=A1}
C {lab_pin.sym} 440 450 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 440 480 0 1 {name=l56 lab=AVDD}
T {set gate on AVDD, low in reset;
threshold below mid-supply} 480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MDN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 450 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 820 480 0 0 {name=l58 lab=A1}
C {lab_pin.sym} 860 510 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 480 0 1 {name=l60 lab=VSS}
T {set gate on AVDD, low in reset;
threshold below mid-supply} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 480 0 0 {name=MDP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 510 0 1 {name=l61 lab=D2}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=A2}
C {lab_pin.sym} 1280 450 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=AVDD}
T {set gate on AVDD, low in reset;
threshold below mid-supply} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MDN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 710 0 1 {name=l65 lab=D2}
C {lab_pin.sym} -20 740 0 0 {name=l66 lab=A2}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l68 lab=VSS}
T {set gate on AVDD, low in reset;
threshold below mid-supply} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 740 0 0 {name=MS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 710 0 1 {name=l69 lab=B2}
C {lab_pin.sym} 400 740 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 440 770 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 440 740 0 1 {name=l72 lab=VSS}
T {set device: 16x MP at sf_cold
(latch bench, DC, B2 at DVDD/2)} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 740 0 0 {name=MS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 710 0 1 {name=l73 lab=B1}
C {lab_pin.sym} 820 740 0 0 {name=l74 lab=D2}
C {lab_pin.sym} 860 770 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 860 740 0 1 {name=l76 lab=VSS}
T {set device: 16x MP at sf_cold
(latch bench, DC, B2 at DVDD/2)} 900 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 740 0 0 {name=MP1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 770 0 1 {name=l77 lab=B1}
C {lab_pin.sym} 1240 740 0 0 {name=l78 lab=B2}
C {lab_pin.sym} 1280 710 0 1 {name=l79 lab=DVDD}
C {lab_pin.sym} 1280 740 0 1 {name=l80 lab=DVDD}
T {long and narrow, so the set devices win} 1320 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 1 {name=l81 lab=B2}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=B1}
C {lab_pin.sym} 20 970 0 1 {name=l83 lab=DVDD}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=DVDD}
T {long and narrow, so the set devices win} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MK1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 970 0 1 {name=l85 lab=B1}
C {lab_pin.sym} 400 1000 0 0 {name=l86 lab=B2}
C {lab_pin.sym} 440 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 440 1000 0 1 {name=l88 lab=VSS}
T {holds the low side while the clock stops} 480 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MK2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 970 0 1 {name=l89 lab=B2}
C {lab_pin.sym} 820 1000 0 0 {name=l90 lab=B1}
C {lab_pin.sym} 860 1030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 860 1000 0 1 {name=l92 lab=VSS}
T {holds the low side while the clock stops} 900 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MOP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1030 0 1 {name=l93 lab=CMP}
C {lab_pin.sym} 1240 1000 0 0 {name=l94 lab=B2}
C {lab_pin.sym} 1280 970 0 1 {name=l95 lab=DVDD}
C {lab_pin.sym} 1280 1000 0 1 {name=l96 lab=DVDD}
T {output to a kit logic input} 1320 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MON
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=CMP}
C {lab_pin.sym} -20 1260 0 0 {name=l98 lab=B2}
C {lab_pin.sym} 20 1290 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1260 0 1 {name=l100 lab=VSS}
T {output to a kit logic input} 60 1300 0 0 0.2 0.2 {}
