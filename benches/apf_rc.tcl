# ----------------------------------------------------------------------------
# apf_rc.tcl  R_M and C of a filter cell from its devices
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# R_M
# ----------------------------------------------------------------------------

# Fingers of R_M: sg13_hv_nmos with the gate on RG (VC where RG was merged
# into it) and a channel on a path from XP to XN (VOUT where merged)
proc apf::resistor_network {devices} {
    set used [nets_of $devices]
    if {![dict exists $used xp]} {
        fail "no net XP in the cell"
    }
    set xn [expr {[dict exists $used xn] ? "xn" : "vout"}]
    set gate [expr {[dict exists $used rg] ? "rg" : "vc"}]

    set candidates {}
    foreach device $devices {
        lassign [dict get $device nets] drain control source
        if {[dict get $device model] eq "sg13_hv_nmos" && [llength [dict get $device nets]] == 4 \
                && $control eq $gate && $drain ne $source} {
            lappend candidates $device
        }
    }

    # Nets reached from XP
    set reached [dict create xp 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $candidates {
            lassign [dict get $device nets] drain - source
            if {[dict exists $reached $drain] != [dict exists $reached $source]} {
                dict set reached $drain 1
                dict set reached $source 1
                set grown 1
            }
        }
    }
    if {![dict exists $reached $xn]} {
        fail "no sg13_hv_nmos fingers with the gate on [string toupper $gate] join XP to [string toupper $xn]"
    }

    set fingers {}
    foreach device $candidates {
        if {[dict exists $reached [lindex [dict get $device nets] 0]]} {
            lappend fingers $device
        }
    }
    set inner [dict keys [dict remove $reached xp $xn]]

    # A finger's conductance is read from one instance, so m= would be
    # counted once; inner nodes may carry only channels and parasitic caps
    foreach device $devices {
        if {$device in $fingers} {
            if {[dict exists $device params m] && [dict get $device params m] != 1} {
                fail "R_M finger [join [dict get $device path] /] has m=[dict get $device params m], repeat the instance"
            }
            set nets [list [lindex [dict get $device nets] 1] [lindex [dict get $device nets] 3]]
        } elseif {[dict get $device kind] eq "c"} {
            continue
        } else {
            set nets [dict get $device nets]
        }
        foreach net $nets {
            if {$net in $inner} {
                fail "net $net of R_M also reaches [join [dict get $device path] /]"
            }
        }
    }
    return [dict create xn $xn gate $gate fingers $fingers inner $inner]
}

# Conductance from XP to XN by nodal solution
proc apf::network_conductance {network conductances} {
    set inner [dict get $network inner]
    set count [llength $inner]
    set index {}
    foreach net $inner {
        dict set index $net [dict size $index]
    }
    set row [lrepeat $count 0.0]
    set matrix [lrepeat $count $row]
    set vector $row
    set fixed [dict create xp 1.0 [dict get $network xn] 0.0]

    # Stamps
    foreach device [dict get $network fingers] g $conductances {
        lassign [dict get $device nets] drain - source
        foreach {here there} [list $drain $source $source $drain] {
            if {![dict exists $index $here]} {
                continue
            }
            set i [dict get $index $here]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {[dict exists $index $there]} {
                set j [dict get $index $there]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            } else {
                lset vector $i [expr {[lindex $vector $i] + $g * [dict get $fixed $there]}]
            }
        }
    }

    # Gaussian elimination, partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-15} {
            fail "the finger network of R_M is singular at its operating point"
        }
        if {$pivot != $k} {
            set held [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $held
            set held [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $held
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set voltage $row
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $voltage $j]}]
        }
        lset voltage $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    # Current leaving XP at 1 V
    set current 0.0
    foreach device [dict get $network fingers] g $conductances {
        lassign [dict get $device nets] drain - source
        foreach {here there} [list $drain $source $source $drain] {
            if {$here ne "xp"} {
                continue
            }
            set far [expr {[dict exists $index $there] ? [lindex $voltage [dict get $index $there]] \
                : [dict get $fixed $there]}]
            set current [expr {$current + $g * (1.0 - $far)}]
        }
    }
    return $current
}

# ----------------------------------------------------------------------------
# C
# ----------------------------------------------------------------------------

# cap_cmim units on ZP: grounded, upper divider (ZP to RG), lower (RG to VSS)
proc apf::capacitor_units {devices gate} {
    set units [dict create grounded {} upper {} lower {}]
    foreach device $devices {
        if {[dict get $device model] ne "cap_cmim"} {
            continue
        }
        set name [join [dict get $device path] /]
        set nets [lsort [dict get $device nets]]
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                fail "cap_cmim $name has no $key"
            }
        }
        set size [list [dict get $params w] [dict get $params l]]
        set count 1
        if {[dict exists $params m]} {
            set count [dict get $params m]
            if {![string is digit -strict $count] || $count < 1} {
                fail "cap_cmim $name has m=$count, not a whole number of at least 1"
            }
        }

        if {$nets eq [lsort [list zp vss]]} {
            set part grounded
        } elseif {$gate eq "rg" && $nets eq [lsort [list zp rg]]} {
            set part upper
        } elseif {$gate eq "rg" && $nets eq [lsort [list rg vss]]} {
            set part lower
        } elseif {"zp" in $nets} {
            fail "cap_cmim $name joins ZP to [lsearch -inline -not $nets zp]"
        } else {
            continue
        }
        for {set index 0} {$index < $count} {incr index} {
            dict lappend units $part $size
        }
    }
    if {![llength [dict get $units grounded]] && ![llength [dict get $units upper]]} {
        fail "no cap_cmim units on ZP"
    }
    return $units
}

# The divider loads ZP through its series value (review S2)
proc apf::capacitance {grounded upper lower} {
    if {$upper > 0 && $lower > 0} {
        return [expr {$grounded + $upper * $lower / ($upper + $lower)}]
    }
    return $grounded
}
