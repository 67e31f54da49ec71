# ----------------------------------------------------------------------------
# resistor.tcl  kuma::resistor, a triode MOS resistor in one row
# ----------------------------------------------------------------------------

# Checks every option and returns the plan; draws nothing. Each unit is two
# halves of S fingers in series from A to B, and P units sit in parallel,
# so the conductance is 2 P g1 / S for a finger conductance g1.
proc kuma::resistor_plan {name arguments} {
    variable tracks
    set command "kuma::resistor $name"
    set options [options $command {dev "" w 3.6 l 0.72 series 1 units 1 dummies 1} $arguments]
    check_name $command $name
    set device [check_device $command [dict get $options dev]]
    check_size $command [dict get $options w] [dict get $options l]
    check_count $command series [dict get $options series] 1
    check_count $command units [dict get $options units] 1
    check_count $command dummies [dict get $options dummies] 0

    set units {}
    for {set unit 0} {$unit < [dict get $options units]} {incr unit} {
        lappend units [dict create device R gate G drain B source A series [dict get $options series]]
    }
    set fingers [row_plan $units [dict get $options dummies] A]
    set columns [row_columns $command $fingers]
    set ports [list A B G]
    if {[dict get $device well]} {
        lappend ports VDD
    }
    lappend ports VSS
    return [dict create options $options device $device fingers $fingers columns $columns ports $ports]
}

proc kuma::resistor {name args} {
    set plan [resistor_plan $name $args]
    set device [dict get $plan device]
    set track_of {A 0 G 1 B 2}

    open_cell "kuma::resistor $name" $name
    if {[catch {
        lassign [draw_row [dict get $device leaf] [dict get $plan fingers] [dict get $plan columns] \
            $track_of] x0 x1
        label_row $track_of $x0 [dict get $device body]
        set box [cell_box]
    } message]} {
        drop_cell $name
        error $message
    }
    record_row $name resistor $device [dict get $plan fingers] $track_of $x0 $x1 $box [dict get $plan ports]
    return $name
}
