#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# apf_dc.tcl  Supply current and output offset of a tuned filter
# ----------------------------------------------------------------------------
# Usage: tclsh benches/apf_dc.tcl CELL [inv|ninv], from signoff or run_bench.sh

source [file join [file dirname [file normalize [info script]]] apf_lib.tcl]

set run [apf::start dc $argv]

# IBIAS is fed from the VDD node, so the VDD source carries both currents
set control [list "if kuma_ok" "alter vvc dc = kuma_vc" "op" \
    "let kuma_idd = -i(vvdd)" "let kuma_vout = v(vout)" "print kuma_idd kuma_vout" "end"]
set deck [apf::write_deck $run "Vin   VIN   0     dc [dict get $run ref] ac 1" {} $control]
set values [apf::simulate $run $deck]
if {![apf::tuned $run $values {idd_ua offset_mv}]} {
    exit 0
}

apf::figure idd_ua [expr {[apf::value $values kuma_idd] * 1e6}]
apf::figure offset_mv [expr {([apf::value $values kuma_vout] - [dict get $run ref]) * 1e3}]
