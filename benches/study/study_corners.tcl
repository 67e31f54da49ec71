#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# study_corners.tcl  Runs one study deck at filter corners
# ----------------------------------------------------------------------------
# Usage: tclsh benches/study/study_corners.tcl DECK CORNER...
# CORNER is a name of signoff/apf_inv.limits.toml (tt, ss_hot, ff_cold ...).
# Prints "DECK CORNER name=value ..." a corner; exit 1 when a run fails or
# prints no figure, 2 for a deck or corner it cannot use. RUN_DIR overrides
# build/study/corners.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools ngspice_run.tcl]

proc stop {message} {
    puts stderr "study_corners: $message"
    exit 2
}

# Process and temperature of a corner, as in run_bench.sh
proc corner_of {corner} {
    switch -regexp -matchvar match -- $corner {
        {^tt$}            { set process tt; set temp 27 }
        {^([a-z]+)_cold$} { set process [lindex $match 1]; set temp -25 }
        {^([a-z]+)_hot$}  { set process [lindex $match 1]; set temp 100 }
        default           { stop "unknown corner $corner" }
    }
    if {$process ni {tt ss ff sf fs}} {
        stop "unknown process in $corner"
    }
    return [list $process $temp]
}

# Deck lines for one corner. The deck must hold exactly one MOS corner
# library line and one .temp line. A relative .include is made absolute
# from the deck's folder, because the run folder lies elsewhere.
proc corner_deck {deck lines process temp} {
    set folder [file dirname $deck]
    set libraries 0
    set temperatures 0
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\.lib\s+cornerMOShv\.lib\s+mos_[a-z]+\s*$} $line]} {
            lappend out ".lib cornerMOShv.lib mos_$process"
            incr libraries
        } elseif {[regexp -nocase {^\.temp\s} $line]} {
            lappend out ".temp $temp"
            incr temperatures
        } elseif {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            lappend out ".include [file normalize [file join $folder $path]]"
        } else {
            lappend out $line
        }
    }
    if {$libraries != 1} {
        stop "$deck holds $libraries lines \".lib cornerMOShv.lib mos_PROCESS\", not one"
    }
    if {$temperatures != 1} {
        stop "$deck holds $temperatures .temp lines, not one"
    }
    return $out
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

if {$argc < 2} {
    stop "usage: study_corners.tcl DECK CORNER..."
}
set deck [file normalize [lindex $argv 0]]
set corners [lrange $argv 1 end]
if {![file isfile $deck] || [catch {open $deck} channel]} {
    stop "no deck $deck"
}
set lines [split [read $channel] \n]
close $channel
if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file isfile $spiceinit]} {
    stop "no ngspice start-up file under PDK_ROOT"
}
set name [file rootname [file tail $deck]]
set decks [dict create]
foreach corner $corners {
    dict set decks $corner [corner_deck $deck $lines {*}[corner_of $corner]]
}

# ----------------------------------------------------------------------------
# Runs, one folder a corner
# ----------------------------------------------------------------------------

set env(PDK) ihp-sg13g2
set base [expr {[info exists env(RUN_DIR)] ? $env(RUN_DIR) : [file join $root build study corners]}]
set failed 0
foreach corner $corners {
    set folder [file join $base $name $corner]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit $folder
    set run [file join $folder $name.sp]
    set channel [open $run w]
    puts -nonewline $channel [join [dict get $decks $corner] \n]
    close $channel

    lassign [ngspice::run $run] text fault
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s*(.*)$} $line -> key value]} {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                set fault "figure $key has no number: \"$value\""
            }
            lappend figures "$key=$value"
        }
    }
    if {$fault eq "" && ![llength $figures]} {
        set fault "no figure printed"
    }
    if {$fault ne ""} {
        puts "$name $corner failed: $fault"
        set failed 1
        continue
    }
    puts "$name $corner [join $figures]"
}
exit $failed
