# Gain stage layout (oshtap_gain), run from the project's root with Magic in batch.

set output build/layout/oshtap_gain.gds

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

# m2 runs vertically, m3 horizontally and m4 vertically beside the rows
proc vertical {layer x y1 y2} {
    set half [dict get {m1 0.115 m2 0.1 m4 0.2} $layer]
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
proc unit {name model x y w l nf side} {
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 1
    dict set p topc 1
    dict set p botc 1
    dict set p viagb [expr {$side > 0 ? 50 : 0}]
    dict set p viagt [expr {$side > 0 ? 0 : 50}]
    generate $model $name $x $y $p

    set pfet [string match pfet* $model]
    dict set ::units $name [dict create x $x y $y w $w l $l nf $nf side $side \
        pitch [expr {$l + 0.29}] \
        gate_offset [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}] \
        ring_offset [expr {$w / 2.0 + ($pfet ? 0.83 : 0.785)}]]
}

proc geometry {name key} {
    return [dict get $::units $name $key]
}

proc stripe_x {name i} {
    set nf [geometry $name nf]
    return [expr {[geometry $name x] + ($i - $nf / 2.0) * [geometry $name pitch]}]
}

proc finger_x {name i} {
    return [expr {[stripe_x $name $i] + [geometry $name pitch] / 2.0}]
}

proc rail_y {name} {
    return [expr {[geometry $name y] - [geometry $name side] * [geometry $name ring_offset]}]
}

proc ring_height {w pfet} {
    return [expr {$w + ($pfet ? 1.66 : 1.57)}]
}

# stripe i up or down its channel to an m3 track at y
proc drop {name i y} {
    set x [stripe_x $name $i]
    set start [expr {[geometry $name y] + [geometry $name side] * ([geometry $name w] / 2.0 - 0.16)}]
    via1 $x $start
    vertical m2 $x $start $y
    via2 $x $y
}

# stripe i to the unit's rail
proc tie {name i} {
    set x [stripe_x $name $i]
    set start [expr {[geometry $name y] - [geometry $name side] * ([geometry $name w] / 2.0 - 0.16)}]
    set end [rail_y $name]
    via1 $x $start
    vertical m2 $x $start $end
    via1 $x $end
}

# gate contacts on the channel side joined, then from the first finger to an m3 track at y
proc gate {name y} {
    set side [geometry $name side]
    set l [geometry $name l]
    set pad_y [expr {[geometry $name y] + $side * [geometry $name gate_offset]}]
    set left [expr {[finger_x $name 0] - ($l / 2.0 - 0.02)}]
    set right [expr {[finger_x $name [expr {[geometry $name nf] - 1}]] + ($l / 2.0 - 0.02)}]
    rect m1 $left [expr {$pad_y - 0.115}] $right [expr {$pad_y + 0.115}]
    set x [finger_x $name 0]
    via1 $x $pad_y
    vertical m2 $x $pad_y $y
    via2 $x $y
}

# a dummy: stripes and gate tied to its rail by one m1 plate on the rail side
proc dummy {name} {
    set side [geometry $name side]
    set y [geometry $name y]
    rect m1 [expr {[stripe_x $name 0] - 0.115}] [expr {$y - $side * ([geometry $name w] / 2.0 - 0.1)}] \
        [expr {[stripe_x $name [geometry $name nf]] + 0.115}] [rail_y $name]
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

# A row of units from x with rings 0.6 um apart, each item {name w l nf}, all on the rail at y.
# Returns the x of the last ring.
proc row {model x rail side items} {
    set pfet [string match pfet* $model]
    set x [expr {$x - 0.6}]
    set previous 0.0
    foreach item $items {
        lassign $item name w l nf
        set half [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
        set x [expr {$x + $previous + 0.6 + $half}]
        unit $name $model $x [expr {$rail + $side * [ring_height $w $pfet] / 2.0}] $w $l $nf $side
        set previous $half
    }
    return [expr {$x + $previous}]
}

# a channel's tracks in the order given, 0.8 um apart from base
proc channel {name base nets} {
    upvar #0 $name tracks
    set y $base
    foreach net $nets {
        set tracks($net) $y
        set y [expr {$y + 0.8}]
    }
    return [expr {$y - 0.8}]
}

proc port_label {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

cellname rename (UNNAMED) oshtap_gain
set units [dict create]

# rails and channels, bottom up; the tracks stand 0.83 um clear of the rings beside them
set bias {w 4 l 4}
set pair {w 10 l 3}
set load {w 8 l 8}

set top [channel c0 0.0 {out tail ib}]
set rail1 [expr {$top + 0.83 + [ring_height 4 0]}]
set rail2 [expr {$rail1 + 0.6}]
set top [channel c1 [expr {$rail2 + [ring_height 10 0] + 0.83}] {inp first tail mirror inn}]
set rail3 [expr {$top + 0.83 + [ring_height 10 0]}]
set rail4 [expr {$rail3 + 2.0}]
set top [channel c2 [expr {$rail4 + [ring_height 8 1] + 0.83}] {mirror first out en}]
set rail5 [expr {$top + 0.83 + [ring_height 8 1]}]

# tail and bias devices, one common centroid with dummies at both ends
set end1 [row nfet_01v8 0.0 $rail1 -1 {{MB_d1 4 4 1} {MB2_1 4 4 1} {MB1_1 4 4 1} {MB0 4 4 1}
    {MB1_2 4 4 1} {MB2_2 4 4 1} {MB_d2 4 4 1}}]

# Input pair, common centroid over two rows facing one channel. The upper row is shifted by
# 1 um, so that no stripe of one row meets a stripe of the other in the channel.
set end2 [row nfet_01v8 0.0 $rail2 1 {{M_d1 10 3 1} {M1_1 10 3 2} {M2_1 10 3 2} {M2_2 10 3 2}
    {M1_2 10 3 2} {M1_3 10 3 2} {M2_3 10 3 2} {M_d2 10 3 1}}]
set end3 [row nfet_01v8 1.0 $rail3 -1 {{M_d3 10 3 1} {M2_4 10 3 2} {M1_4 10 3 2} {M1_5 10 3 2}
    {M2_5 10 3 2} {M2_6 10 3 2} {M1_6 10 3 2} {M_d4 10 3 1}}]

# load mirror interdigitated with end dummies, and the output device facing it
set end4 [row pfet_01v8_lvt 0.0 $rail4 1 {{M_d5 8 8 1} {M3_1 8 8 2} {M4_1 8 8 2} {M4_2 8 8 2}
    {M3_2 8 8 2} {M_d6 8 8 1}}]
set end5 [row pfet_01v8_lvt 0.0 $rail5 -1 {{M6_1 8 8 4} {M6_2 8 8 4} {M6_3 8 8 4} {M6_4 8 8 4}}]

# power-down pull-up on first, beside the output device on its rail
set end6 [row pfet_01v8 [expr {$end5 + 0.6}] $rail5 -1 {{M7 0.42 1 1}}]

# nulling resistor, two segments in series in one guard ring
set resistor_y [expr {$rail5 + 2.0}]
set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 53
dict set p nx 2
dict set p viagb 50
generate res_high_po_1p41 RZ 2.215 [expr {$resistor_y + 29.145}] $p
set head_low [expr {$resistor_y + 1.6475}]
set head_high [expr {$resistor_y + 56.6425}]
set segment1 1.27
set segment2 3.16

# Miller capacitor, six plates in two rows with their bottom plates merged on m3
set cap_x0 6.5
set cap_y0 [expr {$head_low + 1.0}]
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 28.7
dict set p l 28.7
dict set p bconnect 0
set index 0
foreach column {0 1 2} {
    foreach level {0 1} {
        incr index
        set x [expr {$cap_x0 + 31.6 * $column}]
        set y [expr {$cap_y0 + 30.0 * $level}]
        generate cap_mim_m3_1 CC$index [expr {$x + 15.28}] [expr {$y + 14.55}] $p
    }
}
set cap_x1 [expr {$cap_x0 + 63.2 + 30.56}]
set cap_y1 [expr {$cap_y0 + 59.1}]

# m4 trunks left of the rows
array set trunk {tail -1.0 first -1.9 mirror -2.8 out -3.7 inp -4.6 inn -5.5 ib -6.4 vss -7.3 vdd -8.2 en -9.1}

# wells
rect nwell -1.0 [expr {$rail4 - 0.4}] [expr {max($end4, $end6) + 1.0}] [expr {$rail5 + 0.4}]

# supplies
rect m1 $trunk(vss) [expr {$rail1 - 0.115}] $end2 [expr {$rail2 + 0.115}]
rail $rail3 $trunk(vss) $end3
rail $resistor_y $trunk(vss) 2.0
rail $rail4 $trunk(vdd) $end4
rail $rail5 $trunk(vdd) $end6
foreach y [list $rail1 $rail3 $resistor_y] {
    rail_stack $trunk(vss) $y
}
vertical m4 $trunk(vss) $rail1 $resistor_y
foreach y [list $rail4 $rail5] {
    rail_stack $trunk(vdd) $y
}
vertical m4 $trunk(vdd) $rail4 $rail5

# dummies
foreach name [dict keys $units *_d*] {
    dummy $name
}

# tail and bias devices, drains towards the centre
foreach {name drain source net} {MB2_1 1 0 out MB1_1 1 0 tail MB0 1 0 ib MB1_2 0 1 tail MB2_2 0 1 out} {
    tie $name $source
    drop $name $drain $c0($net)
    gate $name $c0(ib)
}
track $c0(ib) $trunk(ib) [finger_x MB2_2 0]
track $c0(tail) $trunk(tail) [stripe_x MB1_2 0]
track $c0(out) $trunk(out) [stripe_x MB2_2 0]

# input pair
foreach name [dict keys $units M1_?] {
    drop $name 0 $c1(tail)
    drop $name 1 $c1(first)
    drop $name 2 $c1(tail)
    gate $name $c1(inp)
}
foreach name [dict keys $units M2_?] {
    drop $name 0 $c1(tail)
    drop $name 1 $c1(mirror)
    drop $name 2 $c1(tail)
    gate $name $c1(inn)
}
track $c1(tail) $trunk(tail) [stripe_x M1_6 2]
track $c1(first) $trunk(first) [stripe_x M1_6 1]
track $c1(mirror) $trunk(mirror) [stripe_x M2_3 1]
track $c1(inp) $trunk(inp) [finger_x M1_6 0]
track $c1(inn) $trunk(inn) [finger_x M2_3 0]

# load mirror and output device
foreach {name net} {M3_1 mirror M4_1 first M4_2 first M3_2 mirror} {
    tie $name 0
    tie $name 2
    drop $name 1 $c2($net)
    gate $name $c2(mirror)
}
foreach name {M6_1 M6_2 M6_3 M6_4} {
    foreach i {0 2 4} {
        tie $name $i
    }
    drop $name 1 $c2(out)
    drop $name 3 $c2(out)
    gate $name $c2(first)
}
track $c2(mirror) $trunk(mirror) [stripe_x M3_2 1]
track $c2(first) $trunk(first) [stripe_x M7 1]

# power-down pull-up
tie M7 0
drop M7 1 $c2(first)
gate M7 $c2(en)
track $c2(en) $trunk(en) [finger_x M7 0]
track $c2(out) $trunk(out) [stripe_x M6_4 3]

# nulling resistor: first at one lower head, the segments joined at the top, zero up to m4
rect m1 $segment1 [expr {$head_high - 0.9}] $segment2 [expr {$head_high + 0.9}]
via1 $segment1 $head_low
via2 $segment1 $head_low
track $head_low $trunk(first) $segment1
via1 $segment2 $head_low
via2 $segment2 $head_low
via3 $segment2 $head_low
pad m3 $segment2 $head_low 0.25 0.25

# Miller capacitor: the top plates join in each column and down to an m4 bar, which is zero
set bar_right [expr {$cap_x0 + 63.2 + 15.28 + 1.0}]
rect m4 [expr {$segment2 - 0.5}] [expr {$head_low - 0.5}] $bar_right [expr {$head_low + 0.5}]
foreach column {0 1 2} {
    set x [expr {$cap_x0 + 31.6 * $column + 15.28}]
    rect m4 [expr {$x - 1.0}] $head_low [expr {$x + 1.0}] [expr {$cap_y0 + 44.0}]
}
rect m3 $cap_x0 $cap_y0 $cap_x1 $cap_y1
set out_y [expr {$cap_y0 + 20.0}]
track $out_y $trunk(out) [expr {$cap_x0 + 1.0}]

# trunks between channels; the inputs run down to the lower edge
trunk $trunk(tail) $c0(tail) $c1(tail)
trunk $trunk(out) $c0(out) $out_y
via3 $trunk(out) $c2(out)
trunk $trunk(first) $c1(first) $head_low
via3 $trunk(first) $c2(first)
trunk $trunk(mirror) $c1(mirror) $c2(mirror)
vertical m4 $trunk(inp) 0.0 $c1(inp)
via3 $trunk(inp) $c1(inp)
vertical m4 $trunk(inn) 0.0 $c1(inn)
via3 $trunk(inn) $c1(inn)
vertical m4 $trunk(ib) 0.0 $c0(ib)
via3 $trunk(ib) $c0(ib)
vertical m4 $trunk(en) 0.0 $c2(en)
via3 $trunk(en) $c2(en)

# ports
port_label vss m4 $trunk(vss) [expr {$rail1 + 5.0}]
port_label vdd m4 $trunk(vdd) [expr {$rail4 + 5.0}]
port_label inp m4 $trunk(inp) 0.5
port_label inn m4 $trunk(inn) 0.5
port_label ib m4 $trunk(ib) 0.5
port_label out m4 $trunk(out) 0.5
port_label en m4 $trunk(en) 0.5

select top cell
gds write $output
