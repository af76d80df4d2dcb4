# SABRIT layout procedures

# Start a block
# Each block generates its devices into a folder of its own, so blocks can be
# drawn side by side.
proc start_block {name} {
    global root build_dir cell_dir top_cell
    set root [pwd]
    set build_dir $root/build/layout
    set cell_dir $build_dir/cells/$name
    set top_cell $name
    file delete -force $cell_dir
    file mkdir $cell_dir
    cd $cell_dir
    drc off
    load $name
    select top cell
}

# Write the block as GDS and leave Magic
proc finish_block {} {
    global build_dir top_cell
    select top cell
    puts "$top_cell: bounding box [box values]"
    gds write $build_dir/$top_cell.gds
    quit -noprompt
}

# Read the schematic
proc spice_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim [lindex [split $line "\$;"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

proc read_subckts {path} {
    global subckts
    if {![info exists subckts]} {set subckts [dict create]}
    set current ""
    foreach line [spice_lines $path] {
        set tokens [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $tokens 0]]
        if {$head eq ".include"} {
            read_subckts [file join [file dirname $path] [string trim [lindex $tokens 1] {"'}]]
        } elseif {$head eq ".subckt"} {
            set current [lindex $tokens 1]
            dict set subckts $current ports [lrange $tokens 2 end]
            dict set subckts $current elements {}
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $head 0] eq "x"} {
            set nodes {}
            set params {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0} {
                    lassign [split $token =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $token
                }
            }
            set model [lindex $nodes end]
            dict with subckts $current {
                lappend elements [list [lindex $tokens 0] [lrange $nodes 0 end-1] $model $params]
            }
        } elseif {$current ne ""} {
            error "$path: element other than a subcircuit or kit device: $line"
        }
    }
}

# Kind of a kit device from its model name
proc device_kind {model} {
    foreach {pattern kind} {*nfet* nmos *pfet* pmos *res_high_po* res *cap_mim* cap} {
        if {[string match $pattern $model]} {return $kind}
    }
    error "no generator for $model"
}

# Kit devices of a subcircuit, flattened
# Sizes keep the schematic's text, so divide them with double() where a
# width whose text is a whole number is split among fingers. A device is named by its instance path without the leading X (stage1/Mnp),
# and an inner net by its instance's name and the net (stage1_n1).
proc kit_devices {cell {prefix ""} {map {}}} {
    global subckts
    set ports [dict get $subckts $cell ports]
    set devices [dict create]
    foreach element [dict get $subckts $cell elements] {
        lassign $element instance nodes model params
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$prefix ne "" && $node ni $ports} {
                lappend nets ${prefix}_$node
            } else {
                lappend nets $node
            }
        }
        set name [string range $instance 1 end]
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets {
                dict set inner $port $net
            }
            set path [expr {$prefix eq "" ? $name : "$prefix/$name"}]
            set devices [dict merge $devices [kit_devices $model $path $inner]]
            continue
        }
        set path [expr {$prefix eq "" ? $name : "$prefix/$name"}]
        dict set devices $path [dict create kind [device_kind $model] model $model nets $nets \
            w [dict get $params w] l [dict get $params l]]
    }
    return $devices
}

# Snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with the wider metal1 end along the wire it lands on (x or y)
proc via1 {x y along} {
    set x [grid $x]
    set y [grid $y]
    square via1 $x $y 0.26
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# Label a net on a layer over a small box at (x, y), as a port when index > 0
proc label_net {net layer x y {index 0}} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    if {$index > 0} {port make $index}
}

# Read a generated cell's shapes in um
proc cell_shapes {cell} {
    set handle [open $cell.mag]
    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $shapes
}

proc bounds {rects} {
    set box [lindex $rects 0]
    foreach item $rects {
        lassign $item x1 y1 x2 y2
        set box [list [expr {min($x1, [lindex $box 0])}] [expr {min($y1, [lindex $box 1])}] \
            [expr {max($x2, [lindex $box 2])}] [expr {max($y2, [lindex $box 3])}]]
    }
    return $box
}

proc layer_rects {shapes layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {
            lappend rects {*}[dict get $shapes $layer]
        }
    }
    return $rects
}

proc shifted {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Generate one kit device, once for each distinct set of parameters
# The entry holds the generated cell's name, its shapes by layer and the
# bounds of everything but its checkpaint.
set generated [dict create]
proc device_cell {generator params} {
    global generated top_cell
    set key "$generator $params"
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set before [cellname list children $top_cell]
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch {*}$params
    set cell ""
    foreach child [cellname list children $top_cell] {
        if {$child ni $before} {set cell $child}
    }
    if {$cell eq ""} {error "gencell $generator $params gave no cell"}
    select cell scratch
    delete
    writeall force $cell
    set shapes [cell_shapes $cell]
    set body {}
    foreach layer [dict keys $shapes] {
        if {$layer ne "checkpaint"} {lappend body {*}[dict get $shapes $layer]}
    }
    set entry [dict create cell $cell shapes $shapes bounds [bounds $body]]
    dict set generated $key $entry
    return $entry
}

# Terminals of a placed MOS: strips left to right, gate contact, guard pickup
proc mos_terminals {entry x y} {
    set shapes [dict get $entry shapes]
    set strips {}
    foreach item [layer_rects $shapes {ndiffc pdiffc}] {
        lappend strips [shifted $item $x $y]
    }
    set strips [lsort -real -index 0 $strips]
    set gate [shifted [bounds [layer_rects $shapes polycont]] $x $y]
    set diff_bottom [lindex [bounds $strips] 1]
    set guard {}
    foreach item [layer_rects $shapes metal1] {
        set item [shifted $item $x $y]
        if {[lindex $item 3] < $diff_bottom} {lappend guard $item}
    }
    return [dict create strips $strips gate $gate guard [bounds $guard]]
}

# Gate contact up to metal2
proc gate_via {gate} {
    lassign $gate gx1 gy1 gx2 gy2
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    set gate_y [expr {($gy1 + $gy2) / 2.0}]
    rect metal1 [expr {min($gx1 - 0.06, $gate_x - 0.2)}] [expr {$gate_y - 0.13}] \
        [expr {max($gx2 + 0.06, $gate_x + 0.2)}] [expr {$gate_y + 0.13}]
    via1 $gate_x $gate_y x
    return [list $gate_x $gate_y]
}

# Place a generated device with its origin at (x, y)
proc place {entry name x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell [dict get $entry cell] child 0 0
    identify $name
}
