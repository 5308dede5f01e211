# ns_switch6 layout

set out build/layout/ns_switch6.gds
set pitch 10.0
set row 2.0
set track_pitch 0.6
set columns 6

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

# Place one switch centred at x, y; the gate contact is on top
proc place_switch {name x y} {
    box values [expr {$x - 0.565}]um [expr {$y - 0.675}]um [expr {$x - 0.565}]um [expr {$y - 0.675}]um
    magic::gencell sg13g2::sg13_hv_nmos $name w 0.8 l 0.45 nf 1 m 1 topc 1 botc 0 \
        guard 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
}

# Connect a gate to the select line above it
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

# rows: input switches of SELH1..SELH3, then the node tracks, then SELH4 and SELH5
set ch_bottom 0.0
set out_y(4) 1.2
set out_y(3) [expr {$out_y(4) + $row}]
set track_base [expr {$out_y(3) + 1.2}]
for {set t 0} {$t < 6} {incr t} {
    set track_y($t) [expr {$track_base + $track_pitch * $t}]
}
set tap_y [expr {($track_y(0) + $track_y(5)) / 2.0}]
set in_y(2) [expr {$track_y(5) + 1.2}]
set in_y(1) [expr {$in_y(2) + $row}]
set in_y(0) [expr {$in_y(1) + $row}]
set col_top [expr {$in_y(0) + 1.4}]
set width [expr {$columns * $pitch}]

# Track of node n of the cell that serves a column parity: n0 n1 n2 of the even cell on top
proc track {cell node} {
    return [expr {5 - ($cell * 3 + $node)}]
}

# track extent, grown by each riser that lands on it
for {set t 0} {$t < 6} {incr t} {
    set track_lo($t) $width
    set track_hi($t) 0
}

for {set k 0} {$k < $columns} {incr k} {
    set cell [expr {$k % 2}]
    set i [expr {$k / 2}]
    set x0 [expr {$k * $pitch}]
    set xb [expr {$x0 + 0.85}]
    set xd [expr {$x0 + 2.0}]

    # input switches: SELH(1+r) takes IN i to n((i + r) mod 3)
    for {set r 0} {$r < 3} {incr r} {
        set y $in_y($r)
        set xr [expr {$xd + 1.0 + 0.6 * $r}]
        set t [track $cell [expr {($i + $r) % 3}]]
        place_switch Min${k}_[expr {$r + 1}] $xd $y
        gate_via $xd $y
        drain_stub $xd $y $xb
        source_stub $xd $y $xr
        rect metal3 [expr {$xr - 0.15}] [expr {$track_y($t) - 0.25}] [expr {$xr + 0.15}] [expr {$y + 0.05}]
        rect via2 [expr {$xr - 0.1}] [expr {$track_y($t) - 0.1}] [expr {$xr + 0.1}] [expr {$track_y($t) + 0.1}]
        set track_lo($t) [expr {min($track_lo($t), $xr)}]
        set track_hi($t) [expr {max($track_hi($t), $xr)}]
    }

    # output switches: SELH4 takes OUT i to n(i), SELH5 to n(2 - i)
    foreach r {3 4} node [list $i [expr {2 - $i}]] {
        set y $out_y($r)
        set xr [expr {$xd + 2.8 + 0.6 * ($r - 3)}]
        set t [track $cell $node]
        place_switch Mout${k}_[expr {$r + 1}] $xd $y
        gate_via $xd $y
        drain_stub $xd $y $xb
        source_stub $xd $y $xr
        rect metal3 [expr {$xr - 0.15}] [expr {$y - 0.25}] [expr {$xr + 0.15}] [expr {$track_y($t) + 0.25}]
        rect via2 [expr {$xr - 0.1}] [expr {$track_y($t) - 0.1}] [expr {$xr + 0.1}] [expr {$track_y($t) + 0.1}]
        set track_lo($t) [expr {min($track_lo($t), $xr)}]
        set track_hi($t) [expr {max($track_hi($t), $xr)}]
    }

    # column bus from the top edge, channel to the bottom edge
    rect metal1 [expr {$xb - 0.15}] [expr {$in_y(2) - 0.425}] [expr {$xb + 0.15}] $col_top
    rect metal1 [expr {$xb - 0.15}] $ch_bottom [expr {$xb + 0.15}] [expr {$out_y(3) + 0.235}]
    pin COL$k metal1 [expr {$xb - 0.15}] [expr {$col_top - 0.3}] [expr {$xb + 0.15}] $col_top
    pin CH$k metal1 [expr {$xb - 0.15}] $ch_bottom [expr {$xb + 0.15}] [expr {$ch_bottom + 0.3}]
}

# node tracks
for {set t 0} {$t < 6} {incr t} {
    rect metal2 [expr {$track_lo($t) - 0.3}] [expr {$track_y($t) - 0.15}] [expr {$track_hi($t) + 0.3}] [expr {$track_y($t) + 0.15}]
}

# select lines across the block
foreach r {0 1 2} {
    set y $in_y($r)
    rect metal2 0 [expr {$y + 0.41}] $width [expr {$y + 0.71}]
    pin SELH[expr {$r + 1}] metal2 0 [expr {$y + 0.41}] 0.3 [expr {$y + 0.71}]
}
foreach r {3 4} {
    set y $out_y($r)
    rect metal2 0 [expr {$y + 0.41}] $width [expr {$y + 0.71}]
    pin SELH[expr {$r + 1}] metal2 0 [expr {$y + 0.41}] 0.3 [expr {$y + 0.71}]
}

# substrate tie under the node tracks
rect hvpsd 0.3 [expr {$tap_y - 0.3}] [expr {$width - 0.3}] [expr {$tap_y + 0.3}]
rect hvpsc 0.5 [expr {$tap_y - 0.1}] [expr {$width - 0.5}] [expr {$tap_y + 0.1}]
rect metal1 0.4 [expr {$tap_y - 0.2}] [expr {$width - 0.4}] [expr {$tap_y + 0.2}]
pin VSS metal1 0.4 [expr {$tap_y - 0.2}] 0.8 [expr {$tap_y + 0.2}]

# write the block
select top cell
puts "ns_switch6: [box width] x [box height] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
