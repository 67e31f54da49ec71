#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# coupling_check.tcl  Compares pairs of couplings in an extracted netlist
# ----------------------------------------------------------------------------
# Usage: tclsh tools/coupling_check.tcl FILE LIMIT_PCT {A1 B1 A2 B2} ...
# Each check compares C(A1,B1) with C(A2,B2). A name may be a glob, and
# then the couplings of every matching net are summed. Net names are
# compared without case, as SPICE does. Exit 0 when every pair is within
# the limit, 1 when one is not, 2 when the file or a coupling can't be read.

proc fail {message} {
    puts "ERROR: $message"
    exit 2
}

source [file join [file dirname [file normalize [info script]]] spice_netlist.tcl]

# Capacitors of the file as {first second farads}. Devices and resistors
# are passed over; any other element is a reading error.
proc read_capacitors {file} {
    if {![file readable $file]} {
        fail "no extracted netlist $file"
    }
    if {[catch {spice::read_netlist $file lower} netlist]} {
        fail $netlist
    }
    set cards {}
    dict for {name subckt} [dict get $netlist subckts] {
        lappend cards {*}[dict get $subckt cards]
    }
    foreach card [dict get $netlist loose] {
        if {[string index [lindex $card 1 0] 0] ne "."} {
            if {[catch {spice::element $card} element]} {
                fail $element
            }
            lappend cards $element
        }
    }

    set capacitors {}
    foreach element $cards {
        switch -- [dict get $element kind] {
            x - r {
                continue
            }
            c {
                lassign [dict get $element nodes] first second
                set value [dict get $element model]
                if {[llength [dict get $element params]] || ![string is double -strict $value] || $value < 0} {
                    fail "[dict get $element where]: can't read \"[dict get $element text]\""
                }
                lappend capacitors [list $first $second $value]
            }
            default {
                fail "[dict get $element where]: can't read \"[dict get $element text]\""
            }
        }
    }
    return $capacitors
}

# Sum of every capacitor between a net matching one pattern and a net
# matching the other. No such capacitor is an error, not 0 fF: a renamed
# or mistyped net would otherwise pass as a zero on both sides.
proc coupling {capacitors file one other} {
    set one [string tolower $one]
    set other [string tolower $other]
    set total 0.0
    set found 0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {([string match $one $first] && [string match $other $second])
                || ([string match $one $second] && [string match $other $first])} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        fail "$file: no coupling between $one and $other"
    }
    return $total
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

if {$argc < 3} {
    fail "usage: coupling_check.tcl FILE LIMIT_PCT {A1 B1 A2 B2} ..."
}
set file [lindex $argv 0]
set limit [lindex $argv 1]
if {![string is double -strict $limit] || $limit <= 0} {
    fail "bad limit \"$limit\""
}
set checks [lrange $argv 2 end]
foreach check $checks {
    if {[catch {llength $check} size] || $size != 4} {
        fail "a check is four net names, not \"$check\""
    }
}

set capacitors [read_capacitors $file]
set status 0
foreach check $checks {
    lassign $check a1 b1 a2 b2
    set first [coupling $capacitors $file $a1 $b1]
    set second [coupling $capacitors $file $a2 $b2]

    # Spread is the larger over the smaller, so both orders read alike
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    if {$low <= 0} {
        set spread Inf
        set verdict OVER
    } else {
        set spread [expr {100.0 * ($high / $low - 1.0)}]
        set verdict [expr {$spread > $limit ? "OVER" : "within"}]
    }
    if {$verdict eq "OVER"} {
        set status 1
    }
    puts [format "C(%s,%s) %.4g fF  C(%s,%s) %.4g fF  %s %% %s %s %%" $a1 $b1 [expr {$first * 1e15}] \
        $a2 $b2 [expr {$second * 1e15}] [expr {$spread eq "Inf" ? "Inf" : [format %.1f $spread]}] \
        $verdict $limit]
}
exit $status
