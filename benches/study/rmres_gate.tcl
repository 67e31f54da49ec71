#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# rmres_gate.tcl  DC path of the rmres gate against the divider
# ----------------------------------------------------------------------------
# Usage: tclsh benches/study/rmres_gate.tcl CORNER VC FILE [IB] [SWING]
# FILE holds .subckt rmres with ports A B ZP RG VC [REF] [IB VDD] VSS. SWING is
# 80 mV by default, the gate swing at f0 for 200 mVpp. RUN_DIR sets the
# run folder.

source [file join [file dirname [file dirname [file normalize [info script]]]] apf_lib.tcl]
set apf::bench rmres_gate
interp alias {} fail {} apf::fail

set pi    $apf::pi
set f0    $apf::f0
set vdd   3.3
set ref   [expr {$vdd / 2}]

if {[llength $argv] < 3 || [llength $argv] > 5} {
    fail "usage: rmres_gate.tcl CORNER VC FILE \[IB\] \[SWING\]"
}
lassign $argv corner vc file ib swing
if {$ib eq ""} {
    set ib 50n
}
if {$swing eq ""} {
    set swing 0.08
}
if {![string is double -strict $vc] || ![string is double -strict $swing]} {
    fail "VC and SWING are voltages"
}
switch -glob -- $corner {
    tt      { set process tt; set temp 27 }
    *_cold  { set process [string range $corner 0 end-5]; set temp -25 }
    *_hot   { set process [string range $corner 0 end-4]; set temp 100 }
    default { fail "unknown corner $corner" }
}
if {$process ni {tt ss ff sf fs}} {
    fail "unknown process in $corner"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
if {[catch {open $file} channel]} {
    fail "can't read $file"
}
set text [read $channel]
close $channel
if {![regexp -nocase -line {^\s*\.subckt\s+rmres\s+(.*)$} $text -> ports]} {
    fail "$file holds no .subckt rmres"
}
set ports [string toupper [regexp -all -inline {\S+} $ports]]
if {$ports eq {A B ZP RG VC VSS}} {
    set instances [list "Xrm REF REF REF RG VC 0 rmres" "Xfree REF REF REF FREE VC 0 rmres"]
    set bias {}
} elseif {$ports eq {A B ZP RG VC IB VDD VSS}} {
    set instances [list "Xrm REF REF REF RG VC IB VDD 0 rmres" "Xfree REF REF REF FREE VC IBFREE VDD 0 rmres"]
    set bias [list "Ib VDD IB $ib" "Ibfree VDD IBFREE $ib"]
} elseif {$ports eq {A B ZP RG VC REF IB VDD VSS}} {
    set instances [list "Xrm REF REF REF RG VC REF IB VDD 0 rmres" "Xfree REF REF REF FREE VC REF IBFREE VDD 0 rmres"]
    set bias [list "Ib VDD IB $ib" "Ibfree VDD IBFREE $ib"]
} else {
    fail "rmres has ports [join $ports], not A B ZP RG VC \[REF\] \[IB VDD\] VSS"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# RG is held at VC + v by a source while A, B and ZP sit at REF. A second
# copy leaves its gate (FREE) to the DC path alone, so the operating point
# gives the gate's own rest point. A PMOS pseudo-resistor conducts far
# below the default abstol of 1 pA, so the deck resolves 1 fA; 1e-18 stops
# the operating point from converging.

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set dir [file normalize [file join [file dirname [info script]] .. .. build study rmres_gate_$corner]]
if {[info exists env(RUN_DIR)] && $env(RUN_DIR) ne ""} {
    set dir [file normalize $env(RUN_DIR)]
}
file mkdir $dir
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
set lines [list "* rmres gate at $corner" \
    ".lib $models/cornerMOShv.lib mos_$process" \
    ".lib $models/cornerCAP.lib cap_typ" \
    ".temp $temp" \
    ".option abstol=1e-15 seed=1" \
    ".include \"[file normalize $file]\"" \
    {*}$instances \
    "Vdd VDD 0 $vdd" \
    "Vref REF 0 $ref" \
    "Vvc VC 0 $vc" \
    "Vrg RG 0 dc $vc ac 1" \
    {*}$bias \
    ".control" \
    "set num_threads=1" \
    "set numdgt=12" \
    "op" \
    "let gate_free = v(free) - v(vc)" \
    "print gate_free" \
    "ac lin 1 1 1" \
    "let gate_g = -real(i(vrg))" \
    "print gate_g" \
    "ac lin 1 $f0 $f0" \
    "let gate_b = -imag(i(vrg))" \
    "print gate_b" \
    "dc vrg [expr {$vc - $swing}] [expr {$vc + $swing}] $swing" \
    "let gate_i = -i(vrg)" \
    "let gate_low = gate_i\[0\]" \
    "let gate_high = gate_i\[2\]" \
    "print gate_low gate_high" \
    "echo gate_done" \
    ".endc" ".end"]
set channel [open [file join $dir gate.sp] w]
puts $channel [join $lines \n]
close $channel

set env(PDK) ihp-sg13g2
set values [apf::run_deck [file join $dir gate.sp] gate {(?i)source stepping failed}]
foreach name {gate_free gate_g gate_b gate_low gate_high} {
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        fail "ngspice printed no $name (see $dir/gate.log)"
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# r_dc from the real part of the RG admittance at 1 Hz, z_gate from the
# capacitance at RG at f0, currents into RG at VC + SWING and VC - SWING,
# the free gate's rest point from VC

dict with values {}
puts [format "r_dc_ohm = %.4g" [expr {$gate_g > 0 ? 1.0 / $gate_g : 1e300}]]
puts [format "z_gate_ohm = %.4g" [expr {1.0 / $gate_b}]]
puts [format "c_gate_ff = %.4g" [expr {$gate_b / (2 * $pi * $f0) * 1e15}]]
puts [format "i_plus_na = %.4g" [expr {$gate_high * 1e9}]]
puts [format "i_minus_na = %.4g" [expr {$gate_low * 1e9}]]
puts [format "rg_offset_mv = %.4g" [expr {$gate_free * 1e3}]]
