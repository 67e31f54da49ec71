#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_mirror_stack_plan.tcl  Mirror, resistor and stack checks without Magic
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kuma kuma.tcl]
source [file join $root tests lib cases.tcl]

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Mirror options, with a case just past each limit
# ----------------------------------------------------------------------------

set kuma::structures [dict create]
refuses mirror_device     {unknown device "nokit_nmos"}      {kuma::mirror_plan m {-dev nokit_nmos}}
refuses mirror_width      {does not match the leaf finger}   {kuma::mirror_plan m {-dev hv_nmos -w 3.61}}
refuses mirror_ratio_zero {-ratio must be a whole number of at least 1} {kuma::mirror_plan m {-dev hv_nmos -ratio {1 0}}}
accepts mirror_ratio_one                                     {kuma::mirror_plan m {-dev hv_nmos -ratio {1 1}}}
refuses mirror_ratio_text {-ratio must be a whole number}    {kuma::mirror_plan m {-dev hv_nmos -ratio {1 x}}}
refuses mirror_branch_one {needs at least two branches}      {kuma::mirror_plan m {-dev hv_nmos -ratio {3}}}
refuses mirror_series_0   {-series must be a whole number of at least 1} {kuma::mirror_plan m {-dev hv_nmos -series 0}}
accepts mirror_series_1                                      {kuma::mirror_plan m {-dev hv_nmos -series 1}}
refuses mirror_dummies    {-dummies must be a whole number of at least 0} {kuma::mirror_plan m {-dev hv_nmos -dummies -1}}
accepts mirror_dummies_0                                     {kuma::mirror_plan m {-dev hv_nmos -dummies 0}}
refuses mirror_option     {unknown option "-units"}          {kuma::mirror_plan m {-dev hv_nmos -units 2}}

# Six strap tracks: a cascode of two branches needs five nets, of three seven
accepts mirror_tracks_fit                                    {kuma::mirror_plan m {-dev hv_nmos -ratio {1 1} -cascode}}
refuses mirror_tracks_over {7 nets do not fit the 6 strap tracks} {kuma::mirror_plan m {-dev hv_nmos -ratio {1 1 1} -cascode}}
accepts mirror_plain_six                                     {kuma::mirror_plan m {-dev hv_pmos -ratio {1 1 1 1 1}}}
refuses mirror_plain_seven {7 nets do not fit}               {kuma::mirror_plan m {-dev hv_pmos -ratio {1 1 1 1 1 1}}}

# ----------------------------------------------------------------------------
# Mirror unit order and nets
# ----------------------------------------------------------------------------

equals order_12_spread   [kuma::mirror_order {1 2} 1] {1 0 1}
equals order_21_spread   [kuma::mirror_order {2 1} 1] {0 1 0}
equals order_12_blocks   [kuma::mirror_order {1 2} 0] {0 1 1}
equals order_22_spread   [kuma::mirror_order {2 2} 1] {1 0 0 1}
equals order_111_spread  [kuma::mirror_order {1 1 1} 1] {1 0 2}
equals order_1111_spread [kuma::mirror_order {1 1 1 1} 1] {1 0 2 3}
equals order_222_spread  [kuma::mirror_order {2 2 2} 1] {1 2 0 0 2 1}
equals order_122_spread  [kuma::mirror_order {1 2 2} 1] {1 2 0 2 1}
equals order_11_spread   [kuma::mirror_order {1 1} 1] {0 1}
equals order_13_spread   [kuma::mirror_order {1 3} 1] {1 0 1 1}
equals order_31_spread   [kuma::mirror_order {3 1} 1] {0 0 1 0}

# Diode at the centre: the first two outputs equally far from the nearest
# diode unit
proc distance {order branch} {
    set position [lsearch $order $branch]
    return [tcl::mathfunc::min {*}[lmap diode [lsearch -all $order 0] {expr {abs($position - $diode)}}]]
}
foreach {name counts first second} {
    diode_centre_111  {1 1 1}   1 2
    diode_centre_1111 {1 1 1 1} 1 2
    diode_centre_2111 {2 1 1}   1 2
} {
    set order [kuma::mirror_order $counts 1]
    equals $name [distance $order $first] [distance $order $second]
}

# Branch centroids in finger slots, from the plan's own fingers
proc centroids {plan} {
    set sums [dict create]
    set counts [dict create]
    foreach finger [dict get $plan fingers] {
        set role [dict get $finger role]
        if {$role eq "dummy"} continue
        dict incr counts $role
        dict set sums $role [expr {([dict exists $sums $role] ? [dict get $sums $role] : 0) \
            + [dict get $finger slot] + 0.5}]
    }
    return [lmap role [lsort [dict keys $sums]] {expr {[dict get $sums $role] / [dict get $counts $role]}}]
}

proc same_centroids {name plan} {
    set values [centroids $plan]
    set reason ""
    foreach value $values {
        if {abs($value - [lindex $values 0]) > 1e-9} {
            set reason "centroids {$values}"
        }
    }
    report $name $reason
}

set plan [kuma::mirror_plan m {-dev hv_pmos -ratio {1 1 1} -interdigitate}]
equals zmir_ports [dict get $plan ports] {G D1 D2 VDD VSS}
equals zmir_nets  [dict get $plan nets] {D1 G D2 VDD}
equals zmir_columns [dict values [dict get $plan columns]] {VDD VDD D1 VDD G VDD D2 VDD VDD}
set straps [dict get $plan straps]
equals zmir_straps [expr {abs([dict get $straps D1] - [dict get $straps G])}] \
    [expr {abs([dict get $straps D2] - [dict get $straps G])}]

# Strap order: outputs split around G, one output keeps G first
equals straps_one_output [kuma::mirror_straps {G D1 VDD} {G D1} {VDD VDD} 0] {G D1 VDD}
equals straps_two_outputs [kuma::mirror_straps {G D1 D2 VDD} {G D1 D2} {VDD VDD VDD} 0] {D1 G D2 VDD}
equals straps_three_outputs [kuma::mirror_straps {G D1 D2 D3 VDD} {G D1 D2 D3} {VDD VDD VDD VDD} 0] {D1 G D2 D3 VDD}
equals straps_cascode [kuma::mirror_straps {G D0 D1 S0 S1} {D0 D1} {S0 S1} 1] {S0 D0 G D1 S1}

# Cascode straps mirrored about G: each net of branch 0 as far below G as
# its twin of branch 1 lies above it
proc straps_mirrored {straps} {
    foreach {low high} {D0 D1 S0 S1} {
        foreach net [list G $low $high] {
            if {![dict exists $straps $net]} {
                return "no strap $net"
            }
        }
        set below [expr {[dict get $straps G] - [dict get $straps $low]}]
        set above [expr {[dict get $straps $high] - [dict get $straps G]}]
        if {$below != $above} {
            return "$low $below below G, $high $above above"
        }
    }
    return ""
}
report mirrored_caught_port_order [expr {[straps_mirrored {G 0 D0 1 D1 2 S0 3 S1 4}] ne "" ? "" : "port order read as mirrored"}]
report mirrored_caught_same_side  [expr {[straps_mirrored {D0 0 S0 1 G 2 S1 3 D1 4}] eq "" ? "" : "sources as twins read wrongly"}]
report mirrored_caught_missing    [expr {[straps_mirrored {S0 0 D0 1 G 2 D1 3}] ne "" ? "" : "missing S1 read as mirrored"}]
foreach {name arguments} {
    cmir_straps_mirrored   {-dev hv_nmos -ratio {1 1} -dummies 1 -cascode}
    pmos_series_mirrored   {-dev hv_pmos -ratio {1 1} -dummies 1 -cascode -series 2}
    cascode_spread_mirrored {-dev hv_nmos -ratio {1 1} -dummies 2 -cascode -interdigitate}
} {
    report $name [straps_mirrored [dict get [kuma::mirror_plan m $arguments] straps]]
}

set plan [kuma::mirror_plan m {-dev hv_nmos -ratio {1 2} -interdigitate}]
same_centroids nmir12_centroids $plan
set plan [kuma::mirror_plan m {-dev hv_nmos -ratio {2 1} -interdigitate}]
same_centroids nmir21_centroids $plan

set plan [kuma::mirror_plan m {-dev hv_nmos -ratio {1 1} -cascode}]
equals cmir_ports   [dict get $plan ports] {G D0 D1 S0 S1 VSS}
equals cmir_columns [dict values [dict get $plan columns]] {S0 S0 D0 S0 S1 D1 S1 S1}
equals cmir_break   [lmap finger [dict get $plan fingers] {dict get $finger slot}] {-1 0 1 3 4 5}
equals cmir_nets    [dict get $plan nets] {S0 D0 G D1 S1}

# Cascode rows as a mirror image about the row centre: reversed, with the
# branches swapped and every leaf turned, the fingers are the same
proc row_mirrored {plan} {
    set fingers [dict get $plan fingers]
    set slots [lmap finger $fingers {dict get $finger slot}]
    set span [expr {[lindex $slots 0] + [lindex $slots end]}]
    set swap {S0 S1 S1 S0 D0 D1 D1 D0}
    foreach finger $fingers twin [lreverse $fingers] {
        if {[dict get $twin slot] != $span - [dict get $finger slot]} {
            return "slot [dict get $finger slot] faces slot [dict get $twin slot]"
        }
        if {[dict get $twin mirrored] == [dict get $finger mirrored]} {
            return "slot [dict get $finger slot] and its twin are turned alike"
        }
        if {[string map {0 1 1 0} [dict get $finger role]] ne [dict get $twin role]} {
            return "slot [dict get $finger slot] role [dict get $finger role] faces [dict get $twin role]"
        }
        foreach key {left right gate} other {right left gate} {
            set net [dict get $finger $key]
            set mapped [string map $swap [regsub {__u0[ab]} $net __]]
            if {$mapped ne [regsub {__u0[ab]} [dict get $twin $other] __]} {
                return "slot [dict get $finger slot] $key $net faces [dict get $twin $other]"
            }
        }
    }
    return ""
}
report cmir_row_mirrored [row_mirrored $plan]
report pmos_series_row_mirrored [row_mirrored [kuma::mirror_plan m {-dev hv_pmos -ratio {1 1} -dummies 1 -cascode -series 2}]]
report row_mirrored_caught [expr {[row_mirrored [kuma::mirror_plan m {-dev hv_nmos -ratio {1 2} -dummies 1 -cascode}]] ne "" ? "" : "a {1 2} row read as mirrored"}]

# Series: two halves of S fingers, inner nodes reach no strap
set plan [kuma::mirror_plan m {-dev hv_pmos -ratio {1 1} -series 2 -dummies 0}]
equals series_columns [dict values [dict get $plan columns]] \
    {VDD G__u0a1 G G__u0b1 VDD D1__u0a1 D1 D1__u0b1 VDD}

# Interdigitated {1 1} series rows split the diode unit around the output,
# and the end dummies take the diode net of the column they share
set plan [kuma::mirror_plan m {-dev hv_pmos -ratio {1 1} -series 2 -interdigitate -dummies 1}]
equals split_columns [dict values [dict get $plan columns]] \
    {G G G__u0b1 VDD D1__u0a1 D1 D1__u0b1 VDD G__u0a1 G G}
equals split_dummies [lmap finger [dict get $plan fingers] {
    if {[dict get $finger role] ne "dummy"} continue
    dict get $finger gate
}] {G G}
same_centroids split_centroids $plan
set plan [kuma::mirror_plan m {-dev hv_pmos -ratio {1 1} -series 4 -interdigitate -dummies 1}]
same_centroids smir4_centroids $plan
equals smir4_fingers [llength [dict get $plan fingers]] 18
equals smir4_halves [lmap unit [dict get $plan units] {
    expr {[dict exists $unit half] ? "[dict get $unit drain]/[dict get $unit half]" : [dict get $unit drain]}
}] {G/b D1 G/a}

# No split without -interdigitate, for three branches or for cascodes
set plan [kuma::mirror_plan m {-dev hv_pmos -ratio {1 1} -series 4 -dummies 1}]
equals series_blocks [lindex [dict values [dict get $plan columns]] 0] VDD
set plan [kuma::mirror_plan m {-dev hv_pmos -ratio {1 1 1} -series 2 -interdigitate -dummies 1}]
equals series_three [lmap unit [dict get $plan units] {dict exists $unit half}] {0 0 0}
set plan [kuma::mirror_plan m {-dev hv_nmos -ratio {1 1} -series 2 -interdigitate -cascode}]
equals series_cascode [lmap unit [dict get $plan units] {dict exists $unit half}] {0 0}

# Half units on their own
proc half {side} {
    return [dict create device 0 gate G drain D source VSS series 2 half $side number 0]
}
equals half_b_columns [dict values [kuma::row_columns test [kuma::row_plan [list [half b]] 0 ""]]] {D D__u0b1 VSS}
equals half_a_columns [dict values [kuma::row_columns test [kuma::row_plan [list [half a]] 0 ""]]] {VSS D__u0a1 D}
equals half_end_right [kuma::unit_end [half a] right] D
equals half_end_left  [kuma::unit_end [half a] left] VSS
refuses half_rail_tail {joins nets VSS and D} {
    kuma::row_columns test [kuma::row_plan [list [half b] [half a]] 1 VSS]
}

# ----------------------------------------------------------------------------
# Resistor options and rows
# ----------------------------------------------------------------------------

refuses resistor_series_0 {-series must be a whole number of at least 1} {kuma::resistor_plan r {-dev hv_nmos -series 0}}
accepts resistor_series_1                                      {kuma::resistor_plan r {-dev hv_nmos -series 1}}
refuses resistor_units_0  {-units must be a whole number of at least 1}  {kuma::resistor_plan r {-dev hv_nmos -units 0}}
accepts resistor_units_1                                       {kuma::resistor_plan r {-dev hv_nmos -units 1}}
refuses resistor_length   {does not match the leaf finger}     {kuma::resistor_plan r {-dev hv_nmos -l 0.73}}
refuses resistor_device   {unknown device "nokit_nmos"}        {kuma::resistor_plan r {-dev nokit_nmos}}

set plan [kuma::resistor_plan r {-dev hv_nmos -series 2 -units 2 -dummies 1}]
equals resistor_ports   [dict get $plan ports] {A B G VSS}
equals resistor_columns [dict values [dict get $plan columns]] \
    {A A B__u0a1 B B__u0b1 A B__u1a1 B B__u1b1 A A}
equals resistor_fingers [llength [dict get $plan fingers]] 10

# ----------------------------------------------------------------------------
# Stack options
# ----------------------------------------------------------------------------

set kuma::structures [dict create]
kuma::record p1 pair p1 {0 0 10 8} {DA DB GA GB S VSS} {}
kuma::record m1 mirror m1 {0 0 10 8} {G D1 VSS} {}
kuma::record s1 stack s1 {0 0 10 8} {A} {}

set keep_structures 1
refuses stack_empty      {no parts given}                  {kuma::stack b {}}
refuses stack_unknown    {no structure "nokit_part"}       {kuma::stack b {p1 nokit_part}}
refuses stack_twice      {part "p1" is given twice}        {kuma::stack b {p1 p1}}
refuses stack_odd_map    {net map of "p1" has an odd length} {kuma::stack b {{p1 {DA}}}}
refuses stack_bad_net    {"p1" has no net "DX"}            {kuma::stack b {{p1 {DX OUT}}}}
refuses stack_bad_block  {bad block net name "1OUT"}       {kuma::stack b {{p1 {DA 1OUT}}}}
refuses stack_nested     {"s1" is a stack}                 {kuma::stack b {p1 s1}}
refuses stack_option     {unknown option "-gap"}           {kuma::stack b {p1} -gap 2}
refuses stack_taken      {structure "p1" exists already}   {kuma::stack p1 {m1}}
refuses stack_pin_name   {bad pin name "9A"}               {kuma::stack b {p1} -pins {DA 9A}}
refuses stack_shape      {a part is NAME or}               {kuma::stack b {{p1 {DA OUT} extra}}}
equals  stack_map        [kuma::stack_parts test {{p1 {DA OUT}} m1}] {{p1 {DA OUT}} {m1 {}}}
equals  stack_block_net  [list [kuma::block_net {DA OUT} DA] [kuma::block_net {DA OUT} DB]] {OUT DB}

# ----------------------------------------------------------------------------
# Spine tracks
# ----------------------------------------------------------------------------
# Straps {x0 y0 x1 y1} in a block 100 high; the track is 0.5 wide, so it
# passes each end strap by 0.25.

set spine_straps {{0 20 5 20.3} {0 60 5 60.6} {0 40 5 40.3}}
equals spine_inner        [kuma::spine_span $spine_straps 100 0] {19.75 60.85 {}}
equals spine_single       [kuma::spine_span {{0 50 5 50.3}} 100 0] {49.75 50.55 {}}
equals spine_pin_bottom   [kuma::spine_span $spine_straps 100 1] {0.0 60.85 0.0}
equals spine_pin_top      [kuma::spine_span {{0 70 5 70.3} {0 45 5 45.3}} 100 1] {44.75 100 99.0}

# Equal gaps of 49.5 to both edges go to the bottom; a gap 0.25 shorter on
# either side wins
equals spine_pin_tie      [kuma::spine_span {{0 49.75 5 50.25}} 100 1] {0.0 50.5 0.0}
equals spine_pin_low_gap  [kuma::spine_span {{0 49.5 5 50.25}} 100 1] {0.0 50.5 0.0}
equals spine_pin_high_gap [kuma::spine_span {{0 49.75 5 50.5}} 100 1] {49.5 100 99.0}

# A pin whose strap is within 1 um of its edge still gets a whole label
equals spine_pin_short    [kuma::spine_span {{0 0.2 5 0.5}} 100 1] {0.0 1.0 0.0}
equals spine_pin_short_top [kuma::spine_span {{0 99.5 5 99.8}} 100 1] {99.0 100 99.0}
refuses spine_no_strap     {a track needs at least one strap} {kuma::spine_span {} 100 1}

exit [expr {$failures > 0}]
