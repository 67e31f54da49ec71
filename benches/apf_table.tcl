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
                || ![string is double -strict $vc] || $vc < $vc_low || $vc > $vc_high} {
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
