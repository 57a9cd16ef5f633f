# Ladder layout (oshtap_ladder), run from the project's root with Magic in batch.

set output build/layout/oshtap_ladder.gds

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

# m2 and m4 run vertically, m3 horizontally
proc vertical {layer x y1 y2} {
    set half [dict get {m2 0.1 m4 0.2} $layer]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc trunk {x y1 y2} {
    vertical m4 $x $y1 $y2
    via3 $x $y1
    via3 $x $y2
}

# Each generator cell is made far off and then moved, since Magic refuses a cell on an exact
# copy of itself. The cell's box is centred at (x, y).
proc generate {model name x y params} {
    box 2000um 2000um 2000um 2000um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - ($x1 + $x2) / 2.0 * 0.005}]]
    move n [um [expr {$y - ($y1 + $y2) / 2.0 * 0.005}]]
    select clear
}

# A unit is one MOS generator cell in its own guard ring, centred at (x, y). side is +1 where
# its channel lies above it and -1 below; the ring's bar on the far side is the rail.
proc unit {name model x y w l side} {
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 1
    dict set p topc 1
    dict set p botc 1
    dict set p viagb [expr {$side > 0 ? 50 : 0}]
    dict set p viagt [expr {$side > 0 ? 0 : 50}]
    generate $model $name $x $y $p

    set pfet [string match pfet* $model]
    dict set ::units $name [dict create x $x y $y w $w l $l side $side \
        pitch [expr {$l + 0.29}] \
        gate_offset [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}] \
        ring_offset [expr {$w / 2.0 + ($pfet ? 0.83 : 0.785)}] \
        half_x [expr {($l + 0.29) / 2.0 + 0.57}]]

    # A short gate's unused contact is under the metal's minimum area, so it is lengthened.
    if {$l < 0.5} {
        set inner [expr {$y - $side * ($w / 2.0 + ($pfet ? 0.205 : 0.16))}]
        set outer [expr {$y - $side * ($w / 2.0 + ($pfet ? 0.5 : 0.46))}]
        rect m1 [expr {$x - 0.145}] $inner [expr {$x + 0.145}] $outer
    }
}

proc geometry {name key} {
    return [dict get $::units $name $key]
}

proc stripe_x {name i} {
    return [expr {[geometry $name x] + ($i - 0.5) * [geometry $name pitch]}]
}

proc rail_y {name} {
    return [expr {[geometry $name y] - [geometry $name side] * [geometry $name ring_offset]}]
}

# centre of a unit whose rail lies at y
proc over_rail {y side w pfet} {
    return [expr {$y + $side * ($w / 2.0 + ($pfet ? 0.83 : 0.785))}]
}

# stripe i up or down its channel to an m3 track at y
proc drop {name i y} {
    set x [stripe_x $name $i]
    set start [expr {[geometry $name y] + [geometry $name side] * max(0.0, [geometry $name w] / 2.0 - 0.16)}]
    via1 $x $start
    vertical m2 $x $start $y
    via2 $x $y
}

# stripe i to the unit's rail
proc tie {name i} {
    set x [stripe_x $name $i]
    set start [expr {[geometry $name y] - [geometry $name side] * max(0.0, [geometry $name w] / 2.0 - 0.16)}]
    set end [rail_y $name]
    via1 $x $start
    vertical m2 $x $start $end
    via1 $x $end
}

# gate contact on the channel side to an m3 track at y; a short gate is taken out sideways on m1
# (to the left, or right with at = right) because its contact is wider than the finger
proc gate {name y {at left}} {
    set side [geometry $name side]
    set l [geometry $name l]
    set pad_y [expr {[geometry $name y] + $side * [geometry $name gate_offset]}]
    set x [geometry $name x]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {$x - $half}] [expr {$pad_y - 0.115}] [expr {$x + $half}] [expr {$pad_y + 0.115}]
    if {$l < 0.5} {
        set reach [expr {[geometry $name half_x] + 0.45}]
        set end [expr {$x + ($at eq "right" ? $reach : -$reach)}]
        rect m1 [expr {min($x, $end)}] [expr {$pad_y - 0.115}] [expr {max($x, $end)}] [expr {$pad_y + 0.115}]
        set x $end
    }
    via1 $x $pad_y
    vertical m2 $x $pad_y $y
    via2 $x $y
}

proc rail {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc rail_stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    pad m3 $x $y 0.25 0.25
}

proc port_label {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

cellname rename (UNNAMED) oshtap_ladder
set units [dict create]

# Resistor units and their heads, about the ladder array's centre at the origin. Node k lies
# between unit k and unit k + 1, at the top for odd k and at the bottom for even k.
set unit_pitch 3.33
set head 43.9975
set half_width 43.88
set edge 45.855
set filter_pitch 0.83
set filter_head 43.5975

proc unit_x {i} {
    return [expr {($i - 12.5) * $::unit_pitch}]
}

proc node_x {k} {
    return [expr {($k - 12) * $::unit_pitch}]
}

proc node_y {k} {
    return [expr {$k % 2 ? $::head : -$::head}]
}

# The switch blocks lie below (d = -1) and above (d = 1) the array, each a mirror of the other.
# From the array outwards: NMOS row, channel 1, two PMOS rows back to back, channel 2, NMOS row.
# o is the distance from the array's edge.
array set o {n1 1.55 p1 13.64 p2 14.24 n2 21.57 edge 22.1}
set c1_nets {tap common seld selb sel}
set c2_nets {seld selb sel}

proc level {d distance} {
    return [expr {$d * ($::edge + $distance)}]
}

proc c1 {d net} {
    return [level $d [expr {5.95 + 0.8 * [lsearch $::c1_nets $net]}]]
}

proc c2 {d net} {
    return [level $d [expr {17.15 + 0.8 * [lsearch $::c2_nets $net]}]]
}

# Tap switch j on ladder node k: the gate MSn/MSp between the inverters' rows, its tap coming
# straight down (or up) from the node on m2. Every switch and its tap wire is the same.
proc tap_switch {j k d} {
    set x [node_x $k]
    set n1 [level $d $::o(n1)]
    set p1 [level $d $::o(p1)]
    set p2 [level $d $::o(p2)]
    set n2 [level $d $::o(n2)]
    set out $d
    set in [expr {-$d}]
    unit MS${j}n nfet_01v8_lvt [expr {$x - 1.21}] [over_rail $n1 $out 2 0] 2 0.15 $out
    unit MD${j}n nfet_01v8 [expr {$x + 1.21}] [over_rail $n1 $out 0.42 0] 0.42 0.15 $out
    unit MS${j}p pfet_01v8 [expr {$x - 1.21}] [over_rail $p1 $in 1 1] 1 0.15 $in
    unit MI${j}p pfet_01v8 [expr {$x + 1.21}] [over_rail $p1 $in 0.84 1] 0.84 0.15 $in
    unit MD${j}p pfet_01v8 $x [over_rail $p2 $out 0.42 1] 0.42 4 $out
    unit MI${j}n nfet_01v8 $x [over_rail $n2 $in 0.42 0] 0.42 4 $in

    # tap
    set tap_y [c1 $d tap]
    via1 $x [node_y $k]
    vertical m2 $x [node_y $k] $tap_y
    via2 $x $tap_y

    # channel 1: the gate and the short halves of both inverters
    drop MS${j}n 0 [c1 $d common]
    drop MS${j}n 1 $tap_y
    gate MS${j}n [c1 $d seld]
    drop MS${j}p 0 [c1 $d common]
    drop MS${j}p 1 $tap_y
    gate MS${j}p [c1 $d selb]
    drop MD${j}n 0 [c1 $d seld]
    tie MD${j}n 1
    gate MD${j}n [c1 $d selb] right
    drop MI${j}p 0 [c1 $d selb]
    tie MI${j}p 1
    gate MI${j}p [c1 $d sel] right
    track $tap_y [expr {$x - 0.99}] $x
    track [c1 $d seld] [expr {$x - 2.45}] [expr {$x + 0.99}]
    track [c1 $d selb] [expr {$x - 2.45}] [expr {$x + 2.45}]
    track [c1 $d sel] [expr {$x + 0.8}] [expr {$x + 2.45}]

    # channel 2: the 4 um halves of both inverters
    drop MD${j}p 0 [c2 $d seld]
    tie MD${j}p 1
    gate MD${j}p [c2 $d selb]
    drop MI${j}n 0 [c2 $d selb]
    tie MI${j}n 1
    gate MI${j}n [c2 $d sel]
    track [c2 $d seld] [expr {$x - 2.145}] [expr {$x - 1.6}]
    track [c2 $d selb] [expr {$x - 2.145}] $x
    track [c2 $d sel] $x [expr {$x + 0.8}]

    # between the channels, and sel out to the block's edge
    trunk [expr {$x - 1.6}] [c1 $d seld] [c2 $d seld]
    trunk [expr {$x - 0.8}] [c1 $d selb] [c2 $d selb]
    trunk [expr {$x + 0.8}] [c1 $d sel] [c2 $d sel]
    vertical m4 [expr {$x + 0.8}] [c2 $d sel] [level $d $::o(edge)]
    port_label sel$j m4 [expr {$x + 0.8}] [level $d [expr {$::o(edge) - 0.3}]]
}

# ladder: RD0, RU1 to RU24 and RD25 in one generator array, its guard ring tied along both sides
set p [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
dict set p l 86
dict set p nx 26
dict set p viagb 100
dict set p viagt 100
generate res_high_po_2p85 RU 0.0 0.0 $p

# links, node k between unit k and unit k + 1
for {set k 0} {$k < 25} {incr k} {
    set y [node_y $k]
    rect m1 [expr {[unit_x $k] - 1.405}] [expr {$y - 0.9}] [expr {[unit_x [expr {$k + 1}]] + 1.405}] \
        [expr {$y + 0.9}]
}

# end dummies: each one's free head strapped over its body to the node at its foot
foreach i {0 25} {
    set x [unit_x $i]
    via1 $x $head
    via1 $x [expr {-$head}]
    vertical m2 $x [expr {-$head}] $head
}

# RF1 to RF4 as 20 segments of 85.2 um in a serpentine beside the ladder; node j lies between
# segment j and j + 1, at the top for even j
set filter_x [expr {$half_width + 3.0 + 8.89}]
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 85.2
dict set p nx 20
dict set p viagb 100
dict set p viagt 100
generate res_high_po_0p35 RF $filter_x 0.0 $p

# A via on a filter head, which is narrower than the via's own pads, so the pads are widened.
proc head_via {x y} {
    pad m1 $x $y 0.2 0.3
    pad m2 $x $y 0.2 0.3
    pad via1 $x $y 0.13 0.13
}

proc segment_x {j} {
    return [expr {$::filter_x + ($j - 9.5) * $::filter_pitch}]
}

# links, node j between segment j and segment j + 1
for {set j 0} {$j < 19} {incr j} {
    set y [expr {$j % 2 ? -$filter_head : $filter_head}]
    rect m1 [expr {[segment_x $j] - 0.125}] [expr {$y - 0.9}] [expr {[segment_x [expr {$j + 1}]] + 0.125}] \
        [expr {$y + 0.9}]
}

# CF1 and CF2, one above the other beside RF, bottom plates merged on m3
set cap_x [expr {$filter_x + 8.89 + 3.0 + 13.13}]
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 24.4
dict set p l 24.4
dict set p bconnect 0
generate cap_mim_m3_1 CF1 $cap_x -13.4 $p
generate cap_mim_m3_1 CF2 $cap_x 13.4 $p
rect m3 [expr {$cap_x - 13.13}] -25.8 [expr {$cap_x + 13.13}] 25.8

# the switch blocks
set step_x $filter_x
foreach {j k d} {0 8 -1 1 9 1 2 10 -1 3 11 1 4 12 -1 5 13 1 6 14 -1 7 15 1} {
    tap_switch $j $k $d
}

# the step switch MBn/MBp beside the filter, drawn as a tap switch without its slow devices
set d -1
set n1 [level $d $o(n1)]
set p1 [level $d $o(p1)]
unit MBn nfet_01v8_lvt [expr {$step_x - 1.21}] [over_rail $n1 $d 0.42 0] 0.42 0.15 $d
unit MBIn nfet_01v8 [expr {$step_x + 1.21}] [over_rail $n1 $d 0.42 0] 0.42 0.15 $d
unit MBp pfet_01v8 [expr {$step_x - 1.21}] [over_rail $p1 [expr {-$d}] 2 1] 2 0.15 [expr {-$d}]
unit MBIp pfet_01v8 [expr {$step_x + 1.21}] [over_rail $p1 [expr {-$d}] 0.84 1] 0.84 0.15 [expr {-$d}]
foreach name {MBn MBp} {
    drop $name 0 [c1 $d common]
    drop $name 1 [c1 $d tap]
}
gate MBn [c1 $d seld]
gate MBp [c1 $d selb]
foreach name {MBIn MBIp} {
    drop $name 0 [c1 $d selb]
    tie $name 1
    gate $name [c1 $d seld] right
}
track [c1 $d seld] [expr {$step_x - 2.45}] [expr {$step_x + 2.45}]
track [c1 $d selb] [expr {$step_x - 2.45}] [expr {$step_x + 0.99}]
vertical m4 [expr {$step_x + 1.7}] [c1 $d seld] [level $d $o(edge)]
via3 [expr {$step_x + 1.7}] [c1 $d seld]

# wells
foreach {d x1 x2} [list -1 [expr {[node_x 8] - 3.5}] [expr {$step_x + 3.5}] 1 [expr {[node_x 9] - 3.5}] \
        [expr {[node_x 15] + 3.5}]] {
    rect nwell $x1 [level $d 9.58] $x2 [level $d 16.72]
}

# supplies: m1 rails along the rows, up to the m4 trunks left of the array
set vss_x [expr {-$half_width - 1.6}]
set vdd_x [expr {$vss_x - 0.9}]
set cap_tie_x [expr {$cap_x + 8.0}]
foreach d {-1 1} {
    set block_end [expr {$d < 0 ? $step_x + 3.2 : [node_x 15] + 3.2}]
    rail [level $d $o(n1)] [expr {$vss_x - 0.25}] [expr {$d < 0 ? $cap_tie_x + 0.3 : $block_end}]
    rail [level $d $o(n2)] [expr {$vss_x - 0.25}] [expr {$d < 0 ? [node_x 14] + 3.2 : $block_end}]
    rect m1 [expr {$vdd_x - 0.25}] [level $d [expr {$o(p1) - 0.115}]] $block_end [level $d [expr {$o(p2) + 0.115}]]
    rail_stack $vss_x [level $d $o(n1)]
    rail_stack $vss_x [level $d $o(n2)]
    rail_stack $vdd_x [level $d $o(p1)]

    # the ladder's guard ring to the rail beside it
    rect m1 -43.1 [expr {$d * 45.645}] -42.5 [level $d $o(n1)]
}
vertical m4 $vss_x [level -1 $o(n2)] [level 1 $o(n2)]
vertical m4 $vdd_x [level -1 $o(p1)] [level 1 $o(p1)]

# the filter's guard ring, and the plates' bottom to vss
rect m1 [expr {$filter_x - 8.3}] -45.245 [expr {$filter_x - 7.7}] [level -1 $o(n1)]
via1 $cap_tie_x [level -1 $o(n1)]
via2 $cap_tie_x [level -1 $o(n1)]
rect m3 [expr {$cap_tie_x - 0.5}] [level -1 $o(n1)] [expr {$cap_tie_x + 0.5}] -25.0

# vss to the ladder's foot, wide to keep the string's current off a narrow wire
rect m2 [expr {[node_x 0] - 0.3}] [level -1 $o(n1)] [expr {[node_x 0] + 0.3}] [expr {-$head}]
via1 [node_x 0] [expr {-$head}]
via1 [node_x 0] [level -1 $o(n1)]

# top and fb out through the lower block
foreach {net k half} {top 24 0.3 fb 20 0.2} {
    set x [node_x $k]
    via1 $x [expr {-$head}]
    rect m2 [expr {$x - $half}] [level -1 $o(edge)] [expr {$x + $half}] [expr {-$head}]
    port_label $net m2 $x [level -1 [expr {$o(edge) - 0.3}]]
}

# common: the two blocks' tracks join on an m4 riser between the ladder and RF, and RF starts
# at the lower one
set riser_x [expr {$half_width + 1.5}]
track [c1 -1 common] [expr {[node_x 8] - 1.6}] [expr {$step_x - 1.43}]
track [c1 1 common] [expr {[node_x 9] - 1.6}] [expr {$riser_x + 0.2}]
trunk $riser_x [c1 -1 common] [c1 1 common]
set first [segment_x 0]
head_via $first [expr {-$filter_head}]
vertical m2 $first [expr {-$filter_head}] [c1 -1 common]
via2 $first [c1 -1 common]

# vtapf: the filter's last segment, the step switch and a riser to the plates' top
set last [segment_x 19]
set plate_x [expr {$cap_x - 5.0}]
head_via $last [expr {-$filter_head}]
vertical m2 $last [expr {-$filter_head}] [c1 -1 tap]
via2 $last [c1 -1 tap]
track [c1 -1 tap] [expr {$step_x - 0.99}] $plate_x
via3 $plate_x [c1 -1 tap]
rect m4 [expr {$plate_x - 0.5}] [c1 -1 tap] [expr {$plate_x + 0.5}] 13.4

# ports
port_label vss m4 $vss_x 0.0
port_label vdd m4 $vdd_x 0.0
port_label vtapf m4 $plate_x 0.0
port_label step m4 [expr {$step_x + 1.7}] [level -1 [expr {$o(edge) - 0.3}]]

select top cell
gds write $output
