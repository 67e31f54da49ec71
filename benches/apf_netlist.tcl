# ----------------------------------------------------------------------------
# apf_netlist.tcl  Cell netlist of a bench, flattened to devices
# ----------------------------------------------------------------------------

# Netlist in lower case; a reading error ends the bench
proc apf::read_netlist {path} {
    if {[catch {spice::read_netlist $path lower} netlist]} {
        fail $netlist
    }
    return $netlist
}

# Leaf devices under a cell. Ports and top nets keep their names, inner
# nets read INSTANCE/NET.
proc apf::flatten {netlist cell} {
    set subckts [dict get $netlist subckts]
    if {![dict exists $subckts $cell]} {
        fail "netlist holds no .subckt $cell"
    }
    set map {}
    foreach port [dict get $subckts $cell ports] {
        dict set map $port $port
    }
    return [expand $netlist $cell $map {} 0]
}

proc apf::expand {netlist cell map path depth} {
    if {$depth > 20} {
        fail "subcircuits nest deeper than 20 under $cell"
    }
    set subckts [dict get $netlist subckts]
    set globals [dict get $netlist globals]
    set prefix [expr {[llength $path] ? "[join $path /]/" : ""}]
    set devices {}
    foreach card [dict get $subckts $cell cards] {
        set nets {}
        foreach node [dict get $card nodes] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node in $globals} {
                lappend nets $node
            } else {
                lappend nets $prefix$node
            }
        }
        set model [dict get $card model]
        set name [dict get $card name]
        if {[dict get $card kind] ne "x" || ![dict exists $subckts $model]} {
            lappend devices [dict create path [concat $path $name] kind [dict get $card kind] \
                model $model nets $nets params [dict get $card params]]
            continue
        }

        # Own subcircuits: m= would be lost here, so it is refused
        if {[dict exists $card params m]} {
            fail "[dict get $card where]: m= on $name of own subcircuit $model, repeat the instance"
        }
        set formal [dict get $subckts $model ports]
        if {[llength $formal] != [llength $nets]} {
            fail "$name gives $model [llength $nets] nets for [llength $formal] ports"
        }
        set inner {}
        foreach port $formal net $nets {
            dict set inner $port $net
        }
        lappend devices {*}[expand $netlist $model $inner [concat $path $name] [expr {$depth + 1}]]
    }
    return $devices
}

proc apf::nets_of {devices} {
    set used {}
    foreach device $devices {
        foreach net [dict get $device nets] {
            dict set used $net 1
        }
    }
    return $used
}
