# SABRIT feedback capacitor bank C2 layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_c2_bank
read_subckts $root/ip/filter/sabrit_c2_bank.spice
set devices [kit_devices sabrit_c2_bank]
set ports [dict get $subckts sabrit_c2_bank ports]

# Unit pitch
# The replica keeps this pitch. Its switched bottom plates are separate
# metal3 islands, and Magic wants 1.34 um from another plate's metal3 to a
# MIM (capm.11), which the generator's bottom-plate contact reaches on the
# right of the unit.
set pitch_x 13.05
set pitch_y 11.6

# Sort the schematic into units and switches
set units {}
set switches [dict create]
foreach name [dict keys $devices] {
    set device [dict get $devices $name]
    set kind [dict get $device kind]
    if {$kind eq "cap"} {
        lassign [dict get $device nets] top bottom
        if {$bottom ne "out"} {error "$name: bottom plate on $bottom, expected out"}
        if {[dict get $device w] != 10 || [dict get $device l] != 10} {
            error "$name: not the 10 um x 10 um unit"
        }
        lappend units [list $name $top]
    } else {
        lassign [dict get $device nets] drain gate source bulk
        set role ${kind}_$source
        if {[dict exists $switches $drain $role]} {error "$drain has two switches in role $role"}
        dict set switches $drain $role $name
    }
}
set segments [lsort -dictionary [dict keys $switches]]
foreach plate $segments {
    foreach role {nmos_g nmos_out pmos_g pmos_out} {
        if {![dict exists $switches $plate $role]} {error "segment $plate has no $role switch"}
    }
}

# Count units on each top plate net
set counts [dict create]
foreach unit $units {
    lassign $unit name top
    if {$top ne "g" && $top ni $segments} {error "$name: top plate on $top, which no switch serves"}
    dict lappend counts $top $name
}

# Size the array
set total [llength $units]
set columns [expr {int(ceil(sqrt($total)))}]
set rows [expr {int(ceil(double($total) / $columns))}]
set tallest 0
foreach plate $segments {
    set tallest [expr {max($tallest, [llength [dict get $counts $plate]])}]
}
if {$columns < [llength $segments] || $rows < $tallest} {
    error "a $columns x $rows array cannot give each segment a column"
}

# Give each segment a column, from the centre outwards, at the bottom
set order {}
for {set column 0} {$column < $columns} {incr column} {
    lappend order [list $column [expr {abs($column - ($columns - 1) / 2.0)}]]
}
set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]
set slots [dict create]
set segment_column [dict create]
foreach plate $segments column $order {
    if {$plate eq ""} break
    dict set segment_column $plate $column
    set row 0
    foreach name [dict get $counts $plate] {
        dict set slots $row,$column [list $name $plate]
        incr row
    }
}

# Fill the rest with the fixed part row by row; spare slots stay dummies
set fixed [dict get $counts g]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[dict exists $slots $row,$column]} continue
        if {[llength $fixed] > 0} {
            dict set slots $row,$column [list [lindex $fixed 0] g]
            set fixed [lrange $fixed 1 end]
        }
    }
}

# Unit cell and its features
set unit [device_cell sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
set shapes [dict get $unit shapes]
set plate_box [bounds [layer_rects $shapes mimcapcontact]]
lassign $plate_box plate_x1 plate_y1 plate_x2 plate_y2
set strip {}
foreach item [layer_rects $shapes metal4] {
    if {[lindex $item 0] > $plate_x2} {lappend strip $item}
}
lassign [bounds $strip] strip_x1 strip_y1 strip_x2 strip_y2
lassign [bounds [layer_rects $shapes metal3]] metal3_x1 metal3_y1 metal3_x2 metal3_y2
set plate_middle [expr {($plate_x1 + $plate_x2) / 2.0}]

# Strap offsets from a unit's origin, one for the fixed part, one for a segment
set strap_offset [dict create g [grid [expr {$plate_middle - 2.3}]] segment [grid [expr {$plate_middle + 2.5}]]]
proc strap_x {net column} {
    global strap_offset pitch_x
    set key [expr {$net eq "g" ? "g" : "segment"}]
    return [expr {$column * $pitch_x + [dict get $strap_offset $key]}]
}

# Place units and the dummy ring
# A dummy has its top plate joined to its bottom-plate strip, so both
# terminals are on out.
set placed [dict create]
set lowest [dict create]
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        if {[dict exists $slots $row,$column]} {
            lassign [dict get $slots $row,$column] name net
            place $unit $name $x $y
            dict incr placed $name
            if {![dict exists $lowest $column,$net]} {dict set lowest $column,$net $row}
        } else {
            place $unit dummy_${row}_$column $x $y
            rect metal4 [expr {$x + $plate_x2 - 0.1}] [expr {$y - 1.0}] \
                [expr {$x + $strip_x1 + 0.1}] [expr {$y + 1.0}]
        }
    }
}

# Join the top plates of each run in a column
# Runs are bridged on metal4 across the gap between rows, and every run
# leaves on a metal5 strap from a via below its lowest unit.
set half_strap 0.8
dict for {key row} $lowest {
    lassign [split $key ,] column net
    set x [strap_x $net $column]
    set bottom [expr {$row * $pitch_y + $plate_y1}]
    set next $row
    while {[dict exists $slots [expr {$next + 1}],$column] &&
           [lindex [dict get $slots [expr {$next + 1}],$column] 1] eq $net} {
        rect metal4 [expr {$x - $half_strap}] [expr {$next * $pitch_y + $plate_y2 - 0.1}] \
            [expr {$x + $half_strap}] [expr {($next + 1) * $pitch_y + $plate_y1 + 0.1}]
        incr next
    }
    rect metal4 [expr {$x - $half_strap}] [expr {$bottom - 1.5}] [expr {$x + $half_strap}] [expr {$bottom + 0.1}]
    square via4 $x [expr {$bottom - 0.9}] 1.2
    dict set strap_top $column,$net [expr {$bottom - 0.9 + $half_strap}]
}

# Bottom plates and the out band below the array
set left [expr {-$pitch_x + $metal3_x1}]
set right [expr {$columns * $pitch_x + $metal3_x2}]
set sheet_bottom [expr {-$pitch_y + $metal3_y1}]
set band_bottom [expr {$sheet_bottom - 3.4}]
rect metal3 $left $band_bottom $right [expr {$rows * $pitch_y + $metal3_y2}]

# Fixed-part bus over the band
set bus_y [expr {$sheet_bottom - 1.6}]
set pad_y [expr {$band_bottom - 1.2}]

# Switch slice under each segment column
# Risers on metal3, from the left: out, tb, plate, t, g. Each device takes
# its terminals out on metal2 to the riser of its net.
set riser_offset [dict create out -5.4 tb -4.4 plate -0.2 t 4.2 g 5.2]
set small_offset -2.5
set large_offset 2.1

proc mos_entry {name} {
    global devices
    set device [dict get $devices $name]
    set params [list w [dict get $device w] l [dict get $device l] nf 1 guard 1 topc 1 botc 0 viagb 100]
    return [device_cell [dict get $device model] $params]
}

# Metal2 run from a via1 at (x1, y) to a via2 on the riser at x2
proc run_to_riser {x1 x2 y} {
    set a [expr {min($x1, $x2) - 0.2}]
    set b [expr {max($x1, $x2) + 0.2}]
    rect metal2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    square via2 $x2 $y 0.4
}

# Draw one row of switches, the small device left of the plate riser and
# the large one right of it, with its top at top; returns the row's bottom
# and its guard-rail height
proc switch_row {kind top} {
    global switches segments segment_column pitch_x riser_offset small_offset large_offset devices placed
    global riser_vias wells gate_names
    set height 0
    foreach plate $segments {
        foreach role [list ${kind}_out ${kind}_g] {
            lassign [dict get [mos_entry [dict get $switches $plate $role]] bounds] bx1 by1 bx2 by2
            set height [expr {max($height, $by2 - $by1)}]
        }
    }
    set bottom [expr {$top - $height}]
    set rail {}
    set gate_nets [dict create]
    foreach plate $segments {
        set column_x [expr {[dict get $segment_column $plate] * $pitch_x}]
        set riser [dict create]
        dict for {net offset} $riser_offset {dict set riser $net [expr {$column_x + $offset}]}

        # Small device: source on out at the left, drain on the plate
        set small [dict get $switches $plate ${kind}_out]
        set large [dict get $switches $plate ${kind}_g]
        set terminals [dict create]
        foreach name [list $small $large] offset [list $small_offset $large_offset] {
            set entry [mos_entry $name]
            lassign [dict get $entry bounds] bx1 by1 bx2 by2
            set x [grid [expr {$column_x + $offset - ($bx1 + $bx2) / 2.0}]]
            set y [grid [expr {$bottom - $by1}]]
            place $entry $name $x $y
            dict incr placed $name
            dict set terminals $name [mos_terminals $entry $x $y]
            lappend rail [dict get $terminals $name guard]
            if {$kind eq "pmos"} {
                lappend wells [shifted [bounds [layer_rects [dict get $entry shapes] nwell]] $x $y]
            }
        }

        # Plate on both drains, at the top of the small device's strip
        set small_strips [dict get $terminals $small strips]
        set large_strips [dict get $terminals $large strips]
        set drain_y [expr {[lindex [lindex $small_strips 1] 3] - 0.16}]
        foreach strip [list [lindex $small_strips 1] [lindex $large_strips 0]] {
            set sx [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
            via1 $sx $drain_y y
            run_to_riser $sx [dict get $riser plate] $drain_y
            lappend riser_vias($column_x,plate) $drain_y
        }

        # Sources at the bottom of the strips, out to the left, g to the right
        foreach strip [list [lindex $small_strips 0] [lindex $large_strips 1]] net {out g} {
            set sx [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
            set sy [expr {[lindex $strip 1] + 0.16}]
            via1 $sx $sy y
            run_to_riser $sx [dict get $riser $net] $sy
            lappend riser_vias($column_x,$net) $sy
        }

        # Gates to the t or tb riser of this segment
        foreach name [list $small $large] {
            set gate_net [lindex [dict get $devices $name nets] 1]
            set key [expr {[string match tb* $gate_net] ? "tb" : "t"}]
            lassign [gate_via [dict get $terminals $name gate]] gx gy
            run_to_riser $gx [dict get $riser $key] $gy
            lappend riser_vias($column_x,$key) $gy
            dict set gate_nets $column_x,$key $gate_net
        }
    }
    set gate_names [dict merge $gate_names $gate_nets]

    # Guard rail joining the bulk ties of the row
    lassign [bounds $rail] rx1 ry1 rx2 ry2
    return [list $bottom [expr {($ry1 + $ry2) / 2.0}]]
}

set wells {}
set gate_names [dict create]
set nmos_top [expr {$pad_y - 1.4}]
lassign [switch_row nmos $nmos_top] nmos_bottom vss_y
set pmos_top [expr {$nmos_bottom - 1.6}]
lassign [switch_row pmos $pmos_top] pmos_bottom vdd_y
set port_y [expr {$pmos_bottom - 0.6}]
rect nwell {*}[bounds $wells]

# Bulk rails across the block
rect metal1 $left [expr {$vss_y - 0.13}] $right [expr {$vss_y + 0.13}]
rect metal1 $left [expr {$vdd_y - 0.13}] $right [expr {$vdd_y + 0.13}]

# Risers, straps and the fixed-part bus
set bus_left [expr {[strap_x g 0] - 1.0}]
set bus_right [expr {[strap_x g [expr {$columns - 1}]] + 1.0}]
foreach plate $segments {
    set column [dict get $segment_column $plate]
    set column_x [expr {$column * $pitch_x}]
    set riser [dict create]
    dict for {net offset} $riser_offset {dict set riser $net [expr {$column_x + $offset}]}
    set lowest_via [expr {min([tcl::mathfunc::min {*}$riser_vias($column_x,out)], \
        [tcl::mathfunc::min {*}$riser_vias($column_x,plate)], [tcl::mathfunc::min {*}$riser_vias($column_x,g)])}]

    # Out riser from the band
    set x [dict get $riser out]
    rect metal3 [expr {$x - 0.2}] [expr {$lowest_via - 0.2}] [expr {$x + 0.2}] [expr {$band_bottom + 0.1}]

    # Plate riser up to the segment's strap
    set x [dict get $riser plate]
    set strap [strap_x $plate $column]
    rect metal3 [expr {$x - 0.2}] [expr {$lowest_via - 0.2}] [expr {$x + 0.2}] [expr {$pad_y + 0.25}]
    square via3 $x $pad_y 0.5
    rect metal4 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$strap + $half_strap}] [expr {$pad_y + 0.3}]
    rect metal4 [expr {$strap - $half_strap}] [expr {$pad_y - $half_strap}] \
        [expr {$strap + $half_strap}] [expr {$pad_y + $half_strap}]
    square via4 $strap $pad_y 1.2
    rect metal5 [expr {$strap - $half_strap}] [expr {$pad_y - $half_strap}] \
        [expr {$strap + $half_strap}] [dict get $strap_top $column,$plate]

    # Fixed-part riser down from the bus
    set x [dict get $riser g]
    rect metal3 [expr {$x - 0.2}] [expr {$lowest_via - 0.2}] [expr {$x + 0.2}] [expr {$pad_y + 0.25}]
    square via3 $x $pad_y 0.5
    rect metal4 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] $bus_y
    set bus_right [expr {max($bus_right, $x + 0.3)}]

    # Gate risers down to the port labels
    foreach key {t tb} {
        set x [dict get $riser $key]
        set highest [tcl::mathfunc::max {*}$riser_vias($column_x,$key)]
        rect metal3 [expr {$x - 0.2}] [expr {$port_y - 0.3}] [expr {$x + 0.2}] [expr {$highest + 0.2}]
    }
}
for {set column 0} {$column < $columns} {incr column} {
    if {![dict exists $strap_top $column,g]} continue
    set x [strap_x g $column]
    rect metal5 [expr {$x - $half_strap}] [expr {$bus_y - $half_strap}] \
        [expr {$x + $half_strap}] [dict get $strap_top $column,g]
    square via4 $x $bus_y 1.2
}
rect metal4 $bus_left [expr {$bus_y - $half_strap}] $bus_right [expr {$bus_y + $half_strap}]

# Check the placement against the schematic
foreach name [dict keys $devices] {
    if {![dict exists $placed $name]} {error "schematic device $name is not placed"}
    if {[dict get $placed $name] != 1} {error "schematic device $name is placed [dict get $placed $name] times"}
}

# Label the ports in schematic order
set index 0
foreach port $ports {
    incr index
    switch -glob $port {
        g {label_net g metal4 [expr {$bus_left + 0.5}] $bus_y $index}
        out {label_net out metal3 [expr {$left + 0.5}] [expr {$band_bottom + 0.5}] $index}
        vss {label_net vss metal1 [expr {$left + 0.5}] $vss_y $index}
        vdd {label_net vdd metal1 [expr {$left + 0.5}] $vdd_y $index}
        t* {
            set found 0
            dict for {key net} $gate_names {
                if {$net ne $port} continue
                lassign [split $key ,] column_x which
                label_net $port metal3 [expr {$column_x + [dict get $riser_offset $which]}] $port_y $index
                set found 1
            }
            if {!$found} {error "port $port drives no switch"}
        }
        default {error "port $port has no place for its label"}
    }
}

# Write the layout
puts "sabrit_c2_bank: $columns x $rows units, [llength $segments] segments"
finish_block
