# SABRIT resistor R2 layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_r2
read_subckts $root/ip/filter/sabrit_r2.spice
set devices [kit_devices sabrit_r2]

# Column order of the resistor array
# The two strings are mirrored about the middle of the array, so both have
# their centroid there, and a dummy unit closes each end.
set order {dummy R1 R2 R4 R3 dummy}
set ports [dict get $subckts sabrit_r2 ports]
set wire 0.4

# Check the order against the schematic
set unit ""
foreach name [dict keys $devices] {
    set device [dict get $devices $name]
    if {[dict get $device kind] ne "res"} {error "$name is not a resistor unit"}
    if {[llength [lsearch -all -exact $order $name]] != 1} {
        error "schematic resistor $name must appear once in the column order"
    }
    set size [list [dict get $device w] [dict get $device l]]
    if {$unit eq ""} {set unit $size}
    if {$size ne $unit} {error "$name is not the unit $unit"}
}
foreach name $order {
    if {$name ne "dummy" && ![dict exists $devices $name]} {
        error "column order names $name, which the schematic does not hold"
    }
}

# Orient each column so it meets its neighbour's end
# Every column is {bottom top}, and a dummy has both ends on the bulk net.
set columns {}
set previous {}
foreach name $order {
    if {$name eq "dummy"} {
        lappend columns {vss vss}
        set previous {}
        continue
    }
    lassign [dict get $devices $name nets] first second bulk
    if {$bulk ne "vss"} {error "$name has its bulk on $bulk"}
    if {[lindex $previous 1] in [list $first $second]} {
        set top [lindex $previous 1]
    } elseif {[lindex $previous 0] in [list $first $second]} {
        set top [expr {[lindex $previous 0] eq $first ? $second : $first}]
    } else {
        set top $second
    }
    set bottom [expr {$top eq $first ? $second : $first}]
    set previous [list $bottom $top]
    lappend columns $previous
}

# Generate the array as one cell
lassign $unit width length
set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
set array [device_cell $generator [list w $width l $length nx [llength $columns] guard 1 viagb 100]]
place $array array 0 0
set shapes [dict get $array shapes]

# Find each column's end contacts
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
set guard [bounds $guard]

# Strap neighbouring ends of one net on metal1
# Each run is {net side first last} over column indices.
set runs {}
foreach side {0 1} {
    set start 0
    for {set index 1} {$index <= [llength $columns]} {incr index} {
        set net [lindex $columns $start $side]
        if {$index < [llength $columns] && [lindex $columns $index $side] eq $net} continue
        lassign [lindex $ends $start $side] x1 y1
        lassign [lindex $ends [expr {$index - 1}] $side] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
        lappend runs [list $net $side $start [expr {$index - 1}]]
        set start $index
    }
}

# Short each dummy over its body and tie it to the guard ring
foreach column $columns ends_of_column $ends {
    if {$column ne {vss vss}} continue
    lassign [lindex $ends_of_column 0] x1 y1 x2
    lassign [lindex $ends_of_column 1] - - - y2
    set middle [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$middle - 0.3}] [lindex $guard 1] [expr {$middle + 0.3}] $y2
}

# Join the two runs of g below the straps on metal2
# The bar sits in the lower half of the contacts, clear of the label of x.
set centres {}
foreach run $runs {
    lassign $run net side first last
    if {$net ne "g"} continue
    if {$side != 0} {error "g must sit at the bottom of the array"}
    lassign [lindex $ends $first 0] x1 y1 x2 y2
    lassign [lindex $ends $last 0] u1 - u2
    lappend centres [grid [expr {($x1 + $u2) / 2.0}]]
    set bar_y [grid [expr {$y1 + 0.5}]]
}
set centres [lsort -real $centres]
if {[llength $centres] != 2} {error "g must have two runs, not [llength $centres]"}
foreach x $centres {via1 $x $bar_y x}
rect metal2 [expr {[lindex $centres 0] - 0.2}] [expr {$bar_y - $wire / 2}] \
    [expr {[lindex $centres end] + 0.2}] [expr {$bar_y + $wire / 2}]

# Pick up the guard ring on metal2
lassign $guard gx1 gy1 gx2 gy2
set guard_y [grid [expr {($gy1 + $gy2) / 2.0}]]
rect metal1 $gx1 [expr {$guard_y - 0.13}] $gx2 [expr {$guard_y + 0.13}]
set guard_x [grid [expr {($gx1 + $gx2) / 2.0}]]
via1 $guard_x $guard_y x
rect metal2 [expr {$guard_x - 1.0}] [expr {$guard_y - $wire / 2}] \
    [expr {$guard_x + 1.0}] [expr {$guard_y + $wire / 2}]

# Label the ports
set index 0
foreach net $ports {
    incr index
    if {$net eq "g"} {
        label_net g metal2 [expr {([lindex $centres 0] + [lindex $centres 1]) / 2.0}] $bar_y $index
    } elseif {$net eq "vss"} {
        label_net vss metal2 $guard_x $guard_y $index
    } else {
        set found 0
        foreach run $runs {
            lassign $run run_net side first last
            if {$run_net ne $net} continue
            lassign [lindex $ends $first $side] x1 y1 - y2
            lassign [lindex $ends $last $side] - - x2
            label_net $net metal1 [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.5}] $index
            set found 1
            break
        }
        if {!$found} {error "port $net has no strap to carry its label"}
    }
}

puts "sabrit_r2: columns $columns"
finish_block
