#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist_compare.tcl  Compares two structural netlists device by device
# ----------------------------------------------------------------------------
# Usage: tclsh tools/netlist_compare.tcl FIRST SECOND
# Exit 0 when ports and the multiset of devices agree, 1 when they differ,
# 2 when a file is missing or a line can't be read.

source [file join [file dirname [file normalize [info script]]] spice_netlist.tcl]

proc fail {code message} {
    puts $message
    exit $code
}

# Returns {name ports devices}; a device is "nodes model sizes" with the
# instance name dropped. Case is kept, so a net spelt in another case
# differs, and m= stays a size, so one m=2 card is not two cards.
proc read_structure {file} {
    if {[catch {spice::read_plain $file} netlist]} {
        fail 2 "ERROR: $netlist"
    }
    if {[dict get $netlist globals] ne {0 gnd}} {
        fail 2 "ERROR: $file: can't read .global"
    }
    set subckts [dict get $netlist subckts]
    if {[dict size $subckts] != 1} {
        fail 2 "ERROR: $file holds [dict size $subckts] complete .subckt, not one"
    }

    set name [lindex [dict keys $subckts] 0]
    set subckt [dict get $subckts $name]
    if {[dict size [dict get $subckt params]]} {
        fail 2 "ERROR: $file: .subckt $name takes parameters"
    }
    set devices {}
    foreach card [dict get $subckt cards] {
        set sizes {}
        dict for {key value} [dict get $card params] {
            lappend sizes $key=$value
        }
        if {[dict get $card kind] ne "x" || [llength [dict get $card nodes]] < 2
                || [lsearch -not -regexp $sizes {^[a-z]+=[0-9.]+[a-z]*$}] >= 0} {
            fail 2 "ERROR: [dict get $card where]: can't read \"[dict get $card text]\""
        }
        lappend devices [concat [dict get $card nodes] [list [dict get $card model]] $sizes]
    }
    return [list $name [dict get $subckt ports] [lsort $devices]]
}

if {$argc != 2} {
    fail 2 "usage: netlist_compare.tcl FIRST SECOND"
}
lassign [read_structure [lindex $argv 0]] first_name first_ports first_devices
lassign [read_structure [lindex $argv 1]] second_name second_ports second_devices

if {$first_name ne $second_name} {
    fail 1 "DIFFER: cells $first_name and $second_name"
}
if {$first_ports ne $second_ports} {
    fail 1 "DIFFER: $first_name ports {$first_ports} and {$second_ports}"
}
if {$first_devices ne $second_devices} {
    fail 1 "DIFFER: $first_name devices, [llength $first_devices] and [llength $second_devices]"
}
puts "SAME: $first_name, [llength $first_devices] devices"
