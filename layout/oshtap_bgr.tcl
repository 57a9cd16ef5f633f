# Bandgap core layout. Sizes and nets follow the core's schematic, and LVS holds the two
# together. Run from the project's root with Magic in batch (make layout).

set cell oshtap_bgr
set output build/layout/oshtap_bgr.gds
set ports {vdd vss ga a b vbg ibc ibg ibb core_ok en}

# grid, in um
set device_gap 2.6
set track_pitch 1.0
set spine_pitch 1.2
set x0 40.0

# MOS devices: model, width of one unit, length, drain gate source; bulk is the rail of the row
set devices [dict create]
proc mos_device {name model w l nets} {
    dict set ::devices $name [dict create model $model w $w l $l nets $nets]
}

# six units of 8.34 make the schematic's W=50, five fingers, and allow a common centroid
mos_device XM2 pfet_01v8_lvt 8.34 20 {drain_a ga vdd}
mos_device XM3 pfet_01v8_lvt 8.34 20 {drain_b ga vdd}
mos_device XM4 pfet_01v8_lvt 8.34 20 {vbg ga vdd}

mos_device XM5 pfet_01v8_lvt 5 8 {ibc ga vdd}
mos_device XM6 pfet_01v8_lvt 5 8 {ibg ga vdd}
mos_device XM7 pfet_01v8_lvt 5 8 {ibb ga vdd}
mos_device XM8 pfet_01v8_lvt 2 8 {sense ga vdd}
mos_device XM20 pfet_01v8_lvt 4 16 {refd ga vdd}
mos_device XM21 pfet_01v8_lvt 4 16 {low ga vdd}

# weak pull-ups, six units in series from vdd
foreach {prefix net} {XM11 off XM40 fade} {
    set nodes [list $net ${net}5 ${net}4 ${net}3 ${net}2 ${net}1 vdd]
    foreach letter {F E D C B A} drain [lrange $nodes 0 end-1] source [lrange $nodes 1 end] {
        mos_device $prefix$letter pfet_01v8 0.42 6.5 [list $drain vss $source]
    }
}
mos_device XM36 pfet_01v8 0.42 2.5 {ibc fade vdd}
mos_device XM14 pfet_01v8 0.84 1 {on off vdd}
mos_device XM16 pfet_01v8 0.84 1 {start on start_feed}
mos_device XM25 pfet_01v8 0.84 1 {lowb low vdd}
mos_device XM27 pfet_01v8 0.84 1 {boost lowb vdd}
mos_device XM32 pfet_01v8 1.68 0.5 {nor start vdd}
mos_device XM33 pfet_01v8 1.68 0.5 {ready boost nor}
mos_device XM35 pfet_01v8 0.84 0.5 {readyb ready vdd}
mos_device XM18 pfet_01v8 1.68 0.5 {core_ok readyb vdd}

# power-down by en
mos_device XM41 pfet_01v8 0.84 1 {ga en vdd}
mos_device XM42 pfet_01v8 0.42 1 {fade en vdd}
mos_device XM45 pfet_01v8 1.68 0.5 {start_feed enb vdd}
mos_device XM46 pfet_01v8 0.84 0.5 {enb en vdd}
mos_device XM43 nfet_01v8 0.42 1 {start enb vss}
mos_device XM44 nfet_01v8 0.42 1 {low enb vss}
mos_device XM47 nfet_01v8 0.42 0.5 {enb en vss}

mos_device XM9 nfet_01v8 2 4 {sense sense vss}
mos_device XM10 nfet_01v8 4 4 {off sense vss}
mos_device XM29 nfet_01v8 4 4 {pulled sense vss}
mos_device XM19 nfet_01v8 0.42 4 {ga start vss}
mos_device XM28 nfet_01v8 0.42 1 {ga boost pulled}
mos_device XM22 nfet_01v8 4 2 {refd refd deg}
mos_device XM23 nfet_01v8 4 2 {low refd vss}
mos_device XM37 nfet_01v8 4 2 {low refd hold}
mos_device XM38 nfet_01v8 0.42 1 {hold lowb vss}
mos_device XM13 nfet_01v8 0.42 1 {on off vss}
mos_device XM15 nfet_01v8 0.42 1 {start on vss}
mos_device XM24 nfet_01v8 0.42 1 {lowb low vss}
mos_device XM26 nfet_01v8 0.42 1 {boost lowb vss}
mos_device XM30 nfet_01v8 0.42 0.5 {ready start vss}
mos_device XM31 nfet_01v8 0.42 0.5 {ready boost vss}
mos_device XM34 nfet_01v8 0.42 0.5 {readyb ready vss}
mos_device XM17 nfet_01v8 0.84 0.5 {core_ok readyb vss}
mos_device XM39 nfet_01v8 0.42 1 {fade readyb vss}

# rows of units from the bottom, a device repeated once for each unit; D is a dummy of the row's size
set mirror_rows {
    {D XM2 XM3 XM4 XM4 XM3 XM2 D}
    {D XM3 XM4 XM2 XM2 XM4 XM3 D}
    {D XM4 XM2 XM3 XM3 XM2 XM4 D}
}
# each pull-up stack from its output end, so that every link spans one gap
set pfet_row {XM5 XM6 XM7 XM7 XM6 XM5 XM8 XM20 XM21 XM11F XM11E XM11D XM11C XM11B XM11A \
    XM40F XM40E XM40D XM40C XM40B XM40A XM36 XM14 XM16 XM45 XM25 XM27 XM32 XM33 XM35 XM18 XM46 XM41 XM42}
set nfet_row {XM9 XM10 XM10 XM29 XM29 XM29 XM29 XM19 XM28 XM22 XM22 XM22 XM22 XM23 XM37 XM22 XM22 XM22 XM22 XM38 XM13 XM15 XM43 XM24 XM26 XM30 XM31 XM34 XM17 XM39 XM44 XM47}

# resistor units, each {name first second side}: side 0 puts the first net at the lower end
set resistor_unit {2.85 93}
proc series {prefix first nodes side} {
    set units {}
    for {set index 0} {$index < [llength $nodes] - 1} {incr index} {
        lappend units [list $prefix[expr {$first + $index}] [lindex $nodes $index] [lindex $nodes $index+1] \
            [expr {($side + $index) % 2}]]
    }
    return $units
}
proc parallel {prefix first count top bottom side} {
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        lappend units [list $prefix[expr {$first + $index}] $top $bottom $side]
    }
    return $units
}
proc nodes {prefix first last} {
    set names {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# PTAT resistor, 4 in series by 4 in parallel
set strings [dict create]
dict set strings XRC [concat \
    [series XRC 1 {b rp1a rp1b rp1c emit2} 0] [series XRC 5 {b rp2a rp2b rp2c emit2} 0] \
    [series XRC 9 {b rp3a rp3b rp3c emit2} 0] [series XRC 13 {b rp4a rp4b rp4c emit2} 0]]

# output resistor to Q3, 9 units then 4 in parallel
dict set strings XRT [concat [series XRT 1 [concat vbg [nodes rt 1 9]] 0] [parallel XRT 10 4 rt9 emit3 1]]

# output resistor to ground, 43 units, 2 in parallel, 6 in parallel
dict set strings XRG [concat [series XRG 1 [concat vbg [nodes rg 1 43]] 0] \
    [parallel XRG 44 2 rg43 rg44 1] [parallel XRG 46 6 rg44 vss 0]]
set end_dummies [parallel XRD 1 4 vss vss 0]

# mirror drain resistors, 6 in series then 4 in parallel, the drain at the top
set drain_strings [dict create]
dict set drain_strings XRA [concat [series XRA 1 [concat drain_a [nodes ra 1 6]] 1] [parallel XRA 7 4 ra6 a 1]]
dict set drain_strings XRB [concat [series XRB 1 [concat drain_b [nodes rb 1 6]] 1] [parallel XRB 7 4 rb6 b 1]]
set drain_dummies [parallel XRD 5 2 vss vss 0]

# Each half of the threshold resistor is cut into four segments, so that it stands no taller
# than the array beside it.
set segment {1.41 82.75}
set segments [concat [series XRS 1 {deg XRS1_1 XRS1_2 XRS1_3 rs1} 0] [series XRS 5 {rs1 XRS2_1 XRS2_2 XRS2_3 vss} 0]]

# MIM plates in groups of {top bottom names side}, two rows a group over the resistor array
set cap_pitch 34.0
set capacitors [list [list ga vdd [nodes XC 1 10] 30] {fade vss {XC11 XC12} 22.3}]

# PNP array, 5 x 5: Q1 in the centre, the eight Q2 around it, Q3 and dummies in the outer ring
set pnp_centre a
set pnp_inner emit2
set pnp_output emit3
set pnp_output_place {3 4}

# tracks of each channel from the bottom; a resistor string's prefix stands for its links
# The branch from RA runs on a to Q1, and the branch from RB runs on b, the PTAT resistor and emit2
# to Q2. a and emit2 share neighbouring tracks and spines, and the two wire paths come to nearly
# equal lengths, so that their drops cancel in the loop.
set tracks [dict create]
dict set tracks -1 {vss 0 emit3 1 emit2 2 a 3 b 4 deg 5 vbg 6 XRC 7 XRT 8 XRG 9 XRS 10 XRA 11 XRB 12}
dict set tracks 0 {ga 0 vdd 1 fade 2 vss 3 XRC 4 XRT 5 XRG 6 XRS 7 drain_a 8 drain_b 9 XRA 10 XRB 11}
foreach channel {1 2 3} {
    dict set tracks $channel {vbg 0 drain_b 1 drain_a 2 ga 3 vdd 4}
}
dict set tracks 4 {ibc 0 ibg 1 ibb 2 ga 3 sense 4 refd 5 low 6 off1 7 off2 7 off3 7 off4 7 off5 7 off 8 fade1 9 fade2 9 fade3 9 fade4 9 fade5 9 fade 10 start 11 on 12 lowb 13 \
    boost 14 nor 15 ready 16 readyb 17 core_ok 18 vss 19 vdd 20 en 21 enb 22 start_feed 23}
dict set tracks 5 {sense 0 off 1 pulled 2 ga 3 start 4 boost 5 on 6 refd 7 deg 8 low 9 hold 10 lowb 11 ready 12 \
    readyb 13 core_ok 14 fade 15 a 16 emit2 17 emit3 18 vss 19 en 20 enb 21}

# nets that join channels, on m2 spines left of the rows, in order from the right
set spines {vdd vss ga emit2 a b drain_a drain_b vbg ibc ibg ibb core_ok emit3 deg fade sense refd start low lowb boost on off ready readyb en enb}

# drawing primitives
proc grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc resistor_generator {w} {
    set name res_high_po_[string map {. p} [format %.2f $w]]
    if {[lsearch {0.35 0.69 1.41 2.85 5.73} $w] < 0} {
        error "res_high_po W=$w has no generator (0.35, 0.69, 1.41, 2.85 or 5.73 um)"
    }
    return $name
}

proc place {generator name x y params} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    set defaults [sky130::sky130_fd_pr__${generator}_defaults]
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}[dict merge $defaults $params]
}

# one MOS finger: drain pad left, gate pad on top, source pad right, guard tied to the rail below
proc mos {name model w l x y nets channel} {
    lassign $nets drain gate source
    set width [expr {$l + 1.43}]
    set height [expr {$w + ([string match nfet* $model] ? 1.57 : 1.66)}]
    place $model $name $x $y [dict create w $w l $l nf 1]
    set centre_x [expr {$x + $width / 2.0}]
    set centre_y [expr {$y + $height / 2.0}]
    set top [expr {$y + $height}]

    set left [expr {$x - 0.865}]
    set right [expr {$x + $width + 0.865}]
    rect metal1 $left [expr {$centre_y - 0.15}] [expr {$x + 0.6}] [expr {$centre_y + 0.15}]
    rect metal1 [expr {$x + $width - 0.6}] [expr {$centre_y - 0.15}] $right [expr {$centre_y + 0.15}]
    via1 $left $centre_y
    via1 $right $centre_y
    pin $drain $left $centre_y $channel
    pin $source $right $centre_y $channel

    rect metal1 [expr {$centre_x - 0.15}] [expr {$top - 0.61}] [expr {$centre_x + 0.15}] [expr {$top + 0.865}]
    via1 $centre_x [expr {$top + 0.865}]
    pin $gate $centre_x [expr {$top + 0.865}] $channel

    rect viali [expr {$centre_x - 0.3}] [expr {$y - 0.085}] [expr {$centre_x + 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$centre_x - 0.35}] [expr {$y - 1.2}] [expr {$centre_x + 0.35}] [expr {$y + 0.145}]
    return [list [expr {$x + $width + $::device_gap}] [expr {$top + 1.115}]]
}

# a row of MOS units on a guard rail; the rail's pin joins the channel below
proc mos_row {units y channel rail_net} {
    set x $::x0
    set top $y
    set sample [dict get $::devices [lindex [lsearch -all -inline -not $units D] 0]]
    foreach unit $units {
        dict incr ::unit_counts $unit
        set index [dict get $::unit_counts $unit]
        if {$unit eq "D"} {
            set device [dict replace $sample nets [list $rail_net $rail_net $rail_net]]
        } else {
            set device [dict get $::devices $unit]
        }
        dict with device {
            lassign [mos ${unit}_$index $model $w $l $x $y $nets $channel] x unit_top
        }
        set top [expr {max($top, $unit_top)}]
    }
    rect metal1 [expr {$::x0 - 2.25}] [expr {$y - 1.4}] [expr {$x - $::device_gap}] [expr {$y - 1.0}]
    via1 [expr {$::x0 - 2.0}] [expr {$y - 1.2}]
    pin $rail_net [expr {$::x0 - 2.0}] [expr {$y - 1.2}] [expr {$channel - 1}]
    return [list $x $top]
}

# one generator array of equal units; a unit's pads join the channel below (-1) or above (0)
proc resistor_array {name units w l x y} {
    set count [llength $units]
    place [resistor_generator $w] $name $x $y [dict create w $w l $l nx $count]
    set height [expr {$l + 5.29}]
    set bottom_pad [expr {$y + 1.6475}]
    set top_pad [expr {$y + $height - 1.6475}]
    set index 0
    foreach unit $units {
        lassign $unit unit_name first second side
        set unit_x [expr {$x + $w / 2.0 + 0.565 + ($w + 0.48) * $index}]
        set string [string trimright $unit_name 0123456789]
        foreach net [list $first $second] end [list $side [expr {1 - $side}]] {
            set pad [expr {$end ? $top_pad : $bottom_pad}]
            via1 $unit_x $pad
            pin $net $unit_x $pad [expr {$end ? 0 : -1}] $string
        }
        incr index
    }
    return [list [expr {$x + 0.65 + ($w + 0.48) * $count}] [expr {$y + $height}]]
}

# guard ring of an array to the lower pad of its first unit
proc guard_tie {x y w} {
    set unit_x [expr {$x + $w / 2.0 + 0.565}]
    rect viali [expr {$unit_x - 0.3}] [expr {$y - 0.085}] [expr {$unit_x + 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$unit_x - 0.35}] [expr {$y - 0.145}] [expr {$unit_x + 0.35}] [expr {$y + 1.6475}]
}

# The x of a pin between two resistor units, clear of their pads' stubs.
proc between_units {x} {
    set first [expr {$::x0 + 0.565 + $::unit_pitch - 0.24}]
    set index [expr {int(floor(($x - $first) / $::unit_pitch))}]
    return [expr {$first + $::unit_pitch * $index}]
}

# MIM plates by their pair of nets, two rows a group; plates of a group are strapped together
proc capacitors {array_bottom tab_y} {
    set column 0
    set y0 [expr {$array_bottom + 10.0}]
    foreach group $::capacitors {
        lassign $group top bottom names w
        set l $w
        set rows [expr {[llength $names] > 1 ? 2 : 1}]
        set first_column $column
        set index 0
        foreach name $names {
            set row [expr {$index % $rows}]
            set column [expr {$first_column + $index / $rows}]
            set x [expr {$::x0 + 4.0 + $::cap_pitch * $column}]
            set y [expr {$y0 + ($l + 3.0) * $row}]
            place cap_mim_m3_1 $name $x $y [dict create w $w l $l bconnect 0]
            if {$row == 1} {
                rect metal3 [expr {$x + $w - 10.0}] [expr {$y - 4.0}] [expr {$x + $w - 8.0}] [expr {$y + 1.0}]
                rect metal4 [expr {$x + 8.0}] [expr {$y - 4.0}] [expr {$x + 10.0}] [expr {$y + 1.0}]
            }
            if {$column > $first_column} {
                rect metal3 [expr {$x - 4.0}] [expr {$y + 14.0}] [expr {$x + 1.0}] [expr {$y + 16.0}]
            }
            incr index
        }

        # The plates' own m4 contact to the bottom plate lies between columns, so the top
        # plates join on an m4 bar above the upper row instead.
        set bar_y [expr {$y0 + ($l + 3.0) * ($rows - 1) + $l + 2.5}]
        for {set strap $first_column} {$strap <= $column} {incr strap} {
            set riser_x [between_units [expr {$::x0 + 4.0 + $::cap_pitch * $strap + 6.0}]]
            rect metal4 [expr {$riser_x - 0.5}] [expr {$y0 + $l - 10.0}] [expr {$riser_x + 0.5}] [expr {$bar_y + 0.5}]
        }
        set first_x [between_units [expr {$::x0 + 4.0 + $::cap_pitch * $first_column + 6.0}]]
        rect metal4 [expr {$first_x - 0.5}] [expr {$bar_y - 0.5}] [expr {$riser_x + 0.5}] [expr {$bar_y + 0.5}]

        # taps up to the channel above the array
        set top_x $riser_x
        set bottom_x [between_units [expr {$x + $w - 6.0}]]
        rect metal4 [expr {$top_x - 0.5}] $bar_y [expr {$top_x + 0.5}] $tab_y
        via3 $top_x $tab_y
        via2 $top_x $tab_y
        pin $top $top_x $tab_y 0
        rect metal3 [expr {$bottom_x - 0.5}] [expr {$y + $l - 10.0}] [expr {$bottom_x + 0.5}] $tab_y
        via2 $bottom_x $tab_y
        pin $bottom $bottom_x $tab_y 0
        incr column
    }
}

proc emitter_at {origin index} {
    return [expr {$origin + 6.44 * $index + 3.35}]
}

# 5 x 5 PNP units: emitters on m2 and m3, bases on m1 down to the rail, dummies' emitters on their base
proc pnp_array {x y rail_y channel} {
    set pitch 6.44
    set places [dict create {2 2} $::pnp_centre $::pnp_output_place $::pnp_output]
    foreach place {{1 1} {2 1} {3 1} {1 2} {3 2} {1 3} {2 3} {3 3}} {
        dict set places $place $::pnp_inner
    }
    set top [expr {$y + 5 * $pitch + 0.26}]
    set pin_y [expr {$top + 0.8}]

    for {set i 0} {$i < 5} {incr i} {
        set cell_x [expr {$x + $pitch * $i}]
        rect metal1 [expr {$cell_x + 0.98}] [expr {$rail_y - 0.2}] [expr {$cell_x + 1.27}] [expr {$y + 4 * $pitch + 5.0}]
        for {set j 0} {$j < 5} {incr j} {
            set cell_y [expr {$y + $pitch * $j}]
            place pnp_05v5_W3p40L3p40 Q_${i}_$j $cell_x $cell_y {}
            rect viali [expr {$cell_x + 1.04}] [expr {$cell_y + 1.7}] [expr {$cell_x + 1.21}] [expr {$cell_y + 4.9}]
            if {![dict exists $places [list $i $j]]} {
                rect metal1 [expr {$cell_x + 1.27}] [expr {$cell_y + 3.2}] [expr {$cell_x + 1.9}] [expr {$cell_y + 3.5}]
            }
        }
    }
    rect metal1 [expr {$x + 0.98}] [expr {$rail_y - 0.2}] [expr {$x + 4 * $pitch + 1.27}] [expr {$rail_y + 0.2}]

    proc centre {i} "emitter_at $x \$i"
    proc middle {j} "emitter_at $y \$j"
    foreach place {{1 1} {2 1} {3 1} {1 2} {3 2} {1 3} {2 3} {3 3}} {
        via1 [centre [lindex $place 0]] [middle [lindex $place 1]]
    }
    rect metal2 [centre 1] [expr {[middle 1] - 0.25}] [centre 3] [expr {[middle 1] + 0.25}]
    rect metal2 [centre 1] [expr {[middle 3] - 0.25}] [centre 3] [expr {[middle 3] + 0.25}]
    rect metal2 [expr {[centre 1] - 0.25}] [middle 1] [expr {[centre 1] + 0.25}] $pin_y
    rect metal2 [expr {[centre 3] - 0.25}] [middle 1] [expr {[centre 3] + 0.25}] [middle 3]
    pin [dict get $places {1 1}] [centre 1] $pin_y $channel

    via1 [centre 2] [middle 2]
    via2 [centre 2] [middle 2]
    rect metal3 [expr {[centre 2] - 0.3}] [middle 2] [expr {[centre 2] + 0.3}] $pin_y
    via2 [centre 2] $pin_y
    pin [dict get $places {2 2}] [centre 2] $pin_y $channel

    lassign $::pnp_output_place i j
    via1 [centre $i] [middle $j]
    rect metal2 [expr {[centre $i] - 0.25}] [middle $j] [expr {[centre $i] + 0.25}] $pin_y
    pin [dict get $places $::pnp_output_place] [centre $i] $pin_y $channel
    return [list [expr {$x + 5 * $pitch + 0.26}] [expr {$pin_y + 0.3}]]
}


# A pin is an m2 point that a stub joins to its net's track in a channel; a resistor's pin
# also names its string, whose links share one track.
proc pin {net x y channel {string ""}} {
    lappend ::pins [list $net $x $y $channel $string]
}

proc track_of {channel net string} {
    set table [dict get $::tracks $channel]
    if {[dict exists $table $net]} {
        return [dict get $table $net]
    }
    if {[dict exists $table $string]} {
        return [dict get $table $string]
    }
    error "net $net has no track in channel $channel"
}

# a channel from y up; returns its top
proc channel {channel y} {
    set ::channel_y($channel) [expr {$y + 0.5}]
    set count [expr {[tcl::mathfunc::max {*}[dict values [dict get $::tracks $channel]]] + 1}]
    return [expr {$y + $::track_pitch * $count}]
}

proc spine_x {net} {
    return [expr {$::x0 - 3.5 - $::spine_pitch * [lsearch $::spines $net]}]
}

# stubs, tracks and spines of every pin; two nets that would share a stretch of track stop the script
proc draw_wires {} {
    set extents [dict create]
    foreach item $::pins {
        lassign $item net x y channel string
        set track [track_of $channel $net $string]
        set level [expr {$::channel_y($channel) + $::track_pitch * $track}]
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        via2 $x $level
        set key [list $channel $track $net]
        if {![dict exists $extents $key]} {
            set low $x
            if {[lsearch $::spines $net] >= 0} {
                set low [spine_x $net]
            }
            dict set extents $key [list $low $x $level]
        }
        lassign [dict get $extents $key] low high
        dict set extents $key [list [expr {min($low, $x)}] [expr {max($high, $x)}] $level]
    }

    set used [dict create]
    dict for {key extent} $extents {
        lassign $key channel track net
        lassign $extent low high level
        foreach other [dict get [dict merge [dict create [list $channel $track] {}] $used] [list $channel $track]] {
            lassign $other other_net other_low other_high
            if {$low < $other_high + 1.5 && $other_low < $high + 1.5} {
                error "nets $net and $other_net overlap on track $track of channel $channel"
            }
        }
        dict lappend used [list $channel $track] [list $net $low $high]
        rect metal3 [expr {$low - 0.3}] [expr {$level - 0.3}] [expr {$high + 0.3}] [expr {$level + 0.3}]
        if {[lsearch $::spines $net] >= 0} {
            via2 $low $level
            dict lappend ::spine_levels $net $level
        }
    }

    foreach net $::spines {
        set x [spine_x $net]
        set levels [lsort -real [dict get $::spine_levels $net]]
        set top [expr {[lindex $levels end] + 2.0}]
        rect metal2 [expr {$x - 0.25}] [lindex $levels 0] [expr {$x + 0.25}] $top
        if {[lsearch $::ports $net] >= 0} {
            box [grid [expr {$x - 0.25}]] [grid [expr {$top - 0.5}]] [grid [expr {$x + 0.25}]] [grid $top]
            label $net c metal2
        }
    }
}

# floorplan from the bottom: array channel, resistor array with the plates over it, then the rows
proc build {} {
    set ::pins {}
    set ::spine_levels [dict create]
    set ::unit_counts [dict create]
    lassign $::resistor_unit w l
    set ::unit_pitch [expr {$w + 0.48}]

    set y [channel -1 0.0]
    set array_y [expr {$y + 1.5}]
    set units [resistor_units]
    lassign [resistor_array resistors $units $w $l $::x0 $array_y] array_right array_top
    guard_tie $::x0 $array_y $w
    set drains_x [expr {$array_right + 3.0}]
    lassign [resistor_array drains [drain_units] $w $l $drains_x $array_y] drains_right
    guard_tie $drains_x $array_y $w
    lassign $::segment w l
    resistor_array segments $::segments $w $l [expr {$drains_right + 3.0}] $array_y
    capacitors $array_y [expr {$array_top - 8.0}]
    set y [channel 0 [expr {$array_top + 0.8}]]

    set channel 1
    foreach units $::mirror_rows {
        lassign [mos_row $units [expr {$y + 2.0}] $channel vdd] right top
        set y [channel $channel [expr {$top + 0.5}]]
        incr channel
    }
    lassign [mos_row $::pfet_row [expr {$y + 2.0}] $channel vdd] right top
    set y [channel $channel [expr {$top + 0.5}]]
    incr channel

    set row_y [expr {$y + 2.0}]
    lassign [mos_row $::nfet_row $row_y $channel vss] right top
    lassign [pnp_array [expr {$right + 2.0}] $row_y [expr {$row_y - 1.2}] $channel] pnp_right pnp_top
    rect metal1 [expr {$right - $::device_gap - 0.5}] [expr {$row_y - 1.4}] $pnp_right [expr {$row_y - 1.0}]
    channel $channel [expr {max($top, $pnp_top) + 0.5}]
}

# The strings' units are spread evenly along the array, each string in its own order, with
# two end dummies at each side.
proc resistor_units {} {
    set keyed {}
    dict for {string units} $::strings {
        set count [llength $units]
        set index 0
        foreach unit $units {
            lappend keyed [list [expr {($index + 0.5) / $count}] $unit]
            incr index
        }
    }
    set sequence [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
    return [concat [lrange $::end_dummies 0 1] $sequence [lrange $::end_dummies 2 end]]
}

# The two drain strings are interleaved A B B A, with a dummy at each end.
proc drain_units {} {
    set string_a [dict get $::drain_strings XRA]
    set string_b [dict get $::drain_strings XRB]
    set units [lrange $::drain_dummies 0 0]
    for {set index 0} {$index < [llength $string_a]} {incr index} {
        set pair [list [lindex $string_a $index] [lindex $string_b $index]]
        if {$index % 2} {
            set pair [lreverse $pair]
        }
        lappend units {*}$pair
    }
    return [concat $units [lrange $::drain_dummies 1 1]]
}

load $cell
build
draw_wires
dict for {name device} $devices {
    if {![dict exists $unit_counts $name]} {
        error "$name is in no row"
    }
}
select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
