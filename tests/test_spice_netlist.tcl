#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_spice_netlist.tcl  Shared SPICE netlist reader
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spice_netlist.tcl]
set keep_structures 1
source [file join $root tests lib cases.tcl]
set work [file join $root build tests spice_netlist]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

proc write {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc card {text} {
    return [spice::element [list test:1 [spice::words $text]]]
}

# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------

set path [write joined.spice "* title\n.subckt top A B\n+ C\nR1 A B 1k \$ first\nR2 B C 2k ; second\n  \nC1 A C w = 2u\n.ends\n.end\nR9 A C 9k\n"]
set netlist [spice::read_netlist $path]
set top [dict get $netlist subckts top]
equals cards_continuation [dict get $top ports] {A B C}
equals cards_comments     [lmap card [dict get $top cards] {dict get $card text}] {{R1 A B 1k} {R2 B C 2k} {C1 A C w=2u}}
equals cards_after_end    [llength [dict get $netlist loose]] 0
equals cards_where        [dict get [lindex [dict get $top cards] 1] where] $path:5
refuses cards_leading_plus {continuation line before any card} {spice::read_cards [write leading.spice "+ A B\nR1 A B 1k\n"]}
refuses cards_missing      {can't read netlist} {spice::read_cards [file join $work absent.spice]}
refuses cards_case_word    {case is keep or lower} {spice::read_cards $path upper}

# Includes, relative to the including file, names in their own case
file mkdir [file join $work Sub]
write [file join Sub Devices.inc] "R2 B C 2K\n"
set path [write outer.spice ".subckt Top A B C\nR1 A B 1K\n.INCLUDE \"Sub/Devices.inc\"\n.ends\n"]
set netlist [spice::read_netlist $path lower]
equals include_lower      [lmap card [dict get $netlist subckts top cards] {dict get $card text}] {{r1 a b 1k} {r2 b c 2k}}
equals include_keep       [dict keys [dict get [spice::read_netlist $path] subckts]] Top
refuses include_missing   {outer2.spice:2: can't read netlist .*absent.inc} {spice::read_cards [write outer2.spice ".subckt top A\n.include absent.inc\n.ends\n"]}
refuses include_loop      {includes nest deeper than 8} {spice::read_cards [write loop.spice ".include loop.spice\n"]}
refuses include_no_name   {.include needs one file name} {spice::read_cards [write bare.spice ".include\n"]}

# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

set device [card "XM1 D G S B sg13_hv_nmos w=3.6u l=0.72u"]
equals element_nodes      [dict get $device nodes] {D G S B}
equals element_model      [dict get $device model] sg13_hv_nmos
equals element_params     [dict get $device params] {w 3.6u l 0.72u}
equals element_mos        [dict get [card "M1 D G S B nch w=1u"] nodes] {D G S B}
equals element_brace      [dict get [card "Cb p VSS {f > 0 ? 1 / f : 0}"] model] "{f > 0 ? 1 / f : 0}"
equals element_behaviour  [dict get [card "Bx s VSS V = V(a) >= 1 ? 1 : 0"] nodes] {s VSS}
equals element_linear_e   [dict get [card "Ex o VSS p VSS 1"] nodes] {o VSS p VSS}
equals element_value_e    [dict get [card "Ex o VSS value={V(p) * 2}"] nodes] {o VSS}
equals element_poly_g     [dict get [card "Gx o VSS poly(1) p VSS 0 1"] nodes] {o VSS}
refuses element_empty_value {garbled card} {card "XM1 D G S B sg13_hv_nmos w=3.6u l="}
refuses element_repeated    {garbled card} {card "XM1 D G S B sg13_hv_nmos w=3.6u w=4u"}
refuses element_late_node   {garbled card} {card "XM1 D G S sg13_hv_nmos w=3.6u B"}
refuses element_stray_equal {garbled card} {card "R1 A B =1k"}
refuses element_short_mos   {garbled card} {card "M1 D G S nch"}
refuses element_short_x     {garbled card} {card "X1 sub"}
refuses element_short_r     {garbled card} {card "R1 A B"}
refuses element_short_b     {garbled card} {card "B1 A B"}

# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------

set path [write params.spice ".subckt cc Y XP VSS\n+ rxp=1 rzp=1e9\nR1 Y XP {rxp}\n.param q=1\n.ends\n.global VDD\nVtop A 0 1\n"]
set netlist [spice::read_netlist $path]
equals subckt_ports       [dict get $netlist subckts cc ports] {Y XP VSS}
equals subckt_params      [dict get $netlist subckts cc params] {rxp 1 rzp 1e9}
equals subckt_globals     [dict get $netlist globals] {0 gnd VDD}
equals subckt_loose       [lmap card [dict get $netlist loose] {lindex $card 1}] {{.param q=1} {Vtop A 0 1}}
equals subckt_params_word [dict get [spice::read_netlist [write word.spice ".subckt cc A params: p=2\n.ends\n"]] subckts cc params] {p 2}
refuses subckt_port_after_param {garbled .subckt line} {spice::read_netlist [write late.spice ".subckt cc A p=1 B\n.ends\n"]}
refuses subckt_nested     {opens inside .subckt a} {spice::read_netlist [write nested.spice ".subckt a X\n.subckt b Y\n.ends\n.ends\n"]}
refuses subckt_stray_ends {.ends without .subckt} {spice::read_netlist [write stray.spice ".ends\n"]}
refuses subckt_unnamed    {.subckt without a name} {spice::read_netlist [write unnamed.spice ".subckt\n.ends\n"]}
refuses subckt_twice      {.subckt a is defined twice} {spice::read_netlist [write twice.spice ".subckt a X\n.ends\n.subckt a X\n.ends\n"]}
refuses subckt_unended    {ends inside .subckt a} {spice::read_netlist [write unended.spice ".subckt a X\nR1 X 0 1k\n"]}
equals plain_subckts      [dict keys [dict get [spice::read_plain [write plain.spice ".subckt a X\nR1 X 0 1k\n.ends\n"]] subckts]] a
refuses plain_loose       {can't read "Vtop A 0 1"} {spice::read_plain [write plainloose.spice ".subckt a X\n.ends\nVtop A 0 1\n"]}
refuses plain_missing     {no netlist} {spice::read_plain [file join [file dirname $path] none.spice]}
refuses subckt_garbled    {garbled card} {spice::read_netlist [write garbled.spice ".subckt a X\nR1 X\n.ends\n"]}

exit [expr {$::failures > 0}]
