#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# apf_thd.tcl  Distortion of a tuned filter, 200 mVpp at f0
# ----------------------------------------------------------------------------
# Usage: tclsh benches/apf_thd.tcl CELL [inv|ninv], from signoff or run_bench.sh

source [file join [file dirname [file normalize [info script]]] apf_lib.tcl]

set periods    8
set kept       4
set points     250
set harmonics  10
set amplitude  0.1

set run [apf::start thd $argv]
set f0 $apf::f0
set ref [dict get $run ref]
set step [expr {1.0 / ($f0 * $points)}]
set stop [expr {$periods / $f0}]

set source "Vin   VIN   0     dc $ref ac 1 sin($ref $amplitude $f0)"
set control [list "if kuma_ok" "alter vvc dc = kuma_vc"]

# Bootstrap ratio k = 2 v(RG) / v(ZP) at f0, where the gate has its own net
set bootstrap [dict exists [apf::nets_of [dict get $run devices]] rg]
if {$bootstrap} {
    lappend control "op" "ac lin 1 $f0 $f0" "let kuma_k = 2 * mag(v(xdut.rg) / v(xdut.zp))" "print kuma_k"
}
lappend control "tran $step $stop 0 $step" "linearize v(vout)" "wrdata thd.dat v(vout)" "end"
set deck [apf::write_deck $run $source {} $control]
set values [apf::simulate $run $deck]
if {![apf::tuned $run $values thd_db]} {
    exit 0
}

# ----------------------------------------------------------------------------
# Fourier sums over the last periods
# ----------------------------------------------------------------------------
# The first half is dropped. The Zp node settles with the filter time
# constant RC (a sixth of a period) and the bias of a transistor conveyor
# more slowly, and four whole periods put every harmonic on a bin.

set rows [apf::read_columns $run thd.dat]
set first [expr {($periods - $kept) * $points}]
set count [expr {$kept * $points}]
if {[llength $rows] < $first + $count} {
    apf::fail "thd.dat holds [llength $rows] samples, fewer than [expr {$first + $count}]"
}
set start [lindex $rows $first 0]
if {abs($start - $first * $step) > 0.01 * $step} {
    apf::fail "thd.dat is not on the linearized time grid"
}

set samples {}
foreach row [lrange $rows $first [expr {$first + $count - 1}]] {
    lappend samples [lindex $row 1]
}
set amplitudes [apf::harmonics $samples $points $harmonics]
apf::figure thd_db [apf::thd_db $amplitudes]
apf::figure fundamental_mv [expr {[lindex $amplitudes 0] * 1e3}]
if {$bootstrap} {
    apf::figure k_gate [apf::value $values kuma_k]
}
