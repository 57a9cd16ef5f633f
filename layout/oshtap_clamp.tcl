# Chopped clamp layout (oshtap_clamp), run from the project's root with Magic in batch.

set output build/layout/oshtap_clamp.gds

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

# m2 runs vertically, m3 horizontally and m4 vertically between channels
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

# A unit is one generator instance with its own guard ring, centred at (x, y). side is +1
# where its channel lies above it and -1 below; its ring's metal bar on the far side is the rail.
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
    # placed far off first, since Magic refuses a cell on an exact copy of itself
    box 2000um 2000um 2000um 2000um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0 * 0.005}]
    set dy [expr {$y - ($y1 + $y2) / 2.0 * 0.005}]
    move e [um $dx]
    move n [um $dy]
    select clear

    set pfet [string match pfet* $model]
    dict set ::units $name [dict create x $x y $y w $w l $l nf $nf side $side \
        pitch [expr {$l + 0.29}] \
        gate_offset [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}] \
        ring_offset [expr {$w / 2.0 + ($pfet ? 0.83 : 0.785)}] \
        half_x [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]]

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
    set nf [geometry $name nf]
    return [expr {[geometry $name x] + ($i - $nf / 2.0) * [geometry $name pitch]}]
}

proc finger_x {name i} {
    return [expr {[stripe_x $name $i] + [geometry $name pitch] / 2.0}]
}

proc rail_y {name} {
    return [expr {[geometry $name y] - [geometry $name side] * [geometry $name ring_offset]}]
}

# centre of a unit whose rail lies at y
proc over_rail {y side w pfet} {
    return [expr {$y + $side * ($w / 2.0 + ($pfet ? 0.83 : 0.785))}]
}

# stripe i up or down its channel to an m3 track at y; the m2 may run on to depth, that of
# the partner's track, so that both halves of a pair carry the same length of m2
proc drop {name i y {depth ""}} {
    set x [stripe_x $name $i]
    set side [geometry $name side]
    set w [geometry $name w]
    set start [expr {[geometry $name y] + $side * max(0.0, $w / 2.0 - 0.16)}]
    if {$depth eq "" || abs($depth - $start) < abs($y - $start)} { set depth $y }
    via1 $x $start
    vertical m2 $x $start $depth
    via2 $x $y
}

# stripe i to the unit's rail
proc tie {name i} {
    set x [stripe_x $name $i]
    set side [geometry $name side]
    set w [geometry $name w]
    set start [expr {[geometry $name y] - $side * max(0.0, $w / 2.0 - 0.16)}]
    set end [rail_y $name]
    via1 $x $start
    vertical m2 $x $start $end
    via1 $x $end
}

# gate contacts on the channel side joined, then to an m3 track at y; a short gate is taken out
# sideways on m1 (to the left, or right with at = right) because its contact is wider than the finger
proc gate {name y {at left} {depth ""}} {
    set side [geometry $name side]
    set nf [geometry $name nf]
    set l [geometry $name l]
    set pad_y [expr {[geometry $name y] + $side * [geometry $name gate_offset]}]
    set left [expr {[finger_x $name 0] - max($l / 2.0 - 0.02, 0.145)}]
    set right [expr {[finger_x $name [expr {$nf - 1}]] + max($l / 2.0 - 0.02, 0.145)}]
    rect m1 $left [expr {$pad_y - 0.115}] $right [expr {$pad_y + 0.115}]
    if {$l >= 0.5} {
        set x [finger_x $name 0]
        if {$at eq "right"} { set x [finger_x $name [expr {$nf - 1}]] }
    } else {
        set reach [expr {[geometry $name half_x] + 0.45}]
        set x [expr {[geometry $name x] + ($at eq "right" ? $reach : -$reach)}]
        rect m1 [expr {min($x, $left)}] [expr {$pad_y - 0.115}] [expr {max($x, $right)}] [expr {$pad_y + 0.115}]
    }
    if {$depth eq "" || abs($depth - $pad_y) < abs($y - $pad_y)} { set depth $y }
    via1 $x $pad_y
    vertical m2 $x $pad_y $depth
    via2 $x $y
}

# a dummy: stripes and gate tied to its rail by one m1 plate on the rail side
proc dummy {name} {
    set side [geometry $name side]
    set w [geometry $name w]
    set y [geometry $name y]
    set nf [geometry $name nf]
    rect m1 [expr {[stripe_x $name 0] - 0.115}] [expr {$y - $side * ($w / 2.0 - 0.1)}] \
        [expr {[stripe_x $name $nf] + 0.115}] [rail_y $name]
}

# m1 rail along a row of units, at the height of their rail bars
proc rail {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# rail up to m4
proc rail_stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    pad m3 $x $y 0.25 0.25
}

proc resistor {name x y l} {
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l $l
    dict set p guard 0
    box 2000um 2000um 2000um 2000um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - ($x1 + $x2) / 2.0 * 0.005}]]
    move n [um [expr {$y - ($y1 + $y2) / 2.0 * 0.005}]]
    select clear
    dict set ::units $name [dict create x $x y $y head [expr {$l / 2.0 + 0.9975}]]
}

proc head_y {name end} {
    return [expr {[geometry $name y] + ($end eq "top" ? 1 : -1) * [geometry $name head]}]
}

# resistor head to an m3 track at y
proc head {name end y} {
    set x [geometry $name x]
    set start [head_y $name $end]
    via1 $x $start
    vertical m2 $x $start $y
    via2 $x $y
}

# m1 link between the heads of two neighbouring resistors
proc link {first second end} {
    set y [head_y $first $end]
    rect m1 [geometry $first x] [expr {$y - 0.9}] [geometry $second x] [expr {$y + 0.9}]
}

# a row of units from the ring at x, rings 0.6 um apart; an item is {name w l nf}.
# Returns the x of the last ring.
proc row {model x rail side units} {
    set pfet [string match pfet* $model]
    set x [expr {$x - 0.6}]
    set previous 0.0
    foreach item $units {
        lassign $item name w l nf
        set half [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
        set x [expr {$x + $previous + 0.6 + $half}]
        unit $name $model $x [over_rail $rail $side $w $pfet] $w $l $nf $side
        set previous $half
    }
    return [expr {$x + $previous}]
}

# a channel's tracks in the order given, 0.8 um apart from base; "-" leaves a track free
proc channel {name base nets} {
    upvar #0 $name tracks
    set y $base
    foreach net $nets {
        if {$net ne "-"} { set tracks($net) $y }
        set y [expr {$y + 0.8}]
    }
}

proc port_label {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

cellname rename (UNNAMED) oshtap_clamp
set units [dict create]

# rails and channels, bottom up
set rail1 0.0
set rail2 17.97
set rail3 18.57
set rail4 54.57
set rail5 55.17
set rail6 85.8
set rail7 86.4
set rail8 124.92
set rail_driver_n 100.8
set rail_driver_p 119.4

channel c1 7.4 {deg_m1 mirror1 diode mirror2 deg_m2}
# Each chopped pair is ordered mirror-wise about a supply shield, so that both halves see the
# same neighbours.
channel c2 29.0 {phA phB - shield1 mirror1 low1 shield2 low2 mirror2 shield3 deg_c casc_n diode ga
    casc_p bias_n ibc bias_p src1 src2}
channel c3 62.54 {phA phB - shield1 src1 in1 a shield2 b in2 src2 shield3 fold1 fold2 bias_p bias_n
    casc_n}
channel c4 96.86 {bias_p fold1 fold2 shield1 casc1 in1 a shield2 b in2 casc2 shield3 diode ga casc_p
    - phAb phBb}
channel clock 104.06 {clk clkn norA stackA norB stackB - phAb phBb phA phB slowA slowB lateA lateB}
channel top 126.2 {deg_m2b deg_c deg_m1 deg_m2 vss src1 src2 shield}
channel bottom -10.0 {vss deg_m1c deg_m1a}

# load mirror, common centroid over two rows facing one channel; the upper row is shifted by
# 1 um so that no two stripes meet in the channel
set end1 [row nfet_01v8 0.0 $rail1 1 {{XM11_d1 5 20 1} {XM11_1 5 20 1} {XM12_1 5 20 1}
    {XM12_2 5 20 1} {XM11_2 5 20 1} {XM11_d2 5 20 1}}]
row nfet_01v8 1.0 $rail2 -1 {{XM12_d1 5 20 1} {XM12_3 5 20 1} {XM11_3 5 20 1} {XM11_4 5 20 1}
    {XM12_4 5 20 1} {XM12_d2 5 20 1}}

# NMOS cascodes, their bias, the tail bias and the load chopper
set end3 [row nfet_01v8 0.0 $rail3 1 {{XM9_d1 8 4 1} {XM9_1 8 4 1} {XM10_1 8 4 1} {XM10_2 8 4 1}
    {XM9_2 8 4 1} {XM9_d2 8 4 1}}]
set end3 [row nfet_01v8 [expr {$end3 + 1.0}] $rail3 1 {{XM19 0.55 4.5 1}}]
set end3 [row nfet_01v8 [expr {$end3 + 1.0}] $rail3 1 {{XM21 10 8 4}}]
set end3 [row nfet_01v8 [expr {$end3 + 1.0}] $rail3 1 {{XM16 10 8 4}}]
set x [expr {$end3 + 2.39}]
foreach name {XS13 XS15 XS16 XS14} {
    unit $name nfet_01v8 $x [over_rail $rail3 1 2 0] 2 0.15 1 1
    set x [expr {$x + 3.0}]
}
set end3 [expr {$x - 2.21}]

# tails, common centroid, and the bias input
set end4 [row nfet_01v8 0.0 $rail4 -1 {{XM3_d1 10 8 1} {XM3_1 10 8 2} {XM4_1 10 8 2} {XM4_2 10 8 2}
    {XM3_2 10 8 2} {XM3_d2 10 8 1}}]
set tails_end $end4
set end4 [row nfet_01v8 [expr {$end4 + 1.0}] $rail4 -1 {{XM13 4 2 4}}]
set end4 [row nfet_01v8 [expr {$end4 + 1.0}] $rail4 -1 {{XM14 4 2 4}}]

# input pair, ABBA four times, and the NMOS half of the input chopper
set pair {}
foreach index {1 2 3 4} {
    set first [expr {2 * $index - 1}]
    set second [expr {2 * $index}]
    lappend pair [list XM1_$first 5 2 2] [list XM2_$first 5 2 2] [list XM2_$second 5 2 2] \
        [list XM1_$second 5 2 2]
}
set end5 [row nfet_01v8_lvt 0.0 $rail5 1 [concat {{XM1_d1 5 2 1}} $pair {{XM1_d2 5 2 1}}]]
set pair_end $end5
set x [expr {$end5 + 2.39}]
foreach name {XS1 XS5 XS7 XS3} {
    unit $name nfet_01v8_lvt $x [over_rail $rail5 1 1 0] 1 0.15 1 1
    set x [expr {$x + 3.0}]
}
set end5 [expr {$x - 2.21}]

# folding sources, common centroid over two rows, and the PMOS bias
set end6 [row pfet_01v8 0.0 $rail6 -1 {{XM5_d1 8 8 1} {XM5_1 8 8 2} {XM6_1 8 8 2} {XM6_2 8 8 2}
    {XM5_2 8 8 2} {XM5_d2 8 8 1}}]
set end6 [row pfet_01v8 [expr {$end6 + 1.0}] $rail6 -1 {{XM20 8 8 4}}]
set end6 [row pfet_01v8 [expr {$end6 + 1.0}] $rail6 -1 {{XM18 8 8 4}}]
set end7 [row pfet_01v8 0.0 $rail7 1 {{XM6_d1 8 8 1} {XM6_3 8 8 2} {XM5_3 8 8 2} {XM5_4 8 8 2}
    {XM6_4 8 8 2} {XM6_d2 8 8 1}}]
set end7 [row pfet_01v8 [expr {$end7 + 1.0}] $rail7 1 {{XM15 8 8 8}}]

# PMOS cascodes, their bias diode, the folding chopper and the PMOS half of the input chopper
set end8 [row pfet_01v8_lvt 0.0 $rail8 -1 {{XM7_d1 12 3 1} {XM7_1 12 3 2} {XM8_1 12 3 2}
    {XM8_2 12 3 2} {XM7_2 12 3 2} {XM7_d2 12 3 1}}]
set cascodes_end $end8
set end8 [row pfet_01v8_lvt [expr {$end8 + 1.0}] $rail8 -1 {{XM17 12 20 1}}]
set x [expr {$end8 + 2.49}]
foreach name {XS9 XS11 XS12 XS10} {
    unit $name pfet_01v8_lvt $x [over_rail $rail8 -1 2 1] 2 0.35 1 -1
    set x [expr {$x + 3.0}]
}
set x [expr {$x + 0.6}]
foreach name {XS2 XS6 XS8 XS4} {
    unit $name pfet_01v8_lvt $x [over_rail $rail8 -1 1 1] 1 0.35 1 -1
    set x [expr {$x + 3.0}]
}
set end8 [expr {$x - 2.11}]

# m4 trunks: left of the rows for the resistor strings and the supplies, right of the PMOS
# cascodes for the chopper pairs and the bias lines; the phases rise beside the NMOS choppers,
# clear of the pair
set zone [expr {$end8 + 1.5}]
array set trunk [list diode -1.0 ga -1.9 deg_c -2.8 deg_m1 -3.7 deg_m2 -4.6 vss -5.5 src1 -6.4 \
    src2 -7.3 vdd -8.2 \
    casc_p $zone fold1 [expr {$zone + 0.9}] in1 [expr {$zone + 1.8}] a [expr {$zone + 2.7}] \
    b [expr {$zone + 3.6}] in2 [expr {$zone + 4.5}] fold2 [expr {$zone + 5.4}] \
    bias_p [expr {$zone + 6.3}] bias_n [expr {$zone + 7.2}] casc_n [expr {$zone + 8.1}] \
    phA [expr {$end5 + 1.6}] phB [expr {$end5 + 2.5}] \
    mirror1 [expr {$end3 + 1.5}] mirror2 [expr {$end3 + 2.4}]]

# clock driver, away from the pair: an NMOS row and a PMOS row facing one channel, an inverter
# or one half of a NOR a column
set driver [expr {$zone + 13.0}]
set columns {
    0.0 XD21 XD22 0.84 1.68 0.15 phAb phA vdd phA
    3.0 XD19 XD20 0.84 1.68 0.15 lateA phAb vdd phAb
    6.0 XD25 XD26 0.84 1.68 0.15 phBb phB vdd phB
    9.0 XD23 XD24 0.84 1.68 0.15 lateB phBb vdd phBb
    12.8 XD13 XD14 0.42 0.84 3.5 slowA lateA vdd lateA
    18.2 XD11 XD12 0.42 0.84 3.5 norA slowA vdd slowA
    23.6 XD17 XD18 0.42 0.84 3.5 slowB lateB vdd lateB
    29.0 XD15 XD16 0.42 0.84 3.5 norB slowB vdd slowB
    32.8 XD3 XD5 0.42 1.68 0.15 clk norA stackA vdd
    35.8 XD4 XD6 0.42 1.68 0.15 lateB norA stackA norA
    38.8 XD7 XD9 0.42 1.68 0.15 clkn norB stackB vdd
    41.8 XD8 XD10 0.42 1.68 0.15 lateA norB stackB norB
    44.8 XD1 XD2 0.42 0.84 0.15 clk clkn vdd clkn
}
set column 0
foreach {offset nfet pfet wn wp l gate_net n_drain p_left p_right} $columns {
    incr column
    set col($column) [expr {$driver + $offset}]
    unit $nfet nfet_01v8 $col($column) [over_rail $rail_driver_n 1 $wn 0] $wn $l 1 1
    unit $pfet pfet_01v8 $col($column) [over_rail $rail_driver_p -1 $wp 1] $wp $l 1 -1
}
set driver_end [expr {$col(13) + 0.79}]
set trunk(driver_vss) [expr {$driver_end + 1.5}]

# resistor array: dummy, bias string, the two load-mirror strings interleaved ABBA, the pair's
# string, dummy
set resistor_y 59.0
set resistor_order {XR_d1 XR17 XR18 XR19 XR20 XR5 XR9 XR10 XR6 XR7 XR11 XR12 XR8 XR1 XR2 XR3 XR4
    XR_d2}
set x [expr {-12.0 - 2.8 * ([llength $resistor_order] - 1)}]
set resistors_start $x
foreach name $resistor_order {
    resistor $name $x $resistor_y 130
    set x [expr {$x + 2.8}]
}

# wells
rect nwell -1.0 [expr {$rail6 - 10.06}] [expr {max($end6, $end7) + 1.0}] [expr {$rail7 + 10.06}]
rect nwell -1.0 [expr {$rail8 - 14.06}] [expr {$end8 + 1.0}] [expr {$rail8 + 0.4}]
rect nwell [expr {$driver - 2.0}] [expr {$rail_driver_p - 3.74}] [expr {$driver_end + 1.0}] \
    [expr {$rail_driver_p + 0.4}]

# supplies: m1 rails along the rows, stacked to the m4 trunks
rail $rail1 $trunk(vss) $end1
rect m1 $trunk(vss) [expr {$rail2 - 0.115}] [expr {$end1 + 1.0}] [expr {$rail3 + 0.115}]
rect m1 $trunk(vss) [expr {$rail4 - 0.115}] [expr {$trunk(driver_vss) + 0.2}] [expr {$rail5 + 0.115}]
rect m1 $trunk(vdd) [expr {$rail6 - 0.115}] [expr {max($end6, $end7)}] [expr {$rail7 + 0.115}]
rail $rail8 $trunk(vdd) [expr {$driver - 1.8}]
rail $rail_driver_n [expr {$driver - 1.8}] [expr {$trunk(driver_vss) + 0.2}]
rail $rail_driver_p [expr {$driver - 1.8}] $driver_end
vertical m1 [expr {$driver - 1.8}] $rail_driver_p $rail8
foreach y [list $rail1 $rail2 $rail4 $top(vss) $bottom(vss)] {
    rail_stack $trunk(vss) $y
}
vertical m4 $trunk(vss) $bottom(vss) $top(shield)
via3 $trunk(vss) $top(shield)
foreach y [list $rail6 $rail8] {
    rail_stack $trunk(vdd) $y
}
vertical m4 $trunk(vdd) $rail6 $rail8
rail_stack $trunk(driver_vss) $rail4
rail_stack $trunk(driver_vss) $rail_driver_n
vertical m4 $trunk(driver_vss) $rail4 $rail_driver_n

# dummies
foreach name [dict keys $units XM*_d*] {
    dummy $name
}

# load mirror
foreach name {XM11_1 XM11_2 XM11_3 XM11_4} {
    drop $name 0 $c1(deg_m1)
    drop $name 1 $c1(mirror1)
    gate $name $c1(diode)
}
foreach name {XM12_1 XM12_2 XM12_3 XM12_4} {
    drop $name 0 $c1(deg_m2)
    drop $name 1 $c1(mirror2)
    gate $name $c1(diode)
}
track $c1(deg_m1) $trunk(deg_m1) $end1
track $c1(deg_m2) $trunk(deg_m2) $end1
track $c1(diode) $trunk(diode) $end1
track $c1(mirror1) 10.0 $trunk(mirror2)
track $c1(mirror2) 10.0 $trunk(mirror2)

# NMOS cascodes
foreach name {XM9_1 XM9_2} {
    drop $name 0 $c2(low1) $c2(low2)
    drop $name 1 $c2(diode)
    gate $name $c2(casc_n)
}
foreach name {XM10_1 XM10_2} {
    drop $name 0 $c2(low2)
    drop $name 1 $c2(ga)
    gate $name $c2(casc_n)
}
drop XM19 0 $c2(deg_c)
drop XM19 1 $c2(casc_n)
gate XM19 $c2(casc_n)

# cascode and tail bias
foreach i {0 2 4} {
    tie XM21 $i
    tie XM16 $i
    tie XM13 $i
    tie XM14 $i
}
foreach i {1 3} {
    drop XM21 $i $c2(bias_n)
    drop XM16 $i $c2(casc_p)
    drop XM13 $i $c2(ibc)
    drop XM14 $i $c2(bias_p)
}
gate XM21 $c2(bias_n)
gate XM16 $c2(bias_n)
gate XM13 $c2(ibc)
gate XM14 $c2(ibc)

# tails
foreach {name net} {XM3_1 src1 XM3_2 src1 XM4_1 src2 XM4_2 src2} {
    tie $name 0
    tie $name 2
    drop $name 1 $c2($net) $c2(src1)
    gate $name $c2(bias_n)
}

# load chopper
foreach {name left right phase at} {XS13 mirror1 low1 phA left XS15 mirror1 low2 phB left
        XS16 low1 mirror2 phB right XS14 low2 mirror2 phA right} {
    drop $name 0 $c2($left) $c2(mirror2)
    drop $name 1 $c2($right) $c2(mirror2)
    gate $name $c2($phase) $at
}
set chopper3 [expr {[geometry XS13 x] - 1.5}]
track $c2(phA) $chopper3 [expr {$end3 + 1.0}]
track $c2(phB) $chopper3 [expr {$end3 + 1.0}]
track $c2(mirror1) $chopper3 $trunk(mirror2)
track $c2(mirror2) $chopper3 $trunk(mirror2)
track $c2(low1) 2.0 [expr {$end3 + 1.0}]
track $c2(low2) 2.0 [expr {$end3 + 1.0}]
track $c2(deg_c) $trunk(deg_c) [geometry XM19 x]
track $c2(casc_n) 4.0 $trunk(casc_n)
track $c2(diode) $trunk(ga) 32.0
track $c2(ga) $trunk(ga) 32.0
track $c2(casc_p) [stripe_x XM16 1] [stripe_x XM16 3]
track $c2(bias_n) 10.0 [stripe_x XM21 3]
track $c2(bias_n) [stripe_x XM21 3] $trunk(bias_n)
track $c2(ibc) [finger_x XM13 0] [expr {$end4 + 1.0}]
track $c2(bias_p) $trunk(bias_p) [stripe_x XM14 3]
track $c2(src1) $trunk(src2) $tails_end
track $c2(src2) $trunk(src2) $tails_end

# input pair
foreach name [dict keys $units XM1_?] {
    drop $name 0 $c3(src1) $c3(src2)
    drop $name 1 $c3(fold1)
    drop $name 2 $c3(src1) $c3(src2)
    gate $name $c3(in1) left $c3(in2)
}
foreach name [dict keys $units XM2_?] {
    drop $name 0 $c3(src2)
    drop $name 1 $c3(fold2)
    drop $name 2 $c3(src2)
    gate $name $c3(in2)
}

# input chopper, NMOS half
foreach {name left right phase at} {XS1 b in1 phA left XS5 a in1 phB left
        XS7 in2 b phB right XS3 in2 a phA right} {
    drop $name 0 $c3($left) $c3(src2)
    drop $name 1 $c3($right) $c3(src2)
    gate $name $c3($phase) $at
}

# folding sources and PMOS bias
foreach {name net} {XM5_1 fold1 XM5_2 fold1 XM5_3 fold1 XM5_4 fold1
        XM6_1 fold2 XM6_2 fold2 XM6_3 fold2 XM6_4 fold2} {
    tie $name 0
    tie $name 2
    drop $name 1 [set c[expr {[geometry $name side] < 0 ? 3 : 4}]($net)]
}
foreach name {XM5_1 XM5_2 XM6_1 XM6_2} {
    gate $name $c3(bias_p)
}
foreach name {XM5_3 XM5_4 XM6_3 XM6_4} {
    gate $name $c4(bias_p)
}
foreach i {0 2 4} {
    tie XM20 $i
    tie XM18 $i
}
foreach i {1 3} {
    drop XM20 $i $c3(bias_n)
    drop XM18 $i $c3(casc_n)
}
gate XM20 $c3(bias_p)
gate XM18 $c3(bias_p)
foreach i {0 2 4 6 8} {
    tie XM15 $i
}
foreach i {1 3 5 7} {
    drop XM15 $i $c4(bias_p)
}
gate XM15 $c4(bias_p)

set chopper5 [expr {[geometry XS1 x] - 1.5}]
track $c3(phA) $chopper5 [expr {$trunk(phB) + 0.3}]
track $c3(phB) $chopper5 [expr {$trunk(phB) + 0.3}]
track $c3(a) $trunk(fold1) [expr {$end5 + 1.0}]
track $c3(b) $trunk(fold1) [expr {$end5 + 1.0}]
track $c3(src1) $trunk(src2) $pair_end
track $c3(src2) $trunk(src2) $pair_end
track $c3(in1) 2.0 [expr {$end5 + 1.0}]
track $c3(in2) 2.0 [expr {$end5 + 1.0}]
track $c3(fold1) 2.0 $pair_end
track $c3(fold2) 2.0 $pair_end
track $c3(bias_p) 2.0 [finger_x XM18 0]
track $c3(bias_n) $trunk(bias_n) [stripe_x XM20 3]
track $c3(casc_n) $trunk(casc_n) [stripe_x XM18 3]
track $c4(bias_p) 2.0 [stripe_x XM15 7]
track $c4(fold1) 2.0 $trunk(fold2)
track $c4(fold2) 2.0 $trunk(fold2)

# PMOS cascodes and their bias diode
foreach {name source drain} {XM7_1 casc1 diode XM7_2 casc1 diode XM8_1 casc2 ga XM8_2 casc2 ga} {
    drop $name 0 $c4($source) $c4(casc1)
    drop $name 1 $c4($drain)
    drop $name 2 $c4($source) $c4(casc1)
    gate $name $c4(casc_p)
}
tie XM17 0
drop XM17 1 $c4(casc_p)
gate XM17 $c4(casc_p)

# folding chopper and the PMOS half of the input chopper
foreach {name left right phase at} {XS9 fold1 casc1 phAb left XS11 fold1 casc2 phBb left
        XS12 casc1 fold2 phBb right XS10 casc2 fold2 phAb right
        XS2 b in1 phAb left XS6 a in1 phBb left XS8 in2 b phBb right XS4 in2 a phAb right} {
    drop $name 0 $c4($left) $c4(casc1)
    drop $name 1 $c4($right) $c4(casc1)
    gate $name $c4($phase) $at
}
set chopper8 [expr {[geometry XS9 x] - 1.5}]
track $c4(casc1) 2.0 [geometry XS10 x]
track $c4(casc2) 2.0 [geometry XS10 x]
track $c4(diode) $trunk(ga) $cascodes_end
track $c4(ga) $trunk(ga) $cascodes_end
track $c4(casc_p) 4.0 $trunk(casc_p)
track $c4(in1) [expr {[geometry XS2 x] - 1.0}] $trunk(in2)
track $c4(in2) [expr {[geometry XS2 x] - 1.0}] $trunk(in2)
track $c4(a) [expr {[geometry XS2 x] - 1.0}] $trunk(b)
track $c4(b) [expr {[geometry XS2 x] - 1.0}] $trunk(b)
track $c4(phAb) $chopper8 [expr {$col(2) + 0.4}]
track $c4(phBb) $chopper8 [expr {$col(4) + 0.4}]

# clock driver
set column 0
foreach {offset nfet pfet wn wp l gate_net n_drain p_left p_right} $columns {
    incr column
    tie $nfet 0
    drop $nfet 1 $clock($n_drain)
    if {$p_left eq "vdd"} { tie $pfet 0 } else { drop $pfet 0 $clock($p_left) }
    if {$p_right eq "vdd"} { tie $pfet 1 } else { drop $pfet 1 $clock($p_right) }
    gate $nfet $clock($gate_net)
    gate $pfet $clock($gate_net)
}
track $clock(clk) [expr {$col(9) - 1.6}] [expr {$driver_end + 0.8}]
track $clock(clkn) [expr {$col(11) - 1.6}] [expr {$col(13) + 0.4}]
track $clock(norA) [expr {$col(6) - 0.4}] [expr {$col(10) + 0.4}]
track $clock(stackA) [expr {$col(9) - 0.4}] [expr {$col(10) - 0.1}]
track $clock(norB) [expr {$col(8) - 0.4}] [expr {$col(12) + 0.4}]
track $clock(stackB) [expr {$col(11) - 0.4}] [expr {$col(12) - 0.1}]
track $clock(phA) $trunk(phA) [expr {$col(1) + 0.4}]
track $clock(phB) $trunk(phB) [expr {$col(3) + 0.4}]
track $clock(slowA) [expr {$col(5) - 0.4}] [expr {$col(6) + 2.1}]
track $clock(slowB) [expr {$col(7) - 0.4}] [expr {$col(8) + 2.1}]
track $clock(lateA) [expr {$col(2) - 1.6}] [expr {$col(12) - 1.1}]
track $clock(lateB) [expr {$col(4) - 1.6}] [expr {$col(10) - 1.1}]

# resistor array
foreach {name end net} {XR17 top deg_c XR20 top vss XR5 top deg_m1 XR9 top deg_m2 XR10 top deg_m2b
        XR11 top deg_m2b XR12 top vss XR8 top vss XR1 top src1 XR4 top src2
        XR5 bottom deg_m1a XR6 bottom deg_m1a XR7 bottom deg_m1c XR8 bottom deg_m1c
        XR_d1 top vss XR_d1 bottom vss XR_d2 top vss XR_d2 bottom vss} {
    head $name $end [set ${end}($net)]
}
foreach {first second end} {XR17 XR18 bottom XR18 XR19 top XR19 XR20 bottom XR9 XR10 bottom
        XR6 XR7 top XR11 XR12 bottom XR1 XR2 bottom XR2 XR3 top XR3 XR4 bottom} {
    link $first $second $end
}
track $top(deg_m2b) [geometry XR10 x] [geometry XR11 x]
track $top(vss) $resistors_start $trunk(vss)
track $top(deg_c) [geometry XR17 x] $trunk(deg_c)
track $top(deg_m1) [geometry XR5 x] $trunk(deg_m1)
track $top(deg_m2) [geometry XR9 x] $trunk(deg_m1)
track $top(src1) [geometry XR1 x] $trunk(src1)
track $top(src2) [geometry XR1 x] $trunk(src1)
track $top(shield) [geometry XR1 x] $trunk(vss)
track $bottom(vss) $resistors_start $trunk(vss)
track $bottom(deg_m1a) [geometry XR5 x] [geometry XR6 x]
track $bottom(deg_m1c) [geometry XR7 x] [geometry XR8 x]

# shields
foreach name {shield1 shield2 shield3} {
    track $c2($name) $trunk(vss) [expr {$end3 + 1.0}]
    via3 $trunk(vss) $c2($name)
    track $c3($name) $trunk(vss) [expr {$end5 + 1.0}]
    via3 $trunk(vss) $c3($name)
    track $c4($name) $trunk(vdd) [expr {$trunk(fold2) + 0.5}]
    via3 $trunk(vdd) $c4($name)
}

# trunks between channels
trunk $trunk(deg_m1) $c1(deg_m1) $top(deg_m1)
trunk $trunk(deg_m2) $c1(deg_m2) $top(deg_m2)
trunk $trunk(diode) $c1(diode) $c4(diode)
via3 $trunk(diode) $c2(diode)
trunk $trunk(ga) $c2(ga) $c4(ga)
trunk $trunk(src1) $c2(src1) $top(src1)
via3 $trunk(src1) $c3(src1)
trunk $trunk(src2) $c2(src2) $top(src2)
via3 $trunk(src2) $c3(src2)
trunk $trunk(deg_c) $c2(deg_c) $top(deg_c)
trunk $trunk(mirror1) $c1(mirror1) $c2(mirror1)
trunk $trunk(mirror2) $c1(mirror2) $c2(mirror2)
trunk $trunk(fold1) $c3(fold1) $c4(fold1)
trunk $trunk(fold2) $c3(fold2) $c4(fold2)
trunk $trunk(in1) $c3(in1) $c4(in1)
trunk $trunk(in2) $c3(in2) $c4(in2)
trunk $trunk(a) $c3(a) $c4(a)
trunk $trunk(b) $c3(b) $c4(b)
trunk $trunk(casc_p) $c2(casc_p) $c4(casc_p)
trunk $trunk(bias_p) $c2(bias_p) $c4(bias_p)
via3 $trunk(bias_p) $c3(bias_p)
trunk $trunk(bias_n) $c2(bias_n) $c3(bias_n)
trunk $trunk(casc_n) $c2(casc_n) $c3(casc_n)
trunk $trunk(phA) $c2(phA) $clock(phA)
via3 $trunk(phA) $c3(phA)
trunk $trunk(phB) $c2(phB) $clock(phB)
via3 $trunk(phB) $c3(phB)

# ports
port_label vss m4 $trunk(vss) 40.0
port_label vdd m4 $trunk(vdd) 100.0
port_label ga m4 $trunk(ga) 60.0
port_label a m4 $trunk(a) 80.0
port_label b m4 $trunk(b) 80.0
port_label ibc m3 [expr {$end4 + 0.8}] $c2(ibc)
port_label clk m3 [expr {$driver_end + 0.6}] $clock(clk)

select top cell
gds write $output
