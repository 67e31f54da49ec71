# ----------------------------------------------------------------------------
# stack.tcl  kuma::stack, parts in a column joined by a spine
# ----------------------------------------------------------------------------

namespace eval kuma {
    variable part_gap     2.0
    variable spine_gap    1.5
    variable spine_pitch  1.0
    variable spine_width  0.50
    variable rail_width   0.80
    variable supplies     {VDD VSS}
}

# Parts are given as NAME or {NAME {PARTNET BLOCKNET ...}}; a net that is
# not mapped keeps its name. Returns a list of {name map}.
proc kuma::stack_parts {command parts} {
    variable structures
    if {![llength $parts]} {
        error "$command: no parts given"
    }
    set result {}
    set seen {}
    foreach part $parts {
        if {[llength $part] ni {1 2}} {
            error "$command: a part is NAME or {NAME {PARTNET BLOCKNET ...}}, not \"$part\""
        }
        lassign $part name map
        if {![dict exists $structures $name]} {
            error "$command: no structure \"$name\""
        }
        if {[dict get $structures $name kind] eq "stack"} {
            error "$command: \"$name\" is a stack; stacks do not nest"
        }
        if {$name in $seen} {
            error "$command: part \"$name\" is given twice"
        }
        if {[llength $map] % 2} {
            error "$command: the net map of \"$name\" has an odd length"
        }
        set ports [dict get $structures $name ports]
        foreach {net block} $map {
            if {$net ni $ports} {
                error "$command: \"$name\" has no net \"$net\" (nets: [join $ports {, }])"
            }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $block]} {
                error "$command: bad block net name \"$block\""
            }
        }
        lappend seen $name
        lappend result [list $name $map]
    }
    return $result
}

# Extent of a spine track over its straps {x0 y0 x1 y1 ...} in a block
# from y = 0 to TOP: {LOW HIGH LABEL}, LABEL the lower end of a 1 um pin
# label or "" when the net is no pin. The track runs from its first strap
# to its last, and a pin carries it on to the nearer block edge.
proc kuma::spine_span {straps top pinned} {
    variable spine_width
    if {![llength $straps]} {
        error "kuma::spine_span: a track needs at least one strap"
    }
    set half [expr {$spine_width / 2}]
    set low [expr {[tcl::mathfunc::min {*}[lmap strap $straps {lindex $strap 1}]] - $half}]
    set high [expr {[tcl::mathfunc::max {*}[lmap strap $straps {lindex $strap 3}]] + $half}]
    if {!$pinned} {
        return [list $low $high ""]
    }
    if {$low <= $top - $high} {
        return [list 0.0 [expr {max($high, 1.0)}] 0.0]
    }
    return [list [expr {min($low, $top - 1.0)}] $top [expr {$top - 1.0}]]
}

proc kuma::block_net {map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

proc kuma::stack {name parts args} {
    variable structures
    variable part_gap
    variable spine_gap
    variable spine_pitch
    variable spine_width
    variable rail_width
    variable supplies
    variable via_size

    set command "kuma::stack $name"
    set options [options $command {pins ""} $args]
    check_name $command $name
    set parts [stack_parts $command $parts]
    foreach pin [dict get $options pins] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $pin]} {
            error "$command: bad pin name \"$pin\""
        }
    }

    foreach part $parts {
        need_cell $command [lindex $part 0]
    }

    open_cell $command $name
    if {[catch {

        # Parts bottom up, left edges on x = 0
        set y 0.0
        set placed {}
        foreach part $parts {
            lassign $part part_name map
            set record [dict get $structures $part_name]
            set extent [dict get $record box]
            if {[llength [dict get $record ring]]} {
                set extent [dict get $record ring]
            }
            lassign $extent x0 y0 x1 y1
            place $part_name P_$part_name "" $x0 $y0 0.0 $y
            lappend placed [list $part_name $map [expr {-$x0}] [expr {$y - $y0}]]
            set y [expr {$y + $y1 - $y0 + $part_gap}]
        }
        set top [expr {$y - $part_gap}]

        # Straps in block coordinates, by block net
        set straps [dict create]
        foreach entry $placed {
            lassign $entry part_name map dx dy
            set part_straps [dict get $structures $part_name straps]
            set ring_strap [dict get $structures $part_name ring_strap]
            if {[llength $ring_strap]} {
                lappend part_straps VSS $ring_strap
            }
            foreach {net strap} $part_straps {
                lassign $strap sx0 sy0 sx1 sy1
                dict lappend straps [block_net $map $net] \
                    [list [expr {$sx0 + $dx}] [expr {$sy0 + $dy}] [expr {$sx1 + $dx}] [expr {$sy1 + $dy}] $part_name]
            }
        }

        # Spine tracks, one a net, left of the parts; every net is a pin
        # unless -pins names them
        set nets [lsort [dict keys $straps]]
        set pins [dict get $options pins]
        if {![llength $pins]} {
            set pins $nets
        }
        foreach pin $pins {
            if {$pin ni $nets} {
                error "$command: pin \"$pin\" is on no strap of the parts"
            }
        }
        set track_x [dict create]
        set index 0
        foreach net $nets {
            dict set track_x $net [expr {-$spine_gap - $index * $spine_pitch}]
            incr index
        }
        set half [expr {$spine_width / 2}]
        set via [expr {$via_size / 2}]
        foreach net $nets {
            set x [dict get $track_x $net]
            lassign [spine_span [dict get $straps $net] $top [expr {$net in $pins}]] low high label
            paint_box metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high

            # Strap extensions and their vias
            foreach strap [dict get $straps $net] {
                lassign $strap sx0 sy0 sx1 sy1
                set middle [expr {($sy0 + $sy1) / 2}]
                paint_box metal2 [expr {$x - $half}] $sy0 $sx0 $sy1
                paint_box via2 [expr {$x - $via}] [expr {$middle - $via}] [expr {$x + $via}] [expr {$middle + $via}]
            }
            if {$net in $pins} {
                pin $net metal3 [expr {$x - $half}] $label [expr {$x + $half}] [expr {$label + 1.0}]
            }
        }

        # Supply rails on Metal4 over the supply straps of every transistor part
        foreach net $nets {
            if {$net ni $supplies} {
                continue
            }
            set x [dict get $track_x $net]
            foreach strap [dict get $straps $net] {
                lassign $strap sx0 sy0 sx1 sy1 part_name
                if {[dict get $structures $part_name kind] ni {pair mirror resistor}} {
                    continue
                }
                set middle [expr {($sy0 + $sy1) / 2}]
                set rail [expr {$rail_width / 2}]
                paint_box metal4 [expr {$x - $half}] [expr {$middle - $rail}] $sx1 [expr {$middle + $rail}]
                paint_box via3 [expr {$x - $via}] [expr {$middle - $via}] [expr {$x + $via}] [expr {$middle + $via}]
                for {set step [expr {$sx0 + 1.0}]} {$step < $sx1 - 1.5} {set step [expr {$step + 5.0}]} {
                    paint_box metal3 [expr {$step - 0.25}] [expr {$middle - 0.25}] [expr {$step + 0.85}] [expr {$middle + 0.25}]
                    paint_box via2 [expr {$step - $via}] [expr {$middle - $via}] [expr {$step + $via}] [expr {$middle + $via}]
                    paint_box via3 [expr {$step + 0.6 - $via}] [expr {$middle - $via}] [expr {$step + 0.6 + $via}] [expr {$middle + $via}]
                }
            }
        }
        set box [cell_box]
    } message]} {
        drop_cell $name
        error $message
    }

    # Devices with block nets; inner series nodes get the part name
    set devices {}
    foreach entry $placed {
        lassign $entry part_name map
        foreach device [dict get $structures $part_name devices] {
            set model [lindex $device 0]
            set count [expr {$model eq "cap_cmim" ? 2 : 4}]
            set terminals [lmap net [lrange $device 1 $count] {
                expr {[string match *__* $net] ? "${part_name}__$net" : [block_net $map $net]}
            }]
            lappend devices [concat [list $model] $terminals [lrange $device [expr {$count + 1}] end]]
        }
    }
    record $name stack $name $box $pins $devices
    dict set structures $name parts $placed
    return $name
}
