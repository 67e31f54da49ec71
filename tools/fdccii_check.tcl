#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# fdccii_check.tcl  Compares an fdccii netlist with its device table
# ----------------------------------------------------------------------------
# Usage: tclsh tools/fdccii_check.tcl NETLIST
# Exit 0 when the netlist holds the table's strings and nothing else, 1 when
# it differs, 2 when it is missing or a line can't be read.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spice_netlist.tcl]
source [file join $root xschem make_fdccii.tcl]

proc fail {code message} {
    puts $message
    exit $code
}

if {$argc != 1} {
    fail 2 "usage: fdccii_check.tcl NETLIST"
}
set file [lindex $argv 0]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

if {[catch {spice::read_plain $file} netlist]} {
    fail 2 "ERROR: $netlist"
}
set subckts [dict get $netlist subckts]
if {[dict keys $subckts] ne "fdccii"} {
    fail 2 "ERROR: $file holds .subckt [dict keys $subckts], not fdccii alone"
}
set subckt [dict get $subckts fdccii]

set differences {}
if {[dict get $subckt ports] ne $ports} {
    lappend differences "ports [dict get $subckt ports], table $ports"
}

# Fingers: NAME -> polarity d g s; caps as {top bottom}
set sizes {
    sg13_hv_nmos {n   {w 3.6u l 0.72u ng 1 m 1}}
    sg13_hv_pmos {p   {w 3.6u l 0.72u ng 1 m 1}}
    cap_cmim     {cap {w 9.08u l 9.08u m 1}}
}
set fingers [dict create]
set caps {}
foreach card [dict get $subckt cards] {
    set name  [dict get $card name]
    set nodes [dict get $card nodes]
    set model [dict get $card model]
    if {[dict get $card kind] ne "x" || ![dict exists $sizes $model]} {
        fail 2 "ERROR: [dict get $card where]: can't read \"[dict get $card text]\""
    }
    lassign [dict get $sizes $model] polarity wanted
    set params [dict get $card params]
    foreach value [dict values $params] {
        if {![regexp {^[0-9.]+[a-z]*$} $value]} {
            fail 2 "ERROR: [dict get $card where]: can't read \"[dict get $card text]\""
        }
    }
    if {[lsort -stride 2 $params] ne [lsort -stride 2 $wanted]} {
        lappend differences "$name: sizes \"$params\", not \"$wanted\""
    }
    if {$polarity eq "cap"} {
        if {[llength $nodes] != 2} {
            fail 2 "ERROR: [dict get $card where]: can't read \"[dict get $card text]\""
        }
        lappend caps $nodes
        continue
    }
    if {[llength $nodes] != 4} {
        fail 2 "ERROR: [dict get $card where]: can't read \"[dict get $card text]\""
    }
    lassign $nodes drain gate source body
    set wanted_body [expr {$polarity eq "n" ? "VSS" : "VDD"}]
    if {$body ne $wanted_body} {
        lappend differences "$name: body on $body, not $wanted_body"
    }
    dict set fingers $name [list $polarity $drain $gate $source]
}

# ----------------------------------------------------------------------------
# Table tallies
# ----------------------------------------------------------------------------

# Strings by {polarity gate source drain series}, fingers by {polarity gate}
foreach tally {string_wanted string_groups gate_wanted cap_wanted cap_groups} {
    set $tally [dict create]
}
set nets $ports
foreach {group structure polarity series strings drain gate source} $table {
    lappend nets $drain $source
    if {$polarity eq "cap"} {
        dict lappend cap_groups [list $drain $source] $group
        dict incr cap_wanted [list $drain $source] $strings
        continue
    }
    lappend nets $gate
    set key [list $polarity $gate $source $drain $series]
    dict lappend string_groups $key $group
    dict incr string_wanted $key $strings
    dict incr gate_wanted [list $polarity $gate] [expr {$strings * $series}]
}
set nets [lsort -unique $nets]

# ----------------------------------------------------------------------------
# Strings
# ----------------------------------------------------------------------------
# A net outside the table is an inner node, so it must join the drain of one
# finger to the source of the next and touch nothing else.

set terminals [dict create]
dict for {name finger} $fingers {
    lassign $finger polarity drain gate source
    dict lappend terminals $drain  [list $name D]
    dict lappend terminals $gate   [list $name G]
    dict lappend terminals $source [list $name S]
}
foreach cap $caps {
    lassign $cap top bottom
    dict lappend terminals $top    [list cap c0]
    dict lappend terminals $bottom [list cap c1]
}

set string_found [dict create]
set gate_found   [dict create]
set used         [dict create]
dict for {name finger} $fingers {
    lassign $finger polarity drain gate source
    dict incr gate_found [list $polarity $gate]
    if {$source ni $nets} {
        continue
    }

    # Walk from the source end
    set length 1
    set current $name
    dict set used $name 1
    while {[lindex [dict get $fingers $current] 1] ni $nets} {
        set node [lindex [dict get $fingers $current] 1]
        set others [lsearch -all -inline -not -exact [dict get $terminals $node] [list $current D]]
        lassign [lindex $others 0] next pin
        if {[llength $others] != 1 || $pin ne "S"} {
            set met [expr {[llength $others] ? [join $others {, }] : "nothing"}]
            lappend differences "inner node $node of $current meets $met"
            break
        }
        lassign [dict get $fingers $next] next_polarity - next_gate
        if {$next_polarity ne $polarity || $next_gate ne $gate} {
            lappend differences "$next on inner node $node has gate $next_gate, its string $gate"
            break
        }
        if {[dict exists $used $next]} {
            lappend differences "$next closes a loop"
            break
        }
        dict set used $next 1
        set current $next
        incr length
    }
    set end [lindex [dict get $fingers $current] 1]
    if {$end in $nets} {
        dict incr string_found [list $polarity $gate $source $end $length]
    }
}
dict for {name finger} $fingers {
    if {![dict exists $used $name]} {
        lappend differences "$name lies on no string from a table net"
    }
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc compare {what wanted found groups} {
    global differences
    foreach key [lsort -unique [concat [dict keys $wanted] [dict keys $found]]] {
        set want [expr {[dict exists $wanted $key] ? [dict get $wanted $key] : 0}]
        set have [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        if {$want != $have} {
            set names [expr {[dict exists $groups $key] ? [dict get $groups $key] : "no group"}]
            lappend differences "$what {$key} ($names): $have in the netlist, $want in the table"
        }
    }
}

set cap_found [dict create]
foreach cap $caps {
    dict incr cap_found $cap
}
set gate_groups [dict create]
dict for {key names} $string_groups {
    dict lappend gate_groups [lrange $key 0 1] {*}$names
}
compare "fingers of polarity and gate" $gate_wanted $gate_found $gate_groups
compare "strings of polarity, gate, source, drain and length" $string_wanted $string_found $string_groups
compare "cmim units from top plate to bottom" $cap_wanted $cap_found $cap_groups

if {[llength $differences]} {
    puts [join $differences \n]
    exit 1
}
puts "fdccii: [dict size $fingers] fingers in [tcl::mathop::+ {*}[dict values $string_found]]\
    strings and [llength $caps] cmim units, as the table"
