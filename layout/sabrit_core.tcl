# SABRIT amplifier core layout

source [file join [pwd] layout sabrit_layout.tcl]
start_block sabrit_core
set core_dir $root/ip/core

# Placement table
# Rows run from the top. A device may be split over several slots, and its
# finger width is its schematic width over all the fingers it is given.
# "dummy DEV NF" draws a copy of DEV's finger with every terminal on DEV's
# source (or, for a resistor, on vss), so LVS drops it as shorted.
# Stage 1 and network 1 split every device in two halves placed mirrored
# about the axis, so each device's centroid lies on it. Their fingers stay
# one per half because 1 um and 2 um fingers cost stage 1 about 2 dB of
# gain at the fast corner.
set rows {
    {bias mos {
        {dummy bias/Mh2a 1}
        {bias/Mh2a 4} {bias/Mh3a 4} {bias/Mh2b 4} {bias/Mh3b 4} {bias/Mh2c 4} {bias/Mh3c 4}
        {bias/Mhc 2} {bias/Mh1a 3} {bias/Mh2d 2} {bias/Mh3d 2} {bias/Mha 1}
        {bias/Mref 1}
        {bias/Mha 1} {bias/Mh3d 2} {bias/Mh2d 2} {bias/Mh1b 3} {bias/Mhc 2}
        {bias/Mh3e 4} {bias/Mh2e 4} {bias/Mh3f 4} {bias/Mh2f 4} {bias/Mh3g 4} {bias/Mh2g 4}
        {dummy bias/Mh2g 1}
    }}
    {stage1_pmos mos {
        {dummy stage1/Mpp 1}
        {network1/Mpsp 1} {network1/Mpcp 1} {stage1/Mpp 1} {stage1/Mpn 1} {network1/Mpcn 1} {network1/Mpsn 1}
        {network1/Mpsn 1} {network1/Mpcn 1} {stage1/Mpn 1} {stage1/Mpp 1} {network1/Mpcp 1} {network1/Mpsp 1}
        {dummy stage1/Mpp 1}
    }}
    {stage1_nmos mos {
        {dummy stage1/Mnp 1}
        {network1/Mnsp 1} {network1/Mncp 1} {stage1/Mnp 1} {stage1/Mnn 1} {network1/Mncn 1} {network1/Mnsn 1}
        {network1/Mnsn 1} {network1/Mncn 1} {stage1/Mnn 1} {stage1/Mnp 1} {network1/Mncp 1} {network1/Mnsp 1}
        {dummy stage1/Mnp 1}
    }}
    {stage2_pmos mos {
        {dummy stage2/Mpp 1}
        {network2/Mpsp 5} {network2/Mpcp 5} {stage2/Mpp 4}
        {stage2/Mpn 4} {network2/Mpcn 5} {network2/Mpsn 5}
        {dummy stage2/Mpn 1}
    }}
    {stage2_nmos mos {
        {dummy stage2/Mnp 1}
        {network2/Mnsp 5} {network2/Mncp 5} {stage2/Mnp 4}
        {stage2/Mnn 4} {network2/Mncn 5} {network2/Mnsn 5}
        {dummy stage2/Mnn 1}
    }}
    {stage3_pmos mos {
        {dummy stage3/Mpp 1}
        {stage3/Mpp 3} {stage3/Mpp 3} {stage3/Mpn 3} {stage3/Mpn 3}
        {dummy stage3/Mpn 1}
    }}
    {stage3_nmos mos {
        {dummy control/Msp 1}
        {control/Msp 6} {control/Msp 6} {stage3/Mnp 2}
        {stage3/Mnn 2} {control/Msn 6} {control/Msn 6}
        {dummy control/Msn 1}
    }}
    {control_pmos mos {
        {control/Mpa 2} {control/Mpl 2} {gap 2.0} {control/Mpc 1} {control/Mpd 2}
    }}
    {control_nmos mos {
        {control/Mna 1} {control/Mnl 1} {control/Mnc 1} {control/Mnd 2}
    }}
    {resistors res {
        {dummy sense/Rp 1} {sense/Rp 10} {dummy sense/Rp 1}
        {dummy miller/Rdp1 1} {miller/Rdp1 1} {dummy miller/Rdp1 1} {miller/Rdp2 1} {dummy miller/Rdp1 1}
        {dummy miller/Rdn1 1} {miller/Rdn2 1} {dummy miller/Rdn1 1} {miller/Rdn1 1} {dummy miller/Rdn1 1}
        {dummy sense/Rn 1} {sense/Rn 10} {dummy sense/Rn 1}
    }}
    {capacitors cap {
        {miller/Ccp 1} {miller/Cbp 1} {sense/Cp 1} {miller/Cap 1}
        {miller/Can 1} {sense/Cn 1} {miller/Cbn 1} {miller/Ccn 1}
    }}
}

# Ports in schematic order, and the nets that benches probe
set ports {gp gn outp outn ibias vdd vss}
set probes {n1p n1n n2p n2n sense h1 h2 h3 ha hc}

# Trunk sides of the two halves
set left_nets {gp n1p n2p outp miller_dp}
set right_nets {gn n1n n2n outn miller_dn}

# Routing pitch
set wire 0.4
set pitch 0.8
set slot_gap 0.6
set min_slot 2.6

# MIM capacitors keep 1.34 um from metal3 that is not their own plate
set cap_clearance 1.6

# Read the schematic
read_subckts $core_dir/sabrit_core.spice
set devices [kit_devices sabrit_core]

# Check the table against the schematic
set fingers [dict create]
foreach row $rows {
    foreach slot [lindex $row 2] {
        if {[lindex $slot 0] in {gap dummy}} continue
        lassign $slot name count
        if {![dict exists $devices $name]} {
            error "placement table names $name, which the schematic does not hold"
        }
        dict incr fingers $name $count
    }
}
foreach name [dict keys $devices] {
    if {![dict exists $fingers $name]} {
        error "schematic device $name has no place in the placement table"
    }
}

# Generator call of one slot
proc slot_device {slot} {
    global devices fingers
    lassign $slot first second third
    if {$first eq "dummy"} {
        set name $second
        set count $third
        set dummy 1
    } else {
        set name $first
        set count $second
        set dummy 0
    }
    set device [dict get $devices $name]
    set kind [dict get $device kind]
    set w [dict get $device w]
    set l [dict get $device l]
    set total [dict get $fingers $name]
    set nets [dict get $device nets]
    if {$kind in {nmos pmos}} {
        set finger [expr {$w / $total}]
        if {abs($finger * 200 - round($finger * 200)) > 1e-6} {
            error "$name: finger width $finger um is off the grid"
        }
        set generator [dict get $device model]
        set params [list w [grid $finger] l $l nf $count guard 1 topc 1 botc 0 viagb 100]
        if {$dummy} {
            set source [lindex $nets 2]
            set nets [list $source $source $source [lindex $nets 3]]
        }
    } elseif {$kind eq "res"} {
        set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        set segment [grid [expr {$l / $total}]]
        if {$dummy} {
            set params [list w $w l $segment guard 1 viagb 100]
            set nets {vss vss vss}
        } elseif {$count > 1} {
            set params [list w $w l $segment nx $count snake 1 guard 1 viagb 100]
        } else {
            set params [list w $w l $segment guard 1 viagb 100]
        }
    } else {
        set generator [dict get $device model]
        set params [list w $w l $l]
    }
    return [dict create name $name kind $kind nets $nets dummy $dummy \
        entry [device_cell $generator $params] count $count]
}

# Slot wiring
# Each slot returns its pickups as {net x y layer}, where layer is the metal
# at that point. A stub on metal3 (metal4 for a capacitor) carries each
# pickup up into the channel above the row.

# Terminals of a MOS device placed at (x, y)
proc wire_mos {slot x y left right} {
    global wire
    set shapes [dict get $slot entry shapes]
    lassign [dict get $slot nets] drain gate source bulk
    set strips {}
    foreach item [layer_rects $shapes {ndiffc pdiffc}] {
        lappend strips [shifted $item $x $y]
    }
    set strips [lsort -real -index 0 $strips]
    set gates {}
    foreach item [layer_rects $shapes polycont] {
        lappend gates [shifted $item $x $y]
    }
    set diff_bottom [lindex [bounds $strips] 1]
    set diff_top [lindex [bounds $strips] 3]
    set guard {}
    foreach item [layer_rects $shapes metal1] {
        set item [shifted $item $x $y]
        if {[lindex $item 3] < $diff_bottom} {lappend guard $item}
    }
    set guard [bounds $guard]

    # Join the gate contacts
    # A short gate's contact is narrower than the via pad, so the bar is at
    # least 0.4 um long.
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    set bar_left [expr {min($gx1 - 0.06, $gate_x - 0.2)}]
    set bar_right [expr {max($gx2 + 0.06, $gate_x + 0.2)}]
    set gate_y [expr {($gy1 + $gy2) / 2.0}]
    rect metal1 $bar_left [expr {$gate_y - 0.13}] $bar_right [expr {$gate_y + 0.13}]
    via1 $gate_x $gate_y x
    rect metal2 $left [expr {$gate_y - $wire / 2}] $right [expr {$gate_y + $wire / 2}]

    # Tie sources to the guard ring, which is the bulk tap, and strap drains
    set drain_y [expr {($diff_bottom + $diff_top) / 2.0}]
    set index 0
    foreach strip $strips {
        lassign $strip sx1 sy1 sx2 sy2
        if {$index % 2 == 0} {
            rect metal1 [expr {$sx1 - 0.03}] [lindex $guard 3] [expr {$sx2 + 0.03}] $sy1
        } else {
            via1 [expr {($sx1 + $sx2) / 2.0}] $drain_y y
        }
        incr index
    }
    rect metal2 $left [expr {$drain_y - $wire / 2}] $right [expr {$drain_y + $wire / 2}]

    # Pick up the guard ring, thickened to the via pad to leave no notch
    set guard_y [expr {([lindex $guard 1] + [lindex $guard 3]) / 2.0}]
    rect metal1 [lindex $guard 0] [expr {$guard_y - 0.13}] [lindex $guard 2] [expr {$guard_y + 0.13}]
    via1 [expr {([lindex $guard 0] + [lindex $guard 2]) / 2.0}] $guard_y x
    rect metal2 $left [expr {$guard_y - $wire / 2}] $right [expr {$guard_y + $wire / 2}]

    set middle [expr {($left + $right) / 2.0}]
    return [list \
        [list $source [expr {$left + 0.3}] $guard_y metal2] \
        [list $drain $middle $drain_y metal2] \
        [list $gate [expr {$right - 0.3}] $gate_y metal2]]
}

# Contacts of a snake resistor's ends, which the generator leaves bare
proc end_contacts {contacts} {
    foreach item $contacts {
        lassign $item x1 y1 x2 y2
        rect viali [expr {$x1 + 0.08}] [expr {$y1 + 0.085}] [expr {$x2 - 0.08}] [expr {$y2 - 0.085}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.025}] [expr {$x2 - 0.05}] [expr {$y2 - 0.025}]
    }
}

# Terminals of a resistor placed at (x, y)
proc wire_res {slot x y left right} {
    global wire
    set shapes [dict get $slot entry shapes]
    lassign [dict get $slot nets] first second bulk
    set contacts {}
    foreach item [layer_rects $shapes xpolycontact] {
        lappend contacts [shifted $item $x $y]
    }
    set contacts [lsort -real -index 0 [lsort -real -index 1 $contacts]]
    lassign [lindex [layer_rects $shapes xpolycontact] 0] cx1 cy1 cx2 cy2
    set covered 0
    foreach item [layer_rects $shapes viali] {
        lassign $item vx1 vy1 vx2 vy2
        if {$vx1 >= $cx1 && $vx2 <= $cx2 && $vy1 >= $cy1 && $vy2 <= $cy2} {set covered 1}
    }
    if {!$covered} {end_contacts $contacts}

    # Pick up the guard ring, thickened as for MOS
    set body_bottom [lindex [bounds $contacts] 1]
    set guard {}
    foreach item [layer_rects $shapes metal1] {
        set item [shifted $item $x $y]
        if {[lindex $item 3] < $body_bottom} {lappend guard $item}
    }
    set guard [bounds $guard]
    set guard_y [expr {([lindex $guard 1] + [lindex $guard 3]) / 2.0}]
    rect metal1 [lindex $guard 0] [expr {$guard_y - 0.13}] [lindex $guard 2] [expr {$guard_y + 0.13}]
    via1 [expr {([lindex $guard 0] + [lindex $guard 2]) / 2.0}] $guard_y x
    rect metal2 $left [expr {$guard_y - $wire / 2}] $right [expr {$guard_y + $wire / 2}]
    set pickups [list [list $bulk [expr {$left + 0.3}] $guard_y metal2]]

    set ends {}
    foreach item $contacts {
        lassign $item x1 y1 x2 y2
        lappend ends [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    lassign $ends one two
    if {abs([lindex $one 1] - [lindex $two 1]) < 0.01} {
        # Both ends at the bottom (snake)
        foreach net [list $first $second] end [list $one $two] {
            lappend pickups [list $net {*}$end metal1]
        }
    } else {
        # Jog the bottom end right on metal2, so its stub clears the top end
        set ends [lsort -real -index 1 $ends]
        lassign $ends bottom top
        lappend pickups [list $second {*}$top metal1]
        lassign $bottom bx by
        via1 $bx $by y
        set jog [expr {$right - 0.3}]
        rect metal2 [expr {$bx - 0.2}] [expr {$by - $wire / 2}] [expr {$jog + 0.2}] [expr {$by + $wire / 2}]
        lappend pickups [list $first $jog $by metal2]
    }
    return $pickups
}

# Terminals of a MIM capacitor placed at (x, y)
# The generator brings the bottom plate up to a metal4 strip on the right.
proc wire_cap {slot x y left right} {
    set shapes [dict get $slot entry shapes]
    lassign [dict get $slot nets] top bottom
    lassign [shifted [bounds [layer_rects $shapes mimcapcontact]] $x $y] px1 py1 px2 py2
    set strip {}
    foreach item [layer_rects $shapes metal4] {
        set item [shifted $item $x $y]
        if {[lindex $item 0] > $px2} {lappend strip $item}
    }
    lassign [bounds $strip] sx1 sy1 sx2 sy2
    return [list \
        [list $top [expr {($px1 + $px2) / 2.0}] [expr {$py2 - 0.2}] metal4] \
        [list $bottom [expr {($sx1 + $sx2) / 2.0}] [expr {$sy2 - 0.2}] metal4]]
}

# Size every row's slots
set row_slots {}
foreach row $rows {
    lassign $row row_name row_kind slots
    set items {}
    set width 0
    set gap [expr {$row_kind eq "cap" ? $cap_clearance : $slot_gap}]
    foreach slot $slots {
        if {[lindex $slot 0] eq "gap"} {
            lappend items [dict create gap [lindex $slot 1]]
            set width [expr {$width + [lindex $slot 1]}]
            continue
        }
        set item [slot_device $slot]
        lassign [dict get $item entry bounds] bx1 by1 bx2 by2
        dict set item size [expr {max($bx2 - $bx1, $min_slot)}]
        lappend items $item
        set width [expr {$width + [dict get $item size] + $gap}]
    }
    lappend row_slots [list $row_name $row_kind $items [expr {$width - $gap}] $gap]
}

# Place rows from the top, each below the channel that routes it
set channels {}
set cursor 0.0
set serial 0
set half_width 0.0
foreach row $row_slots {
    lassign $row row_name row_kind items width gap
    set half_width [expr {max($half_width, $width / 2.0)}]
    set nets {}
    set height 0
    foreach item $items {
        if {[dict exists $item gap]} continue
        lappend nets {*}[dict get $item nets]
        lassign [dict get $item entry bounds] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    set tracks [dict create]
    set y [expr {$cursor - 0.8}]
    foreach net [lsort -unique $nets] {
        dict set tracks $net $y
        set y [expr {$y - $pitch}]
    }
    set top [grid [expr {$y - 0.4 - ($row_kind eq "cap" ? $cap_clearance : 0.0)}]]

    # Place devices with their tops on one line, centred on the axis
    set x [expr {-$width / 2.0}]
    set pickups {}
    set wells {}
    foreach item $items {
        if {[dict exists $item gap]} {
            set x [expr {$x + [dict get $item gap]}]
            lappend wells gap
            continue
        }
        set size [dict get $item size]
        lassign [dict get $item entry bounds] bx1 by1 bx2 by2
        set origin_x [grid [expr {$x + $size / 2.0 - ($bx1 + $bx2) / 2.0}]]
        set origin_y [grid [expr {$top - $by2}]]
        place [dict get $item entry] d[incr serial] $origin_x $origin_y
        set left [expr {$x + 0.1}]
        set right [expr {$x + $size - 0.1}]
        switch [dict get $item kind] {
            nmos - pmos {set found [wire_mos $item $origin_x $origin_y $left $right]}
            res {set found [wire_res $item $origin_x $origin_y $left $right]}
            cap {set found [wire_cap $item $origin_x $origin_y $left $right]}
        }
        lappend pickups {*}$found
        if {[dict get $item kind] eq "pmos"} {
            set well [bounds [layer_rects [dict get $item entry shapes] nwell]]
            lappend wells [list [lindex [dict get $item nets] 3] [shifted $well $origin_x $origin_y]]
        }
        set x [expr {$x + $size + $gap}]
    }

    # Merge the wells of neighbouring PMOS on one bulk net
    set group {}
    set group_net ""
    foreach well [concat $wells gap] {
        if {$well eq "gap" || [lindex $well 0] ne $group_net} {
            if {$group ne ""} {rect nwell {*}[bounds $group]}
            set group {}
            set group_net ""
        }
        if {$well ne "gap"} {
            set group_net [lindex $well 0]
            lappend group [lindex $well 1]
        }
    }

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
set left_count 0
set right_count 0
foreach net [lsort [dict keys $spans]] {
    if {[llength [dict get $spans $net]] < 2} continue
    set columns {}
    if {$net ni $right_nets} {
        lappend columns [expr {-$half_width - 1.5 - $pitch * $left_count}]
        incr left_count
    }
    if {$net ni $left_nets} {
        lappend columns [expr {$half_width + 1.5 + $pitch * $right_count}]
        incr right_count
    }
    dict set trunks $net $columns
}

# Run a stub from every pickup to its track
set half [expr {$wire / 2.0}]
foreach channel $channels {
    lassign $channel row_name pickups tracks
    set reach [dict create]
    foreach pickup $pickups {
        lassign $pickup net x y layer
        set track [dict get $tracks $net]
        if {$layer eq "metal4"} {
            rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$track + $half}]
            # Widen the via pad to metal3's minimum area
            square via3 $x $track 0.5
            square via2 $x $track 0.5
        } else {
            if {$layer eq "metal1"} {via1 $x $y y}
            square via2 $x $y $wire
            rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$track + $half}]
        }
        square via2 $x $track $wire
        dict lappend reach $net $x
    }

    # Run each track from its outermost stub to its trunks
    foreach net [dict keys $tracks] {
        set xs [dict get $reach $net]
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

# Label ports and probed nets on their first track, between two vias
set index 0
foreach net [concat $ports $probes] {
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
        label_net $net metal2 $x $y [expr {$net in $ports ? [incr index] : 0}]
        set found 1
        break
    }
    if {!$found} {error "net $net has no track to carry its label"}
}

# Write the layout
puts "sabrit_core: [llength $channels] rows"
finish_block
