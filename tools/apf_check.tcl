#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# apf_check.tcl  Compares a filter cell netlist with its part list
# ----------------------------------------------------------------------------
# Usage: tclsh tools/apf_check.tcl NETLIST CELL
# Exit 0 when the netlist holds the cell's parts and nothing else, 1 when it
# differs, 2 when it is missing or a line can't be read.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spice_netlist.tcl]
source [file join $root xschem make_apf.tcl]

proc fail {code message} {
    puts $message
    exit $code
}

if {$argc != 2} {
    fail 2 "usage: apf_check.tcl NETLIST CELL"
}
lassign $argv file cell
if {![dict exists $filters $cell]} {
    fail 2 "ERROR: $cell is not one of [dict keys $filters]"
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

if {[catch {spice::read_plain $file} netlist]} {
    fail 2 "ERROR: $netlist"
}
set subckts [dict get $netlist subckts]
if {[dict keys $subckts] ne $cell} {
    fail 2 "ERROR: $file holds .subckt [dict keys $subckts], not $cell alone"
}
set subckt [dict get $subckts $cell]

set differences {}
if {[dict get $subckt ports] ne $ports} {
    lappend differences "ports [dict get $subckt ports], not $ports"
}

# ----------------------------------------------------------------------------
# Wanted parts
# ----------------------------------------------------------------------------

# Own parts by model: instance and nets in pin order
lassign [dict get $filters $cell] number inputs
set wanted [dict create]
foreach {symbol instance x y connections} $parts {
    if {$symbol eq "fdccii"} {
        foreach pin {Y1 Y2 Y3 Y4} net $inputs {
            dict set connections $pin $net
        }
    }
    dict set wanted $symbol [list $instance [dict values $connections]]
}
set unit_params [dict create {*}[string map {= " "} $unit_size]]

# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------

set found [dict create]
set leads 0
foreach card [dict get $subckt cards] {
    set name   [dict get $card name]
    set nodes  [dict get $card nodes]
    set model  [dict get $card model]
    set params [dict get $card params]
    if {[dict get $card kind] ne "x"} {
        lappend differences "$name: [dict get $card kind] element \"[dict get $card text]\", not a part"
        continue
    }
    foreach value [dict values $params] {
        if {![regexp {^[0-9.]+[a-z]*$} $value]} {
            fail 2 "ERROR: [dict get $card where]: can't read \"[dict get $card text]\""
        }
    }

    # Lead unit
    if {$model eq "cap_cmim"} {
        incr leads
        if {$nodes ne {XP VOUT}} {
            lappend differences "$name: cap_cmim on [join $nodes], not XP VOUT"
        }
        set sizes [dict remove $params m]
        if {[lsort -stride 2 $sizes] ne [lsort -stride 2 $unit_params]} {
            lappend differences "$name: sizes \"$sizes\", not \"$unit_params\""
        }
        if {[dict exists $params m] && [dict get $params m] ne "1"} {
            lappend differences "$name: m=[dict get $params m], one unit an instance"
        }
        continue
    }

    # Own parts
    if {![dict exists $wanted $model]} {
        lappend differences "$name: $model is not a part of $cell"
        continue
    }
    if {[dict exists $found $model]} {
        lappend differences "$name: a second $model"
        continue
    }
    dict set found $model 1
    lassign [dict get $wanted $model] instance nets
    if {[dict size $params]} {
        lappend differences "$name: parameters \"$params\" on own subcircuit $model, repeat the instance"
    }
    if {$name ne $instance} {
        lappend differences "$name: $model is instance $instance"
    }
    if {$nodes ne $nets} {
        lappend differences "$name: $model on [join $nodes], not [join $nets]"
    }
}
foreach model [dict keys $wanted] {
    if {![dict exists $found $model]} {
        lappend differences "no $model in $cell"
    }
}
if {$leads != $lead_units} {
    lappend differences "$leads lead units, not $lead_units"
}

if {[llength $differences]} {
    puts [join $differences \n]
    exit 1
}
puts "$cell: [join [dict keys $wanted] {, }] and $leads lead units, as the part list"
