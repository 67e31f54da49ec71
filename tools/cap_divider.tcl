#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cap_divider.tcl  Ratio and wiring capacitance of a capacitive divider
# ----------------------------------------------------------------------------
# Usage: tclsh tools/cap_divider.tcl NETLIST CELL TOP MID [FOLDER]
# Prints the cap_cmim units and C cards at MID and v(MID)/v(TOP) at 1 MHz
# (cap_typ) with VSS grounded. Exit 2 when the netlist, the cell or a port
# is missing or ngspice gives no ratio.

source [file join [file dirname [file normalize [info script]]] spice_netlist.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice_run.tcl]

proc fail {message} {
    puts "ERROR $message"
    exit 2
}

if {[llength $argv] < 4 || [llength $argv] > 5} {
    fail "usage: cap_divider.tcl NETLIST CELL TOP MID \[FOLDER\]"
}
lassign $argv path cell top mid folder
if {$folder eq ""} {
    set folder [file join build cap_divider $cell]
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

if {![file readable $path]} {
    fail "no netlist $path"
}
if {[catch {spice::read_netlist $path} netlist]} {
    fail $netlist
}
if {![dict exists $netlist subckts $cell]} {
    fail "$path holds no .subckt $cell"
}
set ports [dict get $netlist subckts $cell ports]
foreach port [list $top $mid VSS] {
    if {$port ni $ports} {
        fail "$cell has no port $port (ports: [join $ports])"
    }
}
if {$top eq $mid || $mid eq "VSS" || $top eq "VSS"} {
    fail "TOP, MID and VSS must be three nets"
}

# Units and C cards at MID
set units [dict create $top 0 VSS 0]
set wires [dict create]
foreach card [dict get $netlist subckts $cell cards] {
    set nodes [dict get $card nodes]
    if {$mid ni $nodes || [llength $nodes] != 2} {
        continue
    }
    set other [lindex $nodes [expr {[lindex $nodes 0] eq $mid}]]
    if {[dict get $card kind] eq "x" && [dict get $card model] eq "cap_cmim"} {
        if {![dict exists $units $other]} {
            fail "[dict get $card where]: a unit joins $mid to $other"
        }
        dict incr units $other
    } elseif {[dict get $card kind] eq "c"} {
        set value [dict get $card model]
        if {![regexp {^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnu]?)$} [string tolower $value] -> number unit]
                || ![string is double -strict $number]} {
            fail "[dict get $card where]: can't read the value of \"[dict get $card text]\""
        }
        set farad [expr {$number * [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $unit]}]
        if {![dict exists $wires $other]} {
            dict set wires $other 0.0
        }
        dict set wires $other [expr {[dict get $wires $other] + $farad}]
    }
}

# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------
# MID is held by 1 Tohm so that the operating point exists; at 1 MHz it
# loads 1 pF by less than 1e-6.

file delete -force $folder
file mkdir $folder
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
set nodes {}
set holds {}
foreach port $ports {
    if {$port eq $top} {
        lappend nodes driven
    } elseif {$port eq "VSS"} {
        lappend nodes 0
    } else {
        lappend nodes held_$port
        lappend holds "R_$port held_$port 0 1e12"
    }
}
set lines [list "* cap_divider.sp  $cell, $mid over $top at 1 MHz" \
    ".lib cornerCAP.lib cap_typ" \
    ".include \"[file normalize $path]\"" \
    "V1 driven 0 dc 0 ac 1" \
    "X1 [join $nodes] $cell" \
    {*}$holds \
    ".control" \
    "set num_threads=1" \
    "ac lin 1 1meg 1meg" \
    "let ratio = mag(v(held_$mid))" \
    {echo "ratio = $&ratio"} \
    ".endc" \
    ".end"]
set channel [open [file join $folder cap_divider.sp] w]
puts $channel [join $lines \n]
close $channel

set env(PDK) ihp-sg13g2
lassign [ngspice::run [file join $folder cap_divider.sp]] log fault
if {$fault ne ""} {
    fail $fault
}
if {![regexp -line {^ratio = (\S+)$} $log -> ratio] || ![string is double -strict $ratio]} {
    fail "ngspice gave no ratio (see $folder/cap_divider.log)"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set upper [dict get $units $top]
set lower [dict get $units VSS]
puts "units_[string tolower $top] = $upper"
puts "units_vss = $lower"
dict for {other farad} $wires {
    puts [format "c_%s_%s_ff = %.1f" [string tolower $mid] [string tolower $other] [expr {$farad * 1e15}]]
}
if {$upper + $lower > 0} {
    puts [format "ratio_drawn = %.3f" [expr {double($upper) / ($upper + $lower)}]]
}
puts [format "ratio = %.3f" $ratio]
