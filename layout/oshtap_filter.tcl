# Ripple filter layout (oshtap_filter), run from the project's root with Magic in batch.

set output build/layout/oshtap_filter.gds

# drawing primitives, in um
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1 {x y} {
    pad m1 $x $y 0.13 0.16
    pad m2 $x $y 0.13 0.16
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.14 0.185
    pad m3 $x $y 0.185 0.185
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.19 0.19
    pad m4 $x $y 0.19 0.19
    pad via3 $x $y 0.16 0.16
}

# m2 runs vertically, m3 horizontally
proc vertical {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc port_label {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# a generator instance centred at (x, y); placed far off first, since Magic refuses a cell on an
# exact copy of itself
proc place {generator name x y params} {
    set p [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $params]
    box 2000um 2000um 2000um 2000um
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - ($x1 + $x2) / 2.0 * 0.005}]]
    move n [um [expr {$y - ($y1 + $y2) / 2.0 * 0.005}]]
    select clear
}

proc geometry {name key} {
    return [dict get $::units $name $key]
}

# A MOS unit with its own guard ring, centred at (x, y). side is +1 where its channel lies above
# it and -1 below; the ring's bar on the far side is the rail.
proc mos {name model x y w l side} {
    place $model $name $x $y [dict create w $w l $l nf 1 guard 1 \
        viagb [expr {$side > 0 ? 50 : 0}] viagt [expr {$side > 0 ? 0 : 50}]]
    set pfet [string match pfet* $model]

    # The gate is taken out on the channel side. The contact on the rail side stays, so that the
    # unit keeps its centre, and its m1 is lengthened to the metal's minimum area.
    set inner [expr {$y - $side * ($w / 2.0 + ($pfet ? 0.205 : 0.16))}]
    set outer [expr {$y - $side * ($w / 2.0 + ($pfet ? 0.5 : 0.46))}]
    rect m1 [expr {$x - 0.145}] $inner [expr {$x + 0.145}] $outer
    dict set ::units $name [dict create x $x y $y w $w l $l side $side \
        pitch [expr {$l + 0.29}] \
        gate_offset [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}] \
        ring_offset [expr {$w / 2.0 + ($pfet ? 0.83 : 0.785)}] \
        half_x [expr {($l + 0.29) / 2.0 + 0.57}]]
}

# centre of a unit whose rail lies at y
proc over_rail {y side w pfet} {
    return [expr {$y + $side * ($w / 2.0 + ($pfet ? 0.83 : 0.785))}]
}

proc stripe_x {name i} {
    return [expr {[geometry $name x] + ($i - 0.5) * [geometry $name pitch]}]
}

# stripe i (0 left, 1 right) to an m3 track at y
proc drop {name i y} {
    set x [stripe_x $name $i]
    set start [expr {[geometry $name y] + [geometry $name side] * max(0.0, [geometry $name w] / 2.0 - 0.16)}]
    via1 $x $start
    vertical $x $start $y
    via2 $x $y
}

# stripe i to the unit's rail
proc tie {name i} {
    set x [stripe_x $name $i]
    set side [geometry $name side]
    set start [expr {[geometry $name y] - $side * max(0.0, [geometry $name w] / 2.0 - 0.16)}]
    set end [expr {[geometry $name y] - $side * [geometry $name ring_offset]}]
    via1 $x $start
    vertical $x $start $end
    via1 $x $end
}

proc gate_x {name at} {
    set reach [expr {[geometry $name half_x] + 0.45}]
    return [expr {[geometry $name x] + ($at eq "right" ? $reach : -$reach)}]
}

# The gate contact is wider than a short finger, so it is taken out sideways on m1, past the
# ring, and up or down to an m3 track at y.
proc gate {name y at} {
    set pad_y [expr {[geometry $name y] + [geometry $name side] * [geometry $name gate_offset]}]
    set x [gate_x $name $at]
    set half [expr {max([geometry $name l] / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {min($x, [geometry $name x] - $half)}] [expr {$pad_y - 0.115}] \
        [expr {max($x, [geometry $name x] + $half)}] [expr {$pad_y + 0.115}]
    via1 $x $pad_y
    vertical $x $pad_y $y
    via2 $x $y
}

# resistor arrays: units 1.17 um apart, heads (m1) at both ends
proc resistors {generator name x bottom l count} {
    set centre [expr {$bottom + $l / 2.0 + 2.73}]
    place $generator $name $x $centre [dict create l $l nx $count guard 1]
    dict set ::units $name [dict create x $x count $count centre $centre \
        head [expr {$l / 2.0 + 0.9975}] bar [expr {$l / 2.0 + 2.645}]]
}

proc unit_x {name i} {
    return [expr {[geometry $name x] + ($i - ([geometry $name count] - 1) / 2.0) * 1.17}]
}

proc head_y {name end} {
    return [expr {[geometry $name centre] + ($end eq "top" ? 1 : -1) * [geometry $name head]}]
}

proc bar_y {name end} {
    return [expr {[geometry $name centre] + ($end eq "top" ? 1 : -1) * [geometry $name bar]}]
}

# m1 link between the heads of two neighbouring units
proc link {name first second end} {
    set y [head_y $name $end]
    rect m1 [unit_x $name $first] [expr {$y - 0.9}] [unit_x $name $second] [expr {$y + 0.9}]
}

# unit head to an m3 track at y below the array
proc head {name i y} {
    set x [unit_x $name $i]
    set start [head_y $name bottom]
    via1 $x $start
    vertical $x $start $y
    via2 $x $y
}

# m1 from a head to the guard ring's bar, with contacts on the bar; with reach, on down to y
proc guard_tie {name i end {reach ""}} {
    set x [unit_x $name $i]
    set bar [bar_y $name $end]
    set far [expr {$reach eq "" ? $bar + ($end eq "top" ? 0.145 : -0.145) : $reach}]
    rect m1 [expr {$x - 0.35}] [head_y $name $end] [expr {$x + 0.35}] $far
    pad viali $x $bar 0.3 0.085
}

cellname rename (UNNAMED) oshtap_filter
set units [dict create]

# floorplan, bottom up: vss rail under the NMOS row, the channel, the PMOS row under its vdd
# rail, then the resistor arrays on the left and the plates on the right
set rail_n 1.0
set rail_p 12.0
set array_bottom 10.0
set track(fast) 4.4
set track(vbgf) 5.2
set track(rq2) 6.0
set track(fastb) 6.8
set track(vbg) 7.6

# RX1 to RX4 in one array with an end dummy at each side. The dummies are not in the schematic:
# every terminal is on vss, and LVS drops a shorted dummy. With four units both ends of the string
# come out at the bottom.
resistors res_xhigh_po_0p69 XRX 5.0 $array_bottom 317 6
# RQ1 and RQ2 beside them; their match does not matter
resistors res_high_po_0p69 XRQ 12.0 $array_bottom 211 2

# quick-start gate and its inverter: an NMOS row and a PMOS row facing the channel, the inverter
# in the left column and the gate in the right one
set column1 19.0
set column2 23.0
mos XMF1 nfet_01v8 $column1 [over_rail $rail_n 1 0.42 0] 0.42 0.15 1
mos XMQ1 nfet_01v8 $column2 [over_rail $rail_n 1 0.42 0] 0.42 0.15 1
mos XMF2 pfet_01v8 $column1 [over_rail $rail_p -1 0.84 1] 0.84 0.15 -1
mos XMQ2 pfet_01v8_lvt $column2 [over_rail $rail_p -1 1 1] 1 0.35 -1
rect nwell [expr {$column1 - 1.5}] [expr {$rail_p - 2.95}] [expr {$column2 + 1.5}] [expr {$rail_p + 0.4}]

# twelve plates of 28.7 um in two columns of six, beside the arrays
set plate_pitch_x 32.0
set plate_pitch_y 30.5
set plates_left 15.0
set plates_bottom 14.0
for {set index 1} {$index <= 12} {incr index} {
    set column [expr {($index - 1) / 6}]
    set row [expr {($index - 1) % 6}]
    set x [expr {$plates_left + 15.28 + $plate_pitch_x * $column}]
    set y [expr {$plates_bottom + 14.55 + $plate_pitch_y * $row}]
    place cap_mim_m3_1 XCX$index $x $y [dict create w 28.7 l 28.7]
    set strap($column) [expr {$x - 0.73}]
}
set plates_right [expr {$plates_left + $plate_pitch_x + 30.56}]
set plates_top [expr {$plates_bottom + $plate_pitch_y * 5 + 29.1}]

# vss: m1 rail under the NMOS row, the resistor rings and dummies tied down to it, and the
# plates' bottoms joined into one m3 plane stacked down at the right
rect m1 1.5 [expr {$rail_n - 0.115}] $plates_right [expr {$rail_n + 0.115}]
foreach i {0 5} {
    guard_tie XRX $i bottom [expr {$rail_n - 0.115}]
    guard_tie XRX $i top
}
rect m1 10.5 [expr {$rail_n - 0.115}] 11.0 [expr {[bar_y XRQ bottom] + 0.145}]
pad viali 10.75 [bar_y XRQ bottom] 0.2 0.085
rect m3 $plates_left $plates_bottom $plates_right $plates_top
rect m3 [expr {$plates_right - 1.0}] [expr {$rail_n - 0.3}] $plates_right $plates_bottom
set x [expr {$plates_right - 0.5}]
via1 $x $rail_n
via2 $x $rail_n

# vdd: m1 rail over the PMOS row
rect m1 [expr {$column1 - 1.5}] [expr {$rail_p - 0.115}] [expr {$column2 + 1.5}] [expr {$rail_p + 0.115}]

# filter string: vbg at RX1, links up, down and up, vbgf at RX4
head XRX 1 $track(vbg)
link XRX 1 2 top
link XRX 2 3 bottom
link XRX 3 4 top
head XRX 4 $track(vbgf)

# quick-start string: vbg at RQ1, rq2 at RQ2
head XRQ 0 $track(vbg)
link XRQ 0 1 top
head XRQ 1 $track(rq2)

# inverter
tie XMF1 0
drop XMF1 1 $track(fastb)
gate XMF1 $track(fast) left
tie XMF2 0
drop XMF2 1 $track(fastb)
gate XMF2 $track(fast) left

# quick-start gate, drains on rq2 and sources on vbgf
drop XMQ1 0 $track(rq2)
drop XMQ1 1 $track(vbgf)
gate XMQ1 $track(fast) left
drop XMQ2 0 $track(rq2)
drop XMQ2 1 $track(vbgf)
gate XMQ2 $track(fastb) right

# channel
track $track(vbg) [unit_x XRX 1] [unit_x XRQ 0]
track $track(vbgf) [unit_x XRX 4] $strap(0)
track $track(rq2) [unit_x XRQ 1] [stripe_x XMQ1 0]
track $track(fast) [gate_x XMF1 left] [gate_x XMQ1 left]
track $track(fastb) [stripe_x XMF1 1] [gate_x XMQ2 right]

# top plates: an m4 strap down each column, joined by a bar under the plates; the left strap
# runs on down to vbgf's track
set bar [expr {$plates_bottom - 1.0}]
rect m4 [expr {$strap(0) - 0.5}] [expr {$track(vbgf) - 0.19}] [expr {$strap(0) + 0.5}] [expr {$plates_top - 1.0}]
rect m4 [expr {$strap(1) - 0.5}] [expr {$bar - 0.3}] [expr {$strap(1) + 0.5}] [expr {$plates_top - 1.0}]
rect m4 [expr {$strap(0) - 0.5}] [expr {$bar - 0.3}] [expr {$strap(1) + 0.5}] [expr {$bar + 0.3}]
via3 $strap(0) $track(vbgf)

# ports
port_label vss m1 1.6 $rail_n
port_label vdd m1 $column1 $rail_p
port_label vbg m3 [unit_x XRX 1] $track(vbg)
port_label vbgf m3 [expr {$strap(0) - 2.0}] $track(vbgf)
port_label fast m3 [expr {$column1 + 1.0}] $track(fast)

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
