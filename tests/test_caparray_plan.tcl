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

# Top-only nets: plates turned where needed, ports in the order given
equals toponly_divider    [dict get [plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly G] nets] {{G ZP} {G VSS}}
equals toponly_ports      [dict get [plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly G] ports] {ZP G VSS}
equals toponly_kept       [dict get [plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly ZP] nets] {{ZP G} {G VSS}}
equals toponly_none       [dict get [plan -units {4 3} -nets {{ZP G} {G VSS}}] nets] {{ZP G} {G VSS}}
equals toponly_two        [dict get [plan -units {2 2 2} -nets {{A VSS} {B A} {C B}} -toponly {A C}] nets] {{A VSS} {A B} {C B}}
refuses toponly_vss       {VSS can't be top plate only, because it is the bottom plate of every dummy unit} \
    {plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly VSS}
refuses toponly_both      {capacitor 1 joins ZP and G, both top plate only, so one of them would be a bottom plate} \
    {plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly {G ZP}}
refuses toponly_both_two  {capacitor 2 joins B and A} {plan -units {2 2} -nets {{A VSS} {B A}} -toponly {B A}}
refuses toponly_garbled   {-toponly is not a list of net names: "\{G"} {plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly "\{G"}
refuses toponly_name      {bad net name "G-1" in -toponly}   {plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly G-1}
refuses toponly_twice     {-toponly names G twice}           {plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly {G G}}
refuses toponly_stray     {-toponly net X is on no capacitor \(nets: G, VSS, ZP\)} \
    {plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly X}
refuses toponly_default   {-toponly net G is on no capacitor} {plan -units 4 -toponly G}
accepts toponly_empty                                        {plan -units {4 3} -nets {{ZP G} {G VSS}} -toponly {}}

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

    # Straps span the box, one a port, in port order from the top. A
    # top-only strap ends inside the box.
    set straps [dict get $layout straps]
    if {[dict keys $straps] ne [dict get $plan ports]} {
        lappend faults "straps {[dict keys $straps]}"
    }
    set previous Inf
    dict for {net strap} $straps {
        lassign $strap sx0 sy0 sx1 sy1
        if {$net in [dict get $plan top_only]} {
            if {$sx0 != $x0 || $sx1 >= $x1} {
                lappend faults "top-only strap $net runs $sx0 to $sx1, box $x0 to $x1"
            }
        } elseif {$sx0 != $x0 || $sx1 != $x1} {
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
check_layout layout_toponly {-units {6 4} -centroid -nets {{ZP RG} {RG VSS}} -toponly RG}

# ----------------------------------------------------------------------------
# Top-only routing
# ----------------------------------------------------------------------------
# Checked against the paint: no unit has a top-only net on its bottom plate,
# the units of such a net that touch (same row or column, next cell) form
# groups, and each group has exactly one TopMetal1 tab, one Metal3 track
# under it and the net's strap reaching that track.

proc check_top_only {name arguments groups_wanted} {
    set kuma::structures [dict create]
    set plan [kuma::caparray_plan c $arguments]
    set layout [kuma::caparray_layout $plan]
    set top_only [dict get $plan top_only]
    set tracks [dict get $layout tracks]
    set faults {}

    foreach device [dict get $layout devices] {
        if {[lindex $device 2] in $top_only} {
            lappend faults "[lindex $device 2] on a bottom plate"
            break
        }
    }

    # Groups by flood fill over the units
    set cells [dict create]
    foreach unit [dict get $layout units] {
        if {[dict get $unit top] in $top_only && [dict get $unit capacitor] >= 0} {
            dict set cells [list [dict get $unit row] [dict get $unit column]] $unit
        }
    }
    set group_of [dict create]
    set groups 0
    dict for {key unit} $cells {
        if {[dict exists $group_of $key]} continue
        incr groups
        set queue [list $key]
        dict set group_of $key $groups
        while {[llength $queue]} {
            set queue [lassign $queue here]
            lassign $here row column
            foreach next [list [list [expr {$row + 1}] $column] [list [expr {$row - 1}] $column] \
                    [list $row [expr {$column + 1}]] [list $row [expr {$column - 1}]]] {
                if {[dict exists $cells $next] && ![dict exists $group_of $next]
                        && [dict get $cells $next top] eq [dict get $unit top]} {
                    dict set group_of $next $groups
                    lappend queue $next
                }
            }
        }
    }
    if {$groups != $groups_wanted} {
        lappend faults "$groups groups, wanted $groups_wanted"
    }

    # Tabs: TopMetal1 from 2.08 below a unit to 0.50 into it, at its track
    set tabs [dict create]
    dict for {key unit} $cells {
        set x [expr {[dict get $unit x] + [dict get $tracks [dict get $unit top]]}]
        set y [dict get $unit y]
        foreach shape [dict get $layout paint] {
            lassign $shape layer px0 py0 px1 py1
            if {$layer eq "metal6" && abs($px0 - ($x - 0.83)) < 0.006 && abs($py0 - ($y - 2.08)) < 0.006
                    && abs($py1 - ($y + 0.50)) < 0.006} {
                dict lappend tabs [dict get $group_of $key] $key
            }
        }
    }
    for {set group 1} {$group <= $groups} {incr group} {
        if {![dict exists $tabs $group] || [llength [dict get $tabs $group]] != 1} {
            lappend faults "group $group has tabs {[expr {[dict exists $tabs $group] ? [dict get $tabs $group] : ""}]}"
        }
    }

    # Each tab's track reaches its strap
    dict for {group keys} $tabs {
        set unit [dict get $cells [lindex $keys 0]]
        set net [dict get $unit top]
        set x [expr {[dict get $unit x] + [dict get $tracks $net]}]
        lassign [dict get $layout straps $net] sx0 sy0 sx1 sy1
        if {$sx1 < $x + 0.10} {
            lappend faults "strap $net ends at $sx1, before its track at $x"
        }
        set found 0
        foreach shape [dict get $layout paint] {
            lassign $shape layer px0 py0 px1 py1
            if {$layer eq "metal3" && $px0 < $x && $px1 > $x && $py0 <= ($sy0 + $sy1) / 2 - 0.10
                    && $py1 >= [dict get $unit y] - 2.55} {
                set found 1
            }
        }
        if {!$found} {
            lappend faults "no Metal3 track from strap $net up to unit [lindex $keys 0]"
        }
    }
    report $name [join $faults {; }]
}

check_top_only toponly_rmres_div {-units {6 4} -centroid -nets {{ZP RG} {RG VSS}} -toponly RG} 1
check_top_only toponly_fill      {-units {4 3} -nets {{ZP G} {G VSS}} -toponly G} 1
check_top_only toponly_diagonal  {-units {1 2 1} -nets {{A VSS} {B VSS} {A C}} -toponly A} 2
check_top_only toponly_two_nets  {-units {2 2 2} -nets {{A VSS} {B A} {C B}} -toponly {A C}} 2

# Bridges of the divider, every touching pair of its ten units: 7 across
# and 6 upward. Tabs are the TopMetal1 shapes 2.58 high.
set kuma::structures [dict create]
set layout [kuma::caparray_layout [plan -units {6 4} -centroid -nets {{ZP RG} {RG VSS}} -toponly RG]]
set across 0
set upward 0
foreach shape [dict get $layout paint] {
    lassign $shape layer x0 y0 x1 y1
    if {$layer ne "metal6" || abs($y1 - $y0 - 2.58) < 0.006} continue
    if {abs($x1 - $x0 - 1.82) < 0.006} {
        incr across
    } else {
        incr upward
    }
}
equals toponly_bridges [list $across $upward] {7 6}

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
