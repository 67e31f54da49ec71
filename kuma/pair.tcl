# ----------------------------------------------------------------------------
# pair.tcl  kuma::pair, a matched device pair in one row
# ----------------------------------------------------------------------------

# Unit order of a pair: one entry (A or B) per unit of two halves sharing
# their drain.
proc kuma::pair_pattern {command pattern fingers series} {
    set units [expr {$fingers / (2 * $series)}]
    switch -- $pattern {
        ABBA {
            if {$units % 2} {
                if {$series == 1} {
                    error "$command: ABBA needs an even unit count, so -nf must be a multiple of 4 (got $fingers)"
                }
                error "$command: ABBA needs an even unit count, so -nf must be a multiple of\
                    [expr {4 * $series}] with -series $series (got -nf $fingers, $units [expr {$units == 1 ? "unit" : "units"}])"
            }
            set order {}
            for {set index 0} {$index < $units / 2} {incr index} {
                lappend order A B B A
            }
        }
        ABAB {
            set order {}
            for {set index 0} {$index < $units} {incr index} {
                lappend order A B
            }
        }
        default {
            error "$command: unknown pattern \"$pattern\" (known: ABBA, ABAB)"
        }
    }
    return $order
}

# Checks every option and returns the plan; draws nothing.
proc kuma::pair_plan {name arguments} {
    set command "kuma::pair $name"
    set options [options $command {dev "" w 3.6 l 0.72 nf 4 pattern ABBA dummies 1 series 1} $arguments]
    check_name $command $name
    set device [check_device $command [dict get $options dev]]
    check_size $command [dict get $options w] [dict get $options l]
    check_count $command nf [dict get $options nf] 1
    check_count $command dummies [dict get $options dummies] 0
    check_count $command series [dict get $options series] 1
    set fingers [dict get $options nf]
    set series [dict get $options series]
    if {$series == 1 && $fingers % 2} {
        error "$command: -nf $fingers is odd; a unit is two fingers sharing their drain"
    }
    if {$fingers % (2 * $series)} {
        error "$command: -nf $fingers is not a multiple of [expr {2 * $series}]; with -series $series\
            a unit is two strings of $series fingers sharing their drain"
    }

    set order [pair_pattern $command [dict get $options pattern] $fingers $series]
    set units [lmap side $order {
        dict create device $side gate G$side drain D$side source S series $series
    }]
    set plan [row_plan $units [dict get $options dummies] S]
    set columns [row_columns $command $plan]

    # Straps mirrored about the shared source, so each gate and drain sees
    # its twin's neighbours at the same distance
    set straps {DB 0 GA 1 S 2 GB 3 DA 4}
    return [dict create options $options device $device order $order fingers $plan columns $columns \
        straps $straps]
}

proc kuma::pair {name args} {
    set plan [pair_plan $name $args]
    set device [dict get $plan device]
    set body [dict get $device body]
    set ports [list DA DB GA GB S]
    if {$body ne "VSS"} {
        lappend ports $body
    }
    lappend ports VSS
    set track_of [dict get $plan straps]

    open_cell "kuma::pair $name" $name
    if {[catch {
        lassign [draw_row [dict get $device leaf] [dict get $plan fingers] [dict get $plan columns] \
            $track_of] x0 x1
        label_row $track_of $x0 $body
        set box [cell_box]
    } message]} {
        drop_cell $name
        error $message
    }
    record_row $name pair $device [dict get $plan fingers] $track_of $x0 $x1 $box $ports
    return $name
}
