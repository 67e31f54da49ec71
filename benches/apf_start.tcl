# ----------------------------------------------------------------------------
# apf_start.tcl  Operating-point start values by cell and corner
# ----------------------------------------------------------------------------

# The library holds one section a cell and corner, CELL_CORNER, of .nodeset
# lines for every node of the tuned filter. Start values only speed up and
# steady the operating point, so a missing section costs time and nothing
# else. A garbled library stops the bench.
proc apf::start_sections {path} {
    if {![file exists $path]} {
        return {}
    }
    if {[catch {open $path r} channel]} {
        fail "can't read the start library $path"
    }
    set text [read $channel]
    close $channel

    set sections {}
    set open ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match \\** $line]} {
            continue
        }
        if {[regexp {^\.lib\s+(\w+)$} $line -> name]} {
            if {$open ne "" || $name in $sections} {
                fail "$path line $number: section $name opened inside another or twice"
            }
            set open $name
            lappend sections $name
        } elseif {$line eq ".endl"} {
            if {$open eq ""} {
                fail "$path line $number: .endl outside a section"
            }
            set open ""
        } elseif {![regexp {^\.nodeset(\s+v\([\w.]+\)=[-+0-9.eE]+)+$} $line] || $open eq ""} {
            fail "$path line $number: garbled line: $line"
        }
    }
    if {$open ne ""} {
        fail "$path: section $open has no .endl"
    }
    return $sections
}

# Section name for a cell and corner, or empty with a note
proc apf::start_section {path cell corner} {
    variable bench
    set name ${cell}_$corner
    if {$name in [start_sections $path]} {
        return $name
    }
    puts stderr "$bench bench: no start values for $cell at $corner in $path, the operating point starts cold"
    return ""
}

proc apf::start_include {run} {
    if {[dict get $run section] eq ""} {
        return {}
    }
    return [list ".lib \"[dict get $run start]\" [dict get $run section]"]
}

# ----------------------------------------------------------------------------
# Writing the library
# ----------------------------------------------------------------------------

# Lines that write the operating point just solved, for the generator only
proc apf::dump_control {} {
    global env
    if {![info exists env(APF_OP_DUMP)] || $env(APF_OP_DUMP) eq ""} {
        return {}
    }
    return [list "set filetype=ascii" "write [file normalize $env(APF_OP_DUMP)] all"]
}

# Node voltages of an ngspice ascii raw file of one operating point. Only
# the nodes of the instance Xdut and its output are kept; the model's
# inner nodes (with #) and the bench's sources are dropped.
proc apf::raw_nodes {path} {
    if {[catch {open $path r} channel]} {
        fail "can't read the operating point $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set names {}
    set values {}
    set state head
    foreach line $lines {
        switch -- $state {
            head {
                if {[regexp {^No\. Variables:\s+(\d+)} $line -> count]} {
                } elseif {$line eq "Variables:"} {
                    set state names
                }
            }
            names {
                if {$line eq "Values:"} {
                    set state values
                } elseif {[regexp {^\s*\d+\s+(\S+)\s+\S+} $line -> name]} {
                    lappend names $name
                }
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields]} {
                    lappend values [lindex $fields end]
                }
            }
        }
    }
    if {$count eq "" || [llength $names] != $count || [llength $values] != $count} {
        fail "$path is not the ascii raw file of one operating point"
    }

    set nodes {}
    foreach name $names value $values {
        if {![finite $value]} {
            fail "$path: garbled value $value of $name"
        }
        regexp {^v\((.*)\)$} $name -> name
        set name [string tolower $name]
        if {[string match *#* $name] || [string match i(* $name] || [string match *#branch $name]} {
            continue
        }
        if {[string match xdut.* $name] || $name eq "vout"} {
            dict set nodes $name $value
        }
    }
    if {![dict size $nodes]} {
        fail "$path holds no node of the cell"
    }
    return $nodes
}

# Lines of one section, six node sets a line
proc apf::start_lines {name nodes} {
    set lines [list ".lib $name"]
    set row {}
    foreach node [lsort [dict keys $nodes]] {
        lappend row "v($node)=[format %.6g [dict get $nodes $node]]"
        if {[llength $row] == 6} {
            lappend lines ".nodeset [join $row]"
            set row {}
        }
    }
    if {[llength $row]} {
        lappend lines ".nodeset [join $row]"
    }
    lappend lines .endl
    return $lines
}
