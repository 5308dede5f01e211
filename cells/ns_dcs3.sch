v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ns_dcs3: three-way column switching cell} -400 -420 0 0 0.5 0.5 {}
T {Input row: SELH(1+r) connects IN i to n((i + r) mod 3)} 160 -200 0 0 0.3 0.3 {}
T {Output row: SELH4 connects OUT j to n(j), SELH5 connects OUT j to n(2 - j)} 160 540 0 0 0.3 0.3 {}
T {All 15 switches W 0.8u, L 0.45u.
Two of them plus Ss (2u) come to 24 kohm at ss, 85 C,
VDDH 3.0 V and a 1.6 V bus, against 30 kohm.
A wider switch only adds gate load on SELH
and junction load on the bus.} 1500 -200 0 0 0.3 0.3 {}
T {Mout1_4 and Mout1_5 both reach n1.
They keep two switches in every path
and the cell uniform.} 700 960 0 0 0.3 0.3 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=IN0}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=IN1}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IN2}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=OUT0}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=OUT1}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=OUT2}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=SELH1}
C {ipin.sym} -400 -40 0 0 {name=p8 lab=SELH2}
C {ipin.sym} -400 0 0 0 {name=p9 lab=SELH3}
C {ipin.sym} -400 40 0 0 {name=p10 lab=SELH4}
C {ipin.sym} -400 80 0 0 {name=p11 lab=SELH5}
C {iopin.sym} -400 120 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Min0_1
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=SELH1}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=IN0}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=n0}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=Min0_2
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 0 {name=l5 lab=SELH2}
C {lab_pin.sym} 220 170 0 1 {name=l6 lab=IN0}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=Min0_3
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 400 0 0 {name=l9 lab=SELH3}
C {lab_pin.sym} 220 370 0 1 {name=l10 lab=IN0}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 650 0 0 {name=Mout0_4
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 650 0 0 {name=l13 lab=SELH4}
C {lab_pin.sym} 220 620 0 1 {name=l14 lab=OUT0}
C {lab_pin.sym} 220 680 0 1 {name=l15 lab=n0}
C {lab_pin.sym} 220 650 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 850 0 0 {name=Mout0_5
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 850 0 0 {name=l17 lab=SELH5}
C {lab_pin.sym} 220 820 0 1 {name=l18 lab=OUT0}
C {lab_pin.sym} 220 880 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 220 850 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=Min1_1
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=SELH1}
C {lab_pin.sym} 720 -30 0 1 {name=l22 lab=IN1}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=Min1_2
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 200 0 0 {name=l25 lab=SELH2}
C {lab_pin.sym} 720 170 0 1 {name=l26 lab=IN1}
C {lab_pin.sym} 720 230 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 720 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=Min1_3
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 400 0 0 {name=l29 lab=SELH3}
C {lab_pin.sym} 720 370 0 1 {name=l30 lab=IN1}
C {lab_pin.sym} 720 430 0 1 {name=l31 lab=n0}
C {lab_pin.sym} 720 400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 650 0 0 {name=Mout1_4
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 650 0 0 {name=l33 lab=SELH4}
C {lab_pin.sym} 720 620 0 1 {name=l34 lab=OUT1}
C {lab_pin.sym} 720 680 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 720 650 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 850 0 0 {name=Mout1_5
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 850 0 0 {name=l37 lab=SELH5}
C {lab_pin.sym} 720 820 0 1 {name=l38 lab=OUT1}
C {lab_pin.sym} 720 880 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 720 850 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Min2_1
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=SELH1}
C {lab_pin.sym} 1220 -30 0 1 {name=l42 lab=IN2}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=Min2_2
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l45 lab=SELH2}
C {lab_pin.sym} 1220 170 0 1 {name=l46 lab=IN2}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=n0}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=Min2_3
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 400 0 0 {name=l49 lab=SELH3}
C {lab_pin.sym} 1220 370 0 1 {name=l50 lab=IN2}
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 1220 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 650 0 0 {name=Mout2_4
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 650 0 0 {name=l53 lab=SELH4}
C {lab_pin.sym} 1220 620 0 1 {name=l54 lab=OUT2}
C {lab_pin.sym} 1220 680 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 1220 650 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 850 0 0 {name=Mout2_5
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 850 0 0 {name=l57 lab=SELH5}
C {lab_pin.sym} 1220 820 0 1 {name=l58 lab=OUT2}
C {lab_pin.sym} 1220 880 0 1 {name=l59 lab=n0}
C {lab_pin.sym} 1220 850 0 1 {name=l60 lab=VSS}
