v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ns_sample: sampling switches and capacitors} -400 -500 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CH}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=PHSH}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PHRH}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=RAMP}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=XP}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=XN}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MSS
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=CH}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PHSH}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=PS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {Ss: W 2u keeps the path below 30 kohm
with two DCS switches at ss, 85 C, VDDH 3.0 V} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -300 0 0 {name=MSR
l=1.0u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -330 0 1 {name=l5 lab=CH}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=PHRH}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=PR}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=VSS}
T {Sr: narrow, its charge is stored by the closed
auto-zero loop; L 1u keeps CH's strip apart from
PR's, which floats through both conversions} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -300 0 0 {name=MSRD
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -330 0 1 {name=l9 lab=PR}
C {lab_pin.sym} 820 -300 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=PR}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=VSS}
T {half-size dummy of Sr, gate held off:
no inverse VDDH phase reaches the cell} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -300 0 0 {name=CS
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 -330 0 0 {name=l13 lab=XP}
C {lab_pin.sym} 1260 -270 0 0 {name=l14 lab=PS}
T {CS 200 fF, equal to CR for unit gain;
kT/C and matching set the size} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=CR
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -70 0 0 {name=l15 lab=XP}
C {lab_pin.sym} 0 -10 0 0 {name=l16 lab=RAMP}
T {CR 200 fF} 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -40 0 0 {name=CSP
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 420 -10 0 0 {name=l18 lab=PR}
T {CS' copies CS on XN} 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -40 0 0 {name=CRP
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 -70 0 0 {name=l19 lab=XN}
C {lab_pin.sym} 840 -10 0 0 {name=l20 lab=VREF}
T {CR' copies CR on XN} 900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 220 0 0 {name=CX
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 190 0 0 {name=l29 lab=XN}
C {lab_pin.sym} 1260 250 0 0 {name=l30 lab=VREF}
T {CX: PR floats in a conversion, so without it XN
has about 60% of XP's capacitance and the input
pair's gate leakage (about 20 pA) droops XN faster
than XP between the two decisions} 1320 260 0 0 0.2 0.2 {}
