# Bandgap core layout, drawn from the device list in cells/oshtap_bgr.spice.
# Run from the project's root with Magic in batch (make layout).

set cell oshtap_bgr
set netlist cells/oshtap_bgr.spice
set output build/layout/oshtap_bgr.gds

# placement of the units, one list a row from the bottom; D is a dummy of the row's size
# A device's width is shared equally among its units, so the mirror's five fingers are drawn
# as six, which the common centroid needs.
set mirror_rows {
    {D XM2 XM3 XM4 XM4 XM3 XM2 D}
    {D XM3 XM4 XM2 XM2 XM4 XM3 D}
    {D XM4 XM2 XM3 XM3 XM2 XM4 D}
}
set pfet_row {XM5 XM6 XM7 XM7 XM6 XM5 XM8 XM20 XM21 XM11 XM12 XM40 XM41 XM36 XM14 XM16 XM25 XM27 XM32 XM33 XM35 XM18}
set nfet_row {XM9 XM10 XM10 XM29 XM29 XM29 XM29 XM19 XM28 XM22 XM22 XM22 XM22 XM23 XM37 XM22 XM22 XM22 XM22 XM38 XM13 XM15 XM24 XM26 XM30 XM31 XM34 XM17 XM39}

# resistor array: strings by name prefix, spread evenly; end dummies come from XRD
set string_prefixes {XRC XRT XRG}
set end_dummy XRD

# PNP array, 5 x 5 on the generator's pitch: Q1 in the centre, Q2 around it, Q3 in the outer ring
set pnp_centre XQ1
set pnp_inner XQ2
set pnp_output XQ3
set pnp_output_place {3 4}

# loop capacitors: two rows over the resistor array, then the fade plate alone
set cap_columns 6
set cap_pitch 34.0

set ports {vdd vss ga a b vbg ibc ibg ibb core_ok}

# grid, in um
set device_gap 2.6
set track_pitch 1.0
set spine_pitch 1.2
set x0 40.0

# netlist
proc read_netlist {path} {
    set devices [dict create]
    set order {}
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {![string match {X*} $line]} continue
        set nets {}
        set model ""
        set params [dict create]
        foreach word [lrange $line 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model [string range $word 14 end]
            } else {
                lappend nets $word
            }
        }
        set name [lindex $line 0]
        dict set devices $name [dict create nets $nets model $model params $params]
        lappend order $name
    }
    close $file
    return [list $devices $order]
}

# drawing primitives
proc grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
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
    if {!$::drawing} return
    box [grid $x] [grid $y] [grid $x] [grid $y]
    set defaults [sky130::sky130_fd_pr__${generator}_defaults]
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}[dict merge $defaults $params]
}

# A pin is an m2 point that a stub joins to its net's track in a channel.
proc pin {net x y channel} {
    lappend ::pins [list $net $x $y $channel]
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

proc unit_width {name} {
    set count [llength [lsearch -all [concat {*}$::mirror_rows $::pfet_row $::nfet_row] $name]]
    return [format %.3f [expr {round([dict get $::devices $name params w] / double($count) / 0.005) * 0.005}]]
}

# a row of MOS fingers on a guard rail; the rail's pin joins the channel below
proc mos_row {units y channel rail_net} {
    set x $::x0
    set top $y
    set sample [lindex [lsearch -all -inline -not $units D] 0]
    set row_model [dict get $::devices $sample model]
    set row_l [dict get $::devices $sample params l]
    set row_w [unit_width $sample]
    foreach unit $units {
        dict incr ::unit_counts $unit
        set index [dict get $::unit_counts $unit]
        if {$unit eq "D"} {
            set model $row_model
            set w $row_w
            set l $row_l
            set nets [list $rail_net $rail_net $rail_net]
        } else {
            set device [dict get $::devices $unit]
            set params [dict get $device params]
            set model [dict get $device model]
            set w [unit_width $unit]
            set l [dict get $params l]
            set nets [lrange [dict get $device nets] 0 2]
        }
        lassign [mos ${unit}_$index $model $w $l $x $y $nets $channel] x unit_top
        set top [expr {max($top, $unit_top)}]
    }
    rect metal1 [expr {$::x0 - 2.25}] [expr {$y - 1.4}] [expr {$x - $::device_gap}] [expr {$y - 1.0}]
    via1 [expr {$::x0 - 2.0}] [expr {$y - 1.2}]
    pin $rail_net [expr {$::x0 - 2.0}] [expr {$y - 1.2}] [expr {$channel - 1}]
    return [list $x $top]
}

# resistor array: the strings spread evenly, each string's units in chain order
proc resistor_sequence {} {
    set keyed {}
    foreach prefix $::string_prefixes {
        set names [lsearch -all -inline -glob $::order ${prefix}*]
        set count [llength $names]
        set index 0
        foreach name $names {
            lappend keyed [list [expr {($index + 0.5) / $count}] $name]
            incr index
        }
    }
    set sequence {}
    foreach item [lsort -real -index 0 $keyed] {
        lappend sequence [lindex $item 1]
    }
    set dummies [lsearch -all -inline -glob $::order ${::end_dummy}*]
    set half [expr {[llength $dummies] / 2}]
    set units {}
    foreach name [concat [lrange $dummies 0 [expr {$half - 1}]] $sequence [lrange $dummies $half end]] {
        lappend units [concat $name [lrange [dict get $::devices $name nets] 0 1]]
    }
    return $units
}

# Resistors of another size are cut into equal segments no longer than the array's unit.
proc resistor_segments {unit_length} {
    set units {}
    foreach name $::order {
        set device [dict get $::devices $name]
        if {[dict get $device model] ne "res_high_po"} continue
        if {[string match ${::end_dummy}* $name]} continue
        if {[lsearch -glob $::string_prefixes [string range $name 0 2]] >= 0} continue
        lassign [dict get $device nets] first second
        set count [expr {int(ceil([dict get $device params l] / $unit_length))}]
        set nodes [list $first]
        for {set index 1} {$index < $count} {incr index} {
            lappend nodes ${name}_$index
        }
        lappend nodes $second
        for {set index 0} {$index < $count} {incr index} {
            lappend units [list ${name}_$index [lindex $nodes $index] [lindex $nodes $index+1]]
        }
        set ::segment_size [list [dict get $device params w] [expr {[dict get $device params l] / $count}]]
    }
    return $units
}

# Each net of a series string sits on one end of the array, alternately, so that consecutive
# units join on the same side. Units come in chain order.
proc resistor_sides {units} {
    set sides [dict create]
    foreach unit $units {
        lassign $unit name first second
        if {$first eq $second} continue
        if {[dict exists $sides $first] && ![dict exists $sides $second]} {
            dict set sides $second [expr {1 - [dict get $sides $first]}]
        } elseif {[dict exists $sides $second] && ![dict exists $sides $first]} {
            dict set sides $first [expr {1 - [dict get $sides $second]}]
        } elseif {![dict exists $sides $first]} {
            dict set sides $first 0
            dict set sides $second 1
        }
    }
    return $sides
}

# one generator array of equal units; a unit's pads join the channel below (-1) or above (0)
proc resistor_array {name units sides w l x y} {
    set count [llength $units]
    place [resistor_generator $w] $name $x $y [dict create w $w l $l nx $count]
    set height [expr {$l + 5.29}]
    set bottom_pad [expr {$y + 1.6475}]
    set top_pad [expr {$y + $height - 1.6475}]
    set index 0
    foreach unit $units {
        set unit_x [expr {$x + $w / 2.0 + 0.565 + ($w + 0.48) * $index}]
        foreach net [lrange $unit 1 2] terminal {0 1} {
            if {[lindex $unit 1] eq [lindex $unit 2] || ![dict exists $sides $net]} {
                set side $terminal
            } else {
                set side [dict get $sides $net]
            }
            set pad [expr {$side ? $top_pad : $bottom_pad}]
            via1 $unit_x $pad
            pin $net $unit_x $pad [expr {$side ? 0 : -1}]
        }
        incr index
    }

    # guard ring to the lower pad of an end dummy
    set unit_x [expr {$x + $w / 2.0 + 0.565}]
    if {[lindex $units 0 1] ne [lindex $units 0 2]} {
        return [list [expr {$x + 0.65 + ($w + 0.48) * $count}] [expr {$y + $height}]]
    }
    rect viali [expr {$unit_x - 0.3}] [expr {$y - 0.085}] [expr {$unit_x + 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$unit_x - 0.35}] [expr {$y - 0.145}] [expr {$unit_x + 0.35}] $bottom_pad
    return [list [expr {$x + 0.65 + ($w + 0.48) * $count}] [expr {$y + $height}]]
}

# The x of a pin between two resistor units, clear of their pads' stubs.
proc between_units {x} {
    set first [expr {$::x0 + 0.565 + $::unit_pitch - 0.24}]
    set index [expr {int(floor(($x - $first) / $::unit_pitch))}]
    return [expr {$first + $::unit_pitch * $index}]
}

# MIM plates by their pair of nets, two rows a group; plates of a group are strapped together
proc capacitors {array_bottom tab_y} {
    set groups [dict create]
    foreach name $::order {
        set device [dict get $::devices $name]
        if {[dict get $device model] ne "cap_mim_m3_1"} continue
        dict lappend groups [lrange [dict get $device nets] 0 1] $name
    }
    set column 0
    set y0 [expr {$array_bottom + 10.0}]
    dict for {nets names} $groups {
        lassign $nets top bottom
        set rows [expr {[llength $names] > 1 ? 2 : 1}]
        set first_column $column
        set index 0
        foreach name $names {
            set params [dict get $::devices $name params]
            set w [dict get $params w]
            set l [dict get $params l]
            if {$w > 30.0 || $l > 30.0} {
                error "$name is $w x $l um, more than the generator's 30 x 30 um plate"
            }
            set row [expr {$index % $rows}]
            set column [expr {$first_column + $index / $rows}]
            set x [expr {$::x0 + 4.0 + $::cap_pitch * $column}]
            set y [expr {$y0 + 33.0 * $row}]
            place cap_mim_m3_1 $name $x $y [dict create w $w l $l bconnect 0]
            if {$row == 1} {
                rect metal3 [expr {$x + 20.0}] [expr {$y - 4.0}] [expr {$x + 22.0}] [expr {$y + 1.0}]
                rect metal4 [expr {$x + 8.0}] [expr {$y - 4.0}] [expr {$x + 10.0}] [expr {$y + 1.0}]
            }
            if {$column > $first_column} {
                rect metal3 [expr {$x - 4.0}] [expr {$y + 14.0}] [expr {$x + 1.0}] [expr {$y + 16.0}]
            }
            incr index
        }

        # The plates' own m4 contact to the bottom plate lies between columns, so the top
        # plates join on an m4 bar above the upper row instead.
        set bar_y [expr {$y0 + 33.0 * ($rows - 1) + 32.5}]
        for {set strap $first_column} {$strap <= $column} {incr strap} {
            set riser_x [between_units [expr {$::x0 + 4.0 + $::cap_pitch * $strap + 6.0}]]
            rect metal4 [expr {$riser_x - 0.5}] [expr {$y0 + 20.0}] [expr {$riser_x + 0.5}] [expr {$bar_y + 0.5}]
        }
        set first_x [between_units [expr {$::x0 + 4.0 + $::cap_pitch * $first_column + 6.0}]]
        rect metal4 [expr {$first_x - 0.5}] [expr {$bar_y - 0.5}] [expr {$riser_x + 0.5}] [expr {$bar_y + 0.5}]

        # taps up to the channel above the array
        set top_x $riser_x
        set bottom_x [between_units [expr {$x + 24.0}]]
        rect metal4 [expr {$top_x - 0.5}] $bar_y [expr {$top_x + 0.5}] $tab_y
        via3 $top_x $tab_y
        via2 $top_x $tab_y
        pin $top $top_x $tab_y 0
        rect metal3 [expr {$bottom_x - 0.5}] [expr {$y + 20.0}] [expr {$bottom_x + 0.5}] $tab_y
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
    set inner [lsearch -all -inline -glob $::order ${::pnp_inner}*]
    set places [dict create]
    dict set places {2 2} [lindex [dict get $::devices $::pnp_centre nets] 2]
    set index 0
    foreach place {{1 1} {2 1} {3 1} {1 2} {3 2} {1 3} {2 3} {3 3}} {
        dict set places $place [lindex [dict get $::devices [lindex $inner $index] nets] 2]
        incr index
    }
    dict set places $::pnp_output_place [lindex [dict get $::devices $::pnp_output nets] 2]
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

# Channels: each net of a channel gets one m3 track, shared along the channel where its
# extents do not overlap. A net in more than one channel, and every port, also gets an m2
# spine left of the rows, which joins its tracks.
proc plan_channels {} {
    set extents [dict create]
    set channels_of [dict create]
    foreach item $::pins {
        lassign $item net x y channel
        dict lappend channels_of $net $channel
    }
    set ::spines [dict create]
    set index 0
    foreach net [concat $::ports [lsort [dict keys $channels_of]]] {
        if {[dict exists $::spines $net]} continue
        if {[lsearch $::ports $net] < 0 && [llength [lsort -unique [dict get $channels_of $net]]] < 2} continue
        dict set ::spines $net [expr {$::x0 - 3.5 - $::spine_pitch * $index}]
        incr index
    }
    foreach item $::pins {
        lassign $item net x y channel
        set key [list $channel $net]
        if {![dict exists $extents $key]} {
            set low $x
            if {[dict exists $::spines $net]} {
                set low [dict get $::spines $net]
            }
            dict set extents $key [list $low $x]
        }
        lassign [dict get $extents $key] low high
        dict set extents $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }

    set ::tracks [dict create]
    set ::track_count [dict create]
    set ends [dict create]
    foreach item [lsort -real -index 1 [lmap {key extent} $extents {list $key [lindex $extent 0] [lindex $extent 1]}]] {
        lassign $item key low high
        set channel [lindex $key 0]
        set track 0
        while {[dict exists $ends $channel $track] && [dict get $ends $channel $track] > $low - 1.5} {
            incr track
        }
        dict set ends $channel $track $high
        dict set ::tracks $key $track
        dict set ::track_count $channel [expr {max($track + 1, [channel_tracks $channel])}]
    }
    set ::extents $extents
}

proc channel_tracks {channel} {
    if {[dict exists $::track_count $channel]} {
        return [dict get $::track_count $channel]
    }
    return 0
}

# a channel from y up; returns its top
proc channel {channel y} {
    set ::channel_y($channel) [expr {$y + 0.5}]
    return [expr {$y + $::track_pitch * [channel_tracks $channel]}]
}

proc track_y {channel net} {
    return [expr {$::channel_y($channel) + $::track_pitch * [dict get $::tracks [list $channel $net]]}]
}

proc draw_wires {} {
    foreach item $::pins {
        lassign $item net x y channel
        set track [track_y $channel $net]
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track
        via2 $x $track
    }
    dict for {key extent} $::extents {
        lassign $key channel net
        lassign $extent low high
        set track [track_y $channel $net]
        rect metal3 [expr {$low - 0.3}] [expr {$track - 0.3}] [expr {$high + 0.3}] [expr {$track + 0.3}]
    }
    dict for {net x} $::spines {
        set levels {}
        dict for {key extent} $::extents {
            if {[lindex $key 1] eq $net} {
                lappend levels [track_y [lindex $key 0] $net]
            }
        }
        foreach level $levels {
            via2 $x $level
        }
        set levels [lsort -real $levels]
        set top [expr {[lindex $levels end] + 2.0}]
        rect metal2 [expr {$x - 0.25}] [lindex $levels 0] [expr {$x + 0.25}] $top
        if {[lsearch $::ports $net] >= 0 && $::drawing} {
            box [grid [expr {$x - 0.25}]] [grid [expr {$top - 0.5}]] [grid [expr {$x + 0.25}]] [grid $top]
            label $net c metal2
        }
    }
}

# floorplan from the bottom: array channel, resistor array with the plates over it, then the rows
proc build {} {
    set ::pins {}
    set ::unit_counts [dict create]
    set y [channel -1 0.0]
    set array_y [expr {$y + 1.5}]
    set units [resistor_sequence]
    set unit [dict get $::devices [lindex $units 0 0] params]
    set ::unit_pitch [expr {[dict get $unit w] + 0.48}]
    set chains {}
    foreach name $::order {
        set index [lsearch -index 0 $units $name]
        if {$index >= 0} {
            lappend chains [lindex $units $index]
        }
    }
    lassign [resistor_array resistors $units [resistor_sides $chains] [dict get $unit w] [dict get $unit l] $::x0 $array_y] \
        array_right array_top
    set segments [resistor_segments [dict get $unit l]]
    if {[llength $segments]} {
        lassign $::segment_size w l
        resistor_array segments $segments [resistor_sides $segments] $w $l [expr {$array_right + 3.0}] $array_y
    }
    capacitors $array_y [expr {$array_top - 8.0}]
    set y [channel 0 [expr {$array_top + 0.8}]]

    set channel 1
    foreach units $::mirror_rows {
        set row_y [expr {$y + 2.0}]
        lassign [mos_row $units $row_y $channel vdd] right top
        set y [channel $channel [expr {$top + 0.5}]]
        incr channel
    }
    set row_y [expr {$y + 2.0}]
    lassign [mos_row $::pfet_row $row_y $channel vdd] right top
    set y [channel $channel [expr {$top + 0.5}]]
    incr channel

    set row_y [expr {$y + 2.0}]
    lassign [mos_row $::nfet_row $row_y $channel vss] right top
    lassign [pnp_array [expr {$right + 2.0}] $row_y [expr {$row_y - 1.2}] $channel] pnp_right pnp_top
    rect metal1 [expr {$right - $::device_gap - 0.5}] [expr {$row_y - 1.4}] $pnp_right [expr {$row_y - 1.0}]
    channel $channel [expr {max($top, $pnp_top) + 0.5}]
}

lassign [read_netlist $netlist] devices order
set track_count [dict create]
set drawing 0
build
plan_channels
dict for {name device} $devices {
    if {[string match {[np]fet*} [dict get $device model]] && ![dict exists $unit_counts $name]} {
        error "$name is in no row"
    }
}

load $cell
set drawing 1
build
draw_wires
select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
