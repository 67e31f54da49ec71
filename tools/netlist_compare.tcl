#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist_compare.tcl  Compares two structural netlists device by device
# ----------------------------------------------------------------------------
# Usage: tclsh tools/netlist_compare.tcl FIRST SECOND
# Exit 0 when ports and the multiset of devices agree, 1 when they differ,
# 2 when a file is missing or a line can't be read.

proc fail {code message} {
    puts $message
    exit $code
}

# Returns {name ports devices}; a device is "model nets sizes" with the
# instance name dropped.
proc read_netlist {file} {
    if {![file readable $file]} {
        fail 2 "ERROR: no netlist $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set name ""
    set ports {}
    set devices {}
    set ended 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set name [lindex $words 1]; set ports [lrange $words 2 end] }
            .ends   { set ended 1 }
            x* {
                # nodes, then the model, then key=value sizes
                set device [lrange $words 1 end]
                set sizes [lsearch -all -inline -regexp $device {=}]
                set rest [lrange $device 0 end-[llength $sizes]]
                if {[llength $rest] < 3 || [lsearch -regexp $rest {=}] >= 0
                        || [lsearch -not -regexp $sizes {^[a-z]+=[0-9.]+[a-z]*$}] >= 0} {
                    fail 2 "ERROR: $file: can't read \"$line\""
                }
                lappend devices $device
            }
            default { fail 2 "ERROR: $file: can't read \"$line\"" }
        }
    }
    if {$name eq "" || !$ended} {
        fail 2 "ERROR: $file holds no complete .subckt"
    }
    return [list $name $ports [lsort $devices]]
}

if {$argc != 2} {
    fail 2 "usage: netlist_compare.tcl FIRST SECOND"
}
lassign [read_netlist [lindex $argv 0]] first_name first_ports first_devices
lassign [read_netlist [lindex $argv 1]] second_name second_ports second_devices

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
