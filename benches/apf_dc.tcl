#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# apf_dc.tcl  Supply current and output offset of a tuned filter
# ----------------------------------------------------------------------------
# Usage: tclsh benches/apf_dc.tcl CELL [inv|ninv], from signoff or run_bench.sh

source [file join [file dirname [file normalize [info script]]] apf_lib.tcl]

set run [apf::start dc $argv]

# Nominal run or mismatch sample
# signoff sets SIGNOFF_SEED empty in a nominal run and to the sample's number
# (1 to N at every corner) in a mismatch run. A sample is measured at the
# table's VC with one operating point, where the table has a row.
if {![info exists env(SIGNOFF_SEED)]} {
    apf::fail "SIGNOFF_SEED is not set (empty in a nominal run)"
}
set seed $env(SIGNOFF_SEED)
if {$seed ne "" && (![string is digit -strict $seed] || $seed < 1)} {
    apf::fail "SIGNOFF_SEED is not a sample number: $seed"
}
# APF_SAMPLE_SEARCH=1 gives each sample its own search instead, for the
# study that compares the two (All-pass filters apf_inv and apf_ninv,
# section 6).
set search [expr {[info exists env(APF_SAMPLE_SEARCH)] && $env(APF_SAMPLE_SEARCH) eq "1"}]
if {$seed eq ""} {
    dict set run stale 1
} elseif {[dict get $run table_vc] ne "" && !$search} {
    dict set run fixed 1
}

# IBIAS is fed from the VDD node, so the VDD source carries both currents
set control [list "if kuma_ok" "alter vvc dc = kuma_vc" "op" {*}[apf::dump_control] \
    "let kuma_idd = -i(vvdd)" "let kuma_vout = v(vout)" "print kuma_idd kuma_vout" "end"]
set deck [apf::write_deck $run "Vin   VIN   0     dc [dict get $run ref] ac 1" {} $control]
set values [apf::simulate $run $deck]

if {![apf::tuned $run $values {idd_ua offset_mv}]} {
    exit 0
}

apf::figure idd_ua [expr {[apf::value $values kuma_idd] * 1e6}]
apf::figure offset_mv [expr {([apf::value $values kuma_vout] - [dict get $run ref]) * 1e3}]
