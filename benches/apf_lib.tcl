# ----------------------------------------------------------------------------
# apf_lib.tcl  Loads the shared parts of the all-pass benches
# ----------------------------------------------------------------------------

namespace eval apf {
    variable pi        3.141592653589793
    variable f0        [expr {1.0 / (2 * $pi * 5e3 * 5e-12)}]
    variable vc_low    0.0
    variable vc_high   5.0
    variable steps     24
    variable rail      0.2
    variable window    0.02
    variable stale     0.002
    variable unreached 9.9
    variable load      0.5p
    variable bench     apf
    variable table     [file join [file dirname [file normalize [info script]]] apf_vc.tsv]
    variable start     [file join [file dirname [file normalize [info script]]] apf_start.lib]
}

proc apf::fail {message} {
    variable bench
    puts stderr "$bench bench: $message"
    exit 1
}

# Tcl reads nan and inf as doubles, so a number must also pass abs() < Inf
proc apf::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![catch {expr {abs($text) < Inf}} bounded] && $bounded}]
}

proc apf::figure {name value {format %.6g}} {
    if {![finite $value]} {
        fail "$name is not a finite number: $value"
    }
    puts "$name = [format $format $value]"
}

apply {{here} {
    source [file join $here .. tools spice_netlist.tcl]
    source [file join $here .. tools ngspice_run.tcl]
    foreach part {apf_netlist apf_rc apf_measure apf_table apf_start apf_ngspice} {
        source [file join $here $part.tcl]
    }
}} [file dirname [file normalize [info script]]]
