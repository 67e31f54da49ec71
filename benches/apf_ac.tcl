#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# apf_ac.tcl  Tuned AC response of an all-pass filter cell
# ----------------------------------------------------------------------------
# Usage: tclsh benches/apf_ac.tcl CELL [inv|ninv], from signoff or run_bench.sh

source [file join [file dirname [file normalize [info script]]] apf_lib.tcl]

set run [apf::start ac $argv]
set network [apf::resistor_network [dict get $run devices]]
set units [apf::capacitor_units [dict get $run devices] [dict get $network gate]]

# Replica units
# One unit of each drawn size sits beside the cell on its own source, so the
# capacitance comes from the corner's model rather than a typed value.
set sizes [lsort -unique [concat {*}[dict values $units]]]
set elements {}
set index 0
foreach size $sizes {
    incr index
    lappend elements \
        "Xkuma_cu$index cunit$index 0 cap_cmim w=[lindex $size 0] l=[lindex $size 1]" \
        "Vkuma_cu$index cunit$index 0 dc 0 ac 1"
}

# Operating point, sweep, replica units
set control [list "if kuma_ok" "alter vvc dc = kuma_vc" "op" {*}[apf::dump_control]]
set names {}
set index 0
foreach finger [dict get $network fingers] {
    set name kuma_g[incr index]
    lappend names $name
    lappend control "let $name = @n.xdut.[join [dict get $finger path] .].nsg13_hv_nmos\[gds\]"
}
lappend control "print [join $names]" \
    "ac dec 100 100k 100meg" \
    "let kuma_h = v(vout) / v(vin)" \
    "wrdata ac.dat real(kuma_h) imag(kuma_h) cph(kuma_h)" \
    "ac lin 1 1meg 1meg"
set index 0
foreach size $sizes {
    incr index
    lappend control "let kuma_cu$index = mag(i(vkuma_cu$index)) / (2 * pi * 1e6)" "print kuma_cu$index"
}
lappend control "end"

set deck [apf::write_deck $run "Vin   VIN   0     dc [dict get $run ref] ac 1" $elements $control]
set values [apf::simulate $run $deck]
if {![apf::tuned $run $values {gain_max_db gain_min_db phase_swing_deg f0_rc_error_pct}]} {
    exit 0
}

# ----------------------------------------------------------------------------
# R and C
# ----------------------------------------------------------------------------

set conductances {}
foreach name $names {
    lappend conductances [apf::value $values $name]
}
set conductance [apf::network_conductance $network $conductances]
if {$conductance <= 0} {
    apf::fail "R_M conducts nothing at the tuned VC"
}

set part {}
foreach key {grounded upper lower} {
    dict set part $key 0.0
    foreach size [dict get $units $key] {
        set value [apf::value $values kuma_cu[expr {[lsearch -exact $sizes $size] + 1}]]
        dict set part $key [expr {[dict get $part $key] + $value}]
    }
}
set capacitance [apf::capacitance {*}[dict values $part]]
set f0_rc [expr {$conductance / (2 * $apf::pi * $capacitance)}]

# ----------------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------------

set rows [apf::read_columns $run ac.dat]
set frequency {}
set real {}
set gain {}
set phase {}
foreach row $rows {
    lassign $row f re im ph
    lappend frequency $f
    lappend real $re
    lappend gain [expr {10 * log10($re * $re + $im * $im)}]
    lappend phase [expr {$ph * 180 / $apf::pi}]
}
lassign [apf::extremes $frequency $gain 100e3 20e6] least greatest
set swing [expr {abs([apf::interpolate $frequency $phase 60e6] - [apf::interpolate $frequency $phase 100e3])}]
set f0 [apf::first_crossing $frequency $real]

apf::figure gain_max_db $greatest
apf::figure gain_min_db $least
apf::figure phase_swing_deg $swing
if {$f0 eq ""} {
    puts stderr "ac bench: Re(H) keeps its sign over the sweep"
    puts "f0_rc_error_pct = failed"
} else {
    apf::figure f0_rc_error_pct [expr {($f0 / $f0_rc - 1) * 100}]
    apf::figure f0_mhz [expr {$f0 / 1e6}]
}
apf::figure f0_rc_mhz [expr {$f0_rc / 1e6}]
apf::figure rm_ohm [expr {1 / $conductance}]
apf::figure c_pf [expr {$capacitance * 1e12}]
apf::figure c_unit_ff [expr {[apf::value $values kuma_cu1] * 1e15}]
