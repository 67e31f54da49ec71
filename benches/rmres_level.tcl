#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rmres_level.tcl  DC change of rmres with the input level
# ----------------------------------------------------------------------------
# Usage: tclsh benches/rmres_level.tcl CELL [FILTER], from signoff
# FILTER (apf_inv by default) names the row of the tuned-VC table.

source [file join [file dirname [file normalize [info script]]] apf_lib.tcl]
set apf::bench rmres_level

namespace eval level {
    variable levels {-0.1 -0.05 0 0.05 0.1}
    variable across 0.002
    variable ib     5e-6
}

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

global env
lassign [apf::rmres_setup $argv] cell filter vdd vc

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# A filter held at DC with its input at REF + d has both ends of R_M at
# REF + d and ZP at REF + 2 d. The ends are split by 2 mV around that level.
# The 1 Tohm shunt of the filter decks is kept, so R_M is read as those
# decks see it. It loads the servo's inner nodes and holds RG 0.3 mV lower,
# which puts R_M 0.17 % above a deck without it at ff_cold.

set ref  [expr {$vdd / 2.0}]
set half [expr {$level::across / 2.0}]

set lines [list \
    "* rmres_level bench of $cell" \
    ".include \"[file normalize $env(SIGNOFF_HEADER)]\"" \
    ".include \"[file normalize $env(SIGNOFF_NETLIST)]\"" \
    "" \
    ".option klu rshunt=1e12" \
    "" \
    "Xdut XN XP ZP RG VC REF IB VDD 0 $cell" \
    "Vvdd VDD 0 $vdd" \
    "Vref REF 0 $ref" \
    "Vvc  VC  0 $vc" \
    "Ib   VDD IB $level::ib" \
    "Vzp  ZP  0 $ref" \
    "Vxn  XN  0 $ref" \
    "Vxp  XP  0 $ref" \
    "" \
    ".control" \
    "set num_threads=1" \
    "set numdgt=10"]

# One operating point a level
set index 0
foreach d $level::levels {
    incr index
    lappend lines \
        [format "alter vzp dc = %.6f" [expr {$ref + 2 * $d}]] \
        [format "alter vxn dc = %.6f" [expr {$ref + $d + $half}]] \
        [format "alter vxp dc = %.6f" [expr {$ref + $d - $half}]] \
        "op" \
        "let level_r$index = $level::across / (-i(vxn))" \
        "let level_rg$index = v(rg)" \
        "print level_r$index level_rg$index"
}
lappend lines "echo level_done" ".endc" ".end"

set deck [file join [file normalize $env(SIGNOFF_DIR)] rmres_level.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

set values [apf::run_deck $deck level]
set index 0
foreach d $level::levels {
    incr index
    set resistance [apf::value $values level_r$index]
    if {$resistance <= 0} {
        apf::fail "R_M at a level of $d V is not a positive resistance: $resistance ohm"
    }
    dict set r $d $resistance
    dict set rg $d [apf::value $values level_rg$index]
}

# Change against the level 0
set r_ref [dict get $r 0]
set worst 0.0
foreach d {-0.1 -0.05 0.05 0.1} {
    set change [expr {100.0 * ([dict get $r $d] / $r_ref - 1)}]
    dict set pct $d $change
    if {abs($change) > abs($worst)} {
        set worst $change
    }
}
set slope [expr {([dict get $rg 0.1] - [dict get $rg -0.1]) / 0.2}]

apf::figure vc $vc
apf::figure r_ref_ohm $r_ref %.3f
apf::figure r_high_pct [dict get $pct 0.1] %.4f
apf::figure r_low_pct [dict get $pct -0.1] %.4f
apf::figure r_level_pct $worst %.4f
apf::figure rg_slope $slope %.5f
