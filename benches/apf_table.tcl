# ----------------------------------------------------------------------------
# apf_table.tcl  Table of tuned VC by cell and corner
# ----------------------------------------------------------------------------

# Rows as a dict of {cell corner} to VC. Lines that start with # are
# comments, the first other line is the column header, and every further
# line must be a row. A garbled table stops the bench rather than sending it
# to the full search.
proc apf::read_table {path} {
    variable vc_low
    variable vc_high
    if {[catch {open $path r} channel]} {
        fail "can't read the VC table $path"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne {cell corner vc_f0}} {
                fail "$path line $number: the header is not cell, corner and vc_f0 apart by tabs"
            }
            set header 1
            continue
        }
        lassign $fields cell corner vc
        if {[llength $fields] != 3 || ![regexp {^\w+$} $cell] || ![regexp {^\w+$} $corner]
                || ![finite $vc] || $vc < $vc_low || $vc > $vc_high} {
            fail "$path line $number: garbled row: $line"
        }
        if {[dict exists $rows [list $cell $corner]]} {
            fail "$path line $number: a second row for $cell at $corner"
        }
        dict set rows [list $cell $corner] $vc
    }
    if {!$header} {
        fail "$path holds no header line"
    }
    return $rows
}

# VC of the table for a cell and corner, or empty
proc apf::table_vc {rows cell corner} {
    if {[dict exists $rows [list $cell $corner]]} {
        return [dict get $rows [list $cell $corner]]
    }
    return ""
}

# Cell, filter, VDD and the table's VC of a bench on rmres alone, from its
# arguments CELL [FILTER] and the signoff environment
proc apf::rmres_setup {arguments} {
    global env
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        apf::fail "usage: tclsh benches/$apf::bench.tcl CELL \[FILTER\]"
    }
    lassign $arguments cell filter
    if {$filter eq ""} {
        set filter apf_inv
    }
    set vdd [apf::environment]
    set netlist [apf::read_netlist $env(SIGNOFF_NETLIST)]
    set cell [string tolower $cell]
    if {![dict exists $netlist subckts $cell]} {
        apf::fail "no subcircuit $cell in $env(SIGNOFF_NETLIST)"
    }
    set ports [dict get $netlist subckts $cell ports]
    if {$ports ne {a b zp rg vc ref ib vdd vss}} {
        apf::fail "$cell has ports [join $ports], not A B ZP RG VC REF IB VDD VSS"
    }
    if {[info exists env(APF_VC_TABLE)] && $env(APF_VC_TABLE) ne ""} {
        set apf::table [file normalize $env(APF_VC_TABLE)]
    }
    set vc [apf::table_vc [apf::read_table $apf::table] $filter $env(SIGNOFF_CORNER)]
    if {$vc eq ""} {
        apf::fail "the tuned-VC table has no row for $filter at $env(SIGNOFF_CORNER)"
    }
    return [list $cell $filter $vdd $vc]
}
