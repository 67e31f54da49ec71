# ----------------------------------------------------------------------------
# spice_netlist.tcl  SPICE netlist reader for the benches and tools
# ----------------------------------------------------------------------------

namespace eval spice {
    variable include_depth 8
}

# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------

# Returns {WHERE WORDS} a card, WHERE being FILE:LINE of its first line.
# With case lower every word is folded, file names of .include excepted.
proc spice::read_cards {path {case keep} {depth 0}} {
    variable include_depth
    if {$case ni {keep lower}} {
        error "case is keep or lower, not $case"
    }
    if {$depth > $include_depth} {
        error "includes nest deeper than $include_depth at $path"
    }
    if {[catch {open $path r} channel]} {
        error "can't read netlist $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    # Continuations
    set texts {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $texts]} {
                error "$path:$number: continuation line before any card"
            }
            lset texts end 1 "[lindex $texts end 1] [string range $line 1 end]"
        } else {
            lappend texts [list $number $line]
        }
    }

    set cards {}
    foreach entry $texts {
        lassign $entry number text
        set where $path:$number

        # Inline comments
        regsub {\s\$.*} $text "" text
        regsub {;.*} $text "" text
        regsub -all {\s*=\s*} $text = text
        set words [words $text]
        if {![llength $words]} {
            continue
        }

        switch -- [string tolower [lindex $words 0]] {
            .include - .inc {
                if {[llength $words] != 2} {
                    error "$where: .include needs one file name"
                }
                set name [string trim [lindex $words 1] {"'}]
                if {[file pathtype $name] ne "absolute"} {
                    set name [file join [file dirname $path] $name]
                }
                if {[catch {read_cards $name $case [expr {$depth + 1}]} result]} {
                    error "$where: $result"
                }
                lappend cards {*}$result
            }
            .end {
                break
            }
            default {
                if {$case eq "lower"} {
                    set words [string tolower $words]
                }
                lappend cards [list $where $words]
            }
        }
    }
    return $cards
}

# Words of a card; a {...} or '...' group stays one word with what it touches
proc spice::words {text} {
    return [regexp -all -inline {(?:[^\s\{']+|\{[^\}]*\}|'[^']*')+} $text]
}

# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

# One element card as a dict: name kind nodes model params where text
proc spice::element {card} {
    lassign $card where words
    set garbled "$where: garbled card \"[join $words]\""
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]

    # Sources given by an expression take no parameters
    set expression 0
    if {$kind eq "b"} {
        set expression 1
    } elseif {$kind in {e g} && [regexp -nocase {^(value|vol|cur|poly)\M|\(} [lindex $words 3]]} {
        set expression 1
    }
    if {$expression} {
        if {[llength $words] < 4} {
            error $garbled
        }
        return [dict create name $name kind $kind nodes [lrange $words 1 2] model "" params {} \
            where $where text [join $words]]
    }

    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
            if {$value eq "" || [dict exists $params $key]} {
                error $garbled
            }
            dict set params $key $value
        } elseif {[string first = $word] >= 0 && ![regexp {^[\{']} $word]} {
            error $garbled
        } elseif {[dict size $params] && $kind in {x m}} {
            error $garbled
        } else {
            lappend positional $word
        }
    }

    switch -- $kind {
        x       { set count [expr {[llength $positional] - 1}] }
        m       { set count 4 }
        q       { set count 3 }
        e - g   { set count 4 }
        k       { set count 0 }
        default { set count 2 }
    }
    if {($count < 1 && $kind ne "k") || [llength $positional] < $count + ($kind in {x m})} {
        error $garbled
    }
    if {$kind in {r c l} && [llength $positional] < 3 && ![dict size $params]} {
        error $garbled
    }
    return [dict create name $name kind $kind nodes [lrange $positional 0 [expr {$count - 1}]] \
        model [lindex $positional $count] params $params where $where text [join $words]]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# A netlist of subcircuits only: a missing file or any card outside a
# .subckt is an error
proc spice::read_plain {path {case keep}} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set netlist [read_netlist $path $case]
    foreach card [dict get $netlist loose] {
        lassign $card where words
        error "$where: can't read \"[join $words]\""
    }
    return $netlist
}

# Returns a dict: subckts (NAME -> dict ports params cards), globals, and
# loose (dot cards and cards outside any .subckt, as read)
proc spice::read_netlist {path {case keep}} {
    set subckts [dict create]
    set globals {0 gnd}
    set loose {}
    set current ""
    foreach card [read_cards $path $case] {
        lassign $card where words
        set first [string tolower [lindex $words 0]]
        switch -- $first {
            .subckt {
                if {$current ne ""} {
                    error "$where: .subckt [lindex $words 1] opens inside .subckt $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$where: .subckt without a name"
                }
                if {[dict exists $subckts $current]} {
                    error "$where: .subckt $current is defined twice"
                }
                set ports {}
                set params {}
                foreach word [lrange $words 2 end] {
                    if {[string tolower $word] eq "params:"} {
                        continue
                    }
                    if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        dict set params $key $value
                    } elseif {[dict size $params] || [string first = $word] >= 0} {
                        error "$where: garbled .subckt line \"[join $words]\""
                    } else {
                        lappend ports $word
                    }
                }
                set body {}
            }
            .ends {
                if {$current eq ""} {
                    error "$where: .ends without .subckt"
                }
                dict set subckts $current [dict create ports $ports params $params cards $body]
                set current ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            default {
                if {[string index $first 0] eq "." || $current eq ""} {
                    lappend loose $card
                } else {
                    lappend body [element $card]
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path: netlist ends inside .subckt $current"
    }
    return [dict create subckts $subckts globals $globals loose $loose]
}
