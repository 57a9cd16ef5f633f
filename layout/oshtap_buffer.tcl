# Output buffer layout (oshtap_buffer), run from the project's root with Magic in batch.

set output build/layout/oshtap_buffer.gds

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

# the even stripes of a unit to its rail, the odd ones down its channel
proc source_drain {name y} {
    for {set i 0} {$i <= [geometry $name nf]} {incr i} {
        if {$i % 2 == 0} {
            tie $name $i
        } else {
            drop $name $i $y
        }
    }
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

# A res_high_po array of nx strips of width w and length l, its ring's lower left corner at
# (x, y). Strip i has its heads at head_x, head_low and head_high.
proc resistor {name w l nx x y} {
    set p [sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]_defaults]
    dict set p l $l
    dict set p nx $nx
    dict set p viagb 50
    set width [expr {$nx * $w + ($nx - 1) * 0.48 + 1.13}]
    generate res_high_po_[string map {. p} [format %.2f $w]] $name \
        [expr {$x + $width / 2.0}] [expr {$y + ($l + 5.29) / 2.0}] $p
    dict set ::resistors $name [dict create x $x y $y w $w l $l width $width]
}

proc head_x {name i} {
    set r [dict get $::resistors $name]
    return [expr {[dict get $r x] + 0.565 + [dict get $r w] / 2.0 + $i * ([dict get $r w] + 0.48)}]
}

# on the 0.01 um grid, so that a via's pads keep their enclosure after Magic's rounding
proc head_low {name} {
    return [expr {round(([dict get $::resistors $name y] + 1.6475) * 100) / 100.0}]
}

proc head_high {name} {
    set r [dict get $::resistors $name]
    return [expr {round(([dict get $r y] + [dict get $r l] + 3.6425) * 100) / 100.0}]
}

# two neighbouring strips joined in m1 at one end
proc join_heads {name i y} {
    rect m1 [expr {[head_x $name $i] - 0.125}] [expr {$y - 1.05}] \
        [expr {[head_x $name [expr {$i + 1}]] + 0.125}] [expr {$y + 1.05}]
}

# an m3 track up in m2 to a resistor head or ring bar at (x, y)
proc riser {x track_y y} {
    via2 $x $track_y
    vertical m2 $x $track_y $y
    via1 $x $y
}

# A MIM plate of w by w with its box's lower left corner at (x, y); returns its centre. The box
# is the bottom plate's m3, and the top plate's m4 lies 0.4 um inside its left, lower and upper
# edges.
proc plate {name w x y} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    dict set p bconnect 0
    set centre_x [expr {$x + ($w + 1.86) / 2.0}]
    set centre_y [expr {$y + ($w + 0.4) / 2.0}]
    generate cap_mim_m3_1 $name $centre_x $centre_y $p
    return [list [expr {$x + 0.2 + $w / 2.0}] $centre_y]
}

proc port_label {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

cellname rename (UNNAMED) oshtap_buffer
set units [dict create]
set resistors [dict create]

# Rails and channels, bottom up; the tracks stand 0.83 um clear of the rings beside them. vbpf
# runs between vbp and vdd in every channel and among the trunks, because any capacitance from it
# to a quiet net moves the tail current with the supply. Its first layout, beside vss and enb, cost
# 4 dB of PSRR at 1 MHz.
set top [channel c0 0.0 {out d1 ib en enb vss vbp vbpf vdd}]
set rail1 [expr {$top + 0.83 + [ring_height 20 0]}]
set rail2 [expr {$rail1 + 0.6}]
set top [channel c1 [expr {$rail2 + [ring_height 20 0] + 0.83}] {d1 d2}]
set rail3 [expr {$top + 0.83 + [ring_height 20 0]}]
set rail4 [expr {$rail3 + 2.0}]
set top [channel c2 [expr {$rail4 + [ring_height 20 1] + 0.83}] {inp d1 d2 inn}]
set rail5 [expr {$top + 0.83 + [ring_height 20 1]}]
set top [channel c3 [expr {$rail5 + 0.83}] {tail out enb en vbp vbpf}]
set rail6 [expr {$top + 0.83 + [ring_height 10 1]}]

# Output device in five units, and beside it the bias diode and its copy, the pull-down and the
# inverter's NMOS
set end1 [row nfet_01v8_lvt 0.0 $rail1 -1 {{M6_1 20 0.5 11} {M6_2 20 0.5 11} {M6_3 20 0.5 11}
    {M6_4 20 0.5 11} {M6_5 20 0.5 11}}]
set end1 [row nfet_01v8 [expr {$end1 + 0.6}] $rail1 -1 {{M9 4 2 1} {M10 4 2 1} {M12 4 0.5 1}
    {M14 0.42 0.5 1}}]

# NMOS loads, a checkerboard over two rows facing one channel, dummies at the row ends. The
# upper row is shifted by a quarter of the finger pitch, so that no stripe or gate riser of one
# row meets one of the other in the channel.
set end2 [row nfet_01v8_lvt 0.0 $rail2 1 {{M_d1 20 2 1} {M3_1 20 2 5} {M4_1 20 2 5} {M3_2 20 2 5}
    {M4_2 20 2 5} {M3_3 20 2 5} {M_d2 20 2 1}}]
set end3 [row nfet_01v8_lvt 0.57 $rail3 -1 {{M_d3 20 2 1} {M4_3 20 2 5} {M3_4 20 2 5} {M4_4 20 2 5}
    {M3_5 20 2 5} {M4_5 20 2 5} {M_d4 20 2 1}}]

# input pair, the same pattern in its own well on tail
set end4 [row pfet_01v8_lvt 0.0 $rail4 1 {{M_d5 20 3.5 1} {M1_1 20 3.5 5} {M2_1 20 3.5 5}
    {M1_2 20 3.5 5} {M2_2 20 3.5 5} {M1_3 20 3.5 5} {M2_3 20 3.5 5} {M1_4 20 3.5 5} {M_d6 20 3.5 1}}]
set end5 [row pfet_01v8_lvt 0.95 $rail5 -1 {{M_d7 20 3.5 1} {M2_4 20 3.5 5} {M1_5 20 3.5 5}
    {M2_5 20 3.5 5} {M1_6 20 3.5 5} {M2_6 20 3.5 5} {M1_7 20 3.5 5} {M2_7 20 3.5 5} {M_d8 20 3.5 1}}]

# Tail and output sources and the bias diode as one group, symmetric about M11, with the
# inverter's PMOS beyond the end dummy
set end6 [row pfet_01v8 0.0 $rail6 -1 {{M_d9 10 4 1} {M7a 10 4 2} {M5a 10 4 2} {M7b 10 4 2}
    {M5b 10 4 2} {M7c 10 4 2} {M11 10 4 2} {M7d 10 4 2} {M5c 10 4 2} {M7e 10 4 2} {M5d 10 4 2}
    {M7f 10 4 2} {M_d10 10 4 1} {M13 0.84 0.5 1}}]

# Tail filter beside the loads: RB1 and RB2 as one array of sixteen 53.25 um strips in series,
# eight each, and CB1, CB2 and C2 on one bottom-plate sheet on vdd
set strip_l 53.25
set array_x [expr {$end1 + 11.0}]
set array_y [expr {$c0(vdd) + 0.83}]
resistor RB 0.35 $strip_l 16 $array_x $array_y
set cap_x0 [expr {$array_x + [dict get $resistors RB width] + 1.5}]
set cap_y0 [expr {$array_y + 0.4}]
lassign [plate C2 20 $cap_x0 $cap_y0] c2_x c2_y
set cap_x1 [expr {$cap_x0 + 21.86 + 1.04}]
lassign [plate CB1 28.7 $cap_x1 $cap_y0] cb_x cb1_y
lassign [plate CB2 28.7 $cap_x1 [expr {$cap_y0 + 30.0}]] cb_x cb2_y
set sheet_x1 [expr {$cap_x1 + 30.56}]
set sheet_y1 [expr {$cap_y0 + 59.1}]

# Miller capacitor, three plates in a column on out beside the pair, with the nulling
# resistor R1 under it
set miller_x [expr {max($end4, $end5) + 1.5}]
set miller_y [expr {$rail6 + 0.2 - 3 * 30.4 - 2 * 0.9}]
foreach index {0 1 2} name {C1 C3 C4} {
    lassign [plate $name 30 $miller_x [expr {$miller_y + 31.3 * $index}]] miller_cx
}
set miller_x1 [expr {$miller_x + 31.86}]
set miller_y1 [expr {$miller_y + 3 * 30.4 + 2 * 0.9}]
set r1_x [expr {$miller_cx - 1.27}]
resistor R1 1.41 33 1 $r1_x $array_y

# m4 trunks left of the rows, inp between inn and out, away from en
array set trunk {tail -1.0 d1 -1.9 d2 -2.8 inn -3.7 inp -4.6 out -5.5 ib -6.4 enb -7.3 en -8.2
    vss -9.1 vbp -10.0 vbpf -10.9 vdd -11.8}

# wells: the pair's own on tail, and the PMOS group's on vdd
rect nwell -1.0 [expr {$rail4 - 0.4}] [expr {max($end4, $end5) + 1.0}] [expr {$rail5 + 0.4}]
rect nwell -1.0 [expr {$rail6 - [ring_height 10 1] - 0.4}] [expr {$end6 + 1.0}] [expr {$rail6 + 0.4}]

# supplies
rect m1 $trunk(vss) [expr {$rail1 - 0.115}] [expr {max($end1, $end2)}] [expr {$rail2 + 0.115}]
rail $rail3 $trunk(vss) $end3
foreach y [list $rail1 $rail3] {
    rail_stack $trunk(vss) $y
}
trunk $trunk(vss) $c0(vss) $rail3
rail $rail4 $trunk(tail) $end4
rail $rail5 $trunk(tail) $end5
rail $rail6 $trunk(vdd) $end6
rail_stack $trunk(vdd) $rail6
trunk $trunk(vdd) $c0(vdd) $rail6

# dummies
foreach name [dict keys $units M_d*] {
    dummy $name
}

# output device, bias pair, pull-down and inverter NMOS
foreach name {M6_1 M6_2 M6_3 M6_4 M6_5} {
    source_drain $name $c0(out)
    gate $name $c0(d1)
}
source_drain M9 $c0(ib)
gate M9 $c0(ib)
source_drain M10 $c0(vbp)
gate M10 $c0(ib)
source_drain M12 $c0(out)
gate M12 $c0(enb)
source_drain M14 $c0(enb)
gate M14 $c0(en)
track $c0(out) $trunk(out) [stripe_x M12 1]
track $c0(d1) $trunk(d1) [expr {$r1_x + 1.27}]
track $c0(ib) $trunk(ib) [finger_x M10 0]
track $c0(en) $trunk(en) [finger_x M14 0]
track $c0(enb) $trunk(enb) [stripe_x M14 1]

# loads
foreach name [dict keys $units M3_?] {
    source_drain $name $c1(d1)
    gate $name $c1(d2)
}
foreach name [dict keys $units M4_?] {
    source_drain $name $c1(d2)
    gate $name $c1(d2)
}
track $c1(d1) $trunk(d1) [stripe_x M3_3 5]
track $c1(d2) $trunk(d2) [stripe_x M4_5 5]

# input pair, sources and wells on the rails
foreach name [dict keys $units M1_?] {
    source_drain $name $c2(d1)
    gate $name $c2(inp)
}
foreach name [dict keys $units M2_?] {
    source_drain $name $c2(d2)
    gate $name $c2(inn)
}
track $c2(inp) $trunk(inp) [finger_x M1_4 0]
track $c2(d1) $trunk(d1) [stripe_x M1_4 5]
track $c2(d2) $trunk(d2) [stripe_x M2_7 5]
track $c2(inn) $trunk(inn) [finger_x M2_7 0]

# PMOS group and the inverter's PMOS
foreach name {M7a M7b M7c M7d M7e M7f} {
    source_drain $name $c3(out)
    gate $name $c3(vbp)
}
foreach name {M5a M5b M5c M5d} {
    source_drain $name $c3(tail)
    gate $name $c3(vbpf)
}
source_drain M11 $c3(vbp)
gate M11 $c3(vbp)
source_drain M13 $c3(enb)
gate M13 $c3(en)
track $c3(tail) $trunk(tail) [stripe_x M5d 1]
track $c3(out) $trunk(out) $miller_x
track $c3(vbp) $trunk(vbp) [stripe_x M7f 1]
track $c3(vbpf) $trunk(vbpf) [finger_x M5d 0]
track $c3(enb) $trunk(enb) [stripe_x M13 1]
track $c3(en) $trunk(en) [finger_x M13 0]

# Tail filter: strip 0 takes vbp and strip 15 gives vbpf, both at the lower end
foreach i {0 2 4 6 8 10 12 14} {
    join_heads RB $i [head_high RB]
}
foreach i {1 3 5 7 9 11 13} {
    join_heads RB $i [head_low RB]
}
riser [head_x RB 0] $c0(vbp) [head_low RB]
riser [head_x RB 15] $c0(vbpf) [head_low RB]
riser [expr {$array_x + [dict get $resistors RB width] / 2.0}] $c0(vss) $array_y
track $c0(vbp) $trunk(vbp) $c2_x
track $c0(vbpf) $trunk(vbpf) $cb_x

# bias plates: the bottom plates and vdd's track form one m3 sheet, the top plates meet the
# tracks below through m4
rect m3 $cap_x0 [expr {$c0(vdd) - 0.2}] $sheet_x1 $sheet_y1
track $c0(vdd) $trunk(vdd) $cap_x0
rect m4 [expr {$c2_x - 1.0}] [expr {$c0(vbp) - 0.2}] [expr {$c2_x + 1.0}] $c2_y
via3 $c2_x $c0(vbp)
rect m4 [expr {$cb_x - 1.0}] [expr {$c0(vbpf) - 0.2}] [expr {$cb_x + 1.0}] $cb2_y
via3 $cb_x $c0(vbpf)

# R1 from d1 at its lower head to cz, whose m4 strap joins the Miller top plates
riser [expr {$r1_x + 1.27}] $c0(d1) [head_low R1]
riser [expr {$r1_x + 0.8}] $c0(vss) $array_y
track $c0(vss) $trunk(vss) [expr {$r1_x + 0.8}]
set cz_y [expr {$miller_y - 1.6}]
via1 $miller_cx [head_high R1]
vertical m2 $miller_cx [head_high R1] $cz_y
rect m4 [expr {$miller_cx - 1.0}] [expr {$cz_y - 0.3}] [expr {$miller_cx + 1.0}] \
    [expr {$miller_y + 31.3 * 2 + 15.0}]
via2 $miller_cx $cz_y
via3 $miller_cx $cz_y
pad m3 $miller_cx $cz_y 0.25 0.25
rect m3 $miller_x $miller_y $miller_x1 $miller_y1

# trunks between channels; the inputs, ib and en run down to the lower edge
trunk $trunk(tail) $rail4 $c3(tail)
rail_stack $trunk(tail) $rail4
rail_stack $trunk(tail) $rail5
trunk $trunk(d1) $c0(d1) $c2(d1)
via3 $trunk(d1) $c1(d1)
trunk $trunk(d2) $c1(d2) $c2(d2)
trunk $trunk(out) $c0(out) $c3(out)
trunk $trunk(vbp) $c0(vbp) $c3(vbp)
trunk $trunk(vbpf) $c0(vbpf) $c3(vbpf)
trunk $trunk(enb) $c0(enb) $c3(enb)
vertical m4 $trunk(en) -1.0 $c3(en)
via3 $trunk(en) $c0(en)
via3 $trunk(en) $c3(en)
vertical m4 $trunk(ib) -1.0 $c0(ib)
via3 $trunk(ib) $c0(ib)
foreach net {inp inn} {
    vertical m4 $trunk($net) -1.0 $c2($net)
    via3 $trunk($net) $c2($net)
}

# ports
port_label vss m4 $trunk(vss) [expr {$rail1 + 5.0}]
port_label vdd m4 $trunk(vdd) [expr {$rail6 - 5.0}]
port_label out m4 $trunk(out) [expr {$rail1 + 5.0}]
port_label inp m4 $trunk(inp) -0.5
port_label inn m4 $trunk(inn) -0.5
port_label ib m4 $trunk(ib) -0.5
port_label en m4 $trunk(en) -0.5

select top cell
gds write $output
