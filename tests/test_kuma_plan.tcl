#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_kuma_plan.tcl  KUMA option checks and plans without Magic
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kuma kuma.tcl]
source [file join $root tests lib cases.tcl]

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

# The script must fail with a message matching pattern.

proc plan {name args} {
    return [kuma::pair_plan $name $args]
}

proc near {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

# ----------------------------------------------------------------------------
# Pair options
# ----------------------------------------------------------------------------

set good {-dev hv_nmos -w 3.6 -l 0.72 -nf 4 -pattern ABBA -dummies 1}

refuses device_unknown  {unknown device "hv_nmosx"}  {kuma::pair p -dev hv_nmosx -nf 4}
refuses device_missing  {unknown device ""}          {kuma::pair p -nf 4}
accepts device_nmos                                  {plan p -dev hv_nmos -nf 4}
accepts device_pmos                                  {plan p -dev hv_pmos -nf 4}

refuses w_over          {-w 3.61 does not match}     {kuma::pair p {*}$good -w 3.61}
refuses w_under         {-w 3.59 does not match}     {kuma::pair p {*}$good -w 3.59}
refuses l_over          {-l 0.73 does not match}     {kuma::pair p {*}$good -l 0.73}
refuses l_under         {-l 0.71 does not match}     {kuma::pair p {*}$good -l 0.71}
refuses w_text          {-w wide does not match}     {kuma::pair p {*}$good -w wide}
accepts size_exact                                   {plan p {*}$good -w 3.6 -l 0.72}

refuses pattern_unknown {unknown pattern "AABB"}     {kuma::pair p {*}$good -pattern AABB}
refuses pattern_case    {unknown pattern "abba"}     {kuma::pair p {*}$good -pattern abba}

refuses nf_zero         {-nf must be a whole number} {kuma::pair p {*}$good -pattern ABAB -nf 0}
refuses nf_negative     {-nf must be a whole number} {kuma::pair p {*}$good -pattern ABAB -nf -2}
refuses nf_one          {-nf 1 is odd}               {kuma::pair p {*}$good -pattern ABAB -nf 1}
refuses nf_odd          {-nf 5 is odd}               {kuma::pair p {*}$good -pattern ABAB -nf 5}
accepts abab_nf2                                     {plan p {*}$good -pattern ABAB -nf 2}
refuses abba_nf2        {ABBA needs an even unit}    {kuma::pair p {*}$good -pattern ABBA -nf 2}
refuses abba_nf6        {ABBA needs an even unit}    {kuma::pair p {*}$good -pattern ABBA -nf 6}
accepts abba_nf4                                     {plan p {*}$good -pattern ABBA -nf 4}
accepts abba_nf8                                     {plan p {*}$good -pattern ABBA -nf 8}

refuses dummies_minus   {-dummies must be a whole}   {kuma::pair p {*}$good -dummies -1}
accepts dummies_zero                                 {plan p {*}$good -dummies 0}

refuses nf_fraction     {-nf must be a whole number} {kuma::pair p {*}$good -nf 2.5}
refuses nf_text         {-nf must be a whole number} {kuma::pair p {*}$good -nf four}
refuses nf_empty        {-nf must be a whole number} {kuma::pair p {*}$good -nf {}}
refuses dummies_frac    {-dummies must be a whole}   {kuma::pair p {*}$good -dummies 1.5}

refuses option_unknown  {unknown option "-fingers"}  {kuma::pair p {*}$good -fingers 4}
refuses option_bare     {unknown option "hv_nmos"}   {kuma::pair p hv_nmos -nf 4}
refuses option_novalue  {option "-dummies" needs a value} {kuma::pair p {*}$good -dummies}

refuses name_dash       {bad cell name "pair-a"}     {kuma::pair pair-a {*}$good}
refuses name_digit      {bad cell name "9pair"}      {kuma::pair 9pair {*}$good}
refuses name_empty      {bad cell name ""}           {kuma::pair {} {*}$good}
accepts name_plain                                   {plan pair_a9 {*}$good}

refuses series_zero     {-series must be a whole number of at least 1, not "0"}    {kuma::pair p {*}$good -series 0}
refuses series_negative {-series must be a whole number of at least 1, not "-1"}   {kuma::pair p {*}$good -series -1}
refuses series_fraction {-series must be a whole number of at least 1, not "2.5"}  {kuma::pair p {*}$good -series 2.5}
refuses series_text     {-series must be a whole number of at least 1, not "four"} {kuma::pair p {*}$good -series four}
refuses series_novalue  {option "-series" needs a value}                          {kuma::pair p {*}$good -series}
accepts series_one                                   {plan p {*}$good -series 1}

refuses series4_abba_nf12 {kuma::pair p: -nf 12 is not a multiple of 8; with -series 4} \
    {kuma::pair p {*}$good -series 4 -pattern ABBA -nf 12}
accepts series4_abba_nf16                            {plan p {*}$good -series 4 -pattern ABBA -nf 16}
refuses series4_abba_nf8  {ABBA needs an even unit count, so -nf must be a multiple of 16 with -series 4 \(got -nf 8, 1 unit\)} \
    {kuma::pair p {*}$good -series 4 -pattern ABBA -nf 8}
refuses series4_abba_nf24 {ABBA needs an even unit count, so -nf must be a multiple of 16 with -series 4 \(got -nf 24, 3 units\)} \
    {kuma::pair p {*}$good -series 4 -pattern ABBA -nf 24}
accepts series4_abba_nf32                            {plan p {*}$good -series 4 -pattern ABBA -nf 32}
accepts series4_abab_nf8                             {plan p {*}$good -series 4 -pattern ABAB -nf 8}
refuses series4_abab_nf4  {-nf 4 is not a multiple of 8; with -series 4} \
    {kuma::pair p {*}$good -series 4 -pattern ABAB -nf 4}
refuses series4_abab_nf10 {-nf 10 is not a multiple of 8; with -series 4} \
    {kuma::pair p {*}$good -series 4 -pattern ABAB -nf 10}
refuses series2_abab_nf6  {-nf 6 is not a multiple of 4; with -series 2} \
    {kuma::pair p {*}$good -series 2 -pattern ABAB -nf 6}
accepts series2_abab_nf4                             {plan p {*}$good -series 2 -pattern ABAB -nf 4}
refuses series2_abba_nf4  {multiple of 8 with -series 2 \(got -nf 4, 1 unit\)} \
    {kuma::pair p {*}$good -series 2 -pattern ABBA -nf 4}
accepts series2_abba_nf8                             {plan p {*}$good -series 2 -pattern ABBA -nf 8}
refuses series3_abab_nf3  {-nf 3 is not a multiple of 6; with -series 3} \
    {kuma::pair p {*}$good -series 3 -pattern ABAB -nf 3}
accepts series3_abab_nf6                             {plan p {*}$good -series 3 -pattern ABAB -nf 6}

# An explicit -series 1 is the plan of today's pair
foreach {pattern fingers} {ABBA 4 ABBA 16 ABAB 2 ABAB 6} {
    set kuma::structures [dict create]
    set plain [plan p {*}$good -pattern $pattern -nf $fingers]
    set kuma::structures [dict create]
    set one [plan p {*}$good -pattern $pattern -nf $fingers -series 1]
    set reason ""
    foreach key {order fingers columns straps} {
        if {[dict get $plain $key] ne [dict get $one $key]} {
            set reason "$key differs"
        }
    }
    report series_default_[string tolower $pattern]_nf$fingers $reason
}

# A structure recorded by hand stands in for one built earlier in Magic.
refuses name_twice      {structure "ypair" exists already} {
    kuma::record ypair pair ypair {0 0 10 8} {DA DB GA GB S VSS} {}
    kuma::pair ypair {*}$good
}

# ----------------------------------------------------------------------------
# Unit order
# ----------------------------------------------------------------------------

set orders {
    ABBA 4  {A B B A}
    ABBA 8  {A B B A A B B A}
    ABBA 12 {A B B A A B B A A B B A}
    ABAB 2  {A B}
    ABAB 4  {A B A B}
    ABAB 6  {A B A B A B}
    ABAB 8  {A B A B A B A B}
}
foreach {pattern fingers expected} $orders {
    set name order_[string tolower $pattern]_nf$fingers
    set kuma::structures [dict create]
    if {[catch {plan p {*}$good -pattern $pattern -nf $fingers} result]} {
        report $name "refused: $result"
        continue
    }
    set order [dict get $result order]
    set reason ""
    if {$order ne $expected} {
        set reason "order {$order}, expected {$expected}"
    } elseif {[llength [lsearch -all $order A]] != $fingers / 2 || [llength [lsearch -all $order B]] != $fingers / 2} {
        set reason "A or B does not hold [expr {$fingers / 2}] units"
    } elseif {$pattern eq "ABBA"} {
        set centre_a [expr {[tcl::mathop::+ {*}[lsearch -all $order A]] / double($fingers / 2)}]
        set centre_b [expr {[tcl::mathop::+ {*}[lsearch -all $order B]] / double($fingers / 2)}]
        if {![near $centre_a $centre_b]} {
            set reason "centroid of A at $centre_a, of B at $centre_b"
        }
    }
    report $name $reason
}

# ----------------------------------------------------------------------------
# Strap order and finger centroids
# ----------------------------------------------------------------------------

# Each gate and each drain as far from S as its twin, on the other side
proc straps_fault {straps} {
    foreach net {DA DB GA GB S} {
        if {![dict exists $straps $net]} {
            return "no strap for $net"
        }
        set $net [expr {[dict get $straps $net] - [dict get $straps S]}]
    }
    if {$GA != -$GB || $DA != -$DB} {
        return "offsets from S: GA $GA GB $GB DA $DA DB $DB"
    }
    if {[llength [lsort -unique [dict values $straps]]] != 5} {
        return "two nets on one track: $straps"
    }
    return ""
}

foreach {pattern fingers} {ABBA 4 ABBA 16 ABAB 4} {
    set kuma::structures [dict create]
    set plan [plan p {*}$good -pattern $pattern -nf $fingers]
    report straps_[string tolower $pattern]_nf$fingers [straps_fault [dict get $plan straps]]
}

# The rule itself, on crafted orders
report straps_rule_mirror [straps_fault {DB 0 GA 1 S 2 GB 3 DA 4}]
foreach {name straps} {
    straps_rule_gate_far  {DB 0 GA 1 S 2 GB 4 DA 5}
    straps_rule_drain_far {DB 0 GA 1 S 2 GB 3 DA 5}
    straps_rule_old       {S 0 GA 1 GB 2 DA 3 DB 4}
    straps_rule_missing   {DB 0 GA 1 S 2 GB 3}
} {
    report $name [expr {[straps_fault $straps] ne "" ? "" : "{$straps} taken for a mirror image"}]
}

# Centroids of A and B fingers; ABAB keeps one slot between them
proc finger_centroids {plan} {
    set sums {A 0.0 B 0.0}
    foreach finger [dict get $plan fingers] {
        set role [dict get $finger role]
        if {$role in {A B}} {
            dict set sums $role [expr {[dict get $sums $role] + [dict get $finger slot] + 0.5}]
        }
    }
    set fingers [llength [dict get $plan order]]
    return [list [expr {[dict get $sums A] / $fingers}] [expr {[dict get $sums B] / $fingers}]]
}
foreach {name pattern fingers offset} {
    centroid_abba_nf4  ABBA 4  0
    centroid_abba_nf16 ABBA 16 0
    centroid_abab_nf4  ABAB 4  2
} {
    set kuma::structures [dict create]
    lassign [finger_centroids [plan p {*}$good -pattern $pattern -nf $fingers]] centre_a centre_b
    report $name [expr {[near [expr {$centre_b - $centre_a}] $offset] ? "" : "A at $centre_a, B at $centre_b"}]
}

# ----------------------------------------------------------------------------
# Column nets of a small pair
# ----------------------------------------------------------------------------

# Nets gathered from the fingers themselves, then compared with the plan.
proc column_nets {fingers} {
    set nets [dict create]
    foreach finger $fingers {
        set index [dict get $finger index]
        dict lappend nets $index [dict get $finger left]
        dict lappend nets [expr {$index + 1}] [dict get $finger right]
    }
    return $nets
}

proc check_columns {name pattern fingers dummies expected} {
    set kuma::structures [dict create]
    if {[catch {plan p -dev hv_nmos -nf $fingers -pattern $pattern -dummies $dummies} result]} {
        report $name "refused: $result"
        return
    }
    set nets [column_nets [dict get $result fingers]]
    set reason ""
    set found {}
    foreach column [lsort -integer [dict keys $nets]] {
        set unique [lsort -unique [dict get $nets $column]]
        if {[llength $unique] != 1} {
            set reason "column $column carries {$unique}"
            break
        }
        lappend found $unique
        if {[dict get $result columns $column] ne $unique} {
            set reason "plan gives column $column [dict get $result columns $column], fingers give $unique"
            break
        }
    }
    if {$reason eq "" && [llength $found] != 2 * $fingers + 2 * $dummies + 1} {
        set reason "[llength $found] columns, expected [expr {2 * $fingers + 2 * $dummies + 1}]"
    }
    if {$reason eq "" && $found ne $expected} {
        set reason "columns {$found}, expected {$expected}"
    }
    if {$reason eq ""} {
        foreach finger [dict get $result fingers] {
            if {[dict get $finger role] ne "dummy"} continue
            foreach key {gate left right} {
                if {[dict get $finger $key] ne "S"} {
                    set reason "dummy [dict get $finger index] has $key on [dict get $finger $key]"
                }
            }
        }
    }
    report $name $reason
}

check_columns columns_abba_nf4 ABBA 4 1 {S S DA S DB S DB S DA S S}
check_columns columns_abab_nf4 ABAB 4 2 {S S S DA S DB S DA S DB S S S}
check_columns columns_abab_nf2 ABAB 2 0 {S DA S DB S}

# ----------------------------------------------------------------------------
# Strings of a series pair
# ----------------------------------------------------------------------------

# Each string is walked from its S end: SERIES fingers of one device and
# gate, through inner nodes that touch exactly two fingers of that string,
# up to the drain of that device.
proc strings_fault {plan series} {
    set fingers [dict get $plan fingers]
    set touching [dict create]
    foreach finger $fingers {
        foreach key {left right} {
            dict lappend touching [dict get $finger $key] [dict get $finger slot]
        }
    }

    # Columns from the fingers, one net each and as planned
    set nets [dict create]
    foreach finger $fingers {
        set slot [dict get $finger slot]
        dict lappend nets $slot [dict get $finger left]
        dict lappend nets [expr {$slot + 1}] [dict get $finger right]
    }
    dict for {column list} $nets {
        set unique [lsort -unique $list]
        if {[llength $unique] != 1} {
            return "column $column touches {$unique}"
        }
        if {[dict get $plan columns $column] ne $unique} {
            return "plan gives column $column [dict get $plan columns $column], fingers give $unique"
        }
    }

    set by_slot [dict create]
    foreach finger $fingers {
        dict set by_slot [dict get $finger slot] $finger
    }
    set visited {}
    set strings {A 0 B 0}
    foreach finger $fingers {
        set role [dict get $finger role]
        if {$role eq "dummy"} {
            foreach key {gate left right} {
                if {[dict get $finger $key] ne "S"} {
                    return "dummy [dict get $finger slot] has $key on [dict get $finger $key]"
                }
            }
            continue
        }
        if {[dict get $finger gate] ne "G$role"} {
            return "finger [dict get $finger slot] of $role has gate [dict get $finger gate]"
        }
        if {[dict get $finger source] ne "S"} {
            continue
        }

        # Walk up one string
        set current $finger
        for {set step 1} {1} {incr step} {
            set slot [dict get $current slot]
            if {$slot in $visited} {
                return "finger $slot lies on two strings"
            }
            lappend visited $slot
            if {[dict get $current role] ne $role || [dict get $current gate] ne "G$role"} {
                return "string of $role from finger [dict get $finger slot] reaches finger $slot of [dict get $current role]"
            }
            set drain [dict get $current drain]
            if {$drain eq "D$role"} {
                break
            }
            if {![string match D${role}__* $drain]} {
                return "finger $slot of $role has its drain on $drain"
            }
            set others [lsearch -all -inline -not [dict get $touching $drain] $slot]
            if {[llength [dict get $touching $drain]] != 2 || [llength $others] != 1} {
                return "inner node $drain touches fingers {[dict get $touching $drain]}"
            }
            set current [dict get $by_slot [lindex $others 0]]
            if {[dict get $current source] ne $drain} {
                return "inner node $drain is not the source of finger [dict get $current slot]"
            }
        }
        if {$step != $series} {
            return "string of $role from finger [dict get $finger slot] holds $step fingers, not $series"
        }
        dict incr strings $role
    }

    # Every active finger on one string; each drain between two strings
    set active [llength [lsearch -all -not [lmap finger $fingers {dict get $finger role}] dummy]]
    if {[llength $visited] != $active} {
        return "[llength $visited] of $active fingers lie on a string"
    }
    # UNITS counts both devices, and a unit has two fingers on its drain
    set units [llength [dict get $plan order]]
    foreach role {A B} {
        set count [llength [lsearch -all [lmap finger $fingers {dict get $finger role}] $role]]
        if {[dict get $strings $role] * $series != $count || $count != $units * $series} {
            return "$role has $count fingers in [dict get $strings $role] strings"
        }
    }
    dict for {net slots} $touching {
        if {$net in {DA DB} && [llength $slots] != $units} {
            return "$net touches [llength $slots] fingers, not $units"
        }
    }
    return ""
}

foreach {name pattern fingers series dummies} {
    strings_abba_nf16_s4 ABBA 16 4 1
    strings_abba_nf32_s4 ABBA 32 4 2
    strings_abab_nf8_s4  ABAB 8  4 1
    strings_abba_nf8_s2  ABBA 8  2 0
    strings_abab_nf6_s3  ABAB 6  3 1
    strings_abba_nf4_s1  ABBA 4  1 1
} {
    set kuma::structures [dict create]
    set plan [plan p -dev hv_nmos -nf $fingers -series $series -pattern $pattern -dummies $dummies]
    report $name [strings_fault $plan $series]
}

# The walk itself, on crafted rows: an inner node shared by A and B, a
# string one finger short and an inner node on two columns
proc crafted {slot role left right source drain} {
    return [dict create slot $slot role $role gate G$role left $left right $right source $source drain $drain]
}
set crafted_plan [dict create order {A B} fingers [list \
    [crafted 0 A S DA__u0a1 S DA__u0a1] [crafted 1 A DA__u0a1 DA DA__u0a1 DA] \
    [crafted 2 A DA DA__u0b1 DA DA__u0b1] [crafted 3 B DA__u0b1 S S DA__u0b1] \
    [crafted 4 B S DB S DB] [crafted 5 B DB S S DB]]]
dict set crafted_plan columns [dict create 0 S 1 DA__u0a1 2 DA 3 DA__u0b1 4 S 5 DB 6 S]
report strings_rule_shared [expr {[strings_fault $crafted_plan 2] ne "" ? "" : "A and B sharing node Y taken for strings"}]
set crafted_plan [dict create order {A} fingers [list \
    [crafted 0 A S DA__u0a1 S DA__u0a1] [crafted 1 A DA__u0a1 DA DA__u0a1 DA] [crafted 2 A DA S S DA]]]
dict set crafted_plan columns [dict create 0 S 1 DA__u0a1 2 DA 3 S]
report strings_rule_short [expr {[strings_fault $crafted_plan 2] ne "" ? "" : "a string of one finger taken for two"}]
set crafted_plan [dict create order {A} fingers [list \
    [crafted 0 A S DA__u0a1 S DA__u0a1] [crafted 1 A DA__u0a1 DA DA__u0a1 DA] \
    [crafted 2 A DA DA__u0a1 DA__u0a1 DA] [crafted 3 A DA__u0a1 S S DA__u0a1]]]
dict set crafted_plan columns [dict create 0 S 1 DA__u0a1 2 DA 3 DA__u0a1 4 S]
report strings_rule_three [expr {[strings_fault $crafted_plan 2] ne "" ? "" : "an inner node on four fingers taken for a string"}]

# Column nets of a small series pair
set kuma::structures [dict create]
set plan [plan p -dev hv_nmos -nf 8 -series 2 -pattern ABBA -dummies 1]
equals columns_abba_nf8_s2 [dict values [dict get $plan columns]] \
    {S S DA__u0a1 DA DA__u0b1 S DB__u0a1 DB DB__u0b1 S DB__u1a1 DB DB__u1b1 S DA__u1a1 DA DA__u1b1 S S}
set kuma::structures [dict create]
set plan [plan p -dev hv_nmos -nf 4 -series 2 -pattern ABAB -dummies 0]
equals columns_abab_nf4_s2 [dict values [dict get $plan columns]] \
    {S DA__u0a1 DA DA__u0b1 S DB__u0a1 DB DB__u0b1 S}
set kuma::structures [dict create]
lassign [finger_centroids [plan p {*}$good -pattern ABBA -nf 16 -series 4]] centre_a centre_b
report centroid_abba_nf16_s4 [expr {[near $centre_a $centre_b] ? "" : "A at $centre_a, B at $centre_b"}]
set kuma::structures [dict create]
report straps_abba_nf16_s4 [straps_fault [dict get [plan p {*}$good -pattern ABBA -nf 16 -series 4] straps]]

# ----------------------------------------------------------------------------
# Generator check on joined columns
# ----------------------------------------------------------------------------

proc unit {side source} {
    return [dict create device $side gate G$side drain D$side source $source]
}

# Units with different sources get a diffusion break of one empty slot.
proc break_columns {} {
    kuma::row_columns test [kuma::row_plan [list [unit A SA] [unit B SB]] 0 ""]
}
report join_sources [expr {[break_columns] eq {0 SA 1 DA 2 SA 3 SB 4 DB 5 SB} ? "" : "columns [break_columns]"}]
refuses join_crafted {diffusion column 1 joins nets DA and DB} {
    kuma::row_columns test [list \
        [dict create slot 0 left S right DA] [dict create slot 1 left DB right S]]
}
refuses join_dummy_rail {joins nets VSS and S} {
    kuma::row_columns test [kuma::row_plan [list [unit A S] [unit B S]] 1 VSS]
}
accepts join_none {
    kuma::row_columns test [kuma::row_plan [list [unit A S] [unit B S] [unit B S] [unit A S]] 2 S]
}

# ----------------------------------------------------------------------------
# Guard options
# ----------------------------------------------------------------------------

proc recorded {script} {
    kuma::record ypair pair ypair {-1.1 -1.0 10.2 7.6} {DA DB GA GB S VSS} {}
    uplevel 1 $script
}

refuses guard_unknown   {no structure "nopair"}            {kuma::guard nopair}
refuses guard_ntap      {unknown ring type "ntap"}         {recorded {kuma::guard ypair -type ntap}}
refuses guard_gap_small {-gap must be at least 1.0}        {recorded {kuma::guard ypair -gap 0.99}}
refuses guard_gap_zero  {-gap must be at least 1.0}        {recorded {kuma::guard ypair -gap 0}}
refuses guard_gap_text  {-gap must be at least 1.0}        {recorded {kuma::guard ypair -gap wide}}
refuses guard_option    {unknown option "-width"}          {recorded {kuma::guard ypair -width 1}}
refuses guard_novalue   {option "-gap" needs a value}      {recorded {kuma::guard ypair -gap}}

set kuma::structures [dict create]
recorded {catch {kuma::guard ypair -type ntap}}
report guard_ntap_norecord [expr {[dict get $kuma::structures ypair ring] eq "" ? "" : "ring recorded after refusal"}]

# ----------------------------------------------------------------------------
# Ring geometry
# ----------------------------------------------------------------------------

proc check_ring {name box gap} {
    set ring [kuma::ring_plan $box $gap]
    lassign $box x0 y0 x1 y1
    lassign [dict get $ring inner] inner_x0 inner_y0 inner_x1 inner_y1
    lassign [dict get $ring outer] outer_x0 outer_y0 outer_x1 outer_y1
    set across [dict get $ring across]
    set up [dict get $ring up]
    set pitch $kuma::tap_length
    set width $kuma::tap_width
    set tolerance 1e-6

    set faults {}
    if {$x0 - $inner_x0 < $gap - $tolerance} { lappend faults "left gap [expr {$x0 - $inner_x0}]" }
    if {$y0 - $inner_y0 < $gap - $tolerance} { lappend faults "bottom gap [expr {$y0 - $inner_y0}]" }
    if {$inner_x1 - $x1 < $gap - $tolerance} { lappend faults "right gap [expr {$inner_x1 - $x1}]" }
    if {$inner_y1 - $y1 < $gap - $tolerance} { lappend faults "top gap [expr {$inner_y1 - $y1}]" }
    if {![string is integer -strict $across] || $across < 1} { lappend faults "across $across" }
    if {![string is integer -strict $up] || $up < 1} { lappend faults "up $up" }
    if {![near [expr {$outer_x1 - $outer_x0}] [expr {$across * $pitch}]]} {
        lappend faults "outer width [expr {$outer_x1 - $outer_x0}] is not $across segments"
    }
    if {![near [expr {$inner_y1 - $inner_y0}] [expr {$up * $pitch}]]} {
        lappend faults "inner height [expr {$inner_y1 - $inner_y0}] is not $up segments"
    }
    foreach side {x0 y0} {
        if {![near [set inner_$side] [expr {[set outer_$side] + $width}]]} {
            lappend faults "outer $side is not inner - $width"
        }
    }
    foreach side {x1 y1} {
        if {![near [set outer_$side] [expr {[set inner_$side] + $width}]]} {
            lappend faults "outer $side is not inner + $width"
        }
    }
    report $name [join $faults {, }]
}

check_ring ring_wide   {0.0 0.0 30.0 2.0}         1.0
check_ring ring_tall   {0.0 0.0 2.0 30.0}         1.0
check_ring ring_pair   {-1.1 -1.0 10.2 7.6}       1.0
check_ring ring_offset {-0.13 -0.97 5.555 3.333}  1.0
check_ring ring_gap    {-0.13 -0.97 5.555 3.333}  1.57
check_ring ring_ypair  {-1.1 -1.0 37.7 7.6}       1.0

exit [expr {$failures > 0}]
