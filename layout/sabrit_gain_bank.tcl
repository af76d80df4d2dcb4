# SABRIT gain resistor R3 layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_gain_bank
read_subckts $root/ip/filter/sabrit_gain_bank.spice
set devices [kit_devices sabrit_gain_bank]
set ports [dict get $subckts sabrit_gain_bank ports]

# Routing sizes and the widest switch finger
set wire 0.4
set pitch 0.8
set column_gap 0.6
set max_finger 6.0

# Tap and x stubs of a switch column sit this far either side of its middle
set stub_offset 0.45

# Sort the schematic's devices
set resistors [dict create]
set switches [dict create]
set unit ""
dict for {name device} $devices {
    switch [dict get $device kind] {
        res {
            set size [list [dict get $device w] [dict get $device l]]
            if {$unit eq ""} {set unit $size}
            if {$size ne $unit} {error "$name is not the unit $unit"}
            if {[lindex [dict get $device nets] 2] ne "vss"} {error "$name has its bulk off vss"}
            dict set resistors $name $device
        }
        nmos - pmos {dict set switches $name $device}
        default {error "$name is neither a resistor unit nor a switch"}
    }
}

# Walk the string from out
# Each piece is one unit in series or a group of units in parallel between
# the same two nets; pieces alternate between the bottom and top ends.
set pieces {}
set net out
set remaining [dict keys $resistors]
while {[llength $remaining] > 0} {
    set group {}
    set next ""
    foreach name $remaining {
        lassign [dict get $resistors $name nets] first second
        if {$net ni [list $first $second]} continue
        set other [expr {$first eq $net ? $second : $first}]
        if {$next ne "" && $other ne $next} {error "the string branches at $net"}
        set next $other
        lappend group $name
    }
    if {$group eq ""} {error "the string stops at $net with [llength $remaining] units left"}
    lappend pieces [list $net $next $group]
    set remaining [lmap name $remaining {if {$name in $group} continue; set name}]
    set net $next
}

# Lay the pieces out as columns {name bottom top}, with a dummy at each end
set columns [list {dummy vss vss}]
set side 0
foreach piece $pieces {
    lassign $piece from to group
    foreach name $group {
        lappend columns [expr {$side == 0 ? [list $name $from $to] : [list $name $to $from]}]
    }
    set side [expr {1 - $side}]
}
lappend columns {dummy vss vss}

# Generate the array as one cell
lassign $unit width length
set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
set array [device_cell $generator [list w $width l $length nx [llength $columns] guard 1 viagb 100]]
place $array array 0 0
set shapes [dict get $array shapes]
lassign [dict get $array bounds] array_x1 array_y1 array_x2 array_y2

# Find each column's end contacts, bottom first
set contacts [lsort -real -index 0 [layer_rects $shapes xpolycontact]]
if {[llength $contacts] != 2 * [llength $columns]} {error "array has [llength $contacts] contacts"}
set ends {}
foreach {one two} $contacts {
    lappend ends [lsort -real -index 1 [list $one $two]]
}
set body_bottom [lindex [bounds $contacts] 1]
set guard {}
foreach item [layer_rects $shapes metal1] {
    if {[lindex $item 3] < $body_bottom} {lappend guard $item}
}
lassign [bounds $guard] guard_x1 guard_y1 guard_x2 guard_y2
set guard_y [grid [expr {($guard_y1 + $guard_y2) / 2.0}]]

# Find the centre of a column's end contact
proc end_centre {column side} {
    global ends
    lassign [lindex $ends $column $side] x1 y1 x2 y2
    return [list [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]]
}

# Strap neighbouring ends of one net on metal1
# A run {side first last} holds the columns whose end at side is on the net.
set runs [dict create]
foreach side {0 1} {
    set start 0
    for {set index 1} {$index <= [llength $columns]} {incr index} {
        set net [lindex $columns $start [expr {$side + 1}]]
        if {$index < [llength $columns] && [lindex $columns $index [expr {$side + 1}]] eq $net} continue
        lassign [lindex $ends $start $side] x1 y1
        lassign [lindex $ends [expr {$index - 1}] $side] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
        if {$net ne "vss"} {
            if {[dict exists $runs $net]} {error "net $net has two runs in the array"}
            dict set runs $net [list $side $start [expr {$index - 1}]]
        }
        set start $index
    }
}

# Short each dummy over its body and tie it to the guard ring
foreach column $columns ends_of_column $ends {
    if {[lindex $column 0] ne "dummy"} continue
    lassign [lindex $ends_of_column 0] x1 y1 x2
    lassign [lindex $ends_of_column 1] - - - y2
    set middle [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$middle - 0.3}] $guard_y1 [expr {$middle + 0.3}] $y2
}

# Pair the switches by tap
# The channel terminal that is not x is the tap; x goes on the inner strips.
set taps [dict create]
dict for {name device} $switches {
    lassign [dict get $device nets] drain gate source bulk
    if {$source eq "x"} {
        set tap $drain
    } elseif {$drain eq "x"} {
        set tap $source
    } else {
        error "switch $name does not reach x"
    }
    if {![dict exists $runs $tap]} {error "switch $name reaches $tap, which is not on the string"}
    set kind [dict get $device kind]
    set supply [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    if {$bulk ne $supply} {error "switch $name has its bulk on $bulk, not $supply"}
    if {[dict exists $taps $tap $kind]} {error "tap $tap has two [string toupper $kind] switches"}
    dict set taps $tap $kind $name
}
dict for {tap pair} $taps {
    if {[dict size $pair] != 2} {error "tap $tap lacks an NMOS or a PMOS switch"}
}

# Choose a stub column for each tap within its run
# A stub from a top end crosses the whole column, so no two stubs share one.
set used {}
set stubs {}
foreach tap [lsort [dict keys $taps]] {
    lassign [dict get $runs $tap] side first last
    set middle [expr {($first + $last) / 2.0}]
    set best ""
    for {set column $first} {$column <= $last} {incr column} {
        if {$column in $used} continue
        if {$best eq "" || abs($column - $middle) < abs($best - $middle)} {set best $column}
    }
    if {$best eq ""} {error "tap $tap has no free column for its stub"}
    lappend used $best
    lappend stubs [list $tap $side $best [lindex [end_centre $best $side] 0]]
}
set stubs [lsort -real -index 3 $stubs]

# Finger count of a switch
# Fingers come in pairs, so the outer strips take the tap and the inner
# strips, with less junction, take x.
proc finger_count {w} {
    global max_finger
    for {set count 2} {$count <= 64} {incr count 2} {
        set finger [expr {double($w) / $count}]
        if {$finger <= $max_finger && abs($finger * 200 - round($finger * 200)) < 1e-6} {
            return $count
        }
    }
    error "no even finger count suits a width of $w um"
}

proc switch_cell {name} {
    global devices
    set device [dict get $devices $name]
    set w [dict get $device w]
    set count [finger_count $w]
    set params [list w [grid [expr {double($w) / $count}]] l [dict get $device l] nf $count \
        guard 1 topc 1 botc 0 viagb 100]
    return [device_cell [dict get $device model] $params]
}

# Size the switch columns
set switch_columns {}
foreach stub $stubs {
    lassign $stub tap side column stub_x
    set nmos [switch_cell [dict get $taps $tap nmos]]
    set pmos [switch_cell [dict get $taps $tap pmos]]
    set size [expr {2 * $stub_offset + $wire + 0.4}]
    foreach entry [list $nmos $pmos] {
        lassign [dict get $entry bounds] x1 - x2
        set size [expr {max($size, $x2 - $x1)}]
    }
    lappend switch_columns [dict create tap $tap nmos $nmos pmos $pmos size $size stub_x $stub_x \
        nmos_name [dict get $taps $tap nmos] pmos_name [dict get $taps $tap pmos]]
}

# Place each column under its tap, or as near to its right as the last one allows
# Every tap wire then runs right, and the taps further right take the higher
# channel tracks, so a wire dropping from the array never meets one rising
# from a switch.
set right_edge -1e9
set placed {}
foreach item $switch_columns {
    set size [dict get $item size]
    set middle [expr {max([dict get $item stub_x] + $stub_offset, $right_edge + $column_gap + $size / 2.0)}]
    set middle [grid $middle]
    dict set item middle $middle
    dict set item left [expr {$middle - $size / 2.0}]
    dict set item right [expr {$middle + $size / 2.0}]
    set right_edge [dict get $item right]
    lappend placed $item
}
set switch_columns $placed

# Give a channel track to each tap whose switches sit off to its right
# The rightmost such tap takes the top track. A switch under its tap is reached
# straight down and needs none.
set track_y [expr {$array_y1 - 0.8}]
set tracks [dict create]
foreach item [lreverse $switch_columns] {
    if {abs([dict get $item middle] - $stub_offset - [dict get $item stub_x]) < 0.001} continue
    dict set tracks [dict get $item tap] [grid $track_y]
    set track_y [expr {$track_y - $pitch}]
}
set lowest_track [grid [expr {$track_y + $pitch}]]

# Drop a stub from each tap to its track
set half [expr {$wire / 2.0}]
set contact_y [dict create]
foreach stub $stubs {
    lassign $stub tap side column x
    lassign [end_centre $column $side] - y
    dict set contact_y $tap $y
    via1 $x $y y
    square via2 $x $y $wire
    if {![dict exists $tracks $tap]} continue
    set y_track [dict get $tracks $tap]
    rect metal3 [expr {$x - $half}] [expr {$y_track - $half}] [expr {$x + $half}] [expr {$y + $half}]
    square via2 $x $y_track $wire
}

# Terminals of a switch placed at (x, y)
# Returns the heights of its tap and x bars, its gate pad and its guard
# pickup. The bars span the whole column between left and right.
proc wire_switch {entry x y tap_x x_x left right} {
    global wire
    set shapes [dict get $entry shapes]
    set strips {}
    foreach item [layer_rects $shapes {ndiffc pdiffc}] {
        lappend strips [shifted $item $x $y]
    }
    set strips [lsort -real -index 0 $strips]
    lassign [bounds $strips] - diff_bottom - diff_top
    set quarter [expr {($diff_top - $diff_bottom) / 4.0}]
    set tap_y [grid [expr {$diff_top - $quarter}]]
    set x_y [grid [expr {$diff_bottom + $quarter}]]

    # Strap the outer strips to the tap bar and the inner ones to the x bar
    set index 0
    foreach strip $strips {
        lassign $strip sx1 - sx2
        set centre [grid [expr {($sx1 + $sx2) / 2.0}]]
        via1 $centre [expr {$index % 2 == 0 ? $tap_y : $x_y}] y
        incr index
    }
    foreach bar_y [list $tap_y $x_y] {
        rect metal2 $left [expr {$bar_y - $wire / 2}] $right [expr {$bar_y + $wire / 2}]
    }
    square via2 $tap_x $tap_y $wire
    square via2 $x_x $x_y $wire

    # Join the gate contacts
    # Short gates alternate their contacts between top and bottom, so the
    # two bars meet over the left side of the guard ring, which carries no
    # metal1 of its own.
    set diff_middle [expr {($diff_bottom + $diff_top) / 2.0}]
    set upper {}
    set lower {}
    foreach item [layer_rects $shapes polycont] {
        set item [shifted $item $x $y]
        if {[lindex $item 1] > $diff_middle} {lappend upper $item} else {lappend lower $item}
    }
    if {$upper eq ""} {error "[dict get $entry cell] has no gate contact on top"}
    set guard_sides {}
    foreach item [layer_rects $shapes {psubdiffcont nsubdiffcont}] {
        lappend guard_sides [shifted $item $x $y]
    }
    set guard_left [lindex [lsort -real -index 0 $guard_sides] 0]
    set guard_bottom [lindex [lsort -real -index 1 $guard_sides] 0]
    set bars {}
    foreach group [list $upper $lower] {
        if {$group eq ""} continue
        lassign [bounds $group] gx1 gy1 gx2 gy2
        set gate_y [grid [expr {($gy1 + $gy2) / 2.0}]]
        set gate_x [grid [expr {($gx1 + $gx2) / 2.0}]]
        set bar_left [expr {min($gx1 - 0.06, $gate_x - 0.2)}]
        if {$lower ne ""} {set bar_left [lindex $guard_left 0]}
        rect metal1 $bar_left [expr {$gate_y - 0.13}] [expr {max($gx2 + 0.06, $gate_x + 0.2)}] \
            [expr {$gate_y + 0.13}]
        lappend bars [list $gate_x $gate_y]
    }
    if {$lower ne ""} {
        lassign $guard_left lx1 - lx2
        rect metal1 $lx1 [expr {[lindex $bars 1 1] - 0.13}] $lx2 [expr {[lindex $bars 0 1] + 0.13}]
    }
    lassign [lindex $bars 0] gate_x gate_y
    via1 $gate_x $gate_y x
    square metal2 $gate_x $gate_y $wire

    # Pick up the guard ring, thickened to the via pad
    lassign $guard_bottom bx1 by1 bx2 by2
    set guard_y [grid [expr {($by1 + $by2) / 2.0}]]
    set guard_x [grid [expr {($bx1 + $bx2) / 2.0}]]
    rect metal1 $bx1 [expr {$guard_y - 0.13}] $bx2 [expr {$guard_y + 0.13}]
    via1 $guard_x $guard_y x
    return [dict create tap_y $tap_y x_y $x_y gate [list $gate_x $gate_y] guard [list $guard_x $guard_y]]
}

# Place one row of switches with their tops on one line
# Returns the row's lowest point, each switch's terminals by tap, and the
# bounds of the wells it placed.
proc place_row {kind top} {
    global switch_columns stub_offset
    set bottom $top
    set terminals [dict create]
    set wells {}
    foreach item $switch_columns {
        set entry [dict get $item $kind]
        lassign [dict get $entry bounds] bx1 by1 bx2 by2
        set middle [dict get $item middle]
        set origin_x [grid [expr {$middle - ($bx1 + $bx2) / 2.0}]]
        set origin_y [grid [expr {$top - $by2}]]
        place $entry [dict get $item ${kind}_name] $origin_x $origin_y
        dict set terminals [dict get $item tap] [wire_switch $entry $origin_x $origin_y \
            [expr {$middle - $stub_offset}] [expr {$middle + $stub_offset}] \
            [expr {[dict get $item left] + 0.1}] [expr {[dict get $item right] - 0.1}]]
        set bottom [expr {min($bottom, $origin_y + $by1)}]
        set well [layer_rects [dict get $entry shapes] nwell]
        if {$well ne ""} {lappend wells [shifted [bounds $well] $origin_x $origin_y]}
    }
    return [list $bottom $terminals $wells]
}

# Place the NMOS row, then the PMOS row in one merged well
lassign [place_row nmos [expr {$lowest_track - $half - 0.6}]] nmos_bottom nmos_terminals
set vss_y [grid [expr {$nmos_bottom - 0.8}]]
lassign [place_row pmos [expr {$vss_y - $half - 1.0}]] pmos_bottom pmos_terminals wells
rect nwell {*}[bounds $wells]
set vdd_y [grid [expr {$pmos_bottom - 0.8}]]
set x_track_y [grid [expr {$vdd_y - $pitch}]]

# Run each tap from its track to both switches, and x from both to its track
foreach item $switch_columns {
    set tap [dict get $item tap]
    set stub_x [dict get $item stub_x]
    set tap_x [expr {[dict get $item middle] - $stub_offset}]
    set x_x [expr {[dict get $item middle] + $stub_offset}]
    if {[dict exists $tracks $tap]} {
        set y_track [dict get $tracks $tap]
        rect metal2 [expr {$stub_x - $half}] [expr {$y_track - $half}] [expr {$tap_x + $half}] [expr {$y_track + $half}]
        square via2 $tap_x $y_track $wire
    } else {
        set y_track [dict get $contact_y $tap]
    }
    rect metal3 [expr {$tap_x - $half}] [expr {[dict get $pmos_terminals $tap tap_y] - $half}] \
        [expr {$tap_x + $half}] [expr {$y_track + $half}]
    rect metal3 [expr {$x_x - $half}] [expr {$x_track_y - $half}] \
        [expr {$x_x + $half}] [expr {[dict get $nmos_terminals $tap x_y] + $half}]
    square via2 $x_x $x_track_y $wire
}

# Drop each guard pickup to its supply track
foreach {terminals supply_y} [list $nmos_terminals $vss_y $pmos_terminals $vdd_y] {
    dict for {tap terminal} $terminals {
        lassign [dict get $terminal guard] gx gy
        rect metal2 [expr {$gx - $half}] [expr {$supply_y - $half}] [expr {$gx + $half}] [expr {$gy + $half}]
    }
}

# Tie the array's guard ring to vss down its left side
# The wire drops inside the array's width when the first switch leaves room.
set first_left [dict get [lindex $switch_columns 0] left]
if {$first_left - $array_x1 > 2.0} {
    set vss_x [grid [expr {$array_x1 + 0.6}]]
} else {
    set vss_x [grid [expr {min($array_x1, $first_left) - 1.0}]]
}
set right_end [dict get [lindex $switch_columns end] right]
rect metal1 $guard_x1 [expr {$guard_y - 0.13}] $guard_x2 [expr {$guard_y + 0.13}]
via1 [grid [expr {$guard_x1 + 0.3}]] $guard_y x
rect metal2 [expr {$vss_x - $half}] [expr {$guard_y - $half}] [expr {$guard_x1 + 0.5}] [expr {$guard_y + $half}]
square via2 $vss_x $guard_y $wire
rect metal3 [expr {$vss_x - $half}] [expr {$vss_y - $half}] [expr {$vss_x + $half}] [expr {$guard_y + $half}]
square via2 $vss_x $vss_y $wire

# Run the supply and x tracks across the switch rows
rect metal2 [expr {$vss_x - $half}] [expr {$vss_y - $half}] $right_end [expr {$vss_y + $half}]
rect metal2 $first_left [expr {$vdd_y - $half}] $right_end [expr {$vdd_y + $half}]
rect metal2 $first_left [expr {$x_track_y - $half}] $right_end [expr {$x_track_y + $half}]

# Label the ports
proc port_index {net} {
    global ports
    set index [lsearch -exact $ports $net]
    if {$index < 0} {error "$net is not a port"}
    return [expr {$index + 1}]
}
set labelled {}
foreach item $switch_columns {
    set tap [dict get $item tap]
    foreach kind {nmos pmos} terminals [list $nmos_terminals $pmos_terminals] {
        set gate [lindex [dict get $devices [dict get $item ${kind}_name] nets] 1]
        lassign [dict get $terminals $tap gate] gx gy
        label_net $gate metal2 $gx $gy [port_index $gate]
        lappend labelled $gate
    }
}
set middle_x [expr {($first_left + $right_end) / 2.0}]
label_net vss metal2 $middle_x $vss_y [port_index vss]
label_net vdd metal2 $middle_x $vdd_y [port_index vdd]
label_net x metal2 $middle_x $x_track_y [port_index x]
lassign [dict get $runs out] side first last
lassign [end_centre $first $side] out_x out_y
label_net out metal1 $out_x $out_y [port_index out]
lappend labelled vss vdd x out
foreach net $ports {
    if {$net ni $labelled} {error "port $net has no label"}
}

puts "sabrit_gain_bank: [llength $columns] columns, taps [lmap stub $stubs {lindex $stub 0}]"
finish_block
