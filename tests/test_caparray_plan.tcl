#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_caparray_plan.tcl  MIM array option checks and arrangement without Magic
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kuma kuma.tcl]
source [file join $root tests lib cases.tcl]

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

proc plan {args} {
    return [kuma::caparray_plan c $args]
}

# ----------------------------------------------------------------------------
# Unit counts, with a case just past each limit
# ----------------------------------------------------------------------------

refuses units_missing     {-units needs a unit count}            {plan}
refuses units_empty       {-units needs a unit count}            {plan -units {}}
refuses units_garbled     {-units needs a unit count}            {plan -units "\{4"}
refuses units_zero        {-units must be a whole number of at least 1, not "0"} {plan -units 0}
accepts units_one                                                {plan -units 1}
refuses units_negative    {-units must be a whole number}        {plan -units -4}
refuses units_fraction    {-units must be a whole number}        {plan -units 2.5}
refuses units_text        {-units must be a whole number}        {plan -units four}
refuses units_octal       {-units must be a whole number}        {plan -units 010}
refuses units_list_zero   {not "0"}                              {plan -units {4 0} -nets {{A VSS} {B VSS}}}
accepts units_most                                               {plan -units 400}
refuses units_over        {401 units in all, more than the limit of 400} {plan -units 401}
refuses units_over_sum    {401 units in all}                     {plan -units {200 201} -nets {{A VSS} {B VSS}}}

# ----------------------------------------------------------------------------
# Other options and names
# ----------------------------------------------------------------------------

refuses option_unknown    {unknown option "-count"}              {plan -units 4 -count 4}
refuses option_bare       {unknown option "40"}                  {plan 40}
refuses option_novalue    {option "-nets" needs a value}         {plan -units 4 -nets}
refuses name_dash         {bad cell name "cap-a"}                {kuma::caparray_plan cap-a {-units 4}}
refuses name_leaf         {"cmim_unit" is a leaf cell}           {kuma::caparray_plan cmim_unit {-units 4}}
refuses name_twice        {structure "cap5p" exists already} {
    kuma::record cap5p caparray cap5p {0 0 10 10} {TOP VSS} {}
    kuma::caparray_plan cap5p {-units 4}
}

# ----------------------------------------------------------------------------
# Nets and ports
# ----------------------------------------------------------------------------

refuses nets_short        {-nets holds 1 pairs for 2 capacitors} {plan -units {4 3} -nets {{ZP G}}}
refuses nets_long         {-nets holds 3 pairs for 2 capacitors} {plan -units {4 3} -nets {{ZP G} {G VSS} {A B}}}
refuses nets_garbled      {-nets is not a list}                  {plan -units 4 -nets "\{ZP G"}
refuses nets_single       {net pair 1 "ZP" is not \{TOP BOTTOM\}} {plan -units 4 -nets {ZP}}
refuses nets_triple       {net pair 1 "A B C" is not}            {plan -units 4 -nets {{A B C}}}
refuses nets_dash         {bad net name "Z-P" in pair 1}         {plan -units 4 -nets {{Z-P G}}}
refuses nets_digit        {bad net name "9A" in pair 2}          {plan -units {4 3} -nets {{ZP G} {9A VSS}}}
refuses nets_empty_name   {bad net name "" in pair 1}            {plan -units 4 -nets {{{} G}}}
refuses nets_shorted      {capacitor 2 has both plates on G}     {plan -units {4 3} -nets {{ZP G} {G G}}}

equals ports_default      [dict get [plan -units 4] ports]                     {TOP VSS}
equals nets_default_two   [dict get [plan -units {2 2}] nets]                  {{TOP1 VSS} {TOP2 VSS}}
equals ports_divider      [dict get [plan -units {4 3} -nets {{ZP G} {G VSS}}] ports] {ZP G VSS}
equals ports_vss_last     [dict get [plan -units {4 3} -nets {{VSS A} {B A}}] ports]  {A B VSS}
equals ports_no_vss_given [dict get [plan -units 4 -nets {{P N}}] ports]       {P N VSS}

# Eight nets fit the tracks of a column, nine do not
accepts nets_most {plan -units {1 1 1 1 1 1 1} -nets {{A VSS} {B VSS} {C VSS} {D VSS} {E VSS} {F VSS} {G VSS}}}
refuses nets_over {9 nets .* more than the 8 tracks} \
    {plan -units {1 1 1 1 1 1 1 1} -nets {{A VSS} {B VSS} {C VSS} {D VSS} {E VSS} {F VSS} {G VSS} {H VSS}}}

# ----------------------------------------------------------------------------
# Array shape
# ----------------------------------------------------------------------------

foreach {count shape} {1 {1 1} 2 {1 2} 3 {2 2} 6 {2 3} 7 {3 3} 8 {2 4} 9 {3 3}
                       10 {3 4} 22 {5 5} 40 {5 8} 400 {20 20}} {
    equals shape_$count [kuma::cap_shape $count] $shape
}

# ----------------------------------------------------------------------------
# Common centroid
# ----------------------------------------------------------------------------

refuses centroid_two_odd     {capacitors 1 and 2 have odd unit counts \(3, 3\)} {plan -units {3 3} -centroid}
refuses centroid_two_odd_one {capacitors 1 and 2 have odd}       {plan -units {1 1} -centroid}
refuses centroid_odd_pair    {capacitors 1 and 3 have odd}       {plan -units {3 2 5} -centroid -nets {{A VSS} {B VSS} {C VSS}}}
refuses centroid_no_centre   {capacitor 1 has an odd unit count \(3\) and the 2 x 2 array has no centre cell} {plan -units 3 -centroid}
refuses centroid_no_centre_5 {the 2 x 3 array has no centre}     {plan -units 5 -centroid}
refuses centroid_no_centre_b {capacitor 2 has an odd unit count \(1\)} {plan -units {2 1} -centroid}
accepts centroid_no_centre_plain                                 {plan -units 3}

# Cells of each capacitor: count and mean position against the array centre
proc check_centroid {name counts centroid} {
    set nets [lmap count $counts {list T[incr index] VSS}]
    set arguments [list -units $counts -nets $nets]
    if {$centroid} {
        lappend arguments -centroid
    }
    set kuma::structures [dict create]
    if {[catch {kuma::caparray_plan c $arguments} plan]} {
        report $name "refused: $plan"
        return
    }
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set grid [dict get $plan grid]
    set faults {}
    if {[llength $grid] != $rows || [llength [lindex $grid 0]] != $columns} {
        lappend faults "grid is not $rows x $columns"
    }
    set spare [expr {$rows * $columns - [tcl::mathop::+ {*}$counts]}]
    foreach capacitor [concat [lsearch -all $counts *] -1] {
        set cells 0
        set row_sum 0.0
        set column_sum 0.0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $grid $row $column] == $capacitor} {
                    incr cells
                    set row_sum [expr {$row_sum + $row}]
                    set column_sum [expr {$column_sum + $column}]
                }
            }
        }
        set wanted [expr {$capacitor < 0 ? $spare : [lindex $counts $capacitor]}]
        if {$cells != $wanted} {
            lappend faults "capacitor $capacitor holds $cells cells, not $wanted"
            continue
        }
        if {!$centroid || $cells == 0} continue
        set row_mean [expr {$row_sum / $cells}]
        set column_mean [expr {$column_sum / $cells}]
        if {abs($row_mean - ($rows - 1) / 2.0) > 1e-9 || abs($column_mean - ($columns - 1) / 2.0) > 1e-9} {
            lappend faults "capacitor $capacitor centred at ($row_mean, $column_mean)"
        }
    }
    report $name [join $faults {; }]
}

foreach counts {40 1 7 22 {4 3} {3 4} {4 5} {5 4} {16 8} {8 16} {10 15} {15 10}
                {12 6 6} {6 12 6} {2 4 6 9} {9 6 4 2} {2 2} 400} {
    check_centroid centroid_[join $counts _] $counts 1
}
foreach counts {40 {4 3} {3 4} 3 10} {
    check_centroid fill_[join $counts _] $counts 0
}

# The divider: centre and one pair to the lower capacitor, spares at corners
equals centroid_divider [dict get [plan -units {4 3} -centroid -nets {{ZP G} {G VSS}}] grid] {{0 1 -1} {0 1 0} {-1 1 0}}
equals fill_divider     [dict get [plan -units {4 3} -nets {{ZP G} {G VSS}}] grid] {{0 0 0} {0 1 1} {1 -1 -1}}

# Two capacitors of equal size share every distance band from the centre
set grid [dict get [plan -units {8 8} -centroid] grid]
equals centroid_spread_inner [lsort [list [lindex $grid 1 1] [lindex $grid 1 2]]] {0 1}

# ----------------------------------------------------------------------------
# Layout plan
# ----------------------------------------------------------------------------

proc check_layout {name arguments} {
    set kuma::structures [dict create]
    set plan [kuma::caparray_plan c $arguments]
    set layout [kuma::caparray_layout $plan]
    lassign [dict get $layout box] x0 y0 x1 y1
    set faults {}

    # Straps span the box, one a port, in port order from the top
    set straps [dict get $layout straps]
    if {[dict keys $straps] ne [dict get $plan ports]} {
        lappend faults "straps {[dict keys $straps]}"
    }
    set previous Inf
    dict for {net strap} $straps {
        lassign $strap sx0 sy0 sx1 sy1
        if {$sx0 != $x0 || $sx1 != $x1} {
            lappend faults "strap $net runs $sx0 to $sx1, box $x0 to $x1"
        }
        if {$sy1 >= $previous} {
            lappend faults "strap $net is not below the one before"
        }
        set previous $sy0
    }

    # Every unit is a device, ring included
    set units [expr {([dict get $plan rows] + 2) * ([dict get $plan columns] + 2)}]
    if {[llength [dict get $layout devices]] != $units} {
        lappend faults "[llength [dict get $layout devices]] devices, not $units"
    }
    set dummies [llength [lsearch -all -exact [dict get $layout devices] {cap_cmim VSS VSS 9.08 9.08}]]
    set spare [expr {[dict get $plan rows] * [dict get $plan columns] - [tcl::mathop::+ {*}[dict get $plan counts]]}]
    if {$dummies != $units - [dict get $plan rows] * [dict get $plan columns] + $spare} {
        lappend faults "$dummies dummies"
    }

    # Paint stays inside the box
    foreach shape [dict get $layout paint] {
        lassign $shape layer px0 py0 px1 py1
        if {$px0 < $x0 - 1e-6 || $py0 < $y0 - 1e-6 || $px1 > $x1 + 1e-6 || $py1 > $y1 + 1e-6} {
            lappend faults "$layer {$px0 $py0 $px1 $py1} leaves the box"
            break
        }
    }
    report $name [join $faults {; }]
}

check_layout layout_cap5p   {-units 40 -centroid}
check_layout layout_capdiv  {-units {4 3} -centroid -nets {{ZP G} {G VSS}}}
check_layout layout_spare   {-units 10}
check_layout layout_eight   {-units {1 1 1 1 1 1 1} -nets {{A VSS} {B VSS} {C VSS} {D VSS} {E VSS} {F VSS} {G VSS}}}

# Tracks of eight nets stay apart and keep the TopMetal1 tab over the unit
set tracks [dict values [kuma::cap_tracks {A B C D E F G VSS}]]
set reason ""
foreach left [lrange $tracks 0 end-1] right [lrange $tracks 1 end] {
    if {$right - $left < 0.85} {
        set reason "tracks {$tracks} closer than 0.85"
    }
}
if {[lindex $tracks 0] < 0.83 || [lindex $tracks end] > 9.08 - 0.83} {
    set reason "tracks {$tracks} put a tab past the MIM"
}
report tracks_eight $reason

exit [expr {$failures > 0}]
