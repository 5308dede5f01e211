v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ns_bias: replica bias for six columns} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -360 0 0 {name=p2 lab=VBN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -280 0 0 {name=p4 lab=VBL}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MB0
l=8u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {IREF 1 uA diode; narrow and long,
so its mirrors hold their ratio
with drains far above its own} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 0 {name=MB2
l=8u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -330 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=VSS}
T {1 uA into the PMOS diode} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -300 0 0 {name=MBP
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -330 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 820 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=AVDD}
T {VBP diode, two fingers of the load unit} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=MPN
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -330 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 1240 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1280 -270 0 1 {name=l15 lab=VBN}
C {lab_pin.sym} 1280 -300 0 1 {name=l16 lab=AVDD}
T {1 uA into the tail replica} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MB1
l=2u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} -20 -40 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 -10 0 1 {name=l19 lab=TA}
C {lab_pin.sym} 20 -40 0 1 {name=l20 lab=VSS}
T {replica of M1 at a third} 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -40 0 0 {name=MB11
l=0.9u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -70 0 1 {name=l21 lab=TA}
C {lab_pin.sym} 400 -40 0 0 {name=l22 lab=CMREF}
C {lab_pin.sym} 440 -10 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -40 0 1 {name=l24 lab=VSS}
T {replica of M6 at a third,
gate on the common-mode reference} 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -40 0 0 {name=MB12
l=0.9u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -70 0 1 {name=l25 lab=TA}
C {lab_pin.sym} 820 -40 0 0 {name=l26 lab=CMREF}
C {lab_pin.sym} 860 -10 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 -40 0 1 {name=l28 lab=VSS}
T {replica of M7} 900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -40 0 0 {name=MPC
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -70 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1240 -40 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1280 -10 0 1 {name=l31 lab=CMREF}
C {lab_pin.sym} 1280 -40 0 1 {name=l32 lab=AVDD}
T {0.5 uA into the reference} 1320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MC
l=2.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=CMREF}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=CMREF}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VSS}
T {common-mode reference: a thick-oxide diode
in moderate inversion sits about 0.2 V above
the pair's Vgs, so the auto-zero level tracks
the bottom of its window} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MPL
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 440 250 0 1 {name=l39 lab=VBL}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=AVDD}
T {2 uA for the latch tails, 4 uA in each:
the drawn latch must resolve in the
clock's 20 ns high phase} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MBL
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 1 {name=l41 lab=VBL}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=VBL}
C {lab_pin.sym} 860 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=VSS}
T {latch tail diode} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 220 0 0 {name=CWVBN
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1260 190 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 1260 250 0 0 {name=l46 lab=VSS}
T {bias line across six columns} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CWVBP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 0 450 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 0 510 0 0 {name=l48 lab=VSS}
T {bias line across six columns} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 480 0 0 {name=CWVBL
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 0 {name=l49 lab=VBL}
C {lab_pin.sym} 420 510 0 0 {name=l50 lab=VSS}
T {bias line across six columns} 480 520 0 0 0.2 0.2 {}
