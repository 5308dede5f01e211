# ns_column layout

set out build/layout/ns_column.gds
set width 20.0
set line_pitch 0.6
set cap_pitch 13.5
set cap_x 10.0

# Draw a rectangle of one layer, in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a port label on metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Name an inner net for probes
proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Drop one cut of a via layer centred at x, y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a kit device with its origin at x and its top edge at top
# W is the total width, split over nf fingers as in the schematic.
# A narrow long device gets its gate contact drawn here, above the generator cell,
# because the generator's own contact sits too close to the drain and source metal.
proc device {name type W l nf x top} {
    global dev
    set bare [expr {$W / double($nf) < 0.3 && $l > 0.3}]
    set contact [expr {$bare ? "topc 0 gate_ring 0" : "topc 1"}]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w [expr {$W / double($nf)}] l $l nf $nf m 1 \
        {*}$contact botc 0 guard 0 full_metal 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set def [instance list celldef]
    delete
    box values ${x}um 0 ${x}um 0
    getcell $def child 0 0 parent ${x}um 0
    identify $name
    set bbox [box values]
    set up [lindex $bbox 3]
    delete
    set y [expr {$top - $up}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    set bbox [box values]
    set half [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
    if {[string match *pmos $type]} {
        set outer [expr {$half - 0.46}]
    } else {
        set outer [expr {$half - 0.15}]
    }
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,top) [lindex $bbox 3]
    set dev($name,sd) [expr {$y - 0.1}]
    if {$bare} {
        set dev($name,sd) $y
        set poly_top [expr {$y + $W / 2.0 + 0.18}]
        set hl [expr {$l / 2.0}]
        rect poly [expr {$x - $hl}] [expr {$poly_top - 0.1}] [expr {$x + $hl}] [expr {$poly_top + 0.45}]
        rect pc [expr {$x - 0.08}] [expr {$poly_top + 0.22}] [expr {$x + 0.08}] [expr {$poly_top + 0.38}]
        rect metal1 [expr {$x - 0.13}] [expr {$poly_top + 0.17}] [expr {$x + 0.13}] [expr {$poly_top + 0.43}]
        set dev($name,top) [expr {$poly_top + 0.43}]
    }
    set dev($name,bottom) [lindex $bbox 1]
    set dev($name,outer) $outer
    set dev($name,nf) $nf
}

# Find the x of strip k of a device, drain strip 0 on the left
proc strip {name k} {
    global dev
    set step [expr {2.0 * $dev($name,outer) / $dev($name,nf)}]
    return [expr {$dev($name,x) - $dev($name,outer) + $k * $step}]
}

# Open a channel of metal2 lines below y, one per net, and return its bottom
# A net named "-" leaves its track empty, to space the lines on either side apart.
proc channel {name top nets} {
    global line line_pitch
    set y [expr {$top - 0.5}]
    foreach net $nets {
        if {$net ne "-"} {
            set line($name,$net) $y
        }
        set y [expr {$y - $line_pitch}]
    }
    return [expr {$y + $line_pitch - 0.5}]
}

# Stretch a line to reach x
proc reach {chan net x} {
    global span
    if {![info exists span($chan,$net)]} {
        set span($chan,$net) [list $x $x]
    }
    lassign $span($chan,$net) lo hi
    set span($chan,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

# Take strip k of a device down to its net's line in the channel below
proc down {name k chan net} {
    global dev line
    set x [strip $name $k]
    set y $line($chan,$net)
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] $dev($name,sd)
    cut via1 $x $y
    reach $chan $net $x
}

# Take a gate up to its net's line in the channel above
proc up {name chan net} {
    global dev line
    set x $dev($name,x)
    set y $line($chan,$net)
    rect metal1 [expr {$x - 0.13}] [expr {$dev($name,top) - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    cut via1 $x $y
    reach $chan $net $x
}

# Join the lines of one net in several channels with a metal3 riser at x
proc riser {net x chans} {
    global line
    set ys {}
    foreach chan $chans {
        lappend ys $line($chan,$net)
        cut via2 $x $line($chan,$net)
        reach $chan $net $x
    }
    rect metal3 [expr {$x - 0.11}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
        [expr {$x + 0.11}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# Draw every line: globals across the block, the rest between their taps
proc draw_lines {globals} {
    global line span width
    foreach key [array names line] {
        lassign [split $key ,] chan net
        set y $line($key)
        if {$net in $globals} {
            rect metal2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
        } elseif {[info exists span($key)]} {
            lassign $span($key) lo hi
            rect metal2 [expr {$lo - 0.2}] [expr {$y - 0.11}] [expr {$hi + 0.2}] [expr {$y + 0.11}]
        }
    }
}

# Step a net from TopMetal1 down to a metal3 riser at x, y
proc descend {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$x - 0.82}] [expr {$y - 2.0}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 2.9}] [expr {$x + 0.3}] [expr {$y - 1.2}]
    cut via4 $x [expr {$y - 1.6}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 3.1}] [expr {$x + 0.3}] [expr {$y - 2.1}]
    cut via3 $x [expr {$y - 2.5}]
}

load ns_column -silent
box values 0 0 0 0

# Stack the block downwards from its top edge at y = 0
set globals {PHSH PHRH VSS PHAZH PHAZBH VBN VBP VBL CLK AVDD DVDD}

# Sampling switches
set y [channel top -0.3 {PHSH PHRH VSS}]
set row_top [expr {$y - 0.3}]
device MSS sg13_hv_nmos 2.0 0.45 1 3.0 $row_top
# MSR's length keeps its CH and PR strips apart: PR floats through both conversions
device MSR sg13_hv_nmos 0.6 1.0 1 4.8 $row_top
device MSRD sg13_hv_nmos 0.3 1.0 1 6.8 $row_top
up MSS top PHSH
up MSR top PHRH
up MSRD top VSS
# PR's line first, so that its drops are the shortest
set y [channel sample [expr {$dev(MSS,bottom) - 0.3}] {PR CH PS}]
down MSS 0 sample CH
down MSS 1 sample PS
down MSR 0 sample CH
down MSR 1 sample PR
down MSRD 0 sample PR
down MSRD 1 sample PR

# Bring the channel in from the top edge
rect metal1 0.7 [expr {$line(sample,CH) - 0.17}] 1.0 0
cut via1 0.85 $line(sample,CH)
reach sample CH 0.85
pin CH metal1 0.7 -0.3 1.0 0

# Capacitors CS' CX CS CR CR'. PR floats through both conversions, so its plate (CS', at
# the top, nearest its switch) has only VREF's plate beside it: any coupling from the
# signal onto PR moves XN with the signal and lowers the gain. CS and CR sit side by side
# for the gain ratio.
set caps {CSP PR XN CX VREF XN CS PS XP CR RAMP XP CRP VREF XN}
set cap_top [expr {$y - 1.0}]
set pos 0
foreach {name bottom plate} $caps {
    set cy [expr {$cap_top - 6.35 - $pos * $cap_pitch}]
    set cap_y($name) $cy
    box values ${cap_x}um ${cy}um ${cap_x}um ${cy}um
    magic::gencell sg13g2::cap_cmim $name w 11.5 l 11.5
    select cell $name
    set def [instance list celldef]
    delete
    box values ${cap_x}um ${cy}um ${cap_x}um ${cy}um
    getcell $def child 0 0 parent ${cap_x}um ${cy}um
    identify $name

    # Take the top plate to its lane, XP on the left and XN on the right
    if {$plate eq "XP"} {
        rect metal6 1.0 [expr {$cy - 1.0}] 4.6 [expr {$cy + 1.0}]
    } else {
        rect metal6 15.4 [expr {$cy - 1.0}] 19.0 [expr {$cy + 1.0}]
    }
    incr pos
}
set cap_bottom [expr {$cap_top - 12.7 - ($pos - 1) * $cap_pitch}]

# Run RAMP and VREF across the block through their bottom plates
foreach name {CX CR CRP} net {VREF RAMP VREF} {
    rect metal5 0 [expr {$cap_y($name) - 0.6}] $width [expr {$cap_y($name) + 0.6}]
}
pin RAMP metal5 0 [expr {$cap_y(CR) - 0.6}] 0.6 [expr {$cap_y(CR) + 0.6}]
pin VREF metal5 0 [expr {$cap_y(CX) - 0.6}] 0.6 [expr {$cap_y(CX) + 0.6}]
rect metal4 19.3 [expr {$cap_y(CRP) - 0.5}] 19.7 [expr {$cap_y(CX) + 0.5}]
cut via4 19.5 $cap_y(CX)
cut via4 19.5 $cap_y(CRP)

# Take PR and PS down to their bottom plates on metal4
set edge_pr [expr {$cap_y(CSP) + 6.05}]
cut via2 6.0 $line(sample,PR)
cut via3 6.0 $line(sample,PR)
reach sample PR 6.0
rect metal3 5.8 [expr {$line(sample,PR) - 0.2}] 6.2 [expr {$line(sample,PR) + 0.2}]
rect metal4 5.7 [expr {$edge_pr - 0.2}] 6.3 [expr {$line(sample,PR) + 0.2}]
cut via4 6.0 $edge_pr
# PS runs down the left edge on metal3, 3 um clear of the plates of CS' and CX, and
# reaches CS through a metal5 strap drawn as RAMP's strap through CR, so that PS and RAMP
# couple alike onto the XP and XN lanes. The strap stops short of the XN lane.
set ps_x 0.4
cut via2 $ps_x $line(sample,PS)
reach sample PS $ps_x
rect metal3 [expr {$ps_x - 0.2}] [expr {$cap_y(CS) - 0.5}] [expr {$ps_x + 0.2}] [expr {$line(sample,PS) + 0.2}]
rect metal4 [expr {$ps_x - 0.3}] [expr {$cap_y(CS) - 0.5}] [expr {$ps_x + 0.3}] [expr {$cap_y(CS) + 0.5}]
cut via3 $ps_x $cap_y(CS)
cut via4 $ps_x $cap_y(CS)
rect metal5 0.3 [expr {$cap_y(CS) - 0.6}] 17.0 [expr {$cap_y(CS) + 0.6}]
# Trim pad under the XP lane: about 0.15 fF from PS to XP, which matches the 0.19 fF that
# still couples CH and PS onto the floating PR (through MSR and the sample channel)
rect metal5 1.0 [expr {$cap_y(CS) - 3.1}] 2.64 [expr {$cap_y(CS) - 0.6}]

# Run the XP and XN lanes past the capacitors
set drop [expr {$cap_bottom - 1.5}]
rect metal6 1.0 [expr {$drop - 0.8}] 2.64 [expr {$cap_y(CS) + 1.0}]
rect metal6 17.36 [expr {$drop - 0.8}] 19.0 [expr {$cap_y(CSP) + 1.0}]
descend 1.82 $drop
descend 18.18 $drop
tag XP metal6 1.82 [expr {$cap_y(CR) + 3.0}]
tag XN metal6 18.18 [expr {$cap_y(CX) + 3.0}]

# Auto-zero switches and the neutralising devices, mirrored about the centre
set y [channel phase [expr {$drop - 3.4}] {PHAZH PHAZBH XP}]
set line(phase,XN) $line(phase,XP)
set row_top [expr {$y - 0.3}]
device MS1 sg13_hv_nmos 0.6 0.6 1 3.4 $row_top
device MD1 sg13_hv_nmos 0.3 0.6 1 4.9 $row_top
device MN1 sg13_hv_nmos 18.0 0.5 2 6.92 $row_top
device MN2 sg13_hv_nmos 18.0 0.5 2 13.08 $row_top
device MD2 sg13_hv_nmos 0.3 0.6 1 15.1 $row_top
device MS2 sg13_hv_nmos 0.6 0.6 1 16.6 $row_top
up MS1 phase PHAZH
up MD1 phase PHAZBH
up MN1 phase XP
up MN2 phase XN
up MD2 phase PHAZBH
up MS2 phase PHAZH

# Input pair, ABBA: M2A M3A M3B M2B
set pair_gate(M2A) XP
set pair_gate(M3A) XN
set pair_gate(M3B) XN
set pair_gate(M2B) XP
# Empty tracks keep the outputs apart from each other and from XP and XN: each output line
# loads the preamp, and a coupling between the outputs counts twice for a differential signal.
set y [channel input [expr {$dev(MN1,bottom) - 0.3}] {OUTN - OUTP - XP XN}]
down MS1 0 input XP
down MS1 1 input OUTN
down MD1 0 input XP
down MD1 1 input XP
foreach k {0 1 2} {
    down MN1 $k input OUTP
    down MN2 $k input OUTN
}
down MD2 0 input XN
down MD2 1 input XN
down MS2 0 input OUTP
down MS2 1 input XN
set row_top [expr {$y - 0.3}]
foreach name {M2A M3A M3B M2B} x {6.25 8.75 11.25 13.75} {
    device $name sg13_hv_nmos 20.0 0.5 2 $x $row_top
    up $name input $pair_gate($name)
}
riser XP 1.82 {phase input}
riser XN 18.18 {phase input}
rect metal3 1.69 $line(phase,XP) 1.95 [expr {$drop - 2.1}]
rect metal3 18.05 $line(phase,XN) 18.31 [expr {$drop - 2.1}]

# Tail
# The drains take the middle strips and the sources the outer ones, as the kit's model assumes
# for an even finger count, so that the outputs carry half the drain diffusion.
set y [channel pair [expr {$dev(M2A,bottom) - 0.3}] {OUTN - OUTP - S VBN}]
foreach name {M2A M2B} {
    down $name 0 pair S
    down $name 1 pair OUTN
    down $name 2 pair S
}
foreach name {M3A M3B} {
    down $name 0 pair S
    down $name 1 pair OUTP
    down $name 2 pair S
}
device M1 sg13_lv_nmos 48.0 2.0 6 10.0 [expr {$y - 0.3}]
up M1 pair VBN

# Last fingers of the tail and the output capacitors
# Eight tail fingers do not fit across the column, so two of them sit in a row of their own.
# They keep the 8 um fingers of the bias replica, whose current per um grows with the width.
set y [channel tail [expr {$dev(M1,bottom) - 0.3}] {S T OUTP OUTN VBN}]
foreach k {0 1 2 3 4 5 6} {
    down M1 $k tail [expr {$k % 2 ? "T" : "S"}]
}
set row_top [expr {$y - 0.3}]
device MCN sg13_lv_nmos 1.3 1.0 1 3.0 $row_top
device M1B sg13_lv_nmos 16.0 2.0 2 10.0 $row_top
device MCP sg13_lv_nmos 1.3 1.0 1 17.0 $row_top
up MCN tail OUTN
up M1B tail VBN
up MCP tail OUTP
riser VBN 1.2 {pair tail}

# Common-mode sense
set y [channel lower [expr {$dev(M1B,bottom) - 0.3}] {S T OUTP OUTN VSS}]
foreach k {0 1 2} {
    down M1B $k lower [expr {$k % 2 ? "T" : "S"}]
}
foreach name {MCN MCP} {
    down $name 0 lower VSS
    down $name 1 lower VSS
}
riser S 9.0 {pair tail lower}
# Each sense device sits under its output's riser, so the output lines in this channel stay short
device M6 sg13_hv_nmos 2.4 0.9 3 14.0 [expr {$y - 0.3}]
device M7 sg13_hv_nmos 2.4 0.9 3 6.0 [expr {$y - 0.3}]
up M6 lower OUTP
up M7 lower OUTN

# Loads
set y [channel sense [expr {$dev(M6,bottom) - 0.3}] {T VSS VBP}]
foreach name {M6 M7} {
    foreach k {0 1 2 3} {
        down $name $k sense [expr {$k % 2 ? "VSS" : "T"}]
    }
}
riser T 11.0 {tail lower sense}
set load_top [expr {$y - 0.6}]
device M4 sg13_lv_pmos 32.0 2.0 3 5.1 $load_top
device M5 sg13_lv_pmos 32.0 2.0 3 14.9 $load_top
up M4 sense VBP
up M5 sense VBP
set load_bottom [expr {min($dev(M4,bottom), $dev(M5,bottom))}]

# Latch input stage
# The first stage runs on about 1 uA, so the regenerating nodes A1, A2, X1 and X2 are kept
# within the middle of the column on short lines.
set y [channel load [expr {$load_bottom - 0.3}] {AVDD - OUTN - OUTP - VBL A1 A2}]
foreach name {M4 M5} net {OUTN OUTP} {
    foreach k {0 1 2 3} {
        down $name $k load [expr {$k % 2 ? "AVDD" : $net}]
    }
}
riser OUTN 4.4 {input pair tail lower load}
riser OUTP 15.6 {input pair tail lower load}
set row_top [expr {$y - 0.3}]
device MX2 sg13_lv_nmos 0.25 0.13 1 5.3 $row_top
device MI1 sg13_lv_nmos 0.5 0.5 1 6.6 $row_top
device LN1 sg13_lv_nmos 0.3 0.13 1 7.85 $row_top
device MT sg13_lv_nmos 1.0 1.0 2 10.0 $row_top
device LN2 sg13_lv_nmos 0.3 0.13 1 12.15 $row_top
device MI2 sg13_lv_nmos 0.5 0.5 1 13.4 $row_top
device MX1 sg13_lv_nmos 0.25 0.13 1 14.7 $row_top
up MX2 load OUTN
up MI1 load OUTP
up LN1 load A2
up MT load VBL
up LN2 load A1
up MI2 load OUTN
up MX1 load OUTP

# Reset and regeneration devices on AVDD
set row1_bottom 0
foreach name {MX2 MI1 LN1 MT LN2 MI2 MX1} {
    set row1_bottom [expr {min($row1_bottom, $dev($name,bottom))}]
}
set y [channel stage1 [expr {$row1_bottom - 0.3}] {TL VSS X1 X2 A1 A2 CLK}]
down MX2 0 stage1 X1
down MX2 1 stage1 X1
down MI1 0 stage1 X1
down MI1 1 stage1 TL
down LN1 0 stage1 A1
down LN1 1 stage1 X1
down MT 0 stage1 TL
down MT 1 stage1 VSS
down MT 2 stage1 TL
down LN2 0 stage1 X2
down LN2 1 stage1 A2
down MI2 0 stage1 TL
down MI2 1 stage1 X2
down MX1 0 stage1 X2
down MX1 1 stage1 X2
set reset_top [expr {$y - 0.6}]
device MR3 sg13_lv_pmos 0.15 0.13 1 5.8 $reset_top
device MDP1 sg13_lv_pmos 0.15 0.13 1 7.0 $reset_top
device MR1 sg13_lv_pmos 0.15 0.13 1 8.2 $reset_top
device MC1 sg13_lv_pmos 0.3 0.13 1 9.4 $reset_top
device MC2 sg13_lv_pmos 0.3 0.13 1 10.6 $reset_top
device MR2 sg13_lv_pmos 0.15 0.13 1 11.8 $reset_top
device MDP2 sg13_lv_pmos 0.15 0.13 1 13.0 $reset_top
device MR4 sg13_lv_pmos 0.15 0.13 1 14.2 $reset_top
up MR3 stage1 CLK
up MDP1 stage1 A1
up MR1 stage1 CLK
up MC1 stage1 A2
up MC2 stage1 A1
up MR2 stage1 CLK
up MDP2 stage1 A2
up MR4 stage1 CLK
set reset_bottom 0
foreach name {MR3 MDP1 MR1 MC1 MC2 MR2 MDP2 MR4} {
    set reset_bottom [expr {min($reset_bottom, $dev($name,bottom))}]
}

# Set stage on DVDD, its inverters on AVDD
set y [channel reset [expr {$reset_bottom - 0.6}] {X1 X2 AVDD A1 A2 D1 D2 B1 B2}]
down MR3 0 reset X1
down MR3 1 reset AVDD
down MDP1 0 reset D1
down MDP1 1 reset AVDD
down MR1 0 reset A1
down MR1 1 reset AVDD
down MC1 0 reset A1
down MC1 1 reset AVDD
down MC2 0 reset AVDD
down MC2 1 reset A2
down MR2 0 reset AVDD
down MR2 1 reset A2
down MDP2 0 reset AVDD
down MDP2 1 reset D2
down MR4 0 reset AVDD
down MR4 1 reset X2
riser A1 9.6 {load stage1 reset}
riser A2 10.4 {load stage1 reset}
riser X1 5.0 {stage1 reset}
riser X2 15.0 {stage1 reset}
riser AVDD 0.4 {load reset}
set row_top [expr {$y - 0.3}]
device MK1 sg13_lv_nmos 0.15 0.5 1 5.2 $row_top
device MS1L sg13_lv_nmos 1.0 0.13 1 6.7 $row_top
device MDN1 sg13_lv_nmos 0.3 0.13 1 8.0 $row_top
device MON sg13_lv_nmos 0.15 0.13 1 10.0 $row_top
device MDN2 sg13_lv_nmos 0.3 0.13 1 12.0 $row_top
device MS2L sg13_lv_nmos 1.0 0.13 1 13.3 $row_top
device MK2 sg13_lv_nmos 0.15 0.5 1 14.8 $row_top
up MK1 reset B2
up MS1L reset D1
up MDN1 reset A1
up MON reset B2
up MDN2 reset A2
up MS2L reset D2
up MK2 reset B1
set row3_bottom 0
foreach name {MK1 MS1L MDN1 MON MDN2 MS2L MK2} {
    set row3_bottom [expr {min($row3_bottom, $dev($name,bottom))}]
}

# Output stage on DVDD
set y [channel set [expr {$row3_bottom - 0.3}] {D1 D2 VSS CMP B1 B2}]
down MK1 0 set B1
down MK1 1 set VSS
down MS1L 0 set B2
down MS1L 1 set VSS
down MDN1 0 set D1
down MDN1 1 set VSS
down MON 0 set CMP
down MON 1 set VSS
down MDN2 0 set VSS
down MDN2 1 set D2
down MS2L 0 set VSS
down MS2L 1 set B1
down MK2 0 set VSS
down MK2 1 set B2
riser D1 7.3 {reset set}
riser D2 12.7 {reset set}
set out_top [expr {$y - 0.6}]
device MP1 sg13_lv_pmos 0.15 0.5 1 6.4 $out_top
device MOP sg13_lv_pmos 0.3 0.13 1 10.0 $out_top
device MP2 sg13_lv_pmos 0.15 0.5 1 13.6 $out_top
up MP1 set B2
up MOP set B2
up MP2 set B1
set out_bottom [expr {min($dev(MP1,bottom), $dev(MOP,bottom), $dev(MP2,bottom))}]
set y [channel out [expr {$out_bottom - 0.6}] {B1 B2 CMP DVDD}]
down MP1 0 out B1
down MP1 1 out DVDD
down MOP 0 out CMP
down MOP 1 out DVDD
down MP2 0 out DVDD
down MP2 1 out B2
riser B1 14.0 {reset set out}
riser B2 6.0 {reset set out}
set bottom [expr {$y - 0.5}]

# Take CMP to the bottom edge
riser CMP 10.7 {set out}
rect metal3 10.57 $bottom 10.83 $line(out,CMP)
pin CMP metal3 10.57 $bottom 10.83 [expr {$bottom + 0.3}]

# Wells of the PMOS rows, each with its tie on the left joined to its supply line
foreach {first last supply chan} [list M4 M5 AVDD load MR3 MR4 AVDD reset MP1 MP2 DVDD out] {
    set well_top [expr {max($dev($first,top), $dev($last,top)) + 0.3}]
    set well_bottom [expr {min($dev($first,bottom), $dev($last,bottom)) - 0.3}]
    set well_right [expr {$dev($last,x) + 0.9}]
    if {$last in {M5}} {
        set well_right [expr {$dev($last,x) + 4.1}]
    }
    rect nwell 0.2 $well_bottom $well_right $well_top
    rect nsd 0.5 [expr {$well_bottom + 0.3}] 0.9 [expr {$well_top - 0.3}]
    rect nsc 0.6 [expr {$well_bottom + 0.4}] 0.8 [expr {$well_top - 0.4}]
    rect metal1 0.55 [expr {$line($chan,$supply) - 0.17}] 0.85 [expr {$well_top - 0.35}]
    cut via1 0.7 $line($chan,$supply)
    reach $chan $supply 0.7
}

# Tie the substrate along the right edge and join every VSS line to it
rect psd 19.4 [expr {$bottom + 0.3}] 19.9 [expr {$line(top,VSS) + 0.3}]
rect psc 19.55 [expr {$bottom + 0.45}] 19.75 [expr {$line(top,VSS) + 0.15}]
rect metal1 19.45 [expr {$bottom + 0.3}] 19.85 [expr {$line(top,VSS) + 0.3}]
foreach chan {top lower stage1 set sense} {
    cut via1 19.65 $line($chan,VSS)
}

# Draw the lines and label the globals at the left edge
draw_lines $globals
foreach {net chan} {PHSH top PHRH top VSS top PHAZH phase PHAZBH phase VBN pair VBP sense VBL load CLK stage1 AVDD load DVDD out} {
    set y $line($chan,$net)
    pin $net metal2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}
foreach {net chan} {OUTP input OUTN input} {
    lassign $span($chan,$net) lo hi
    tag $net metal2 $lo $line($chan,$net)
}

# Write the block, its top edge at y = 0
select top cell
puts "ns_column: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
