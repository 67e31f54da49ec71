# ----------------------------------------------------------------------------
# mirror.tcl  kuma::mirror, a current mirror in one row
# ----------------------------------------------------------------------------

# Unit order of the branches. Interdigitated units are spread by their
# fractional position (k + 0.5) / count, so {1 2} gives B A B.
proc kuma::mirror_order {counts interdigitate} {
    set order {}
    if {!$interdigitate} {
        set branch 0
        foreach count $counts {
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend order $branch
            }
            incr branch
        }
        return $order
    }
    set keyed {}
    set branch 0
    foreach count $counts {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend keyed [list [expr {($unit + 0.5) / $count}] $branch]
        }
        incr branch
    }
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend order [lindex $entry 1]
    }
    return $order
}

# Nets of a mirror. A plain mirror has its sources on the rail and branch 0
# diode-connected (drain on G). With -cascode every branch keeps its own
# source and drain and no branch is diode-connected, so the row can serve as
# the common-gate half of a cascode.
proc kuma::mirror_nets {branches rail cascode} {
    set drains {}
    set sources {}
    for {set branch 0} {$branch < $branches} {incr branch} {
        if {$cascode} {
            lappend drains D$branch
            lappend sources S$branch
        } else {
            lappend drains [expr {$branch == 0 ? "G" : "D$branch"}]
            lappend sources $rail
        }
    }
    return [list $drains $sources]
}

# Checks every option and returns the plan; draws nothing.
proc kuma::mirror_plan {name arguments} {
    variable tracks
    set command "kuma::mirror $name"
    set options [options $command {dev "" w 3.6 l 0.72 ratio {1 1} interdigitate flag \
        dummies 1 series 1 cascode flag} $arguments]
    check_name $command $name
    set device [check_device $command [dict get $options dev]]
    check_size $command [dict get $options w] [dict get $options l]
    check_count $command dummies [dict get $options dummies] 0
    check_count $command series [dict get $options series] 1
    set counts [dict get $options ratio]
    if {[llength $counts] < 2} {
        error "$command: -ratio needs at least two branches, not \"$counts\""
    }
    foreach count $counts {
        check_count $command ratio $count 1
    }

    set rail [expr {[dict get $device well] ? "VDD" : "VSS"}]
    set cascode [dict get $options cascode]
    lassign [mirror_nets [llength $counts] $rail $cascode] drains sources
    set nets [lsort -unique [concat G $drains $sources]]
    if {[llength $nets] > [llength $tracks]} {
        error "$command: [llength $nets] nets do not fit the [llength $tracks] strap tracks of the leaf"
    }

    set order [mirror_order $counts [dict get $options interdigitate]]
    set units [lmap branch $order {
        dict create device $branch gate G drain [lindex $drains $branch] \
            source [lindex $sources $branch] series [dict get $options series]
    }]
    set tail [expr {$cascode ? "" : $rail}]
    set fingers [row_plan $units [dict get $options dummies] $tail]
    set columns [row_columns $command $fingers]

    # Ports: gate, drains, sources, then the supplies
    set ports [list G]
    foreach net [concat $drains $sources] {
        if {$net ni $ports && $net ni {VDD VSS}} {
            lappend ports $net
        }
    }
    if {[dict get $device well]} {
        lappend ports VDD
    }
    lappend ports VSS
    set strapped {}
    foreach net $ports {
        if {$net in $nets} {
            lappend strapped $net
        }
    }
    return [dict create options $options device $device order $order fingers $fingers \
        columns $columns ports $ports nets $strapped rail $rail cascode $cascode]
}

proc kuma::mirror {name args} {
    variable tie_y
    variable tie_height
    variable column_offset
    variable finger_pitch

    set plan [mirror_plan $name $args]
    set device [dict get $plan device]
    set body [dict get $device body]
    set track_of [dict create]
    set track 0
    foreach net [dict get $plan nets] {
        dict set track_of $net $track
        incr track
    }

    open_cell "kuma::mirror $name" $name
    if {[catch {
        lassign [draw_row [dict get $device leaf] [dict get $plan fingers] [dict get $plan columns] \
            $track_of] x0 x1

        # Sources on the body net reach the tie strip at both row ends
        set columns [dict get $plan columns]
        set half [expr {$tie_height / 2}]
        foreach column [list [tcl::mathfunc::min {*}[dict keys $columns]] [tcl::mathfunc::max {*}[dict keys $columns]]] {
            if {[dict get $columns $column] eq $body} {
                set x [expr {$column_offset + $finger_pitch * $column}]
                paint_box metal1 [expr {$x - 0.13}] [expr {$tie_y - $half}] [expr {$x + 0.13}] 0.10
            }
        }
        label_row $track_of $x0 $body
        set box [cell_box]
    } message]} {
        drop_cell $name
        error $message
    }
    record_row $name mirror $device [dict get $plan fingers] $track_of $x0 $x1 $box [dict get $plan ports]
    return $name
}
