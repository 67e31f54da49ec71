# ----------------------------------------------------------------------------
# cases.tcl  Case reporting shared by the Tcl tests
# ----------------------------------------------------------------------------
# Each case prints "ok NAME" or "not ok NAME REASON"; ::failures counts the
# latter. refuses and accepts start from an empty structure record unless
# ::keep_structures is set.

set failures 0

proc report {name reason} {
    if {$reason eq ""} {
        puts "ok $name"
    } else {
        puts "not ok $name [string map {\n { }} $reason]"
        incr ::failures
    }
}

proc fresh_structures {} {
    if {![info exists ::keep_structures]} {
        set kuma::structures [dict create]
    }
}

proc refuses {name pattern script} {
    fresh_structures
    if {![catch {uplevel 1 $script} message]} {
        report $name "accepted, returned \"$message\""
    } elseif {![regexp -- $pattern $message]} {
        report $name "message \"$message\" does not match \"$pattern\""
    } else {
        report $name ""
    }
}

proc accepts {name script} {
    fresh_structures
    if {[catch {uplevel 1 $script} message]} {
        report $name "refused: $message"
    } else {
        report $name ""
    }
}

proc equals {name got wanted} {
    report $name [expr {$got eq $wanted ? "" : "got {$got}, wanted {$wanted}"}]
}

# A refused COMMAND NAME ARGUMENTS must match the pattern and leave no cell
# and no record of that name.
proc refuses_clean {name command cell pattern arguments} {
    if {![catch {$command $cell {*}$arguments} message]} {
        report $name "accepted, returned \"$message\""
    } elseif {![regexp -- $pattern $message]} {
        report $name "message \"$message\" does not match \"$pattern\""
    } elseif {[has_cell $cell]} {
        report $name "cell $cell left behind"
    } elseif {[dict exists $kuma::structures $cell]} {
        report $name "structure $cell recorded"
    } else {
        report $name ""
    }
}

# Magic only: cells in memory and the port names of a cell in Magic's own
# order. Magic commands are called by their plain names, because Magic
# dispatches on the name it was called with.
proc has_cell {name} {
    return [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
}

proc layout_ports {cell} {
    load $cell -silent
    set names {}
    set index [port first]
    while {$index >= 0 && [llength $names] < 100} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return $names
}
