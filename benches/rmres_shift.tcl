#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rmres_shift.tcl  Gate DC shift of rmres under a full signal
# ----------------------------------------------------------------------------
# Usage: tclsh benches/rmres_shift.tcl CELL [FILTER], from signoff
# FILTER (apf_inv by default) names the row of the tuned-VC table.

source [file join [file dirname [file normalize [info script]]] apf_lib.tcl]
set apf::bench rmres_shift

# The servo settles with r_dc C of 2.1 us to 3.0 us, so 30 us is ten time
# constants at the slowest corner.
namespace eval shift {
    variable amplitude 0.1
    variable ib        5e-6
    variable settle    30e-6
    variable periods   12
    variable points    50
}

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

global env
lassign [apf::rmres_setup $argv] cell filter vdd vc

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The terminals follow filter I at f0: Zp leads by -45 deg at sqrt(2) times
# the input, Xp is the input and Xn lags by 90 deg.

set ref    [expr {$vdd / 2.0}]
set period [expr {1.0 / $apf::f0}]
set step   [expr {$period / $shift::points}]
set window [expr {$shift::periods * $period}]
set stop   [expr {$shift::settle + 2 * $window}]
set middle [expr {$stop - $window}]
set first  [expr {$stop - 2 * $window}]
set zp_amp [expr {sqrt(2.0) * $shift::amplitude}]

set lines [list \
    "* rmres_shift bench of $cell" \
    ".include \"[file normalize $env(SIGNOFF_HEADER)]\"" \
    ".include \"[file normalize $env(SIGNOFF_NETLIST)]\"" \
    "" \
    "Xdut XN XP ZP RG VC REF IB VDD 0 $cell" \
    "Vvdd VDD 0 $vdd" \
    "Vref REF 0 $ref" \
    "Vvc  VC  0 $vc" \
    "Ib   VDD IB $shift::ib" \
    "Vzp  ZP  0 dc $ref sin($ref $zp_amp $apf::f0 0 0 -45)" \
    "Vxp  XP  0 dc $ref sin($ref $shift::amplitude $apf::f0 0 0 0)" \
    "Vxn  XN  0 dc $ref sin($ref $shift::amplitude $apf::f0 0 0 -90)" \
    "" \
    ".control" \
    "set num_threads=1" \
    "set numdgt=10" \
    "op" \
    "let shift_rg0 = v(rg)" \
    "print shift_rg0" \
    "tran $step $stop 0 $step" \
    "meas tran shift_early avg v(rg) from=$first to=$middle" \
    "meas tran shift_late avg v(rg) from=$middle to=$stop" \
    "echo shift_done" \
    ".endc" \
    ".end"]
set deck [file join [file normalize $env(SIGNOFF_DIR)] rmres_shift.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

set values [apf::run_deck $deck shift]
foreach name {rg0 early late} {
    set $name [apf::value $values shift_$name]
}
apf::figure rg_shift_mv [expr {($late - $rg0) * 1e3}] %.4f
apf::figure rg_drift_mv [expr {($late - $early) * 1e3}] %.4f
apf::figure rg_offset_mv [expr {($rg0 - $vc) * 1e3}] %.4f
apf::figure vc $vc
