# ----------------------------------------------------------------------------
# ngspice_run.tcl  Batch ngspice run with its failure checks
# ----------------------------------------------------------------------------

namespace eval ngspice {
    # ngspice 45 exits 0 after many of these, so each line voids the run
    variable error_pattern {(?i)^\s*(error|fatal)\M|error:|error on line|simulation\(s\) aborted|timestep too small|no such vector|no such command|not a valid|undefined parameter|unable to open|too (few|many) parameters|could not find|unknown subckt}
}

# Runs ngspice -b on DECK in its own folder, logs to DECK's name with .log,
# and returns {text fault}. The fault is empty, or says why the run is void:
# no log, an error line, a line matching EXTRA, or a non-zero exit.
proc ngspice::run {deck {extra ""}} {
    variable error_pattern
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    # Line-buffered output keeps the notes that ngspice writes to stderr
    # between the lines of stdout, not inside them.
    set status [catch {exec stdbuf -oL ngspice -b [file tail $deck] >& $log} message]
    cd $here

    if {[catch {open $log r} channel]} {
        return [list "" "ngspice left no log: $message"]
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line] || ($extra ne "" && [regexp $extra $line])} {
            return [list $text "ngspice: [string trim $line] (see $log)"]
        }
    }
    if {$status} {
        return [list $text "ngspice stopped: $message (see $log)"]
    }
    return [list $text ""]
}
