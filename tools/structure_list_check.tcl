#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# structure_list_check.tcl  README table and sign-off cells against the list
# ----------------------------------------------------------------------------
# Usage: tclsh tools/structure_list_check.tcl LIST README TOML
# Exit 0 when both agree with the list, 1 when one differs, 2 when a file
# or its table or cell list can't be read.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "ERROR: $message"
    exit 2
}

proc read_text {file} {
    if {![file readable $file]} {
        fail "no file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Rows {cell command content} of the structure table in section 4
proc readme_rows {file} {
    set section 0
    set table 0
    set rows {}
    set number 0
    foreach line [split [read_text $file] \n] {
        incr number
        if {[regexp {^## } $line]} {
            set section [regexp {^## 4\. Structures} $line]
            set table 0
            continue
        }
        if {!$section} {
            continue
        }
        if {[regexp {^\|\s*cell\s*\|\s*command\s*\|\s*content\s*\|$} $line]} {
            set table 1
            continue
        }
        if {!$table} {
            continue
        }
        if {![string match |* $line]} {
            set table 0
            continue
        }
        if {[regexp {^\|[-|\s]+\|$} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {![string match {*|} $line] || [llength $cells] != 3} {
            fail "$file:$number: can't read the row \"$line\""
        }
        lappend rows $cells
    }
    if {![llength $rows]} {
        fail "$file: no structure table (cell, command, content) in section 4"
    }
    return $rows
}

# Names of the cells list in [library]
proc toml_cells {file} {
    set text [read_text $file]
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        fail "$file: no cells list in \[library\]"
    }
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([A-Za-z][A-Za-z0-9_]*)"$} $item -> name]} {
            fail "$file: can't read the cell \"$item\""
        }
        lappend cells $name
    }
    return $cells
}

# Names that one side holds and the other lacks, duplicates counted
proc only_in {first second} {
    set left {}
    foreach name $first {
        set index [lsearch -exact $second $name]
        if {$index < 0} {
            lappend left $name
        } else {
            set second [lreplace $second $index $index]
        }
    }
    return $left
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

if {$argc != 3} {
    fail "usage: structure_list_check.tcl LIST README TOML"
}
lassign $argv list_file readme_file toml_file

set list_file [file normalize $list_file]
if {![file readable $list_file]} {
    fail "no structure list $list_file"
}
if {[catch {source $list_file} message] || ![info exists structure_list]} {
    fail "can't read the structure list $list_file: $message"
}
source [file join $root kuma kuma.tcl]

set status 0
proc differ {message} {
    puts "DIFFER: $message"
    set ::status 1
}

# README table: names, then command and content of each row
set rows [readme_rows $readme_file]
set names [structure_names]
set table_names [lmap row $rows {lindex $row 0}]
foreach name [only_in $names $table_names] {
    differ "$name is in the list, not in the README table"
}
foreach name [only_in $table_names $names] {
    differ "$name is in the README table, not in the list"
}
foreach entry $structure_list {
    set row [lsearch -inline -exact -index 0 $rows [dict get $entry name]]
    if {$row eq ""} {
        continue
    }
    lassign $row name command content
    if {$command ne [dict get $entry command]} {
        differ "$name: README command \"$command\", list \"[dict get $entry command]\""
    }
    if {$content ne [dict get $entry content]} {
        differ "$name: README content \"$content\", list \"[dict get $entry content]\""
    }
}

# Sign-off cells: the leaf cells and the list
set cells [toml_cells $toml_file]
set wanted [concat $kuma::leaves $names]
foreach name [only_in $wanted $cells] {
    differ "$name is in the list or a leaf cell, not in the sign-off cells"
}
foreach name [only_in $cells $wanted] {
    differ "$name is in the sign-off cells, not in the list"
}

if {!$status} {
    puts "SAME: [llength $names] structures and [llength $kuma::leaves] leaf cells"
}
exit $status
