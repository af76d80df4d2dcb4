# SABRIT calibration comparator layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_comparator
read_subckts $root/ip/cal/sabrit_comparator.spice
set devices [kit_devices sabrit_comparator]
set ports [dict get $subckts sabrit_comparator ports]

# Placement table
# Rows run from the top. A device may be split over several slots, each of
# one finger, and its finger width is its schematic width over its slots.
# "dummy DEV NET" draws a copy of DEV's finger with drain, gate and source on
# NET, so LVS drops it as shorted. Slots right of the axis are wired as the
# mirror image of those left of it. The input pair is a cross-coupled quad of
# two rows, and each latch pair is a common-centroid row, all with dummies at
# both ends.
set rows {
    {pmos_latch {
        {MRDP} {MRAP} {dummy MLPP vdd} {MLPP} {MLPN} {axis}
        {MLPN} {MLPP} {dummy MLPP vdd} {MRAN} {MRDN}
    }}
    {nmos_latch {
        {dummy MLNP vss} {MLNP} {MLNN} {axis} {MLNN} {MLNP} {dummy MLNP vss}
    }}
    {input_upper {
        {dummy MINP vss} {MINP} {MINN} {axis} {MINN} {MINP} {dummy MINP vss}
    }}
    {input_lower {
        {dummy MINP vss} {MINN} {MINP} {axis} {MINP} {MINN} {dummy MINP vss}
    }}
    {tail {
        {MSN} {MNORN1} {MTAIL} {axis} {MTAIL} {MNORN2} {MRN}
    }}
    {detectors {
        {MSP} {MNORP1} {MCKP} {axis} {MNORP2} {MRP}
    }}
    {logic_nmos {
        {MQN1} {MQN2} {MQN3} {MO1N} {MO2N} {axis}
        {MCKN} {MDUMN} {MQBN3} {MQBN2} {MQBN1}
    }}
    {logic_pmos {
        {MQP1} {MQP2} {MQP3} {MO1P} {MO2P} {axis}
        {MDUMP} {MQBP3} {MQBP2} {MQBP1}
    }}
}

# Nets of the two sides, in mirrored pairs
# A side's nets get trunks on its own side only; every other net gets one on
# each side at mirrored places.
set pairs {inp inn dp dn ap an setq clrq q qb q1 qb1 q2 qb2 qn qbn}
set left_nets {}
set right_nets {}
foreach {left right} $pairs {
    lappend left_nets $left
    lappend right_nets $right
}

# Track order in a channel
# The two sides' nets sit between vdd and vss, nested about the middle (dp,
# ap, an, dn), so each net of a pair has a neighbour of the same kind on
# either side. Every channel carries vdd and vss for that reason.
set track_order {clk clkb nor1 pd clki tail out vdd}
lappend track_order {*}$left_nets {*}[lreverse $right_nets] vss
set partners [dict create]
foreach left $left_nets right $right_nets {
    dict set partners $left $right
    dict set partners $right $left
}

# Routing pitch
set wire 0.4
set pitch 0.8
set slot_gap 0.6
set min_slot 3.4

# Check the table against the schematic
set slots_of [dict create]
foreach row $rows {
    foreach slot [lindex $row 1] {
        set name [lindex $slot [expr {[lindex $slot 0] eq "dummy" ? 1 : 0}]]
        if {$name eq "axis"} continue
        if {![dict exists $devices $name]} {
            error "placement table names $name, which the schematic does not hold"
        }
        if {[lindex $slot 0] ne "dummy"} {dict incr slots_of $name}
    }
}
foreach name [dict keys $devices] {
    if {![dict exists $slots_of $name]} {
        error "schematic device $name has no place in the placement table"
    }
}

# Generator call of one slot
proc slot_device {slot} {
    global devices slots_of
    if {[lindex $slot 0] eq "dummy"} {
        lassign $slot - name tie
        set dummy 1
    } else {
        set name [lindex $slot 0]
        set dummy 0
    }
    set device [dict get $devices $name]
    set finger [expr {[dict get $device w] / [dict get $slots_of $name]}]
    if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
        error "$name: finger width $finger um is off the grid"
    }
    set nets [dict get $device nets]
    if {$dummy} {set nets [list $tie $tie $tie [lindex $nets 3]]}
    set params [list w [grid $finger] l [dict get $device l] nf 1 guard 1 topc 1 botc 0 viagb 100]
    return [dict create name $name kind [dict get $device kind] nets $nets finger $finger \
        entry [device_cell [dict get $device model] $params]]
}

# Terminals of a one-finger MOS placed at (x, y)
# Fingers of 1 um or more get metal2 straps across the slot for drain and
# source, high and low in the finger. Narrower fingers jog each diffusion
# strip outwards on metal2 instead. The gate contact above the finger and the
# guard ring below, which is the bulk tap, get a strap each. A mirrored slot
# takes its drain on the left strip and spaces its pickups from the right.
proc wire_mos {slot x y left right mirrored} {
    global wire
    set shapes [dict get $slot entry shapes]
    lassign [dict get $slot nets] drain gate source bulk
    set strips {}
    foreach item [layer_rects $shapes {ndiffc pdiffc}] {
        lappend strips [shifted $item $x $y]
    }
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != 2} {error "[dict get $slot name]: expected one finger"}
    lassign [bounds $strips] dx1 diff_bottom dx2 diff_top
    set middle [expr {($diff_bottom + $diff_top) / 2.0}]
    set centre [expr {($dx1 + $dx2) / 2.0}]
    set strip_nets [expr {$mirrored ? [list $drain $source] : [list $source $drain]}]
    set pickups {}

    if {[dict get $slot finger] >= 1.0} {
        set offset [expr {min(($diff_top - $diff_bottom) / 2.0 - 0.2, 0.8)}]
        set levels [list [expr {$middle - $offset}] [expr {$middle + $offset}]]
        foreach strip $strips net $strip_nets level [expr {$mirrored ? [lreverse $levels] : $levels}] {
            lassign $strip sx1 sy1 sx2 sy2
            via1 [expr {($sx1 + $sx2) / 2.0}] $level y
            rect metal2 $left [expr {$level - 0.14}] $right [expr {$level + 0.14}]
        }
        set pickups [list [list $source [lindex $levels 0] 0.28] [list $drain [lindex $levels 1] 0.28]]
        set positions {}
    } else {
        # Jog the strips outwards, source left and drain right
        # The jogs sit a little below the middle to clear the gate strap.
        set jog_y [expr {$middle - 0.06}]
        set jogs {}
        foreach strip $strips net $strip_nets side {-1 1} {
            lassign $strip sx1 sy1 sx2 sy2
            set strip_x [expr {($sx1 + $sx2) / 2.0}]
            set end [expr {$strip_x + $side * 0.55}]
            via1 $strip_x $jog_y y
            rect metal2 [expr {min($strip_x - 0.14, $end - 0.2)}] [expr {$jog_y - 0.2}] \
                [expr {max($strip_x + 0.14, $end + 0.2)}] [expr {$jog_y + 0.2}]
            lappend jogs [list $net $end $jog_y $wire]
        }
    }

    # Join the gate contact
    set gates {}
    foreach item [layer_rects $shapes polycont] {
        lappend gates [shifted $item $x $y]
    }
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    if {$gy1 < $middle} {error "[dict get $slot name]: gate contact below the finger"}
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    set gate_y [expr {($gy1 + $gy2) / 2.0}]
    rect metal1 [expr {min($gx1 - 0.06, $gate_x - 0.2)}] [expr {$gate_y - 0.13}] \
        [expr {max($gx2 + 0.06, $gate_x + 0.2)}] [expr {$gate_y + 0.13}]
    via1 $gate_x $gate_y x
    rect metal2 $left [expr {$gate_y - $wire / 2}] $right [expr {$gate_y + $wire / 2}]

    # Pick up the guard ring, thickened to the via pad
    set guard {}
    foreach item [layer_rects $shapes metal1] {
        set item [shifted $item $x $y]
        if {[lindex $item 3] < $diff_bottom} {lappend guard $item}
    }
    lassign [bounds $guard] rx1 ry1 rx2 ry2
    set guard_y [expr {($ry1 + $ry2) / 2.0}]
    rect metal1 $rx1 [expr {$guard_y - 0.13}] $rx2 [expr {$guard_y + 0.13}]
    via1 [expr {($rx1 + $rx2) / 2.0}] $guard_y x
    rect metal2 $left [expr {$guard_y - $wire / 2}] $right [expr {$guard_y + $wire / 2}]

    # Space the pickups along the slot
    if {[dict get $slot finger] >= 1.0} {
        lappend pickups [list $gate $gate_y $wire] [list $bulk $guard_y $wire]
        set found {}
        set index 0
        foreach pickup $pickups {
            set offset [expr {0.3 + 0.8 * $index}]
            set px [expr {$mirrored ? $right - $offset : $left + $offset}]
            if {$px < $left + 0.3 - 1e-6 || $px > $right - 0.3 + 1e-6} {error "slot too narrow for its pickups"}
            lassign $pickup net py height
            lappend found [list $net $px $py $height]
            incr index
        }
        return $found
    }
    set outer [expr {$mirrored ? [lindex $jogs 1 1] + 0.8 : [lindex $jogs 0 1] - 0.8}]
    if {$outer < $left + 0.3 - 1e-6 || $outer > $right - 0.3 + 1e-6} {error "slot too narrow for its pickups"}
    return [concat $jogs [list [list $gate $gate_x $gate_y $wire] [list $bulk $outer $guard_y $wire]]]
}

# Size every row's slots
set row_slots {}
foreach row $rows {
    lassign $row row_name slots
    set items {}
    set width 0
    set axis_index -1
    foreach slot $slots {
        if {$slot eq "axis"} {
            set axis_index [llength $items]
            continue
        }
        set item [slot_device $slot]
        lassign [dict get $item entry bounds] bx1 by1 bx2 by2
        # A narrow finger's jogs and bulk pickup need a wider slot
        set least [expr {[dict get $item finger] < 1.0 ? $min_slot + 0.6 : $min_slot}]
        dict set item size [expr {max($bx2 - $bx1 + 0.4, $least)}]
        lappend items $item
    }
    if {$axis_index < 0} {error "row $row_name has no axis"}
    lappend row_slots [list $row_name $items $axis_index]
}

# Place rows from the top, each below the channel that routes it
# Slots left of the axis are placed leftwards from it and slots right of it
# rightwards, so a mirrored pair of slots sits at mirrored places.
set channels {}
set cursor 0.0
set serial 0
set half_width 0.0
foreach row $row_slots {
    lassign $row row_name items axis_index
    set nets {}
    set height 0
    foreach item $items {
        lappend nets {*}[dict get $item nets]
        lassign [dict get $item entry bounds] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    set ordered {}
    foreach net $track_order {
        if {$net in $nets || $net in {vdd vss}} {lappend ordered $net}
    }
    foreach net [lsort -unique $nets] {
        if {$net ni $track_order} {error "net $net has no place in the track order"}
    }
    set tracks [dict create]
    set y [expr {$cursor - 0.8}]
    foreach net $ordered {
        dict set tracks $net $y
        set y [expr {$y - $pitch}]
    }
    set top [grid [expr {$y - 0.4}]]

    set places {}
    set x [expr {-$slot_gap / 2.0}]
    for {set index [expr {$axis_index - 1}]} {$index >= 0} {incr index -1} {
        set size [dict get [lindex $items $index] size]
        set x [expr {$x - $size}]
        dict set places $index [list $x 0]
        set x [expr {$x - $slot_gap}]
    }
    set half_width [expr {max($half_width, -$x)}]
    set x [expr {$slot_gap / 2.0}]
    for {set index $axis_index} {$index < [llength $items]} {incr index} {
        dict set places $index [list $x 1]
        set x [expr {$x + [dict get [lindex $items $index] size] + $slot_gap}]
    }
    set half_width [expr {max($half_width, $x)}]

    set pickups {}
    set wells {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        set item [lindex $items $index]
        lassign [dict get $places $index] x mirrored
        set size [dict get $item size]
        lassign [dict get $item entry bounds] bx1 by1 bx2 by2
        set origin_x [grid [expr {$x + $size / 2.0 - ($bx1 + $bx2) / 2.0}]]
        set origin_y [grid [expr {$top - $by2}]]
        place [dict get $item entry] d[incr serial] $origin_x $origin_y
        lappend pickups {*}[wire_mos $item $origin_x $origin_y [expr {$x + 0.1}] [expr {$x + $size - 0.1}] $mirrored]
        if {[dict get $item kind] eq "pmos"} {
            lappend wells [shifted [bounds [layer_rects [dict get $item entry shapes] nwell]] $origin_x $origin_y]
        }
    }

    # Merge the wells of a PMOS row, whose bulks are all vdd
    if {[llength $wells]} {rect nwell {*}[bounds $wells]}

    lappend channels [list $row_name $pickups $tracks]
    set cursor [expr {$top - $height - 0.6}]
}

# Assign trunk columns beside the rows
set spans [dict create]
foreach channel $channels {
    foreach net [dict keys [lindex $channel 2]] {
        dict lappend spans $net [dict get [lindex $channel 2] $net]
    }
}
set trunks [dict create]
set shared {}
foreach net $track_order {
    if {![dict exists $spans $net] || [llength [dict get $spans $net]] < 2} continue
    if {$net ni $left_nets && $net ni $right_nets} {lappend shared $net}
}
set column 0
foreach net $shared {
    set offset [expr {$half_width + 1.5 + $pitch * $column}]
    dict set trunks $net [list [expr {-$offset}] $offset]
    incr column
}
foreach left $left_nets right $right_nets {
    if {![dict exists $spans $left] || [llength [dict get $spans $left]] < 2} {
        if {[dict exists $spans $right] && [llength [dict get $spans $right]] >= 2} {
            error "$right needs a trunk and its partner $left does not"
        }
        continue
    }
    set offset [expr {$half_width + 1.5 + $pitch * $column}]
    dict set trunks $left [list [expr {-$offset}]]
    dict set trunks $right [list $offset]
    incr column
}

# Run a stub from every pickup to its track
set half [expr {$wire / 2.0}]
foreach channel $channels {
    lassign $channel row_name pickups tracks
    set reach [dict create]
    foreach pickup $pickups {
        lassign $pickup net x y height
        set track [dict get $tracks $net]

        # Reach as high as the partner's track, so both sides carry equal stubs
        set stub_top $track
        if {[dict exists $partners $net] && [dict exists $tracks [dict get $partners $net]]} {
            set stub_top [expr {max($track, [dict get $tracks [dict get $partners $net]])}]
        }
        square via2 $x $y [expr {$height < $wire ? 0.28 : $wire}]
        rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$stub_top + $half}]
        square via2 $x $track $wire
        dict lappend reach $net $x
    }

    # Run each track from its outermost stub to its trunks
    foreach net [dict keys $tracks] {
        set xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        if {[dict exists $trunks $net]} {lappend xs {*}[dict get $trunks $net]}
        set xs [lsort -real $xs]
        set y [dict get $tracks $net]
        rect metal2 [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] \
            [expr {[lindex $xs end] + $half}] [expr {$y + $half}]
        if {[dict exists $trunks $net]} {
            foreach column [dict get $trunks $net] {square via2 $column $y $wire}
        }
    }
}

# Join the tracks of one net by its trunks
dict for {net columns} $trunks {
    set ys [lsort -real [dict get $spans $net]]
    foreach column $columns {
        rect metal3 [expr {$column - $half}] [expr {[lindex $ys 0] - $half}] \
            [expr {$column + $half}] [expr {[lindex $ys end] + $half}]
    }
}

# Label the ports on their first track, between two vias
foreach net $ports {
    set index [expr {[lsearch -exact $ports $net] + 1}]
    set found 0
    foreach channel $channels {
        set tracks [lindex $channel 2]
        if {![dict exists $tracks $net]} continue
        set y [dict get $tracks $net]
        set xs [lmap pickup [lindex $channel 1] {
            if {[lindex $pickup 0] ne $net} continue
            lindex $pickup 1
        }]
        if {[dict exists $trunks $net]} {lappend xs {*}[dict get $trunks $net]}
        set xs [lsort -real -unique $xs]
        if {[llength $xs] < 2} continue
        set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
        label_net $net metal2 $x $y $index
        set found 1
        break
    }
    if {!$found} {error "port $net has no track to carry its label"}
}

puts "sabrit_comparator: [llength $channels] rows"
finish_block
