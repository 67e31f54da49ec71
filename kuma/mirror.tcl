# ----------------------------------------------------------------------------
# mirror.tcl  kuma::mirror, a current mirror in one row
# ----------------------------------------------------------------------------

# Unit order of the branches. Interdigitated units are spread by their
# fractional position (k + 0.5) / count, so {1 2} gives B A B. A group of
# one position left of the centre ends with the diode unit (branch 0) and
# one right of it begins with it, so {2 2} gives B A A B. At the centre the
# outputs are split around the diode unit, the smaller half first, so
# {1 1 1} gives D1 G D2 but {1 1 1 1} gives D1 G D2 D3, no mirror image.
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

    # Positions as exact fractions {numerator denominator branch}
    set keyed {}
    set branch 0
    foreach count $counts {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend keyed [list [expr {2 * $unit + 1}] [expr {2 * $count}] $branch]
        }
        incr branch
    }
    set keyed [lsort -command kuma::position_compare [lsort -integer -index 2 $keyed]]

    # Groups of one position
    while {[llength $keyed]} {
        lassign [lindex $keyed 0] numerator denominator
        set outputs {}
        set diode {}
        while {[llength $keyed] && [position_compare [lindex $keyed 0] [list $numerator $denominator]] == 0} {
            set branch [lindex $keyed 0 2]
            set keyed [lrange $keyed 1 end]
            if {$branch == 0} {
                lappend diode $branch
            } else {
                lappend outputs $branch
            }
        }
        set side [position_compare [list $numerator $denominator] {1 2}]
        if {$side < 0} {
            lappend order {*}$outputs {*}$diode
        } elseif {$side > 0} {
            lappend order {*}$diode {*}[lreverse $outputs]
        } else {
            set middle [expr {[llength $outputs] / 2}]
            lappend order {*}[lrange $outputs 0 $middle-1] {*}$diode {*}[lrange $outputs $middle end]
        }
    }
    return $order
}

# Order of two fractions {numerator denominator}
proc kuma::position_compare {first second} {
    lassign $first a b
    lassign $second c d
    set left [expr {$a * $d}]
    set right [expr {$c * $b}]
    return [expr {$left < $right ? -1 : ($left > $right ? 1 : 0)}]
}

# Units of a row. A {1 1} row of series-stacked units splits the first unit
# into its two halves at the row ends, so both branches share the centre
# and neighbouring halves still meet on a common net (G..VDD VDD..D1
# D1..VDD VDD..G).
proc kuma::mirror_units {order drains sources series split} {
    set units [lmap branch $order {
        dict create device $branch gate G drain [lindex $drains $branch] \
            source [lindex $sources $branch] series $series
    }]
    if {!$split} {
        return $units
    }
    set outer [dict merge [lindex $units 0] {number 0}]
    return [list [dict merge $outer {half b}] {*}[lrange $units 1 end] [dict merge $outer {half a}]]
}

# Strap order of a plain mirror: the outputs split around G, so each sits
# next to the diode strap, then the rail. A cascode row of two branches is
# mirrored about G (S0 D0 G D1 S1), so both drains sit next to G and each
# source lies outside its own drain.
proc kuma::mirror_straps {nets drains sources cascode} {
    if {$cascode} {
        set first [list [lindex $sources 0] [lindex $drains 0] G [lindex $drains 1] [lindex $sources 1]]
    } else {
        set outputs [lrange $drains 1 end]
        set middle [expr {[llength $outputs] / 2}]
        set first [concat [lrange $outputs 0 $middle-1] G [lrange $outputs $middle end]]
    }
    set order {}
    foreach net [concat $first $nets] {
        if {$net in $nets && $net ni $order} {
            lappend order $net
        }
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

    set series [dict get $options series]
    set order [mirror_order $counts [dict get $options interdigitate]]
    set split [expr {$series > 1 && [dict get $options interdigitate] && !$cascode && [llength $order] == 2}]
    set units [mirror_units $order $drains $sources $series $split]
    set tail [expr {$cascode || $split ? "" : $rail}]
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
    set strapped [mirror_straps $strapped $drains $sources $cascode]
    set straps [dict create]
    foreach net $strapped {
        dict set straps $net [dict size $straps]
    }
    return [dict create options $options device $device order $order units $units fingers $fingers \
        columns $columns ports $ports nets $strapped straps $straps rail $rail cascode $cascode]
}

proc kuma::mirror {name args} {
    variable tie_y
    variable tie_height
    variable column_offset
    variable finger_pitch

    set plan [mirror_plan $name $args]
    set device [dict get $plan device]
    set body [dict get $device body]
    set track_of [dict get $plan straps]

    open_cell "kuma::mirror $name" $name
    if {[catch {
        lassign [draw_row [dict get $device leaf] [dict get $plan fingers] [dict get $plan columns] \
            $track_of] x0 x1

        # The outermost columns on the body net reach the tie strip
        set body_columns {}
        dict for {column net} [dict get $plan columns] {
            if {$net eq $body} {
                lappend body_columns $column
            }
        }
        set half [expr {$tie_height / 2}]
        if {[llength $body_columns]} {
            set body_columns [lsort -unique [list [tcl::mathfunc::min {*}$body_columns] \
                [tcl::mathfunc::max {*}$body_columns]]]
        }
        foreach column $body_columns {
            set x [expr {$column_offset + $finger_pitch * $column}]
            paint_box metal1 [expr {$x - 0.13}] [expr {$tie_y - $half}] [expr {$x + 0.13}] 0.10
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
