# SABRIT calibration replica and half-supply divider layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_replica
read_subckts $root/ip/cal/sabrit_replica.spice
set devices [kit_devices sabrit_replica]
set ports [dict get $subckts sabrit_replica ports]

# Unit pitch, the same as C2's
set pitch_x 13.05
set pitch_y 11.6

# Resistor pitch along a row
set res_pitch 2.4

# Sort the schematic
# Units are grouped by top plate (vrep for the replica, vhalf for its
# reservoir); a segment is known by its switch to vss, whose gate names it.
set sides {vrep vhalf}
set units [dict create]
set segment_of [dict create]
set ties [dict create]
set resistors {}
foreach name [dict keys $devices] {
    set device [dict get $devices $name]
    set nets [dict get $device nets]
    switch [dict get $device kind] {
        cap {
            lassign $nets top bottom
            if {$top ni $sides} {error "$name: top plate on $top"}
            if {[dict get $device w] != 10 || [dict get $device l] != 10} {
                error "$name: not the 10 um x 10 um unit"
            }
            dict lappend units $top [list $name $bottom]
        }
        res {
            lappend resistors $name
        }
        nmos - pmos {
            lassign $nets drain gate source bulk
            if {$source eq "vss" && [string match t* $gate]} {
                dict set segment_of $drain switch $name
                dict set segment_of $drain gate $gate
            } elseif {$source in $sides} {
                dict set ties $drain $name
            }
        }
    }
}

# Segments of each side, keyed by their thermometer line
set segments [dict create]
set fixed [dict create]
foreach side $sides {
    dict set fixed $side {}
    foreach unit [dict get $units $side] {
        lassign $unit name bottom
        if {$bottom eq "vss"} {
            dict lappend fixed $side $name
            continue
        }
        if {![dict exists $segment_of $bottom] || ![dict exists $ties $bottom]} {
            error "$name: bottom plate $bottom has no switch and tie"
        }
        set gate [dict get $segment_of $bottom gate]
        set members {}
        if {[dict exists $segments $side $gate units]} {set members [dict get $segments $side $gate units]}
        dict set segments $side $gate plate $bottom
        dict set segments $side $gate units [lappend members $name]
    }
}
set lines [lsort -dictionary [dict keys [dict get $segments vrep]]]
if {$lines ne [lsort -dictionary [dict keys [dict get $segments vhalf]]]} {
    error "the replica and its reservoir switch different segments"
}

# Size the array
# Columns come in pairs, one of each side, ordered replica-reservoir and
# reservoir-replica in turn, so both sides share one centroid. Each segment
# takes the bottom of one column of each side in one pair.
set pairs [expr {[llength $lines] + 1}]
if {$pairs % 2} {incr pairs}
set columns [expr {2 * $pairs}]
set most 0
set tallest 0
foreach side $sides {
    set most [expr {max($most, [llength [dict get $units $side]])}]
    foreach line $lines {
        set tallest [expr {max($tallest, [llength [dict get $segments $side $line units]])}]
    }
}
set rows [expr {max($tallest, int(ceil(double($most) / $pairs)))}]
proc column_side {column} {
    set pair [expr {$column / 2}]
    set first [expr {$pair % 2 == 0 ? "vrep" : "vhalf"}]
    set second [expr {$pair % 2 == 0 ? "vhalf" : "vrep"}]
    return [expr {$column % 2 == 0 ? $first : $second}]
}

# Give each segment a pair, from the centre outwards
set order {}
for {set pair 0} {$pair < $pairs} {incr pair} {
    lappend order [list $pair [expr {abs($pair - ($pairs - 1) / 2.0)}]]
}
set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]
set slots [dict create]
set segment_column [dict create]
foreach line $lines pair [lrange $order 0 [expr {[llength $lines] - 1}]] {
    foreach column [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
        set side [column_side $column]
        set plate [dict get $segments $side $line plate]
        dict set segment_column $column [list $side $line $plate]
        set row 0
        foreach name [dict get $segments $side $line units] {
            dict set slots $row,$column [list $name $side $plate]
            incr row
        }
    }
}
set spare_pair [lindex $order end]

# Fill each side's columns with its fixed part row by row
foreach side $sides {
    set left [dict get $fixed $side]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[column_side $column] ne $side || [dict exists $slots $row,$column]} continue
            if {[llength $left] > 0} {
                dict set slots $row,$column [list [lindex $left 0] $side vss]
                set left [lrange $left 1 end]
            }
        }
    }
    if {[llength $left] > 0} {error "$side: [llength $left] units left over"}
}

# Unit cell and its features
set unit [device_cell sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
set shapes [dict get $unit shapes]
lassign [bounds [layer_rects $shapes mimcapcontact]] plate_x1 plate_y1 plate_x2 plate_y2
set strip {}
foreach item [layer_rects $shapes metal4] {
    if {[lindex $item 0] > $plate_x2} {lappend strip $item}
}
lassign [bounds $strip] strip_x1 strip_y1 strip_x2 strip_y2
lassign [bounds [layer_rects $shapes metal3]] metal3_x1 metal3_y1 metal3_x2 metal3_y2

# Strap offsets from a unit's origin
# The top-plate strap lands on a tab below the column; the bottom-plate
# strap lands on the plate's contact strip, widened to take a via4.
set top_offset [grid [expr {$plate_x1 + 2.5}]]
set bottom_offset [grid [expr {($strip_x1 + $strip_x2) / 2.0 + 0.4}]]
set half_strap 0.8

# Bottom plate of a slot, dummies included
proc slot_bottom {row column} {
    global slots
    if {[dict exists $slots $row,$column]} {return [lindex [dict get $slots $row,$column] 2]}
    return vss
}

# Place units and dummies
# Dummies in the ring and in spare slots have both plates on vss.
set placed [dict create]
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {[dict exists $slots $row,$column]} {
            set name [lindex [dict get $slots $row,$column] 0]
            place $unit $name $x $y
            dict incr placed $name
        } else {
            place $unit dummy_${row}_$column $x $y
            rect metal4 [expr {$x + $plate_x2 - 0.1}] [expr {$y - 1.0}] \
                [expr {$x + $strip_x1 + 0.1}] [expr {$y + 1.0}]
        }
    }
}

# Join the vss bottom plates on metal3
# Only neighbours that are both on vss are filled, so a switched plate keeps
# its clearance from every other plate.
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {[slot_bottom $row $column] ne "vss"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set right [expr {$column < $columns && [slot_bottom $row [expr {$column + 1}]] eq "vss"}]
        set up [expr {$row < $rows && [slot_bottom [expr {$row + 1}] $column] eq "vss"}]
        if {$right} {
            rect metal3 [expr {$x + $metal3_x2 - 0.1}] [expr {$y + $metal3_y1}] \
                [expr {$x + $pitch_x + $metal3_x1 + 0.1}] [expr {$y + $metal3_y2}]
        }
        if {$up} {
            rect metal3 [expr {$x + $metal3_x1}] [expr {$y + $metal3_y2 - 0.1}] \
                [expr {$x + $metal3_x2}] [expr {$y + $pitch_y + $metal3_y1 + 0.1}]
        }
        if {$right && $up && [slot_bottom [expr {$row + 1}] [expr {$column + 1}]] eq "vss"} {
            rect metal3 [expr {$x + $metal3_x2 - 0.1}] [expr {$y + $metal3_y2 - 0.1}] \
                [expr {$x + $pitch_x + $metal3_x1 + 0.1}] [expr {$y + $pitch_y + $metal3_y1 + 0.1}]
        }
    }
}

# Join each column's top plates, and each segment's bottom plates
set strap_top [dict create]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        if {![dict exists $slots $row,$column] || ![dict exists $slots [expr {$row + 1}],$column]} continue
        set tx [expr {$x + $top_offset}]
        rect metal4 [expr {$tx - $half_strap}] [expr {$row * $pitch_y + $plate_y2 - 0.1}] \
            [expr {$tx + $half_strap}] [expr {($row + 1) * $pitch_y + $plate_y1 + 0.1}]
        set bottom [slot_bottom $row $column]
        if {$bottom ne "vss" && $bottom eq [slot_bottom [expr {$row + 1}] $column]} {
            rect metal4 [expr {$x + $strip_x1}] [expr {$row * $pitch_y + $strip_y2 - 0.1}] \
                [expr {$x + $strip_x2}] [expr {($row + 1) * $pitch_y + $strip_y1 + 0.1}]
        }
    }

    # Top-plate tab below row 0
    set tx [expr {$x + $top_offset}]
    rect metal4 [expr {$tx - $half_strap}] [expr {$plate_y1 - 1.5}] [expr {$tx + $half_strap}] [expr {$plate_y1 + 0.1}]
    square via4 $tx [expr {$plate_y1 - 0.9}] 1.2
    dict set strap_top $column,top [expr {$plate_y1 - 0.9 + $half_strap}]

    # Bottom-plate via on the strip of row 0
    if {[dict exists $segment_column $column]} {
        set bx [expr {$x + $bottom_offset}]
        rect metal4 [expr {$x + $strip_x1}] -0.7 [expr {$bx + 0.7}] 0.7
        square via4 $bx 0 1.2
        dict set strap_top $column,bottom $half_strap
    }
}

# A vss band below the array, and below it the two top-plate buses
# The buses keep off the band and apart, so they add little to vrep and
# vhalf and couple little between them.
set left_edge [expr {-$pitch_x + $metal3_x1}]
set right_edge [expr {$columns * $pitch_x + $metal3_x2}]
set sheet_bottom [expr {-$pitch_y + $metal3_y1}]
set band_bottom [expr {$sheet_bottom - 1.5}]
rect metal3 $left_edge $band_bottom $right_edge $sheet_bottom
set bus_y [dict create vrep [expr {$band_bottom - 1.6}] vhalf [expr {$band_bottom - 4.6}]]
set pad_y [expr {$band_bottom - 7.0}]

# Top-plate straps: a via on the column's own bus, on down to the pad zone
for {set column 0} {$column < $columns} {incr column} {
    set side [column_side $column]
    set tx [expr {$column * $pitch_x + $top_offset}]
    rect metal5 [expr {$tx - $half_strap}] [expr {$pad_y - $half_strap}] \
        [expr {$tx + $half_strap}] [dict get $strap_top $column,top]
    square via4 $tx [dict get $bus_y $side] 1.2
    square via4 $tx $pad_y 1.2
    rect metal4 [expr {$tx - $half_strap}] [expr {$pad_y - $half_strap}] \
        [expr {$tx + $half_strap}] [expr {$pad_y + $half_strap}]
}
foreach side $sides {
    set y [dict get $bus_y $side]
    rect metal4 [expr {$top_offset - 1.0}] [expr {$y - $half_strap}] \
        [expr {($columns - 1) * $pitch_x + $top_offset + 1.0}] [expr {$y + $half_strap}]
}

# Switch row
# Each segment column gets a slice of risers on metal3, from the left: its
# side's top plate, tb, the switched plate, t, and vss. The tie sits left of
# the plate riser, the switch right of it with its source on the guard.
set riser_offset [dict create top -5.4 tb -4.4 plate -0.2 t 4.2 vss 6.0]
set tie_offset -2.5
set switch_offset 2.1

proc mos_entry {name} {
    global devices
    set device [dict get $devices $name]
    set params [list w [dict get $device w] l [dict get $device l] nf 1 guard 1 topc 1 botc 0 viagb 100]
    return [device_cell [dict get $device model] $params]
}

# Metal2 run from a via1 at x1 to a via2 on a riser at x2
# The run ends flush with the via1 at the device, so the runs of a device's
# two strips clear each other when they sit at one height.
proc run_to_riser {x1 x2 y} {
    if {$x1 < $x2} {
        rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.2}] [expr {$y + 0.16}]
    } else {
        rect metal2 [expr {$x2 - 0.2}] [expr {$y - 0.16}] [expr {$x1 + 0.13}] [expr {$y + 0.16}]
    }
    square via2 $x2 $y 0.3
}

# Tie a source strip to the guard ring, which is the bulk tap
proc source_to_guard {strip guard} {
    lassign $strip sx1 sy1 sx2 sy2
    rect metal1 [expr {$sx1 - 0.03}] [lindex $guard 3] [expr {$sx2 + 0.03}] $sy1
}

set switch_top [expr {$pad_y - 1.4}]
set switch_height 0
dict for {column segment} $segment_column {
    lassign $segment side line plate
    foreach name [list [dict get $ties $plate] [dict get $segment_of $plate switch]] {
        lassign [dict get [mos_entry $name] bounds] bx1 by1 bx2 by2
        set switch_height [expr {max($switch_height, $by2 - $by1)}]
    }
}
set switch_bottom [expr {$switch_top - $switch_height}]
set riser_vias [dict create]
set gate_nets [dict create]
set rail {}
dict for {column segment} $segment_column {
    lassign $segment side line plate
    set column_x [expr {$column * $pitch_x}]
    set riser [dict create]
    dict for {net offset} $riser_offset {dict set riser $net [expr {$column_x + $offset}]}
    set tie [dict get $ties $plate]
    set switch [dict get $segment_of $plate switch]
    set terminals [dict create]
    foreach name [list $tie $switch] offset [list $tie_offset $switch_offset] {
        set entry [mos_entry $name]
        lassign [dict get $entry bounds] bx1 by1 bx2 by2
        set x [grid [expr {$column_x + $offset - ($bx1 + $bx2) / 2.0}]]
        set y [grid [expr {$switch_bottom - $by1}]]
        place $entry $name $x $y
        dict incr placed $name
        dict set terminals $name [mos_terminals $entry $x $y]
        lappend rail [dict get $terminals $name guard]
    }
    set tie_strips [dict get $terminals $tie strips]
    set switch_strips [dict get $terminals $switch strips]

    # Switched plate on both drains
    set drain_y [expr {[lindex [lindex $tie_strips 1] 3] - 0.16}]
    foreach strip [list [lindex $tie_strips 1] [lindex $switch_strips 0]] {
        set sx [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
        via1 $sx $drain_y y
        run_to_riser $sx [dict get $riser plate] $drain_y
        dict lappend riser_vias $column,plate $drain_y
    }

    # Tie source to the side's top plate, switch source to its guard
    set strip [lindex $tie_strips 0]
    set sx [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
    set sy [expr {[lindex $strip 1] + 0.16}]
    via1 $sx $sy y
    run_to_riser $sx [dict get $riser top] $sy
    dict lappend riser_vias $column,top $sy
    source_to_guard [lindex $switch_strips 1] [dict get $terminals $switch guard]

    # Gates to the t and tb risers
    foreach name [list $tie $switch] key {tb t} {
        lassign [gate_via [dict get $terminals $name gate]] gx gy
        run_to_riser $gx [dict get $riser $key] $gy
        dict lappend riser_vias $column,$key $gy
        dict set gate_nets $column,$key [lindex [dict get $devices $name nets] 1]
    }
}
lassign [bounds $rail] rail_x1 rail_y1 rail_x2 rail_y2
set vss_y [expr {($rail_y1 + $rail_y2) / 2.0}]
rect metal1 $left_edge [expr {$vss_y - 0.13}] $right_edge [expr {$vss_y + 0.13}]

# Risers and pad zone of each slice
set jumper_y [dict create t [expr {$switch_bottom - 0.8}] tb [expr {$switch_bottom - 1.6}]]
dict for {column segment} $segment_column {
    lassign $segment side line plate
    set column_x [expr {$column * $pitch_x}]
    set riser [dict create]
    dict for {net offset} $riser_offset {dict set riser $net [expr {$column_x + $offset}]}

    # Top plate from the column's strap
    set x [dict get $riser top]
    set tx [expr {$column_x + $top_offset}]
    set low [tcl::mathfunc::min {*}[dict get $riser_vias $column,top]]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$pad_y + 0.25}]
    square via3 $x $pad_y 0.5
    rect metal4 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] $tx [expr {$pad_y + 0.3}]

    # Switched plate from the segment's strap
    set x [dict get $riser plate]
    set bx [expr {$column_x + $bottom_offset}]
    set low [tcl::mathfunc::min {*}[dict get $riser_vias $column,plate]]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$pad_y + 0.25}]
    square via3 $x $pad_y 0.5
    rect metal4 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$bx + $half_strap}] [expr {$pad_y + 0.3}]
    rect metal4 [expr {$bx - $half_strap}] [expr {$pad_y - $half_strap}] \
        [expr {$bx + $half_strap}] [expr {$pad_y + $half_strap}]
    square via4 $bx $pad_y 1.2
    rect metal5 [expr {$bx - $half_strap}] [expr {$pad_y - $half_strap}] \
        [expr {$bx + $half_strap}] [dict get $strap_top $column,bottom]

    # Gate risers down to the jumpers that join both sides
    foreach key {t tb} {
        set x [dict get $riser $key]
        set high [tcl::mathfunc::max {*}[dict get $riser_vias $column,$key]]
        set y [dict get $jumper_y $key]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        square via2 $x $y 0.4
        dict lappend jumpers [dict get $gate_nets $column,$key],$key $x
    }

    # vss from the band to the rail
    set x [dict get $riser vss]
    rect metal3 [expr {$x - 0.2}] [expr {$vss_y - 0.2}] [expr {$x + 0.2}] [expr {$band_bottom + 0.1}]
    square via2 $x $vss_y 0.4
    via1 $x $vss_y x
}

# Thermometer jumpers on metal2, each labelled as its port
set labels [dict create]
dict for {key xs} $jumpers {
    lassign [split $key ,] net which
    set y [dict get $jumper_y $which]
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    dict set labels $net [list metal2 [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $y]
}

# Resistor rows
# Every unit is the same generated resistor. Along a row each unit is turned
# so that a net it shares with a unit already placed stays on that side, and
# each net runs on a metal3 track above or below the row. Nets that leave
# the row run on to their exit column on the right.
set res_entry [device_cell sky130_fd_pr__res_high_po_1p41 {w 1.41 l 9.65 guard 0}]
set contacts [lsort -real -index 1 [layer_rects [dict get $res_entry shapes] xpolycontact]]
set contact_y [dict create bottom [expr {([lindex $contacts 0 1] + [lindex $contacts 0 3]) / 2.0}] \
    top [expr {([lindex $contacts 1 1] + [lindex $contacts 1 3]) / 2.0}]]
lassign [dict get $res_entry bounds] res_x1 res_y1 res_x2 res_y2
foreach name $resistors {
    set device [dict get $devices $name]
    if {[dict get $device w] != 1.41 || [dict get $device l] != 9.65} {error "$name: not the resistor unit"}
    if {[lindex [dict get $device nets] 2] ne "vss"} {error "$name: body not on vss"}
}

# Exit columns on metal4, right of both rows
set exit_nets {vss vdd vhalf dfoot vrep stop}
set exits [dict create]
set exit_points [dict create]

proc resistor_row {slots x_left y_center} {
    global devices res_entry res_pitch contact_y exits exit_nets exit_points placed res_y1 res_y2
    set side_of [dict create]
    set spans [dict create]
    set x $x_left
    foreach slot $slots {
        if {$slot eq "dummy"} {
            set name dummy_res_[incr ::dummy_count]
            set top vss
            set bottom vss
        } else {
            set name $slot
            lassign [dict get $devices $name nets] first second
            if {[dict exists $side_of $first]} {
                set first_side [dict get $side_of $first]
            } elseif {[dict exists $side_of $second]} {
                set first_side [expr {[dict get $side_of $second] eq "top" ? "bottom" : "top"}]
            } else {
                set first_side top
            }
            if {$first_side eq "top"} {
                set top $first
                set bottom $second
            } else {
                set top $second
                set bottom $first
            }
            foreach net [list $top $bottom] side {top bottom} {
                if {[dict exists $side_of $net] && [dict get $side_of $net] ne $side} {
                    error "$name: net $net is needed on both sides of its row"
                }
                dict set side_of $net $side
            }
            dict incr placed $name
        }
        place $res_entry $name $x $y_center
        foreach net [list $top $bottom] side {top bottom} {
            dict lappend spans $side,$net $x
        }
        set x [expr {$x + $res_pitch}]
    }

    # Give each net a track on its side, first fit from the left
    set tracks [dict create]
    foreach side {top bottom} {
        set items {}
        dict for {key xs} $spans {
            lassign [split $key ,] item_side net
            if {$item_side ne $side} continue
            set xs [lsort -real $xs]
            set right [lindex $xs end]
            if {$net in $exit_nets} {set right [dict get $exits $net]}
            lappend items [list $net [lindex $xs 0] $right $xs]
        }
        set ends {}
        foreach item [lsort -real -index 1 $items] {
            lassign $item net from to xs
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $from - 1.0} {incr track}
            if {$track == [llength $ends]} {lappend ends $to} else {lset ends $track $to}
            set offset [expr {$res_y2 + 0.8 + 0.8 * $track}]
            set y [expr {$side eq "top" ? $y_center + $offset : $y_center - $offset}]
            rect metal3 [expr {$from - 0.2}] [expr {$y - 0.2}] [expr {$to + 0.2}] [expr {$y + 0.2}]
            set contact [expr {$y_center + [dict get $contact_y $side]}]
            foreach stub $xs {
                via1 $stub $contact y
                rect metal2 [expr {$stub - 0.2}] [expr {min($y, $contact) - 0.2}] \
                    [expr {$stub + 0.2}] [expr {max($y, $contact) + 0.2}]
                square via2 $stub $y 0.4
            }
            if {$net in $exit_nets} {
                square via3 $to $y 0.5
                dict lappend exit_points $net $y
            }
        }
        dict set tracks $side [llength $ends]
    }
    return $tracks
}

# Divider row: upper and lower units alternate, each string in its order
# Charge string row: from the replica end, so the string's top end is on the right
proc string_units {prefix count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names [format "%s%02d" $prefix $index]
    }
    return $names
}
set divider {dummy}
foreach half {A B} {
    foreach upper [string_units RU$half 16] lower [string_units RL$half 16] {
        lappend divider $upper $lower
    }
}
lappend divider dummy
set string_names [lsort -dictionary [lsearch -all -inline $resistors RS*]]
set string [list dummy {*}[lsort -dictionary -decreasing [lsearch -all -inline $resistors RF*]] \
    {*}[lreverse $string_names] dummy]
foreach name $resistors {
    if {$name ni $divider && $name ni $string} {error "resistor $name has no place in a row"}
}

set row_left [expr {$left_edge + 1.0}]
set row_right [expr {$row_left + ([llength $divider] - 1) * $res_pitch}]
set exit_x [expr {$row_right + 3.0}]
foreach net $exit_nets {
    dict set exits $net $exit_x
    set exit_x [expr {$exit_x + 1.2}]
}
set divider_y [expr {$switch_bottom - 2.4 - 6 * 0.8 - $res_y2 - 0.8}]
set divider_tracks [resistor_row $divider $row_left $divider_y]
set string_y [expr {$divider_y - 2 * ($res_y2 + 0.8) - 0.8 * ([dict get $divider_tracks bottom] + 4)}]
resistor_row $string $row_left $string_y

# Charge, discharge and footer switches, right of the exit columns
# Their drains and guards run left on metal2 to the exit columns at heights
# inside a resistor row's body, where no track passes; gates run right to
# their port labels. The charge and discharge switches sit beside the
# divider, the footer beside the charge string.
proc run_to_exit {x y net} {
    global exits exit_points
    set exit [dict get $exits $net]
    rect metal2 [expr {$exit - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    square via2 $exit $y 0.4
    square via3 $exit $y 0.5
    dict lappend exit_points $net $y
}

proc place_misc {name x top {drain_y ""}} {
    global placed labels devices
    set entry [mos_entry $name]
    lassign [dict get $entry bounds] bx1 by1 bx2 by2
    set x [grid [expr {$x - $bx1}]]
    set y [grid [expr {$top - $by2}]]
    place $entry $name $x $y
    dict incr placed $name
    set terminals [mos_terminals $entry $x $y]
    lassign [dict get $devices $name nets] drain gate source bulk
    lassign [dict get $terminals strips] source_strip drain_strip
    source_to_guard $source_strip [dict get $terminals guard]

    set sx [expr {([lindex $drain_strip 0] + [lindex $drain_strip 2]) / 2.0}]
    if {$drain_y eq ""} {set drain_y [expr {([lindex $drain_strip 1] + [lindex $drain_strip 3]) / 2.0}]}
    via1 $sx $drain_y y
    run_to_exit $sx $drain_y $drain

    lassign [dict get $terminals guard] gx1 gy1 gx2 gy2
    set guard_y [expr {($gy1 + $gy2) / 2.0}]
    rect metal1 $gx1 [expr {$guard_y - 0.13}] $gx2 [expr {$guard_y + 0.13}]
    via1 [expr {($gx1 + $gx2) / 2.0}] $guard_y x
    run_to_exit [expr {($gx1 + $gx2) / 2.0}] $guard_y $bulk

    lassign [gate_via [dict get $terminals gate]] gate_x gate_y
    set end [expr {$x + $bx2 + 1.0}]
    rect metal2 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.15}] $end [expr {$gate_y + 0.15}]
    dict set labels $gate [list metal2 [expr {$end - 0.3}] $gate_y]
    return [list [expr {$y + $by1}] [expr {$y + $by2}] $guard_y $drain_y]
}

set misc_x [expr {$exit_x + 2.0}]
set body_low [expr {$divider_y + $res_y1}]
set body_high [expr {$divider_y + $res_y2}]
lassign [place_misc MCHG $misc_x $body_high] bottom
lassign [place_misc MDIS $misc_x [expr {$bottom - 0.8}]] bottom
if {$bottom < $body_low} {error "charge and discharge switches overrun the divider's body"}
set entry [mos_entry MPD]
lassign [dict get $entry bounds] bx1 by1 bx2 by2
set footer_top [expr {$string_y + $res_y1 + 0.2 + $by2 - $by1}]
if {$footer_top > $bottom - 0.8} {error "footer overruns the discharge switch"}
place_misc MPD $misc_x $footer_top $string_y

# Unused power-down input, labelled on its own metal so it stays a port
set pd_x [expr {$misc_x + 6.0}]
set pd_y [expr {$string_y + $res_y2 - 1.0}]
rect metal2 [expr {$pd_x - 0.3}] [expr {$pd_y - 0.3}] [expr {$pd_x + 0.3}] [expr {$pd_y + 0.3}]
dict set labels pd [list metal2 $pd_x $pd_y]

# Top plates down to their exit columns
# The reservoir's column of the spare pair brings vhalf down, its replica
# column vrep; each turns left below the thermometer jumpers.
set turn_y [expr {[dict get $jumper_y tb] - 1.2}]
foreach column [list [expr {2 * $spare_pair}] [expr {2 * $spare_pair + 1}]] {
    set side [column_side $column]
    set tx [expr {$column * $pitch_x + $top_offset}]
    set y [expr {$side eq "vhalf" ? $turn_y : $turn_y - 1.2}]
    set exit [dict get $exits $side]
    rect metal4 [expr {$tx - 0.3}] [expr {$y - 0.3}] [expr {$tx + 0.3}] $pad_y
    rect metal4 [expr {$exit - 0.3}] [expr {$y - 0.3}] [expr {$tx + 0.3}] [expr {$y + 0.3}]
    dict lappend exit_points $side $y
}

# vss exit column up to the switch rail
set exit [dict get $exits vss]
via1 $exit $vss_y x
square via2 $exit $vss_y 0.4
square via3 $exit $vss_y 0.5
dict lappend exit_points vss $vss_y

# Exit columns
dict for {net ys} $exit_points {
    set x [dict get $exits $net]
    rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in {vrep vhalf vdd}} {
        dict set labels $net [list metal4 $x [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
    }
}
dict set labels vss [list metal1 [expr {$left_edge + 0.5}] $vss_y]

# Check the placement against the schematic
foreach name [dict keys $devices] {
    if {![dict exists $placed $name]} {error "schematic device $name is not placed"}
    if {[dict get $placed $name] != 1} {error "schematic device $name is placed [dict get $placed $name] times"}
}

# Label the ports in schematic order
set index 0
foreach port $ports {
    incr index
    if {![dict exists $labels $port]} {error "port $port has no place for its label"}
    label_net $port {*}[dict get $labels $port] $index
}

# Write the layout
puts "sabrit_replica: $columns x $rows units, [llength $lines] segments a side, [llength $resistors] resistors"
finish_block
