# SABRIT ambient-light cancellation DAC layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_alc
read_subckts $root/ip/alc/sabrit_alc.spice
set ports [dict get $subckts sabrit_alc ports]

# Set the array shapes and pitches
# Rows and columns are odd, so the one-unit bit takes the centre. Seven by
# eleven holds the sink's 77 units with no spare place, and nine by nine
# keeps the source's 75 near the sink's height. The shapes stay fixed when a
# count changes, and freed places become dummies. A column pitch leaves room
# for a tap strip between one unit's drain and the next unit's source.
set arrays {
    nmos {columns 7 rows 11 pitch_x 13.3 pitch_y 3.8}
    pmos {columns 9 rows 9 pitch_x 9.3 pitch_y 4.85}
}
set unit_sizes {nmos {3 12} pmos {4 8}}

# Set the routing sizes
set wire3 0.34
set track3 0.64
set wire2 0.3
set track2 0.6

# Test for an array unit
proc is_unit {model params} {
    global unit_sizes
    set kind [device_kind $model]
    if {![string match *_lvt $model] || ![dict exists $unit_sizes $kind]} {return 0}
    lassign [dict get $unit_sizes $kind] unit_w unit_l
    return [expr {[dict get $params w] == $unit_w && [dict get $params l] == $unit_l}]
}

# Refuse repeated instance names
# The device table holds one device a name, so a repeated name would drop one.
set seen [dict create]
foreach element [dict get $subckts sabrit_alc elements] {
    set instance [lindex $element 0]
    if {[dict exists $seen $instance]} {error "$instance is named twice in the schematic"}
    dict set seen $instance 1
}
set devices [kit_devices sabrit_alc]

# Read each device's copies
# kit_devices keeps w and l only, so m is read from the elements.
set copies [dict create]
foreach element [dict get $subckts sabrit_alc elements] {
    lassign $element instance nodes model params
    set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    if {$count != int($count) || $count < 1} {error "$instance: m=$count is not a count"}
    dict set copies [string range $instance 1 end] [expr {int($count)}]
}

puts "sabrit_alc: sorting [dict size $devices] schematic devices"

# Sort units, drain switches and the rest
set members {nmos {} pmos {}}
set switch_of [dict create]
set others {}
foreach name [dict keys $devices] {
    set device [dict get $devices $name]
    lassign [dict get $device nets] drain gate source bulk
    if {[is_unit [dict get $device model] $device]} {
        dict lappend members [dict get $device kind] $name
    } elseif {$drain in {inp inn}} {
        if {[dict exists $switch_of $source]} {error "$source has two switches"}
        dict set switch_of $source $name
    } else {
        lappend others $name
    }
}

# Count each net's terminals
set terminals [dict create]
dict for {name device} $devices {
    foreach net [dict get $device nets] {dict incr terminals $net}
}

# Group each array's units
# A unit whose source is no supply starts a link to the one unit whose drain
# is that net, and the links make a stack. Units on the supply that are no
# stack's last form a group with their copies.
foreach kind {nmos pmos} {
    set units [dict get $members $kind]
    set supply [lindex [dict get $devices [lindex $units 0] nets] 3]
    set drain_of [dict create]
    set links {}
    foreach name $units {
        lassign [dict get $devices $name nets] drain gate source bulk
        if {$bulk ne $supply} {error "$name: bulk on $bulk, the array's supply is $supply"}
        dict lappend drain_of $drain $name
        if {$source ne $supply} {lappend links $source}
    }
    foreach net $links {
        if {[dict get $terminals $net] != 2 || [llength [dict get $drain_of $net]] != 1} {
            error "$net: a stack's inner net must join one source to one drain"
        }
    }
    set groups {}
    foreach name $units {
        lassign [dict get $devices $name nets] drain gate source
        if {$drain in $links} continue
        if {$source eq $supply} {
            lappend groups [dict create name $name units [list $name] count [dict get $copies $name] \
                stack 0 drain $drain weight [dict get $copies $name]]
            continue
        }
        set chain [list $name]
        while {$source ne $supply} {
            set next [lindex [dict get $drain_of $source] 0]
            lappend chain $next
            set source [lindex [dict get $devices $next nets] 2]
        }
        foreach unit $chain {
            if {[dict get $copies $unit] != 1} {error "$unit: a stack unit has m=[dict get $copies $unit]"}
        }
        lappend groups [dict create name $name units $chain count [llength $chain] stack 1 drain $drain \
            weight [expr {1.0 / [llength $chain]}]]
    }
    set grouped [concat {*}[lmap group $groups {dict get $group units}]]
    foreach name $units {
        if {$name ni $grouped} {error "$name: unit in no group"}
    }

    # Find the array's nets
    # Drains that reach a switch leave at the bottom, lightest first, and the
    # gates and other drains leave at the top.
    set weighted {}
    set rest {}
    foreach group $groups {
        if {[dict exists $switch_of [dict get $group drain]]} {
            lappend weighted $group
        } else {
            lappend rest $group
        }
    }
    set weighted [lmap item [lsort -real -index 0 [lmap group $weighted {list [dict get $group weight] $group}]] {
        lindex $item 1
    }]
    set top_nets {}
    foreach group [concat $weighted $rest] {
        foreach unit [dict get $group units] {
            set net [lindex [dict get $devices $unit nets] 1]
            if {![dict exists $switch_of $net] && $net ni $top_nets} {lappend top_nets $net}
        }
        set net [dict get $group drain]
        if {![dict exists $switch_of $net] && $net ni $top_nets} {lappend top_nets $net}
    }
    dict set arrays $kind groups [concat $weighted $rest]
    dict set arrays $kind top_nets $top_nets
    dict set arrays $kind bottom_nets [lmap group $weighted {dict get $group drain}]
    dict set arrays $kind model [dict get $devices [lindex $units 0] model]
    dict set arrays $kind supply $supply
}

# Arrange an array's groups
# Stacks go first, nested about the centre unit, along the centre row while
# it has room and then along the centre column. A stack in the row runs from
# right to left, each link on a metal2 jumper at a height of its own. A stack
# in the column runs downwards with each unit turned against the one above,
# so every link joins two strips on the same side. The other groups are
# dealt in mirrored pairs, spread evenly over the free places of the lower
# half in row order. The first group of one unit takes the centre, another
# odd group's last unit faces a dummy, and spare pairs are dummies.
proc arrange {groups columns rows} {
    if {$columns % 2 == 0 || $rows % 2 == 0} {error "an array needs odd rows and columns"}
    set centre_row [expr {($rows - 1) / 2}]
    set centre_column [expr {($columns - 1) / 2}]
    set placement [dict create]
    set links {}

    # Take the centre
    set centre ""
    foreach group $groups {
        if {![dict get $group stack] && [dict get $group count] % 2} {
            set centre [dict get $group name]
            break
        }
    }
    if {$centre eq ""} {error "no group of one unit for the centre"}
    dict set placement $centre_row,$centre_column [list $centre normal]

    # Nest the stacks
    set along_row 0
    set along_column 0
    set level 0
    foreach group $groups {
        if {![dict get $group stack]} continue
        set chain [dict get $group units]
        set length [llength $chain]
        set half [expr {$length / 2}]
        if {$length % 2} {error "[dict get $group name]: a stack of $length units has no mirrored places"}
        set slots {}
        set turns {}
        if {$along_row + $half <= $centre_column} {
            for {set k 0} {$k < $half} {incr k} {
                lappend slots $centre_row,[expr {$centre_column + $along_row + $half - $k}]
            }
            for {set k 0} {$k < $half} {incr k} {
                lappend slots $centre_row,[expr {$centre_column - $along_row - 1 - $k}]
            }
            foreach name $chain {lappend turns normal}
            for {set k 0} {$k < $length - 1} {incr k} {
                lappend links [list [lindex $slots $k] left [lindex $slots $k+1] right row $level]
            }
            incr along_row $half
            incr level
        } elseif {$along_column + $half <= $centre_row} {
            for {set k 0} {$k < $half} {incr k} {
                lappend slots [expr {$centre_row + $along_column + $half - $k}],$centre_column
            }
            for {set k 0} {$k < $half} {incr k} {
                lappend slots [expr {$centre_row - $along_column - 1 - $k}],$centre_column
            }
            for {set k 0} {$k < $length} {incr k} {lappend turns [expr {$k % 2 ? "turned" : "normal"}]}
            for {set k 0} {$k < $length - 1} {incr k} {
                set side [expr {$k % 2 ? "right" : "left"}]
                lappend links [list [lindex $slots $k] $side [lindex $slots $k+1] $side column 0]
            }
            incr along_column $half
        } else {
            error "[dict get $group name]: no room for a stack of $length units"
        }
        foreach name $chain slot $slots turn $turns {
            dict set placement $slot [list $name $turn]
        }
    }

    # List the free places of the lower half
    set slots [expr {$columns * $rows}]
    set half [expr {($slots - 1) / 2}]
    set free {}
    for {set index 0} {$index < $half} {incr index} {
        if {![dict exists $placement [expr {$index / $columns}],[expr {$index % $columns}]]} {
            lappend free $index
        }
    }

    # Deal the pairs
    set items {}
    set used 0
    set serial 0
    foreach group $groups {
        if {[dict get $group stack]} continue
        set name [dict get $group name]
        set count [dict get $group count]
        if {$name eq $centre} {incr count -1}
        set pairs [expr {($count + 1) / 2}]
        for {set k 0} {$k < $pairs} {incr k} {
            set lone [expr {$count % 2 && $k == $pairs - 1}]
            lappend items [list [expr {($k + 0.5) / $pairs}] $serial $name $lone]
        }
        incr used $pairs
        incr serial
    }
    set spare [expr {[llength $free] - $used}]
    if {$spare < 0} {error "$columns x $rows places cannot hold every group"}
    for {set k 0} {$k < $spare} {incr k} {
        lappend items [list [expr {($k + 0.5) / $spare}] $serial "" 0]
    }
    set items [lsort -real -index 0 [lsort -integer -index 1 $items]]
    set lone_names {}
    foreach item $items index $free {
        lassign $item key serial name lone
        set partner [expr {$slots - 1 - $index}]
        if {$name eq ""} continue
        dict set placement [expr {$index / $columns}],[expr {$index % $columns}] [list $name normal]
        if {$lone} {
            lappend lone_names $name
        } else {
            dict set placement [expr {$partner / $columns}],[expr {$partner % $columns}] [list $name normal]
        }
    }
    return [list $placement $links $lone_names]
}

# Check every group's count and centroid
proc check_centroids {placement lone_names groups columns rows} {
    set group_of [dict create]
    foreach group $groups {
        foreach unit [dict get $group units] {dict set group_of $unit [dict get $group name]}
    }
    set cells [dict create]
    dict for {slot item} $placement {
        set unit [lindex $item 0]
        dict lappend cells [dict get $group_of $unit] [list $unit {*}[split $slot ,]]
    }
    foreach group $groups {
        set name [dict get $group name]
        set placed [dict get $cells $name]
        if {[llength $placed] != [dict get $group count]} {error "$name: [llength $placed] units placed"}
        if {[dict get $group stack]} {
            foreach unit [dict get $group units] {
                if {[llength [lsearch -all -index 0 $placed $unit]] != 1} {error "$unit: not placed once"}
            }
        }
        if {$name in $lone_names} continue
        set row 0.0
        set column 0.0
        foreach cell $placed {
            set row [expr {$row + [lindex $cell 1]}]
            set column [expr {$column + [lindex $cell 2]}]
        }
        set row [expr {$row / [llength $placed] - ($rows - 1) / 2.0}]
        set column [expr {$column / [llength $placed] - ($columns - 1) / 2.0}]
        if {abs($row) > 1e-9 || abs($column) > 1e-9} {
            error "$name: centroid off the centre by $row rows and $column columns"
        }
    }
}

# Read a generated MOS's geometry
# Strips are the contact strips from the left, pads the gate contacts above
# or below the channel, and ring the guard ring's metal1.
proc mos_shapes {entry} {
    set shapes [dict get $entry shapes]
    lassign [bounds [layer_rects $shapes {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt}]] dx1 dy1 dx2 dy2
    lassign [bounds [layer_rects $shapes {poly polycont}]] px1 py1 px2 py2
    set strips {}
    foreach item [lsort -real -index 0 [layer_rects $shapes {ndiffc pdiffc}]] {
        lassign $item x1 y1 x2 y2
        lappend strips [expr {($x1 + $x2) / 2.0}]
    }
    set top {}
    set bottom {}
    foreach item [layer_rects $shapes polycont] {
        lassign $item x1 y1 x2 y2
        if {$y1 > $dy2} {lappend top [list $x1 $x2]} else {lappend bottom [list $x1 $x2]}
    }
    set top_metal {}
    set bottom_metal {}
    set ring {}
    foreach item [layer_rects $shapes metal1] {
        lassign $item x1 y1 x2 y2
        if {$y2 < $py1 - 1e-6 || $y1 > $py2 + 1e-6} {
            lappend ring $item
        } elseif {$y1 >= $dy2 - 1e-6} {
            lappend top_metal $item
        } elseif {$y2 <= $dy1 + 1e-6} {
            lappend bottom_metal $item
        }
    }
    set result [dict create diff [list $dx1 $dy1 $dx2 $dy2] poly [list $px1 $py1 $px2 $py2] \
        strips $strips middle [expr {($dy1 + $dy2) / 2.0}] top_pads $top bottom_pads $bottom \
        body [dict get $entry bounds]]
    if {[llength $top_metal]} {dict set result top_metal [bounds $top_metal]}
    if {[llength $bottom_metal]} {dict set result bottom_metal [bounds $bottom_metal]}
    if {[llength $ring]} {dict set result ring [bounds $ring]}
    if {[dict exists $shapes nwell]} {dict set result nwell [bounds [dict get $shapes nwell]]}
    return $result
}

# Stack via1 and via2
proc via_stack {x y {along x}} {
    via1 $x $y $along
    if {$along eq "x"} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    } else {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    }
    square via2 $x $y 0.28
}

# Draw and keep metal3 verticals
set verticals {}
proc vertical3 {net x y1 y2} {
    global verticals wire3
    set bottom [expr {min($y1, $y2) - 0.2}]
    set top [expr {max($y1, $y2) + 0.2}]
    rect metal3 [expr {$x - $wire3 / 2}] $bottom [expr {$x + $wire3 / 2}] $top
    lappend verticals [list $net $x $bottom $top]
}

# Draw a metal2 horizontal
proc horizontal2 {x1 x2 y} {
    global wire2
    rect metal2 [expr {min($x1, $x2) - 0.3}] [expr {$y - $wire2 / 2}] \
        [expr {max($x1, $x2) + 0.3}] [expr {$y + $wire2 / 2}]
}

# Draw a tap strip
# The contact region is 0.17 across, and diffusion and local interconnect
# run on past its ends.
proc tap_strip {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "nmos" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $diff [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
        rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect $contact $x1 $y1 $x2 $y2
        rect viali $x1 $y1 $x2 $y2
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        rect $diff $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
        rect locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        rect $contact $x1 $y1 $x2 $y2
        rect viali $x1 $y1 $x2 $y2
        rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

# Join a strip to a metal3 link beside it
proc link_end {strip_x link_x y} {
    via1 $strip_x $y y
    rect metal2 [expr {min($strip_x - 0.16, $link_x - 0.185)}] [expr {$y - 0.15}] \
        [expr {max($strip_x + 0.16, $link_x + 0.185)}] [expr {$y + 0.15}]
    square via2 $link_x $y 0.28
}

# Draw a unit array with its dummy ring and taps
# A unit has its source on the left strip and its drain on the right, unless
# it is turned. Each column has a metal3 track for every net that leaves the
# array. A drain joins its track on a metal2 stub, and a gate through a via
# stack on its strap. A strip on the supply is bridged to its tap on metal1.
# Dummies tie drain and source to the gate strap on metal1.
proc draw_array {kind left_edge y0} {
    global arrays devices track3 wire2
    set spec [dict get $arrays $kind]
    foreach key {columns rows pitch_x pitch_y groups top_nets bottom_nets model supply} {
        set $key [dict get $spec $key]
    }
    set first [dict get $devices [lindex [dict get [lindex $groups 0] units] 0]]
    set entry [device_cell $model [list w [dict get $first w] l [dict get $first l] nf 1 guard 0 topc 1 botc 0]]
    set geometry [mos_shapes $entry]
    lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
    lassign [dict get $geometry poly] px1 py1 px2 py2
    lassign [dict get $geometry strips] left_x right_x
    lassign [dict get $geometry top_metal] gx1 gy1 gx2 gy2
    set drain_y [dict get $geometry middle]
    set gate_y [expr {($gy1 + $gy2) / 2.0}]

    # Check the pitches
    set tap_offset [expr {$dx2 + 0.27 + 0.085}]
    set x0 [grid [expr {$left_edge + 0.085 + $pitch_x - $tap_offset}]]
    if {$pitch_x < $tap_offset + 0.085 + 0.27 - $dx1 - 1e-6} {error "$kind: column pitch below the tap spacing"}
    if {$pitch_y < $py2 - $py1 + 0.21 - 1e-6} {error "$kind: row pitch below the poly spacing"}

    # Set track offsets, drain nets nearest the drain
    # Column links run on metal3 0.4 um outside the strips, where the
    # leftmost track that the check allows is still clear of them.
    set nets [concat $top_nets $bottom_nets]
    set offsets [dict create]
    set index 0
    foreach net $nets {
        dict set offsets $net [expr {$right_x - 0.845 - $track3 * ([llength $nets] - 1 - $index)}]
        incr index
    }
    if {[dict get $offsets [lindex $nets 0]] < $gx1 + 0.16} {error "$kind: too many tracks for the unit"}

    # Set the link heights
    # Row links sit below and above the drain stub, column links at the
    # strips' ends.
    set via_low [expr {$dy1 + 0.26}]
    set via_high [expr {$dy2 - 0.26}]
    set levels {}
    for {set y $via_low} {$y + 0.29 <= $drain_y - 0.15 + 1e-6} {set y [expr {$y + 0.45}]} {lappend levels $y}
    for {set y [expr {$drain_y + 0.44}]} {$y <= $via_high + 1e-6} {set y [expr {$y + 0.45}]} {lappend levels $y}

    lassign [arrange $groups $columns $rows] placement links lone_names
    check_centroids $placement $lone_names $groups $columns $rows

    # Place units and dummies
    set vias [dict create]
    set bridges {}
    set serial 0
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set x [expr {$x0 + ($column + 1) * $pitch_x}]
            set y [expr {$y0 + ($row + 1) * $pitch_y}]
            place $entry ${kind}_unit[incr serial] $x $y
            if {![dict exists $placement $row,$column]} {
                rect metal1 [expr {$x + $left_x - 0.115}] [expr {$y + $drain_y}] \
                    [expr {$x + $gx1 + 0.3}] [expr {$y + $gy2}]
                rect metal1 [expr {$x + $gx2 - 0.3}] [expr {$y + $drain_y}] \
                    [expr {$x + $right_x + 0.115}] [expr {$y + $gy2}]
                lappend bridges [list $x $y left]
                continue
            }
            lassign [dict get $placement $row,$column] name turn
            lassign [dict get $devices $name nets] drain gate source
            set strip_nets [expr {$turn eq "normal" ? [list $source $drain] : [list $drain $source]}]
            foreach side {left right} net $strip_nets strip [list $left_x $right_x] {
                if {$net eq $supply} {
                    lappend bridges [list $x $y $side]
                } elseif {[dict exists $offsets $net]} {
                    if {$side ne "right"} {error "$name: drain $net on a turned unit"}
                    set track_x [expr {$x + [dict get $offsets $net]}]
                    via1 [expr {$x + $strip}] [expr {$y + $drain_y}] y
                    rect metal2 [expr {$track_x - 0.185}] [expr {$y + $drain_y - $wire2 / 2}] \
                        [expr {$x + $strip + 0.16}] [expr {$y + $drain_y + $wire2 / 2}]
                    square via2 $track_x [expr {$y + $drain_y}] 0.28
                    dict lappend vias [expr {$column + 1}],$net [expr {$y + $drain_y}]
                }
            }
            set track_x [expr {$x + [dict get $offsets $gate]}]
            rect metal1 [expr {$track_x - 0.16}] [expr {$y + $gate_y - 0.13}] \
                [expr {$track_x + 0.16}] [expr {$y + $gate_y + 0.13}]
            via_stack $track_x [expr {$y + $gate_y}]
            dict lappend vias [expr {$column + 1}],$gate [expr {$y + $gate_y}]
        }
    }

    # Draw the stack links
    foreach link $links {
        lassign $link from from_side to to_side how level
        lassign [split $from ,] from_row from_column
        lassign [split $to ,] to_row to_column
        set from_x [expr {$x0 + ($from_column + 1) * $pitch_x + ($from_side eq "left" ? $left_x : $right_x)}]
        set to_x [expr {$x0 + ($to_column + 1) * $pitch_x + ($to_side eq "left" ? $left_x : $right_x)}]
        set from_y [expr {$y0 + ($from_row + 1) * $pitch_y}]
        set to_y [expr {$y0 + ($to_row + 1) * $pitch_y}]
        set name [lindex [dict get $placement $from] 0]
        set net [lindex [dict get $devices $name nets] 2]
        if {$how eq "row"} {
            if {$level >= [llength $levels]} {error "$kind: more stacks in the centre row than link heights"}
            set y [expr {$from_y + [lindex $levels $level]}]
            via1 $from_x $y y
            via1 $to_x $y y
            rect metal2 [expr {min($from_x, $to_x) - 0.16}] [expr {$y - $wire2 / 2}] \
                [expr {max($from_x, $to_x) + 0.16}] [expr {$y + $wire2 / 2}]
        } else {
            set link_x [expr {$from_x + ($from_side eq "left" ? -0.4 : 0.4)}]
            link_end $from_x $link_x [expr {$from_y + $via_low}]
            link_end $to_x $link_x [expr {$to_y + $via_high}]
            vertical3 $net $link_x [expr {$from_y + $via_low}] [expr {$to_y + $via_high}]
        }
    }

    # Draw the tap grid and bridges
    set first_x [expr {$x0 - $pitch_x + $tap_offset}]
    set last_x [expr {$x0 + ($columns + 1) * $pitch_x + $tap_offset}]
    set bottom_y [expr {$y0 + $py1 - 0.285}]
    set top_y [expr {$y0 + ($rows + 1) * $pitch_y + $py2 + 0.285}]
    for {set gap 0} {$gap <= $columns + 2} {incr gap} {
        set tap_x [expr {$first_x + $gap * $pitch_x}]
        tap_strip $kind [expr {$tap_x - 0.085}] [expr {$bottom_y - 0.085}] \
            [expr {$tap_x + 0.085}] [expr {$top_y + 0.085}]
    }
    foreach bridge $bridges {
        lassign $bridge x y side
        if {$side eq "left"} {
            rect metal1 [expr {$x - $pitch_x + $tap_offset - 0.115}] [expr {$y + $dy1}] \
                [expr {$x - $gx2 - 0.16}] [expr {$y + $dy2}]
        } else {
            rect metal1 [expr {$x + $gx2 + 0.16}] [expr {$y + $dy1}] \
                [expr {$x + $tap_offset + 0.115}] [expr {$y + $dy2}]
        }
    }
    foreach bar_y [list $bottom_y $top_y] {
        tap_strip $kind [expr {$first_x - 0.085}] [expr {$bar_y - 0.085}] \
            [expr {$last_x + 0.085}] [expr {$bar_y + 0.085}]
    }
    set left [expr {$first_x - 0.085}]
    set right [expr {$last_x + 0.085}]
    if {$kind eq "pmos"} {
        rect nwell [expr {$left - 0.3}] [expr {$bottom_y - 0.4}] [expr {$right + 0.3}] [expr {$top_y + 0.4}]
    }

    # Collect the column tracks
    # The edge rows are dummies, so the channels may run over them.
    set tracks {}
    dict for {key ys} $vias {
        lassign [split $key ,] column net
        set x [expr {$x0 + $column * $pitch_x + [dict get $offsets $net]}]
        lappend tracks [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set free_bottom [expr {$y0 + $pitch_y + $drain_y - $wire2 / 2 - 0.14}]
    set free_top [expr {$y0 + $rows * $pitch_y + $gate_y + 0.14 + 0.14}]
    return [dict create tracks $tracks left $left right $right \
        bottom_bar $bottom_y top_bar $top_y free_bottom $free_bottom free_top $free_top \
        first_tap $first_x last_tap $last_x x0 $x0 \
        nwell_left [expr {$left - 0.3}] nwell_right [expr {$right + 0.3}] \
        nwell_top [expr {$top_y + 0.4}] nwell_bottom [expr {$bottom_y - 0.4}]]
}

puts "sabrit_alc: drawing the sink array"
set sink [draw_array nmos 0 0]
puts "sabrit_alc: drawing the source array"
set source [draw_array pmos [expr {[dict get $sink right] + 1.6}] 0]

# Test a place for a metal3 vertical
# A vertical of the same net may share the place exactly.
proc clear3 {net x y1 y2} {
    global verticals track3
    foreach item $verticals {
        lassign $item other ox bottom top
        if {$bottom > $y2 + 0.5 || $top < $y1 - 0.5} continue
        set distance [expr {abs($ox - $x)}]
        if {$distance >= $track3 - 1e-6} continue
        if {$other eq $net && $distance < 1e-6} continue
        return 0
    }
    return 1
}

# Reserve a vertical drawn later
proc reserve3 {net x y1 y2} {
    global verticals
    lappend verticals [list $net $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}]]
}

# Set the bus levels over the edge rows
proc bus_levels {info nets direction} {
    global track2 wire2
    set levels [dict create]
    set start [expr {$direction < 0 ? [dict get $info free_bottom] - $wire2 / 2 : [dict get $info free_top] + $wire2 / 2}]
    set index 0
    foreach net $nets {
        dict set levels $net [expr {$start + $direction * $track2 * $index}]
        incr index
    }
    return $levels
}
set sink_bus [bus_levels $sink [dict get $arrays nmos bottom_nets] -1]
set source_bus [bus_levels $source [dict get $arrays pmos bottom_nets] -1]
set sink_top_bus [bus_levels $sink [dict get $arrays nmos top_nets] 1]

# Reserve the column tracks
set reach [dict create]
foreach {info bus kind} [list $sink $sink_bus nmos $source $source_bus pmos] {
    foreach track [dict get $info tracks] {
        lassign $track net x low high
        if {[dict exists $bus $net]} {
            reserve3 $net $x [dict get $bus $net] $high
            dict lappend reach $net $x
        } elseif {$kind eq "nmos"} {
            reserve3 $net $x $low [dict get $sink_top_bus $net]
            dict lappend reach $net $x
        } else {
            reserve3 $net $x $low 1000
        }
    }
}

# Put the input trunks about the axis
set axis [expr {([dict get $sink right] + [dict get $source left]) / 2.0}]
set trunk_offset 1.0

puts "sabrit_alc: drawing the drain switches"

# Generate a switch
# Each switch is one device with the schematic's fingers. The generator
# alternates the NMOS's gate contacts above and below its short fingers, so
# both sides are strapped. The PMOS has its contacts on top.
proc switch_entry {name} {
    global devices copies
    set device [dict get $devices $name]
    set bottom [expr {[dict get $device kind] eq "nmos"}]
    set params [list w [dict get $device w] l [dict get $device l] nf [dict get $copies $name] \
        guard 0 topc 1 botc $bottom]
    return [device_cell [dict get $device model] $params]
}

# Measure a switch's metal1 and poly
proc switch_metal {geometry} {
    lassign [dict get $geometry poly] px1 py1 px2 py2
    set top [expr {[dict exists $geometry top_metal] ? max([lindex [dict get $geometry top_metal] 3], $py2) : $py2}]
    set bottom [expr {[dict exists $geometry bottom_metal] ? min([lindex [dict get $geometry bottom_metal] 1], $py1) : $py1}]
    return [list $bottom $top]
}

# Strap a switch's gate
# The straps meet in a bar at the outer end, where a via stack takes the
# gate down on metal3.
proc switch_gate {geometry x y outer} {
    lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
    set bar_x [expr {$x + ($outer < 0 ? $dx1 - 0.485 : $dx2 + 0.485)}]
    set stack_y [expr {$y + [dict get $geometry middle]}]
    set low $stack_y
    set high $stack_y
    foreach side {top bottom} {
        if {![dict exists $geometry ${side}_metal]} continue
        lassign [dict get $geometry ${side}_metal] mx1 my1 mx2 my2
        set pads [dict get $geometry ${side}_pads]
        set first [expr {$x + [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 0}]] - 0.06}]
        set last [expr {$x + [tcl::mathfunc::max {*}[lmap pad $pads {lindex $pad 1}]] + 0.06}]
        rect metal1 [expr {min($first, $bar_x - 0.115)}] [expr {$y + $my1}] \
            [expr {max($last, $bar_x + 0.115)}] [expr {$y + $my2}]
        set low [expr {min($low, $y + $my1)}]
        set high [expr {max($high, $y + $my2)}]
    }
    rect metal1 [expr {$bar_x - 0.115}] [expr {$low - 0.05}] [expr {$bar_x + 0.115}] [expr {$high + 0.05}]
    via_stack $bar_x $stack_y y
    return [list $bar_x $stack_y]
}

# Find the tallest switch of a side
proc row_height {kind} {
    global arrays switch_of
    set height 0.0
    foreach net [dict get $arrays $kind bottom_nets] {
        lassign [switch_metal [mos_shapes [switch_entry [dict get $switch_of $net]]]] bottom top
        set height [expr {max($height, $top - $bottom)}]
    }
    return $height
}

# Draw a side's switches in one row
# The row stands on the input strap, heaviest bit at the inner end, and the
# input takes the inner strips of every switch, so it carries the fewest
# junctions. The heaviest bit's drain strips rise straight into the lowest
# bus. Every other switch joins its strips on a strap over the row, and a
# metal3 riser takes the strap to its bus.
proc switch_rows {kind bus input_y edge_y inner outer} {
    global arrays switch_of devices track2 switch_gap
    set nets [lreverse [dict get $arrays $kind bottom_nets]]
    set direct [lindex $nets 0]
    set strap_y [expr {[dict get $bus $direct] - $track2}]
    set placed {}
    set input_xs {}
    set leads {}
    set bus_x [dict create]
    set cursor $inner
    set low_extent $inner
    set high_extent $inner
    foreach net $nets {
        set name [dict get $switch_of $net]
        set geometry [mos_shapes [set entry [switch_entry $name]]]
        lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
        lassign [switch_metal $geometry] bottom top
        set y [expr {$input_y + $switch_gap - $bottom}]
        set middle [expr {$y + [dict get $geometry middle]}]
        set even {}
        set index 0
        foreach strip [dict get $geometry strips] {
            if {$index % 2 == 0} {lappend even $strip}
            incr index
        }
        set gate [lindex [dict get $devices $name nets] 1]

        # Slide out until lead and riser fit
        for {set tries 0} {$tries < 4000} {incr tries} {
            set x [expr {$outer < 0 ? $cursor - $dx2 : $cursor - $dx1}]
            set lead_x [expr {$x + ($outer < 0 ? $dx1 - 0.485 : $dx2 + 0.485)}]
            set low [expr {min($x + $dx1, $lead_x) - 0.3}]
            set high [expr {max($x + $dx2, $lead_x) + 0.3}]
            set riser ""
            if {[clear3 $gate $lead_x $edge_y $middle]} {
                set first [expr {$x + [lindex $even 0]}]
                set last [expr {$x + [lindex $even end]}]
                if {$net eq $direct} {
                    set riser direct
                } else {
                    set from [expr {$outer < 0 ? $last + 0.2 : $first - 0.2}]
                    for {set step 0} {$step < 2000} {incr step} {
                        set riser_x [expr {$from + $outer * 0.05 * $step}]
                        if {abs($riser_x - $lead_x) < 0.75} break
                        if {[clear3 $net $riser_x $strap_y [dict get $bus $net]]} {
                            set riser [grid $riser_x]
                            break
                        }
                    }
                }
            }
            if {$riser ne ""} break
            set cursor [expr {$cursor + $outer * 0.05}]
        }
        if {$riser eq ""} {error "$name: no room for its riser"}
        place $entry $name $x $y
        lappend placed $name

        # Take the strips up to the strap or bus and down to the input
        set drain_top [expr {$riser eq "direct" ? [dict get $bus $net] : $strap_y}]
        set index 0
        foreach strip [dict get $geometry strips] {
            set strip_x [expr {$x + $strip}]
            via1 $strip_x $middle y
            if {$index % 2 == 0} {
                rect metal2 [expr {$strip_x - 0.13}] [expr {$middle - 0.16}] [expr {$strip_x + 0.13}] $drain_top
            } else {
                rect metal2 [expr {$strip_x - 0.13}] $input_y [expr {$strip_x + 0.13}] [expr {$middle + 0.16}]
                lappend input_xs $strip_x
            }
            incr index
        }
        if {$riser eq "direct"} {
            dict set bus_x $net [list $first $last]
        } else {
            set xs [list $first $last $riser]
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {$strap_y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.185}] [expr {$strap_y + 0.15}]
            square via2 $riser $strap_y 0.28
            vertical3 $net $riser $strap_y [dict get $bus $net]
            dict set bus_x $net [list $riser]
        }

        # Take the gate down to the edge
        lassign [switch_gate $geometry $x $y $outer] lead_x lead_y
        vertical3 $gate $lead_x $lead_y $edge_y
        lappend leads [list $gate $lead_x]
        set cursor [expr {$outer < 0 ? $low - 0.3 : $high + 0.3}]
        set low_extent [expr {min($low_extent, $low)}]
        set high_extent [expr {max($high_extent, $high)}]
    }
    return [dict create placed $placed input_xs $input_xs leads $leads bus_x $bus_x \
        low $low_extent high $high_extent]
}

# Share the input strap height
# Both rows stand on one strap height, so the input trunks are equal. The
# switches' tap strip runs under the strap on metal1.
set switch_gap 0.35
set input_y 1e9
foreach {kind bus info} [list nmos $sink_bus $sink pmos $source_bus $source] {
    set lowest [dict get $bus [lindex [dict get $arrays $kind bottom_nets] end]]
    set ceiling [expr {min($lowest - $track2 - 0.3, [dict get $info bottom_bar] - 0.6)}]
    set input_y [expr {min($input_y, $ceiling - [row_height $kind] - $switch_gap)}]
}
set input_y [grid $input_y]
set edge_y [grid [expr {$input_y - 0.7}]]

set input_trunks [dict create inp [expr {$axis - $trunk_offset}] inn [expr {$axis + $trunk_offset}]]
set sink_switches [switch_rows nmos $sink_bus $input_y $edge_y [expr {$axis - $trunk_offset - 0.8}] -1]
set source_switches [switch_rows pmos $source_bus $input_y $edge_y [expr {$axis + $trunk_offset + 0.8}] 1]

# Draw the buses and bottom tracks
foreach {info bus switches} [list $sink $sink_bus $sink_switches $source $source_bus $source_switches] {
    dict for {net y} $bus {
        set xs [concat [dict get $reach $net] [dict get $switches bus_x $net]]
        horizontal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        foreach x [dict get $reach $net] {square via2 $x $y 0.28}
        if {$net ne [lindex [dict keys $bus] end]} {
            foreach x [dict get $switches bus_x $net] {square via2 $x $y 0.28}
        }
    }
    foreach track [dict get $info tracks] {
        lassign $track net x low high
        if {[dict exists $bus $net]} {vertical3 $net $x [dict get $bus $net] $high}
    }
}

# Draw the input straps and trunks
foreach {net switches} [list inp $sink_switches inn $source_switches] {
    set x [dict get $input_trunks $net]
    set xs [concat [dict get $switches input_xs] $x]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {$input_y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.185}] [expr {$input_y + 0.15}]
    square via2 $x $input_y 0.28
    vertical3 $net $x $input_y $edge_y
}

# Tap the switches from the outer rails
set rail_x [dict get $sink first_tap]
tap_strip nmos $rail_x [expr {$input_y - 0.085}] [dict get $sink_switches high] [expr {$input_y + 0.085}]
rect metal1 [expr {$rail_x - 0.115}] [expr {$input_y - 0.115}] [expr {$rail_x + 0.115}] [dict get $sink bottom_bar]
set rail_x [dict get $source last_tap]
tap_strip pmos [dict get $source_switches low] [expr {$input_y - 0.085}] $rail_x [expr {$input_y + 0.085}]
rect metal1 [expr {$rail_x - 0.115}] [expr {$input_y - 0.115}] [expr {$rail_x + 0.115}] [dict get $source bottom_bar]
rect nwell [dict get $source nwell_left] [expr {$input_y - 0.45}] [dict get $source nwell_right] [dict get $source nwell_bottom]

# Draw the sink's gate channel
# Trunks over the dummy column join it to the top channel.
set trunk_x [dict create]
set index 0
foreach net [dict get $arrays nmos top_nets] {
    dict set trunk_x $net [expr {[dict get $sink x0] - 2.5 + $track3 * $index}]
    incr index
}
dict for {net y} $sink_top_bus {
    set xs [concat [dict get $reach $net] [dict get $trunk_x $net]]
    horizontal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    foreach x $xs {square via2 $x $y 0.28}
}
foreach track [dict get $sink tracks] {
    lassign $track net x low high
    if {[dict exists $sink_top_bus $net]} {vertical3 $net $x $low [dict get $sink_top_bus $net]}
}

puts "sabrit_alc: drawing the references, filters and bypass switches"

# List the reference and filter rows
# Every device is one finger at its schematic width, because the kit's
# models are binned by width. MCOPY as two 3.05 um fingers ran 13 % over
# the schematic. MCOPY and MPDC are the tallest devices, so they stand over
# the sink array, which is lower than the source's.
set rows {
    sink {MBN2 MBN1 MRN2 MRN1 MNB MCAS MNBS MCOPY MPDC}
    source {MPB MRP1 MRP2 MBP1 MBP2 MPBS}
}
set in_rows [concat {*}[dict values $rows]]
foreach name $others {
    if {$name ni $in_rows} {error "schematic device $name has no row"}
}
foreach name $in_rows {
    if {$name ni $others} {error "row names $name, which is no other device of the schematic"}
}

# Plan a row device
# A strip on the bulk's supply is tied to the guard ring on metal1. Other
# strips jog outwards on metal2 where the gate's stack is near. The ring
# drops on metal1 to the array's tap bar when that bar has its supply.
proc row_plan {name below} {
    global devices
    set device [dict get $devices $name]
    lassign [dict get $device nets] drain gate source bulk
    set entry [device_cell [dict get $device model] [list w [dict get $device w] l [dict get $device l] nf 1 \
        guard 1 topc 1 botc 0 viagb 100]]
    set geometry [mos_shapes $entry]
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    lassign [dict get $geometry top_metal] tx1 ty1 tx2 ty2
    set middle [dict get $geometry middle]
    set pads [dict get $geometry top_pads]
    set pad_low [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 0}]]
    set pad_high [tcl::mathfunc::max {*}[lmap pad $pads {lindex $pad 1}]]

    # Name the strips, source first
    set strips {}
    set index 0
    foreach strip [dict get $geometry strips] {
        lappend strips [list $strip [expr {$index % 2 ? $drain : $source}]]
        incr index
    }

    # Pick up the gate and strips
    set gate_x [expr {($pad_low + $pad_high) / 2.0}]
    set pickups [list [list $gate $gate_x [expr {($ty1 + $ty2) / 2.0}] gate]]
    set used [list $gate_x]
    set jogs {}
    set ties {}
    foreach item $strips {
        lassign $item strip net
        if {$net eq $bulk} {
            lappend jogs [list tie $strip]
            lappend ties $strip
            continue
        }
        set x $strip
        if {abs($x - $gate_x) < 0.7} {set x [expr {$gate_x + ($strip < $gate_x ? -0.7 : 0.7)}]}
        lappend pickups [list $net $x $middle strip $strip]
        lappend used $x
    }

    # Pick up the bulk
    set extent [list [lindex [dict get $geometry body] 0] [lindex [dict get $geometry body] 2]]
    if {$bulk eq $below} {
        lappend jogs [list drop [expr {($rx1 + $rx2) / 2.0}]]
    } else {
        set bulk_x ""
        for {set x [expr {$rx1 + 0.25}]} {$x <= $rx2 - 0.25} {set x [expr {$x + 0.05}]} {
            set clear 1
            foreach other [concat $used $ties] {
                if {abs($other - $x) < 0.7} {set clear 0}
            }
            if {$clear} {
                set bulk_x $x
                break
            }
        }
        if {$bulk_x eq ""} {
            set bulk_x [expr {max($rx2, [tcl::mathfunc::max {*}$used] + 0.5) + 0.3}]
            lset extent 1 [expr {max([lindex $extent 1], $bulk_x + 0.5)}]
        }
        lappend pickups [list $bulk $bulk_x [expr {($ry1 + $ry2) / 2.0}] bulk]
    }
    return [dict create entry $entry geometry $geometry pickups $pickups jogs $jogs extent $extent \
        kind [dict get $device kind]]
}

# Draw a planned row device
proc row_draw {name plan x y below_y} {
    set geometry [dict get $plan geometry]
    place [dict get $plan entry] $name $x $y
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    lassign [dict get $geometry top_metal] tx1 ty1 tx2 ty2
    set middle [expr {$y + [dict get $geometry middle]}]
    lassign [dict get $geometry diff] dx1 dy1 dx2 dy2

    foreach jog [dict get $plan jogs] {
        lassign $jog how strip
        set sx [expr {$x + $strip}]
        if {$how eq "tie"} {
            rect metal1 [expr {$sx - 0.115}] [expr {$y + $ry1}] [expr {$sx + 0.115}] $middle
        } else {
            rect metal1 [expr {$sx - 0.15}] $below_y [expr {$sx + 0.15}] [expr {$y + $ry2}]
        }
    }
    set placed {}
    foreach pickup [dict get $plan pickups] {
        lassign $pickup net px py how strip
        set px [expr {$x + $px}]
        set py [expr {$y + $py}]
        switch $how {
            gate {
                rect metal1 [expr {$px - 0.16}] [expr {$py - 0.13}] [expr {$px + 0.16}] [expr {$py + 0.13}]
                via_stack $px $py x
            }
            bulk {
                rect metal1 [expr {min($px - 0.16, $x + $rx1)}] [expr {$y + $ry1}] \
                    [expr {max($px + 0.16, $x + $rx2)}] [expr {$y + $ry2}]
                via_stack $px $py x
            }
            strip {
                set sx [expr {$x + $strip}]
                via1 $sx $py y
                if {abs($sx - $px) < 1e-6} {
                    rect metal2 [expr {$px - 0.14}] [expr {$py - 0.185}] [expr {$px + 0.14}] [expr {$py + 0.185}]
                } else {
                    # Make the jog 0.32 high, so via1 needs no overlap
                    # towards the neighbouring strip
                    set outward [expr {$px > $sx ? 1 : -1}]
                    rect metal2 [expr {min($sx - 0.13 * $outward, $px + 0.185 * $outward)}] [expr {$py - 0.16}] \
                        [expr {max($sx - 0.13 * $outward, $px + 0.185 * $outward)}] [expr {$py + 0.16}]
                }
                square via2 $px $py 0.28
            }
        }
        lappend placed [list $net $px $py]
    }
    return $placed
}

# Lay out a row
# A device slides right until its stubs clear the verticals already there.
# Neighbouring PMOS devices abut, so their wells merge.
proc lay_row {names x base_y below below_y} {
    set pickups {}
    set top $base_y
    set previous ""
    set wells {}
    foreach name $names {
        set plan [row_plan $name $below]
        set kind [dict get $plan kind]
        lassign [dict get $plan geometry body] bx1 by1 bx2 by2
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq "pmos" && $kind eq "pmos" ? 0.0 : ($previous eq $kind ? 0.4 : 0.8))}]
        }
        set oy [expr {$base_y - $by1}]
        for {set tries 0} {$tries < 2000} {incr tries} {
            set ox [expr {$x - [lindex [dict get $plan extent] 0]}]
            set clear 1
            foreach pickup [dict get $plan pickups] {
                lassign $pickup net px py
                if {![clear3 $net [expr {$ox + $px}] [expr {$oy + $py}] 1000]} {
                    set clear 0
                    break
                }
            }
            if {$clear} break
            set x [expr {$x + 0.05}]
        }
        if {!$clear} {error "$name: no place clear of the tracks"}
        set ox [grid $ox]
        set placed [row_draw $name $plan $ox $oy $below_y]
        foreach pickup $placed {
            lassign $pickup net px py
            reserve3 $net $px $py 1000
        }
        lappend pickups {*}$placed
        if {$kind eq "pmos"} {
            set well [shifted [dict get $plan geometry nwell] $ox $oy]

            # Fill a gap to the previous well
            # A bulk pickup beside the previous ring, or a slide clear of a
            # track, leaves the two wells closer than their spacing. The
            # wells share the row's bottom.
            if {$previous eq "pmos"} {
                lassign [lindex $wells end] left_x1 left_y1 left_x2 left_y2
                lassign $well well_x1 well_y1 well_x2 well_y2
                if {$well_x1 > $left_x2 && $well_x1 - $left_x2 < 1.27} {
                    rect nwell $left_x2 [expr {max($left_y1, $well_y1)}] $well_x1 [expr {min($left_y2, $well_y2)}]
                }
            }
            lappend wells $well
        }
        set top [expr {max($top, $oy + $by2)}]
        set x [expr {$ox + [lindex [dict get $plan extent] 1]}]
        set previous $kind
    }
    return [dict create pickups $pickups top $top right $x wells $wells]
}

# Lay the sink's row over its gate channel
set sink_base [expr {max([dict get $sink top_bar] + 0.6, [tcl::mathfunc::max {*}[dict values $sink_top_bus]] + 0.5)}]
set row_start [expr {[tcl::mathfunc::max {*}[dict values $trunk_x]] + 1.0}]
set sink_row [lay_row [dict get $rows sink] $row_start $sink_base vss [dict get $sink top_bar]]
if {[dict get $sink_row right] > [dict get $sink right]} {error "the sink's row runs past its array"}

# Lay the source's row over its array
# The array's gate and reference tracks pass up through the row, and the
# wells reach down to the array's well.
set source_base [expr {[dict get $source nwell_top] + 0.6}]
set source_row [lay_row [dict get $rows source] [expr {[dict get $source left] + 0.5}] $source_base \
    vdd [dict get $source top_bar]]
if {[dict get $source_row right] > [dict get $source last_tap] - 0.5} {error "the source's row runs past its array"}
foreach well [dict get $source_row wells] {
    lassign $well wx1 wy1 wx2 wy2
    rect nwell $wx1 [expr {[dict get $source nwell_top] - 0.1}] $wx2 [expr {$wy1 + 0.1}]
}

puts "sabrit_alc: drawing the top channel"

# Order the top channel
# byp and bypb take the outer tracks, each beside a supply, so supplies
# shield ngate and pgate from them.
set channel_order {byp vss ngate nref nmid nbias xc pmid pbias pdx pref prep ibias pgate vdd bypb}
set connections {}
foreach pickup [concat [dict get $sink_row pickups] [dict get $source_row pickups]] {
    lappend connections $pickup
}
dict for {net x} $trunk_x {
    lappend connections [list $net $x [dict get $sink_top_bus $net]]
}
foreach track [dict get $source tracks] {
    lassign $track net x low high
    if {![dict exists $source_bus $net]} {lappend connections [list $net $x $low]}
}
set channel_nets {}
foreach connection $connections {
    set net [lindex $connection 0]
    if {$net ni $channel_order} {error "net $net has no place in the top channel"}
    if {$net ni $channel_nets} {lappend channel_nets $net}
}
foreach net {vss vdd ibias byp bypb} {
    if {$net ni $channel_nets} {lappend channel_nets $net}
}
set channel_y [expr {max([dict get $sink_row top], [dict get $source_row top]) + 0.6}]
set left_rail [dict get $sink first_tap]
set right_rail [dict get $source last_tap]
set port_x [expr {$left_rail - 0.6}]

# Find each net's reach along the channel
set reaches [dict create]
foreach net $channel_nets {
    set xs [lmap connection $connections {
        if {[lindex $connection 0] ne $net} continue
        lindex $connection 1
    }]
    if {$net eq "vss"} {lappend xs $left_rail}
    if {$net eq "vdd"} {lappend xs $right_rail}
    if {$net in {ibias byp bypb}} {lappend xs $port_x}
    dict set reaches $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Stack the channel's tracks
# Supplies and drive lines take a track each. A net between them shares the
# lowest track it does not meet, so nets of the sink and of the source pair
# up.
set level_reaches {}
set floor 0
set track_y [dict create]
foreach net $channel_order {
    if {$net ni $channel_nets} continue
    lassign [dict get $reaches $net] low high
    set level ""
    if {$net ni {byp vss vdd bypb}} {
        for {set k $floor} {$k < [llength $level_reaches]} {incr k} {
            set clear 1
            foreach reach_span [lindex $level_reaches $k] {
                lassign $reach_span other_low other_high
                if {$low < $other_high + 1.2 && $high > $other_low - 1.2} {set clear 0}
            }
            if {$clear} {
                set level $k
                break
            }
        }
    }
    if {$level eq ""} {
        set level [llength $level_reaches]
        lappend level_reaches {}
    }
    lset level_reaches $level [concat [lindex $level_reaches $level] [list [list $low $high]]]
    dict set track_y $net [grid [expr {$channel_y + $track2 * $level}]]
    if {$net in {byp vss}} {set floor [llength $level_reaches]}
}

# Bring the supplies up the outer rails
rect metal1 [expr {$left_rail - 0.115}] [dict get $sink top_bar] [expr {$left_rail + 0.115}] [expr {[dict get $track_y vss] + 0.16}]
via1 $left_rail [dict get $track_y vss] y
rect metal1 [expr {$right_rail - 0.115}] [dict get $source top_bar] [expr {$right_rail + 0.115}] [expr {[dict get $track_y vdd] + 0.16}]
via1 $right_rail [dict get $track_y vdd] y

# Draw the top tracks and stubs
dict for {net y} $track_y {
    foreach connection $connections {
        lassign $connection other x from
        if {$other ne $net} continue
        square via2 $x $y 0.28
        vertical3 $net $x $from $y
    }
    horizontal2 {*}[dict get $reaches $net] $y
}

# Check metal3 for shorts
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] net x bottom top
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] other ox obottom otop
        if {$other eq $net || abs($ox - $x) >= $track3 - 1e-6} continue
        if {$obottom > $top + 0.3 || $otop < $bottom - 0.3} continue
        error "metal3 of $net at x $x and of $other at x $ox meet"
    }
}

# Check the placement
set placed [concat [dict get $sink_switches placed] [dict get $source_switches placed] $in_rows \
    [dict get $members nmos] [dict get $members pmos]]
foreach name [dict keys $devices] {
    if {[llength [lsearch -all -exact $placed $name]] != 1} {error "schematic device $name is not placed once"}
}

# Label the ports and filtered lines
set index 0
foreach port $ports {
    incr index
    if {$port in {inp inn}} {
        label_net $port metal3 [dict get $input_trunks $port] $edge_y $index
    } elseif {$port eq "vss"} {
        label_net vss metal1 [expr {[dict get $sink first_tap] + 1.0}] [dict get $sink bottom_bar] $index
    } elseif {$port eq "vdd"} {
        label_net vdd metal1 [expr {[dict get $source first_tap] + 1.0}] [dict get $source bottom_bar] $index
    } elseif {[dict exists $track_y $port]} {
        label_net $port metal2 [expr {$port_x + 0.1}] [dict get $track_y $port] $index
    } else {
        set found 0
        foreach lead [concat [dict get $sink_switches leads] [dict get $source_switches leads]] {
            lassign $lead net x
            if {$net ne $port} continue
            label_net $port metal3 $x $edge_y $index
            set found 1
        }
        if {!$found} {error "port $port has no place for its label"}
    }
}
foreach net {ngate nref} {
    label_net $net metal2 [expr {[dict get $trunk_x $net] + 0.5}] [dict get $sink_top_bus $net]
}
foreach net {pgate pref} {
    set xs [lmap connection $connections {
        if {[lindex $connection 0] ne $net} continue
        lindex $connection 1
    }]
    label_net $net metal2 [expr {[tcl::mathfunc::min {*}$xs] + 0.5}] [dict get $track_y $net]
}

puts "sabrit_alc: [dict get $arrays nmos columns] x [dict get $arrays nmos rows] sink units,\
 [dict get $arrays pmos columns] x [dict get $arrays pmos rows] source units, each with a dummy ring"
finish_block
