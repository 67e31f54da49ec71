#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# apf_rest.tcl  Ringing of a tuned filter under large inputs
# ----------------------------------------------------------------------------
# Usage: tclsh benches/apf_rest.tcl CELL STIMULUS [inv|ninv], from signoff or
# run_bench.sh. STIMULUS is sine, square, high or low.

source [file join [file dirname [file normalize [info script]]] apf_lib.tcl]
set apf::bench rest

namespace eval rest {
    variable stimuli   {sine square high low}
    variable amplitude 0.1
    variable kick      0.02
    variable cutoff    10e6
    variable capacitor 10e-12
    variable step      0.5e-9
}

# ----------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------

# VIN card, stop time and judging windows {from to} of a stimulus. The
# tuning runs at the DC value REF. The transient's operating point takes the
# waveform at 0 s, which is REF for sine and square and the held level for
# high and low.
proc rest::stimulus {name ref} {
    variable amplitude
    variable kick
    set a $amplitude
    switch -- $name {
        sine {
            set card "sin($ref $a 100k)"
            set stop 10e-6
            set windows {{1e-6 10e-6}}
        }
        square {
            # Starts from REF, its mean, so the gate servo starts where the
            # mean of a long square wave holds it
            set half 500e-9
            set edge 10e-9
            set points [list 0 $ref]
            for {set k 0} {$k < 6} {incr k} {
                set level [expr {$k % 2 ? $ref - $a : $ref + $a}]
                set time [expr {$k * $half}]
                lappend points [expr {$time + $edge}] $level [expr {$time + $half}] $level
            }
            set card "pwl([join [lmap value $points {format %.9g $value}]])"
            set stop [expr {6 * $half}]
            set windows {}
            for {set k 2} {$k < 6} {incr k} {
                lappend windows [list [expr {$k * $half + 300e-9}] [expr {($k + 1) * $half}]]
            }
        }
        high - low {
            set sign [expr {$name eq "high" ? 1 : -1}]
            set held [expr {$ref + $sign * $a}]
            set kicked [expr {$held - $sign * $kick}]
            set card [format "pwl(0 %.9g 50n %.9g 60n %.9g)" $held $held $kicked]
            set stop 1.5e-6
            set windows {{1.0e-6 1.5e-6}}
        }
    }
    return [list "Vin   VIN   0     dc $ref ac 1 $card" $stop $windows]
}

# Butterworth high-pass of one node: unity-gain Sallen-Key with equal
# capacitors, Q = 0.5 sqrt(Rg / Rf), so Rg = 2 Rf. A buffer keeps the
# filter's node unloaded.
proc rest::highpass {name node} {
    variable cutoff
    variable capacitor
    set rf [expr {1.0 / (sqrt(2.0) * 2 * $apf::pi * $cutoff * $capacitor)}]
    set rg [expr {2 * $rf}]
    return [list \
        "E${name}i ${name}_in 0 $node 0 1" \
        "C${name}1 ${name}_in ${name}_a [format %g $capacitor]" \
        "C${name}2 ${name}_a ${name}_b [format %g $capacitor]" \
        "R${name}f ${name}_a ${name}_out [format %.6g $rf]" \
        "R${name}g ${name}_b 0 [format %.6g $rg]" \
        "E${name}o ${name}_out 0 ${name}_b 0 1"]
}

# ----------------------------------------------------------------------------
# Setup and deck
# ----------------------------------------------------------------------------

if {$argc < 2 || $argc > 3} {
    apf::fail "usage: tclsh benches/apf_rest.tcl CELL STIMULUS \[inv|ninv\], STIMULUS one of $rest::stimuli"
}
set stimulus [lindex $argv 1]
if {$stimulus ni $rest::stimuli} {
    apf::fail "unknown stimulus $stimulus, not one of $rest::stimuli"
}

# APF_REST_STEP sets another maximum step, for the step study only
if {[info exists env(APF_REST_STEP)] && $env(APF_REST_STEP) ne ""} {
    set rest::step $env(APF_REST_STEP)
    if {![apf::finite $rest::step] || $rest::step <= 0 || $rest::step > 1e-9} {
        apf::fail "APF_REST_STEP is not a step of more than 0 s and at most 1 ns: $rest::step"
    }
}

set run [apf::start rest [lreplace $argv 1 1]]

# The filter is judged at its row of the VC table without a search, which
# saves about 25 s a run. The nominal dc run fails while the table is stale.
if {[dict get $run table_vc] ne ""} {
    dict set run fixed 1
}
if {![dict exists [apf::nets_of [dict get $run devices]] xp]} {
    apf::fail "no net XP in [dict get $run cell]"
}
lassign [rest::stimulus $stimulus [dict get $run ref]] source stop windows

set elements [list "" "* High-pass of VOUT and XP" \
    {*}[rest::highpass hpv VOUT] {*}[rest::highpass hpx xdut.xp]]

# Only the two high-passed nodes are kept, because the whole filter at every
# time point would take hundreds of megabytes.
set control [list "if kuma_ok" "alter vvc dc = kuma_vc" "save v(hpv_out) v(hpx_out)" \
    "tran $rest::step $stop 0 $rest::step" "wrdata rest.dat v(hpv_out) v(hpx_out)" "end"]
set deck [apf::write_deck $run $source $elements $control]
set values [apf::simulate $run $deck]

# ----------------------------------------------------------------------------
# Swing in the judging windows
# ----------------------------------------------------------------------------
# The data file is read before vc_f0 is printed, so a spoiled run prints no
# figure at all.

if {[apf::value $values kuma_ok] != 0} {
    set rows [apf::read_columns $run rest.dat]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first != 0 || abs($last - $stop) > 1e-3 * $stop} {
        apf::fail [format "rest.dat runs from %g s to %g s, not from 0 s to %g s" $first $last $stop]
    }
    set vout [apf::swing $rows 1 $windows]
    set xp [apf::swing $rows 2 $windows]
}
if {![apf::tuned $run $values {rest_mv rest_vout_mv rest_xp_mv}]} {
    exit 0
}
apf::figure rest_mv [expr {max($vout, $xp) * 1e3}]
apf::figure rest_vout_mv [expr {$vout * 1e3}]
apf::figure rest_xp_mv [expr {$xp * 1e3}]
