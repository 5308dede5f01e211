# ns_switch6 layout

set out build/layout/ns_switch6.gds
set pitch 20.0
set row 2.0
set track_pitch 0.6
set columns 6

# Check that a column holds its bus, switch and five risers
if {$pitch < 5.5} {
    puts stderr "ns_switch6: a pitch of $pitch um is too narrow for one column"
    quit -noprompt
}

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

# Place one switch centred at x, y, gate contact on top
# The generator cell is 1.13 by 1.35 um and lands with its lower-left corner on the box.
proc place_switch {name x y} {
    box values [expr {$x - 0.565}]um [expr {$y - 0.675}]um [expr {$x - 0.565}]um [expr {$y - 0.675}]um
    magic::gencell sg13g2::sg13_hv_nmos $name w 0.8 l 0.45 nf 1 m 1 topc 1 botc 0 \
        guard 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
}

# Connect a gate to the select line above it
# The generator's gate metal is too short to enclose a via, so the pad is taken higher.
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.205}] [expr {$y + 0.445}] [expr {$x + 0.205}] [expr {$y + 0.71}]
    rect via1 [expr {$x - 0.1}] [expr {$y + 0.46}] [expr {$x + 0.1}] [expr {$y + 0.66}]
}

# Take the right-hand terminal up to metal2 and across to a metal3 riser at xr
proc source_stub {x y xr} {
    rect via1 [expr {$x + 0.315}] [expr {$y - 0.2}] [expr {$x + 0.515}] [expr {$y}]
    rect metal2 [expr {$x + 0.265}] [expr {$y - 0.25}] [expr {$xr + 0.15}] [expr {$y + 0.05}]
    rect via2 [expr {$xr - 0.1}] [expr {$y - 0.2}] [expr {$xr + 0.1}] [expr {$y}]
}

# Join the left-hand terminal to the column line at xb
proc drain_stub {x y xb} {
    rect metal1 [expr {$xb - 0.15}] [expr {$y - 0.425}] [expr {$x - 0.285}] [expr {$y + 0.235}]
}

load ns_switch6 -silent
box values 0 0 0 0

# Stack the rows from the bottom: SELH5, SELH4, the node tracks, SELH3, SELH2, SELH1
set row_y(4) 1.2
set row_y(3) [expr {$row_y(4) + $row}]
for {set t 0} {$t < 6} {incr t} {
    set track_y($t) [expr {$row_y(3) + 1.2 + $track_pitch * $t}]
}
set tap_y [expr {($track_y(0) + $track_y(5)) / 2.0}]
set row_y(2) [expr {$track_y(5) + 1.2}]
set row_y(1) [expr {$row_y(2) + $row}]
set row_y(0) [expr {$row_y(1) + $row}]
set top [expr {$row_y(0) + 1.4}]
set width [expr {$columns * $pitch}]

# Find the track of node n of a cell: n0 n1 n2 of the even cell on top
proc track {cell node} {
    return [expr {5 - ($cell * 3 + $node)}]
}

# Start every track empty; each riser that lands on it stretches it
for {set t 0} {$t < 6} {incr t} {
    set track_lo($t) $width
    set track_hi($t) 0
}

for {set k 0} {$k < $columns} {incr k} {
    set cell [expr {$k % 2}]
    set i [expr {$k / 2}]
    set xb [expr {$k * $pitch + 0.85}]
    set xd [expr {$k * $pitch + 2.0}]

    # Pick the node of each switch: SELH(1 + r) takes IN i to n((i + r) mod 3),
    # SELH4 takes OUT i to n(i) and SELH5 to n(2 - i)
    set node(0) $i
    set node(1) [expr {($i + 1) % 3}]
    set node(2) [expr {($i + 2) % 3}]
    set node(3) $i
    set node(4) [expr {2 - $i}]

    # Draw the five switches, each with its riser to its track
    for {set r 0} {$r < 5} {incr r} {
        set y $row_y($r)
        set t [track $cell $node($r)]
        if {$r < 3} {
            set name Min${k}_[expr {$r + 1}]
            set xr [expr {$xd + 1.0 + 0.6 * $r}]
            set riser_lo [expr {$track_y($t) - 0.25}]
            set riser_hi [expr {$y + 0.05}]
        } else {
            set name Mout${k}_[expr {$r + 1}]
            set xr [expr {$xd + 1.0 + 0.6 * $r}]
            set riser_lo [expr {$y - 0.25}]
            set riser_hi [expr {$track_y($t) + 0.25}]
        }
        place_switch $name $xd $y
        gate_via $xd $y
        drain_stub $xd $y $xb
        source_stub $xd $y $xr
        rect metal3 [expr {$xr - 0.15}] $riser_lo [expr {$xr + 0.15}] $riser_hi
        rect via2 [expr {$xr - 0.1}] [expr {$track_y($t) - 0.1}] [expr {$xr + 0.1}] [expr {$track_y($t) + 0.1}]
        set track_lo($t) [expr {min($track_lo($t), $xr)}]
        set track_hi($t) [expr {max($track_hi($t), $xr)}]
    }

    # Run the bus down from the top edge and the channel to the bottom edge
    rect metal1 [expr {$xb - 0.15}] [expr {$row_y(2) - 0.425}] [expr {$xb + 0.15}] $top
    rect metal1 [expr {$xb - 0.15}] 0 [expr {$xb + 0.15}] [expr {$row_y(3) + 0.235}]
    pin COL$k metal1 [expr {$xb - 0.15}] [expr {$top - 0.3}] [expr {$xb + 0.15}] $top
    pin CH$k metal1 [expr {$xb - 0.15}] 0 [expr {$xb + 0.15}] 0.3
}

# Draw the node tracks
for {set t 0} {$t < 6} {incr t} {
    rect metal2 [expr {$track_lo($t) - 0.3}] [expr {$track_y($t) - 0.15}] [expr {$track_hi($t) + 0.3}] [expr {$track_y($t) + 0.15}]
}

# Run the select lines across the block
for {set r 0} {$r < 5} {incr r} {
    set y $row_y($r)
    rect metal2 0 [expr {$y + 0.41}] $width [expr {$y + 0.71}]
    pin SELH[expr {$r + 1}] metal2 0 [expr {$y + 0.41}] 0.3 [expr {$y + 0.71}]
}

# Tie the substrate to VSS under the node tracks
rect hvpsd 0.3 [expr {$tap_y - 0.3}] [expr {$width - 0.3}] [expr {$tap_y + 0.3}]
rect hvpsc 0.5 [expr {$tap_y - 0.1}] [expr {$width - 0.5}] [expr {$tap_y + 0.1}]
rect metal1 0.4 [expr {$tap_y - 0.2}] [expr {$width - 0.4}] [expr {$tap_y + 0.2}]
pin VSS metal1 0.4 [expr {$tap_y - 0.2}] 0.8 [expr {$tap_y + 0.2}]

# Write the block
select top cell
puts "ns_switch6: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
