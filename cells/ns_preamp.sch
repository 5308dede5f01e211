v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ns_preamp: seven-transistor preamp with thick-oxide inputs and auto-zero switches} -400 -500 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=XP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=XN}
C {opin.sym} -400 -320 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -280 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=PHAZH}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=PHAZBH}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1
l=2u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=S}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=T}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {tail 4 uA, 4x MB1 in ns_bias for the noise;
8 um fingers as MB1's, because a thin-oxide
NMOS in weak inversion passes more current
per um at a larger finger width.
Wide for a Vdsat near 0.1 V at 0 C} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -300 0 0 {name=M2A
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -330 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 400 -300 0 0 {name=l6 lab=XP}
C {lab_pin.sym} 440 -270 0 1 {name=l7 lab=S}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=VSS}
T {thick oxide: no gate current on XP.
Weak inversion at W/L 80 a side for
a low Vgs at 1.08 V and 0 C; wider
adds gate-drain capacitance} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -300 0 0 {name=M2B
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -330 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 820 -300 0 0 {name=l10 lab=XP}
C {lab_pin.sym} 860 -270 0 1 {name=l11 lab=S}
C {lab_pin.sym} 860 -300 0 1 {name=l12 lab=VSS}
T {second half of M2
for the common-centroid pair} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -300 0 0 {name=M3A
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -330 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 1240 -300 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 1280 -270 0 1 {name=l15 lab=S}
C {lab_pin.sym} 1280 -300 0 1 {name=l16 lab=VSS}
T {matched to M2A} 1320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=M3B
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -20 -40 0 0 {name=l18 lab=XN}
C {lab_pin.sym} 20 -10 0 1 {name=l19 lab=S}
C {lab_pin.sym} 20 -40 0 1 {name=l20 lab=VSS}
T {matched to M2B} 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -40 0 0 {name=M4
l=2u
w=32u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -70 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 400 -40 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 440 -10 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 440 -40 0 1 {name=l24 lab=AVDD}
T {load 2 uA, 2x the VBP diode: the noise at
the input falls with the preamp current at
a fixed bandwidth. Weak inversion for a
Vdsat near 0.1 V.
L sets the gain and, with the
output capacitance, the bandwidth} 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -40 0 0 {name=M5
l=2u
w=32u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -70 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 820 -40 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 860 -10 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 860 -40 0 1 {name=l28 lab=AVDD}
T {matched to M4} 900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -40 0 0 {name=M6
l=0.9u
w=2.4u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -70 0 1 {name=l29 lab=T}
C {lab_pin.sym} 1240 -40 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 1280 -10 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 -40 0 1 {name=l32 lab=VSS}
T {triode common-mode device under the tail,
with M7 4/3 of MB11 and MB12 for the 4 uA tail.
Thick oxide: its threshold near the output
level makes the sense steep, and the level
tracks the pair's Vgs} 1320 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M7
l=0.9u
w=2.4u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=T}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VSS}
T {matched to M6} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 0 {name=MS1
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=PHAZH}
C {lab_pin.sym} 440 250 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=VSS}
T {auto-zero switch, gate on a VDDH phase.
L 0.6 um: at 0.45 um it leaks 0.3 pA at ff,
85 C while a bright pixel pulls OUTN low} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 220 0 0 {name=MD1
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 1 {name=l41 lab=XP}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=PHAZBH}
C {lab_pin.sym} 860 250 0 1 {name=l43 lab=XP}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=VSS}
T {half-size dummy, turns on
as MS1 turns off} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 220 0 0 {name=MS2
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 190 0 1 {name=l45 lab=XN}
C {lab_pin.sym} 1240 220 0 0 {name=l46 lab=PHAZH}
C {lab_pin.sym} 1280 250 0 1 {name=l47 lab=OUTP}
C {lab_pin.sym} 1280 220 0 1 {name=l48 lab=VSS}
T {matched to MS1 on XN} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MD2
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=XN}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=PHAZBH}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=XN}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=VSS}
T {half-size dummy} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=MN1
l=0.5u
w=18u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 450 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 400 480 0 0 {name=l54 lab=XP}
C {lab_pin.sym} 440 510 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 440 480 0 1 {name=l56 lab=VSS}
T {neutralises the 12 fF gate-drain capacitance
of M2A and M2B from the other output.
Without it their Miller feedback onto the
floating XP triples the noise bandwidth} 480 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=MN2
l=0.5u
w=18u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 450 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 820 480 0 0 {name=l58 lab=XN}
C {lab_pin.sym} 860 510 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 860 480 0 1 {name=l60 lab=VSS}
T {matched to MN1} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 480 0 0 {name=MCP
l=1u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 450 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1240 480 0 0 {name=l62 lab=OUTP}
C {lab_pin.sym} 1280 510 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 480 0 1 {name=l64 lab=VSS}
T {output capacitor, about 16 fF in inversion at
the output level: holds the bandwidth at
ss_hot near 2.07 MHz with the 4 uA tail} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MCN
l=1u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 710 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -20 740 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l68 lab=VSS}
T {matched to MCP} 60 780 0 0 0.2 0.2 {}
T {The output load is the devices' own capacitance and a thin-oxide MOS capacitor on each
output (MCP, MCN), which set 2.0 to 3.0 MHz from the ramp to the outputs over the corners.
A MOS capacitor follows the MOS corner and adds no capacitor corner to the temperature
spread of the output conductance. Its gate leakage flows from a driven output.} -400 1060 0 0 0.3 0.3 {} -400 1060 0 0 0.3 0.3 {}
