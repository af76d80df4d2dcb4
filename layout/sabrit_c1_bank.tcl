# SABRIT input capacitor bank C1 layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_c1_bank
read_subckts $root/ip/filter/sabrit_c1_bank.spice
set devices [kit_devices sabrit_c1_bank]
set ports [dict get $subckts sabrit_c1_bank ports]

# Array plan
# The inner array is 14 x 9 units inside a ring of dummy units, with no spare
# slot. Each segment fills the left part of its rows, split as evenly as its
# count allows, and the fixed part fills the rest of every row. Every part is
# a checkerboard of the two orientations, so the ring, the other parts and the
# ends of the tracks see both plates of a part about equally often.
set columns 14
set rows 9
set segment_rows {0 {1} 1 {2} 2 {3} 3 {4} 4 {5} 5 {6 7} 6 {8 9}}

# Unit pitch
# Units are mirrored in pairs, so neighbours face each other either with their
# top plates or with their bottom-plate strips. Magic keeps a MIM's top plate
# 1.34 um from any metal3 that is not its own plate, which sets the pitch where
# the top plates meet. Where the strips meet, the 0.4 um spacing of wide
# metal3 does, and each strip's via4 pad is kept flush with its outer edge so
# the pads stay 0.3 um off the neighbour's strip.
set pitch_plates 13.0
set pitch_strips 12.3
set pitch_y 11.6

# Metal5 tracks of an inner row, above and below its centre
set track_offset 2.0
set track_width 1.6
set via4_size 1.18

# Switch rows
set wire 0.4
set pitch 0.8
set slot_gap 1.0
set min_slot 4.0

# Sort the schematic's devices
# A unit belongs to the fixed part when it spans xp and xn, and to segment k
# when it spans top<k> and bot<k>. Its forward orientation has the top plate
# (first node) on xp or top<k>.
set units [dict create]
set switches [dict create]
set unit_params ""
foreach name [lsort -dictionary [dict keys $devices]] {
    set device [dict get $devices $name]
    set nets [dict get $device nets]
    switch [dict get $device kind] {
        cap {
            set params [list [dict get $device model] [dict get $device w] [dict get $device l]]
            if {$unit_params eq ""} {set unit_params $params}
            if {$params ne $unit_params} {error "$name is not the bank's unit ($params)"}
            lassign $nets top bottom
            if {[lsort [list $top $bottom]] eq {xn xp}} {
                set group fixed
                set forward [expr {$top eq "xp"}]
            } elseif {[regexp {^(top|bot)(\d+)$} $top -> side group] \
                    && [lsort [list $top $bottom]] eq [list bot$group top$group]} {
                set forward [expr {$side eq "top"}]
            } else {
                error "$name spans $top and $bottom, which belong to no part of the bank"
            }
            dict lappend units $group [list $name $top $bottom $forward]
        }
        nmos - pmos {
            lassign $nets drain gate source bulk
            if {![regexp {^(top|bot)(\d+)$} $drain -> side segment]} {
                error "switch $name has its drain on $drain"
            }
            if {$source in {xp xn}} {
                set role "[dict get $device kind]_$source"
            } elseif {$source eq "bot$segment"} {
                set role "[dict get $device kind]_tie"
            } else {
                error "switch $name has its source on $source"
            }
            if {[dict exists $switches $segment $role]} {
                error "segment $segment has two switches of role $role"
            }
            dict set switches $segment $role $name
        }
    }
}

# Mirrored columns
# Even columns are mirrored. The two units of a pair (an odd column and the
# even one after it) meet at their strips, and neighbouring pairs, like the
# ring columns and the pairs beside them, meet at their top plates.
proc mirrored {column} {
    return [expr {$column % 2 == 0}]
}

proc unit_x {column} {
    global pitch_plates pitch_strips
    return [expr {(($column + 1) / 2) * $pitch_plates + ($column / 2) * $pitch_strips}]
}

proc unit_y {row} {global pitch_y; return [expr {-$row * $pitch_y}]}

# Place a part's units as a checkerboard of the two orientations
# The phase whose forward slots match the part's forward units is taken. A
# part that fits neither phase (a schematic with every unit one way round)
# puts its spare units in the slots left over, so the layout still follows
# the schematic.
proc checkerboard {cells members} {
    global slots
    set forward {}
    set reverse {}
    foreach member $members {
        if {[lindex $member 3]} {lappend forward $member} else {lappend reverse $member}
    }
    set best ""
    foreach phase {0 1} {
        set count 0
        foreach cell $cells {
            lassign $cell row column
            if {($row + $column + $phase) % 2 == 0} {incr count}
        }
        set miss [expr {abs($count - [llength $forward])}]
        if {$best eq "" || $miss < [lindex $best 1]} {set best [list $phase $miss]}
    }
    set phase [lindex $best 0]
    set spare_cells {}
    foreach cell $cells {
        lassign $cell row column
        set queue [expr {($row + $column + $phase) % 2 == 0 ? "forward" : "reverse"}]
        if {[llength [set $queue]]} {
            dict set slots $row $column [lrange [lindex [set $queue] 0] 0 2]
            set $queue [lrange [set $queue] 1 end]
        } else {
            lappend spare_cells $cell
        }
    }
    foreach cell $spare_cells member [concat $forward $reverse] {
        dict set slots {*}$cell [lrange $member 0 2]
    }
}

# Fill the inner array
# slots: (row, column) -> {name capm_net strip_net} or dummy
if {[lsort [dict keys $segment_rows]] ne [lsort [lsearch -all -inline -not [dict keys $units] fixed]]} {
    error "segment rows [dict keys $segment_rows] do not match the schematic's segments"
}
set slots [dict create]
set row_left [dict create]
foreach {segment segment_row_list} $segment_rows {
    set count [llength [dict get $units $segment]]
    set remaining [llength $segment_row_list]
    set cells {}
    foreach row $segment_row_list {
        set size [expr {($count + $remaining - 1) / $remaining}]
        if {$size > $columns} {error "segment $segment does not fit its rows"}
        for {set column 1} {$column <= $size} {incr column} {
            lappend cells [list $row $column]
        }
        dict set row_left $row $size
        incr count -$size
        incr remaining -1
    }
    checkerboard $cells [dict get $units $segment]
}
set cells {}
for {set row 1} {$row <= $rows} {incr row} {
    if {![dict exists $row_left $row]} {dict set row_left $row 0}
    for {set column [expr {[dict get $row_left $row] + 1}]} {$column <= $columns} {incr column} {
        lappend cells [list $row $column]
    }
}
set fixed [dict get $units fixed]
if {[llength $fixed] > [llength $cells]} {
    error "the fixed part overflows the array by [expr {[llength $fixed] - [llength $cells]}] units"
}
foreach cell [lrange $cells [llength $fixed] end] {
    dict set slots {*}$cell dummy
}
checkerboard [lrange $cells 0 [expr {[llength $fixed] - 1}]] $fixed

# Check every schematic unit was placed once
set placed {}
dict for {row line} $slots {
    dict for {column slot} $line {
        if {$slot ne "dummy"} {lappend placed [lindex $slot 0]}
    }
}
set schematic_units [lmap name [dict keys $devices] {
    if {[dict get $devices $name kind] ne "cap"} continue
    set name
}]
if {[lsort $placed] ne [lsort $schematic_units] || [llength [lsort -unique $placed]] != [llength $placed]} {
    error "placed units differ from the schematic's"
}

# Generate the unit
lassign $unit_params unit_model unit_w unit_l
set unit [device_cell $unit_model [list w $unit_w l $unit_l]]
set unit_shapes [dict get $unit shapes]
lassign [bounds [layer_rects $unit_shapes mimcapcontact]] contact_x1 contact_y1 contact_x2 contact_y2
set strip {}
foreach item [layer_rects $unit_shapes metal4] {
    if {[lindex $item 0] > $contact_x2} {lappend strip $item}
}
lassign [bounds $strip] strip_x1 strip_y1 strip_x2 strip_y2
set strip_pad_x [expr {$strip_x2 - $via4_size / 2.0}]
set capm_pad_x [expr {$contact_x1 - $via4_size / 2.0}]
set contact_x [expr {($contact_x1 + $contact_x2) / 2.0}]

# Place a unit, mirrored about its origin in the even columns
proc place_unit {entry name column row} {
    set x [grid [unit_x $column]]
    set y [grid [unit_y $row]]
    box values ${x}um ${y}um ${x}um ${y}um
    if {[mirrored $column]} {
        getcell [dict get $entry cell] h child 0 0
    } else {
        getcell [dict get $entry cell] child 0 0
    }
    identify $name
}

# x of a point of the unit in a column, and of an interval as {left right}
proc at {column offset} {
    set sign [expr {[mirrored $column] ? -1 : 1}]
    return [expr {[unit_x $column] + $sign * $offset}]
}

proc span {column offset1 offset2} {
    return [lsort -real [list [at $column $offset1] [at $column $offset2]]]
}

# Via from metal4 to metal5, with the metal5 cover it needs
proc via4 {x y} {
    global via4_size
    square via4 $x $y $via4_size
}

# Stack of via2 and via3 from metal2 to metal4
proc via_2_4 {x y} {
    square via2 $x $y 0.4
    square via3 $x $y 0.5
}

# Place the array
# Every terminal of a dummy is tied to vss through metal4 bridges, so LVS
# drops it as shorted.
set serial 0
set vias [dict create]
set ring [expr {$columns + 1}]
for {set row 0} {$row <= $rows + 1} {incr row} {
    for {set column 0} {$column <= $columns + 1} {incr column} {
        set y [unit_y $row]
        place_unit $unit c[incr serial] $column $row
        set inner [expr {$row >= 1 && $row <= $rows && $column >= 1 && $column <= $columns}]
        set slot [expr {$inner ? [dict get $slots $row $column] : "dummy"}]
        if {$slot eq "dummy"} {
            # Tie the plates together and to the next dummy right and below
            lassign [span $column [expr {$contact_x2 - 0.1}] [expr {$strip_x1 + 0.1}]] x1 x2
            rect metal4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
            set right_dummy [expr {$column <= $columns && ($row == 0 || $row == $rows + 1 || $column == $columns \
                || [dict get $slots $row [expr {$column + 1}]] eq "dummy")}]
            if {$right_dummy} {
                set next [expr {$column + 1}]
                set x1 [expr {max([at $column $contact_x1], [at $column $strip_x2]) - 0.1}]
                set x2 [expr {min([at $next $contact_x1], [at $next $strip_x2]) + 0.1}]
                rect metal4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
            }
            if {($column == 0 || $column == $columns + 1) && $row <= $rows} {
                set x [at $column $contact_x]
                rect metal4 [expr {$x - 0.6}] [expr {[unit_y [expr {$row + 1}]] + $contact_y2 - 0.1}] \
                    [expr {$x + 0.6}] [expr {$y + $contact_y1 + 0.1}]
            }
            continue
        }
        lassign $slot name capm_net strip_net
        dict lappend vias $row [list $capm_net [at $column $capm_pad_x] $column capm]
        dict lappend vias $row [list $strip_net [at $column $strip_pad_x] $column strip]
    }
}

# Assign tracks
# A segment's plates swap tracks from one of its rows to the next. The two
# parts of a row share its two tracks. Where the parts meet, the left part's
# last pad and the right part's first pad are under 1 um apart, so the right
# part puts its first net on the other track.
set tracks [dict create]
set segment_of_row [dict create]
foreach {segment segment_row_list} $segment_rows {
    set index 0
    foreach row $segment_row_list {
        dict set segment_of_row $row [list $segment $index]
        incr index
    }
}
for {set row 1} {$row <= $rows} {incr row} {
    set left [dict get $row_left $row]
    set y [unit_y $row]
    set upper [expr {$y + $track_offset}]
    set lower [expr {$y - $track_offset}]
    set left_nets {}
    set right_nets {}
    set last_left {}
    set first_right {}
    foreach via [dict get $vias $row] {
        lassign $via net x column kind
        if {$column <= $left} {
            lappend left_nets $net
            if {![llength $last_left] || $x > [lindex $last_left 1]} {set last_left [list $net $x]}
        } else {
            lappend right_nets $net
            if {![llength $first_right] || $x < [lindex $first_right 1]} {set first_right [list $net $x]}
        }
    }
    set left_nets [lsort -unique $left_nets]
    set right_nets [lsort -unique $right_nets]
    if {[llength $left_nets] ni {0 2} || [llength $right_nets] ni {0 2}} {
        error "row $row holds a part with other than two nets"
    }
    if {[llength $left_nets] == 2} {
        lassign [dict get $segment_of_row $row] segment index
        set first [expr {$index % 2 ? "bot$segment" : "top$segment"}]
        dict set tracks $row left $first $upper
        dict set tracks $row left [lsearch -inline -not $left_nets $first] $lower
    }
    if {[llength $right_nets] == 2} {
        set first [lindex $first_right 0]
        set other [lsearch -inline -not $right_nets $first]
        if {$left > 0} {
            set last_y [dict get $tracks $row left [lindex $last_left 0]]
            set order [expr {$last_y == $upper ? [list $other $first] : [list $first $other]}]
        } else {
            set order [lsort -decreasing $right_nets]
        }
        dict set tracks $row right [lindex $order 0] $upper
        dict set tracks $row right [lindex $order 1] $lower
    }
}

# Drop every unit's pads onto its tracks
set reach [dict create]
for {set row 1} {$row <= $rows} {incr row} {
    set left [dict get $row_left $row]
    foreach via [dict get $vias $row] {
        lassign $via net x column kind
        set part [expr {$column <= $left ? "left" : "right"}]
        set y [dict get $tracks $row $part $net]
        via4 $x $y
        dict lappend reach [list $row $part $net] $x
    }
}

# Columns beside the array
# Metal4 columns carry the segment nets from the array's tracks down to their
# switch rows, between two vss shields so that both columns of a segment see
# the same neighbours. Metal3 trunks carry xp and xn down the switch rows;
# metal4 trunks on the right collect the fixed part.
set ring_left [unit_x 0]
set column_pair [list [expr {$ring_left - 9.2}] [expr {$ring_left - 11.0}]]
set left_shields [list [expr {$ring_left - 7.4}] [expr {$ring_left - 12.8}]]
set trunk_xn [expr {$ring_left - 14.5}]
set trunk_xp [expr {$trunk_xn - $pitch}]
set right_trunks [dict create xp [expr {[unit_x $ring] + 9.2}] xn [expr {[unit_x $ring] + 11.0}]]
set right_shields [list [expr {[unit_x $ring] + 7.4}] [expr {[unit_x $ring] + 12.8}]]
set top_tracks [dict create xp [expr {[unit_y 0] + $track_offset}] xn [expr {[unit_y 0] - $track_offset}]]
set left_trunks [dict create xp $trunk_xp xn $trunk_xn]

# Draw the metal5 tracks of the array
# Segment tracks run left to their metal4 column, fixed tracks right to the
# trunks.
set segment_columns [dict create]
foreach {segment segment_row_list} $segment_rows {
    dict set segment_columns top$segment [lindex $column_pair 0]
    dict set segment_columns bot$segment [lindex $column_pair 1]
}
set right_low [dict create]
for {set row 1} {$row <= $rows} {incr row} {
    # Give both tracks of a part one length, short of the other part's track
    # on the same line by the metal5 spacing
    set ends [dict create]
    set starts [dict create]
    set left_end -1e9
    set right_start 1e9
    foreach part {left right} {
        if {![dict exists $tracks $row $part]} continue
        dict for {net y} [dict get $tracks $row $part] {
            set xs [lsort -real [dict get $reach [list $row $part $net]]]
            if {$part eq "left"} {
                dict set ends $y [expr {[lindex $xs end] + 0.8}]
                set left_end [expr {max($left_end, [lindex $xs end] + 0.8)}]
            } else {
                dict set starts $y [expr {[lindex $xs 0] - 0.8}]
                set right_start [expr {min($right_start, [lindex $xs 0] - 0.8)}]
            }
        }
    }
    foreach part {left right} {
        if {![dict exists $tracks $row $part]} continue
        dict for {net y} [dict get $tracks $row $part] {
            if {$part eq "left"} {
                set x1 [expr {[dict get $segment_columns $net] - 0.8}]
                set x2 $left_end
                if {[dict exists $tracks $row right]} {
                    set x2 [expr {min($x2, max($right_start, [dict get $ends $y] + 1.6) - 1.6)}]
                }
                if {$x2 < [dict get $ends $y] - 1e-6} {error "row $row: no room for the track of $net"}
                via4 [dict get $segment_columns $net] $y
            } else {
                set x1 $right_start
                if {[dict exists $ends $y]} {set x1 [expr {max($x1, [dict get $ends $y] + 1.6)}]}
                if {$x1 > [dict get $starts $y] + 1e-6} {error "row $row: no room for the track of $net"}
                set x2 [expr {[dict get $right_trunks $net] + 0.8}]
                via4 [dict get $right_trunks $net] $y
                if {![dict exists $right_low $net] || $y < [dict get $right_low $net]} {
                    dict set right_low $net $y
                }
            }
            rect metal5 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
        }
    }
}

# Shield every row's tracks from the next row's
# A metal5 line on vss runs between each pair of rows and above the top ring
# row, so every track has its partner on one side and vss on the other,
# whichever nets the rows carry. The shields land on the ring's metal4 in both
# ring columns.
for {set row -1} {$row <= $rows} {incr row} {
    set y [expr {([unit_y $row] + [unit_y [expr {$row + 1}]]) / 2.0}]
    set x1 [at 0 $contact_x]
    set x2 [at $ring $contact_x]
    rect metal5 [expr {$x1 - 0.8}] [expr {$y - $track_width / 2.0}] [expr {$x2 + 0.8}] [expr {$y + $track_width / 2.0}]
    foreach x [list $x1 $x2] {
        via4 $x $y
        if {$row < 0} {
            rect metal4 [expr {$x - 0.6}] [expr {[unit_y 0] + $contact_y2 - 0.1}] [expr {$x + 0.6}] $y
        }
    }
}

# Join the fixed part's trunks to the left side over the top ring row
foreach net {xp xn} {
    set y [dict get $top_tracks $net]
    set x_left [dict get $left_trunks $net]
    set x_right [dict get $right_trunks $net]
    rect metal5 [expr {$x_left - 0.8}] [expr {$y - $track_width / 2.0}] [expr {$x_right + 0.8}] \
        [expr {$y + $track_width / 2.0}]
    via4 $x_left $y
    square via3 $x_left $y 0.5
    via4 $x_right $y
}

# Switch rows
# Each segment's six switches sit in one row, the xp side left and the xn
# side right, below a channel of metal2 tracks, one a net.
proc finger_count {w} {
    return [expr {max(1, round($w / 3.0))}]
}

proc switch_cell {name} {
    global devices
    set device [dict get $devices $name]
    set w [dict get $device w]
    set nf [finger_count $w]
    set finger [expr {$w / $nf}]
    if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
        error "$name: finger width $finger um is off the grid"
    }
    if {$finger < 1.0} {error "$name: finger width $finger um leaves no room for two straps"}
    # Short gates on several fingers get contacts below the fingers too, which
    # leaves no room for a bulk strap there, so wide fingers take the bulk from
    # the left side of the guard ring.
    if {$finger >= 2.0} {
        set tap {viagl 100}
    } else {
        set tap {viagb 100}
    }
    set params [list w [grid $finger] l [dict get $device l] nf $nf guard 1 topc 1 botc 0 {*}$tap]
    return [device_cell [dict get $device model] $params]
}

# Terminals of a switch placed at (x, y)
# Sources and drains get metal2 straps across the slot, low and high in the
# fingers. Gate contacts above and below the fingers get a strap each, and the
# guard ring, which is the bulk tap, one more.
proc wire_switch {entry nets x y left right} {
    global wire
    set shapes [dict get $entry shapes]
    lassign $nets drain gate source bulk
    set strips {}
    foreach item [layer_rects $shapes {ndiffc pdiffc}] {
        lappend strips [shifted $item $x $y]
    }
    set strips [lsort -real -index 0 $strips]
    lassign [bounds $strips] dx1 diff_bottom dx2 diff_top
    set middle [expr {($diff_bottom + $diff_top) / 2.0}]
    set offset [expr {min(($diff_top - $diff_bottom) / 2.0 - 0.2, 0.8)}]
    set drain_y [expr {$middle + $offset}]
    set source_y [expr {$middle - $offset}]
    set straps [list [list $drain $drain_y 0.28] [list $source $source_y 0.28]]
    set index 0
    foreach strip $strips {
        lassign $strip sx1 sy1 sx2 sy2
        set strip_x [expr {($sx1 + $sx2) / 2.0}]
        via1 $strip_x [expr {$index % 2 ? $drain_y : $source_y}] y
        incr index
    }

    # Join gate contacts above and below the fingers
    set above {}
    set below {}
    foreach item [layer_rects $shapes polycont] {
        set item [shifted $item $x $y]
        if {[lindex $item 1] > $middle} {lappend above $item} else {lappend below $item}
    }
    foreach group [list $above $below] {
        if {![llength $group]} continue
        lassign [bounds $group] gx1 gy1 gx2 gy2
        set gate_x [expr {($gx1 + $gx2) / 2.0}]
        set gate_y [expr {($gy1 + $gy2) / 2.0}]
        rect metal1 [expr {min($gx1 - 0.06, $gate_x - 0.2)}] [expr {$gate_y - 0.13}] \
            [expr {max($gx2 + 0.06, $gate_x + 0.2)}] [expr {$gate_y + 0.13}]
        via1 $gate_x $gate_y x
        lappend straps [list $gate $gate_y $wire]
    }

    # Pick up the guard ring, below the fingers or at the middle of its left side
    set below_guard {}
    set left_guard {}
    set gate_bottom [lindex [bounds [concat $above $below]] 1]
    foreach item [layer_rects $shapes metal1] {
        set item [shifted $item $x $y]
        if {[lindex $item 3] < min($diff_bottom, $gate_bottom)} {lappend below_guard $item}
        if {[lindex $item 2] < $dx1 && [lindex $item 1] < $middle && [lindex $item 3] > $middle} {
            lappend left_guard $item
        }
    }
    if {[llength $left_guard]} {
        if {$offset < 0.6} {error "fingers too short for a bulk strap between the drain and source straps"}
        lassign [bounds $left_guard] rx1 ry1 rx2 ry2
        set guard_y $middle
        via1 [expr {($rx1 + $rx2) / 2.0}] $guard_y y
    } elseif {[llength $below_guard]} {
        lassign [bounds $below_guard] rx1 ry1 rx2 ry2
        set guard_y [expr {($ry1 + $ry2) / 2.0}]
        rect metal1 $rx1 [expr {$guard_y - 0.13}] $rx2 [expr {$guard_y + 0.13}]
        via1 [expr {($rx1 + $rx2) / 2.0}] $guard_y x
    } else {
        error "no metal1 on the guard ring"
    }
    lappend straps [list $bulk $guard_y $wire]

    # Run the straps across the slot and space their pickups along it
    set pickups {}
    set position [expr {$left + 0.3}]
    foreach strap $straps {
        lassign $strap net strap_y height
        rect metal2 $left [expr {$strap_y - $height / 2.0}] $right [expr {$strap_y + $height / 2.0}]
        if {$position > $right - 0.3 + 1e-6} {error "slot too narrow for its pickups"}
        lappend pickups [list $net $position $strap_y $height]
        set position [expr {$position + 0.8}]
    }
    return $pickups
}

set roles {nmos_xp pmos_xp nmos_tie pmos_tie pmos_xn nmos_xn}
set switch_left [expr {$trunk_xp - 1.4}]
set cursor [expr {[unit_y 1] + $pitch_y / 2.0}]
set group_rows {}
set slot_entries [dict create]
set row_width 0
foreach segment [lsort -integer [dict keys $switches]] {
    if {[lsort [dict keys [dict get $switches $segment]]] ne [lsort $roles]} {
        error "segment $segment has switches [dict keys [dict get $switches $segment]]"
    }
    set width 0
    foreach role $roles {
        set entry [switch_cell [dict get $switches $segment $role]]
        lassign [dict get $entry bounds] bx1 by1 bx2 by2
        dict set slot_entries $segment $role $entry
        set width [expr {$width + max($bx2 - $bx1, $min_slot) + $slot_gap}]
    }
    set row_width [expr {max($row_width, $width - $slot_gap)}]
}
set switch_start [expr {$switch_left - $row_width}]
set trunk_vss [expr {$switch_start - 1.2}]
set trunk_vdd [expr {$trunk_vss - $pitch}]
set edge [expr {$trunk_vdd - 1.0}]

set column_spans [dict create]
set serial 0
foreach segment [lsort -integer [dict keys $switches]] {
    # Start each row at the top of its segment's rows, or below the row before
    set band_top [expr {[unit_y [lindex [dict get $segment_rows $segment] 0]] + $pitch_y / 2.0}]
    set cursor [expr {min($cursor, $band_top)}]
    # Order the tracks so that xp and xn have neighbours of the same kinds
    set nets [list vss t$segment top$segment xp xn bot$segment tb$segment vdd]
    set partners [dict create xp xn xn xp top$segment bot$segment bot$segment top$segment]
    set track_y [dict create]
    set y [expr {$cursor - 0.8}]
    foreach net $nets {
        dict set track_y $net $y
        set y [expr {$y - $pitch}]
    }
    set top [grid [expr {$y - 0.4}]]

    # Place the switches with their tops on one line
    set x $switch_start
    set pickups {}
    set height 0
    set wells {}
    foreach role $roles {
        set name [dict get $switches $segment $role]
        set entry [dict get $slot_entries $segment $role]
        lassign [dict get $entry bounds] bx1 by1 bx2 by2
        set size [expr {max($bx2 - $bx1, $min_slot)}]
        set origin_x [grid [expr {$x + $size / 2.0 - ($bx1 + $bx2) / 2.0}]]
        set origin_y [grid [expr {$top - $by2}]]
        place $entry s[incr serial] $origin_x $origin_y
        lappend pickups {*}[wire_switch $entry [dict get $devices $name nets] $origin_x $origin_y \
            [expr {$x + 0.1}] [expr {$x + $size - 0.1}]]
        set height [expr {max($height, $by2 - $by1)}]
        if {[string match pmos* $role]} {
            lappend wells [shifted [bounds [layer_rects [dict get $entry shapes] nwell]] $origin_x $origin_y]
        } else {
            lappend wells gap
        }
        set x [expr {$x + $size + $slot_gap}]
    }

    # Merge the wells of neighbouring PMOS
    set group {}
    foreach well [concat $wells gap] {
        if {$well eq "gap"} {
            if {[llength $group] > 1} {rect nwell {*}[bounds $group]}
            set group {}
        } else {
            lappend group $well
        }
    }

    # Run a stub from every pickup up to its track
    # A stub of xp, xn or a plate reaches as high as its partner's track, so
    # both sides of the bank carry equal lengths of stub.
    set reach_x [dict create]
    foreach pickup $pickups {
        lassign $pickup net px py strap
        set ty [dict get $track_y $net]
        set stub_top $ty
        if {[dict exists $partners $net]} {
            set stub_top [expr {max($ty, [dict get $track_y [dict get $partners $net]])}]
        }
        square via2 $px $py [expr {$strap < 0.4 ? 0.28 : 0.4}]
        rect metal3 [expr {$px - $wire / 2}] [expr {$py - $wire / 2}] [expr {$px + $wire / 2}] [expr {$stub_top + $wire / 2}]
        square via2 $px $ty $wire
        dict lappend reach_x $net $px
    }

    # Run each track to its trunk, column or port end
    # The tracks of xp, xn and the segment's plates all start at one x, so both
    # inputs carry equal lengths of track.
    set ends [dict create \
        vss [list $trunk_vss] vdd [list $trunk_vdd] t$segment [list $edge] tb$segment [list $edge] \
        xp [list $switch_start $trunk_xp] xn [list $switch_start $trunk_xn] \
        top$segment [list $switch_start [lindex $column_pair 0]] \
        bot$segment [list $switch_start [lindex $column_pair 1]]]
    foreach net $nets {
        set ty [dict get $track_y $net]
        set xs [lsort -real [concat [dict get $reach_x $net] [dict get $ends $net]]]
        rect metal2 [expr {[lindex $xs 0] - $wire / 2}] [expr {$ty - $wire / 2}] \
            [expr {[lindex $xs end] + $wire / 2}] [expr {$ty + $wire / 2}]
    }
    foreach net {vss vdd xp xn} trunk [list $trunk_vss $trunk_vdd $trunk_xp $trunk_xn] {
        square via2 $trunk [dict get $track_y $net] $wire
    }
    foreach net [list top$segment bot$segment] column $column_pair {
        via_2_4 $column [dict get $track_y $net]
        dict lappend column_spans $column [list $net [dict get $track_y $net]]
    }
    lappend group_rows [list $segment $track_y]
    set cursor [expr {$top - $height - 0.6}]
}

# Run the metal4 columns from the array's tracks to the switch rows
# Every segment uses the same pair of columns, so their spans must not meet.
# Both columns of a segment span the points of both its plates, so the two
# plates carry equal lengths of column beside the shields.
for {set row 1} {$row <= $rows} {incr row} {
    if {![dict exists $tracks $row left]} continue
    dict for {net y} [dict get $tracks $row left] {
        dict lappend column_spans [dict get $segment_columns $net] [list $net $y]
    }
}
set segment_points [dict create]
dict for {column points} $column_spans {
    foreach point $points {
        lassign $point net y
        regexp {\d+$} $net segment
        dict lappend segment_points $segment $y
    }
}
dict for {column points} $column_spans {
    set spans [dict create]
    foreach point $points {
        lassign $point net y
        regexp {\d+$} $net segment
        dict set spans $net [dict get $segment_points $segment]
    }
    set intervals {}
    dict for {net ys} $spans {
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.6}]
        set y2 [expr {[lindex $ys end] + 0.6}]
        rect metal4 [expr {$column - 0.3}] $y1 [expr {$column + 0.3}] $y2
        lappend intervals [list $y1 $y2 $net]
    }
    set intervals [lsort -real -index 0 $intervals]
    for {set index 1} {$index < [llength $intervals]} {incr index} {
        if {[lindex $intervals $index 0] < [lindex $intervals [expr {$index - 1}] 1] + 0.6} {
            error "metal4 column at $column: [lindex $intervals $index 2] meets [lindex $intervals [expr {$index - 1}] 2]"
        }
    }
}

# Run the column shields from the top of the columns down to the ring's vss
set column_top -1e9
dict for {column points} $column_spans {
    foreach point $points {set column_top [expr {max($column_top, [lindex $point 1] + 0.6)}]}
}
foreach shield $left_shields {
    rect metal4 [expr {$shield - 0.3}] [expr {[unit_y [expr {$rows + 1}]] - 0.5}] [expr {$shield + 0.3}] $column_top
}

# Run the trunks of the switch rows
set first_tracks [lindex $group_rows 0 1]
set last_tracks [lindex $group_rows end 1]
set half [expr {$wire / 2.0}]
foreach net {xp xn} {
    set x [dict get $left_trunks $net]
    rect metal3 [expr {$x - $half}] [expr {[dict get $last_tracks $net] - $half}] [expr {$x + $half}] \
        [expr {[dict get $top_tracks $net] + 0.25}]
}
set bottom_ring [unit_y [expr {$rows + 1}]]
rect metal3 [expr {$trunk_vdd - $half}] [expr {[dict get $last_tracks vdd] - $half}] [expr {$trunk_vdd + $half}] \
    [expr {[dict get $first_tracks vdd] + $half}]
rect metal3 [expr {$trunk_vss - $half}] [expr {$bottom_ring - 0.25}] [expr {$trunk_vss + $half}] \
    [expr {[dict get $first_tracks vss] + $half}]

# Shield the right trunks with vss on both sides
# The inner shield keeps the dummy ring off the xp trunk, and the outer one
# gives the xn trunk the same neighbour, so both inputs see equal wiring.
set trunk_top [expr {[dict get $top_tracks xp] + 0.6}]
set trunk_bottom [expr {min([dict get $right_low xp], [dict get $right_low xn]) - 0.6}]
foreach x [dict values $right_trunks] {
    rect metal4 [expr {$x - 0.6}] $trunk_bottom [expr {$x + 0.6}] $trunk_top
}
foreach shield $right_shields {
    rect metal4 [expr {$shield - 0.3}] [expr {[unit_y [expr {$rows + 1}]] - 0.5}] [expr {$shield + 0.3}] $trunk_top
}
rect metal4 [expr {[unit_x $ring] + $strip_x1}] [expr {[unit_y [expr {$rows + 1}]] - 0.5}] \
    [expr {[lindex $right_shields 1] + 0.3}] [expr {[unit_y [expr {$rows + 1}]] + 0.5}]

# Tie the dummy ring to vss along the bottom ring row
square via3 $trunk_vss $bottom_ring 0.5
rect metal4 [expr {$trunk_vss - 0.5}] [expr {$bottom_ring - 0.5}] [expr {$ring_left + $contact_x}] [expr {$bottom_ring + 0.5}]

# Label the ports
foreach net $ports {
    set index [expr {[lsearch -exact $ports $net] + 1}]
    if {$net in {xp xn}} {
        label_net $net metal4 [dict get $right_trunks $net] [expr {[dict get $top_tracks xn] - 3.0}] $index
    } elseif {$net eq "vdd"} {
        label_net $net metal3 $trunk_vdd [dict get $first_tracks vdd] $index
    } elseif {$net eq "vss"} {
        label_net $net metal3 $trunk_vss [expr {$bottom_ring + 2.0}] $index
    } elseif {[regexp {^tb?(\d+)$} $net -> segment]} {
        set tracks_of [lindex [lsearch -index 0 -inline $group_rows $segment] 1]
        label_net $net metal2 [expr {$edge + 0.1}] [dict get $tracks_of $net] $index
    } else {
        error "port $net has no place for its label"
    }
}

puts "sabrit_c1_bank: [llength $placed] units, [expr {($rows + 2) * ($columns + 2) - [llength $placed]}] dummies"
finish_block
