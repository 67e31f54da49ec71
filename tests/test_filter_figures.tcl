#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_filter_figures.tcl  Figure arithmetic of the filter benches
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches apf_lib.tcl]

# a refusal is an error here, not an exit
proc apf::fail {message} {
    error $message
}

set failures 0

proc check {name got wanted tolerance} {
    if {[string is double -strict $got] && abs($got - $wanted) <= $tolerance} {
        puts "ok $name"
    } else {
        puts "not ok $name got $got, wanted $wanted"
        incr ::failures
    }
}

proc refuses {name script pattern} {
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        puts "ok $name"
    } else {
        puts "not ok $name gave \"$message\", wanted a refusal like $pattern"
        incr ::failures
    }
}

# 10 points a decade from 100 kHz to 100 MHz, with 20 MHz on a point
set grid {}
for {set i 0} {$i <= 30} {incr i} {
    lappend grid [expr {1e5 * pow(10, $i / 10.0)}]
}
set grid [lsort -real [concat $grid 2e7]]

proc column {script} {
    set values {}
    foreach f $::grid {
        lappend values [apply [list f $script] $f]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Gain extremes over 100 kHz to 20 MHz
# ----------------------------------------------------------------------------

set rising [column {expr {-1 + log10($f / 1e5)}}]
lassign [apf::extremes $::grid $rising 1e5 2e7] least greatest
check extremes_rising_least $least -1 1e-9
check extremes_rising_greatest $greatest [expr {-1 + log10(200)}] 1e-9

set falling [column {expr {2 - log10($f / 1e5)}}]
lassign [apf::extremes $::grid $falling 1e5 2e7] least greatest
check extremes_falling_least $least [expr {2 - log10(200)}] 1e-9
check extremes_falling_greatest $greatest 2 1e-9

set peak_first [column {expr {abs($f - 1e6) < 1 ? 0.8 : abs($f - 1e7) < 1 ? -0.6 : 0}}]
lassign [apf::extremes $::grid $peak_first 1e5 2e7] least greatest
check peak_first_least $least -0.6 1e-9
check peak_first_greatest $greatest 0.8 1e-9

set dip_first [column {expr {abs($f - 1e6) < 1 ? -0.6 : abs($f - 1e7) < 1 ? 0.8 : 0}}]
lassign [apf::extremes $::grid $dip_first 1e5 2e7] least greatest
check dip_first_least $least -0.6 1e-9
check dip_first_greatest $greatest 0.8 1e-9

# spikes on the points beside the 20 MHz edge
set past [column {expr {$f > 2.01e7 && $f < 2.6e7 ? 5 : 0}}]
check spike_past_edge [lindex [apf::extremes $::grid $past 1e5 2e7] 1] 0 1e-9
set inside [column {expr {$f > 1.99e7 && $f < 1.999e7 ? 5 : 0}}]
check spike_inside_edge [lindex [apf::extremes $::grid $inside 1e5 2e7] 1] 5 1e-9

refuses extremes_short_sweep {apf::extremes [lrange $::grid 0 10] [lrange $rising 0 10] 1e5 2e7} \
    "the sweep does not reach*"

# ----------------------------------------------------------------------------
# Phase swing and f0
# ----------------------------------------------------------------------------

# continuous phase from -1 deg to -271 deg, linear in log f
set lagging [column {expr {-1 - 90 * log10($f / 1e5)}}]
set swing [expr {abs([apf::interpolate $::grid $lagging 6e7] - [apf::interpolate $::grid $lagging 1e5])}]
check swing_past_180 $swing [expr {90 * log10(600)}] 1e-6

set leading [column {expr {179 - 60 * log10($f / 1e5)}}]
set swing [expr {abs([apf::interpolate $::grid $leading 6e7] - [apf::interpolate $::grid $leading 1e5])}]
check swing_filter_ii $swing [expr {60 * log10(600)}] 1e-6

set falling_real [column {expr {1 - log10($f / 1e5) / log10(63.66)}}]
check crossing_down [apf::first_crossing $::grid $falling_real] 6.366e6 1
set rising_real [column {expr {-1 + log10($f / 1e5) / log10(63.66)}}]
check crossing_up [apf::first_crossing $::grid $rising_real] 6.366e6 1
set twice [column {expr {cos(3.0 * log10($f / 1e5))}}]
check crossing_first_of_two [apf::first_crossing $::grid $twice] \
    [expr {1e5 * pow(10, acos(0) / 3.0)}] 2e3
set none [column {expr {0.5 + log10($f / 1e5)}}]
if {[apf::first_crossing $::grid $none] eq ""} {
    puts "ok crossing_none"
} else {
    puts "not ok crossing_none found a crossing in a positive column"
    incr failures
}

# ----------------------------------------------------------------------------
# Harmonics and THD
# ----------------------------------------------------------------------------

proc wave {second third} {
    set samples {}
    for {set i 0} {$i < 2000} {incr i} {
        set angle [expr {2 * 3.141592653589793 * $i / 500}]
        lappend samples [expr {1.65 + 0.1 * sin($angle) + $second * sin(2 * $angle + 0.3) \
            + $third * cos(3 * $angle)}]
    }
    return $samples
}
set amplitudes [apf::harmonics [wave 0.002 0.001] 500 10]
check harmonic_fundamental [lindex $amplitudes 0] 0.1 1e-12
check harmonic_second [lindex $amplitudes 1] 0.002 1e-12
check harmonic_third [lindex $amplitudes 2] 0.001 1e-12
check thd_second_larger [apf::thd_db $amplitudes] [expr {10 * log10((4e-6 + 1e-6) / 0.01)}] 1e-9
check thd_third_larger [apf::thd_db [apf::harmonics [wave 0.001 0.002] 500 10]] \
    [expr {10 * log10((1e-6 + 4e-6) / 0.01)}] 1e-9
refuses harmonics_part_period {apf::harmonics [lrange [wave 0.002 0.001] 0 1998] 500 10} \
    "*not whole periods*"
refuses thd_no_fundamental {apf::thd_db {0.0 0.001}} "no fundamental*"
refuses thd_garbled {apf::thd_db {abc 0.001}} "no fundamental*"

# ----------------------------------------------------------------------------
# Swing in judging windows
# ----------------------------------------------------------------------------
# Rows every 1 ns from 0 to 100 ns, 0 V except for a bump of HEIGHT from
# FROM to TO in column 1 and a constant 0.5 V in column 2.

proc bumps {args} {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set time [expr {$i * 1e-9}]
        set value 0.0
        foreach {from to height} $args {
            if {$time >= $from && $time <= $to} {
                set value $height
            }
        }
        lappend rows [list $time $value 0.5]
    }
    return $rows
}
set windows {{10e-9 30e-9} {60e-9 80e-9}}
check rest_swing_first_larger [apf::swing [bumps 15e-9 20e-9 0.003 65e-9 70e-9 -0.001] 1 $windows] 0.003 1e-12
check rest_swing_last_larger [apf::swing [bumps 15e-9 20e-9 0.001 65e-9 70e-9 -0.003] 1 $windows] 0.003 1e-12
check rest_swing_outside [apf::swing [bumps 40e-9 50e-9 0.5 85e-9 100e-9 0.5] 1 $windows] 0 1e-12
check rest_swing_edges [apf::swing [bumps 0 10e-9 0.002 80e-9 100e-9 0.001] 1 $windows] 0.002 1e-12
check rest_swing_flat [apf::swing [bumps] 2 $windows] 0 1e-12
set spoiled [bumps]
lset spoiled 20 1 nan
refuses rest_swing_nan {apf::swing $spoiled 1 $windows} "no finite value*"
lset spoiled 20 [list 20e-9]
refuses rest_swing_short_row {apf::swing $spoiled 1 $windows} "no finite value*"
refuses rest_swing_empty_window {apf::swing [bumps] 1 {{10.2e-9 10.8e-9}}} "*holds 0 samples"

# ----------------------------------------------------------------------------
# Finger network and capacitance
# ----------------------------------------------------------------------------

proc finger {path drain gate source} {
    return [dict create path $path kind x model sg13_hv_nmos nets [list $drain $gate $source vss] params {}]
}
proc unit {path plus minus} {
    return [dict create path $path kind x model cap_cmim nets [list $plus $minus] \
        params {w 9.08u l 9.08u}]
}

# two fingers in series, in both orders
foreach {name first second} {series_low_first 1e-4 3e-4 series_high_first 3e-4 1e-4} {
    set network [apf::resistor_network [list [finger x1 xp rg n1] [finger x2 n1 rg xn]]]
    check $name [apf::network_conductance $network [list $first $second]] 7.5e-5 1e-15
}

# unbalanced bridge (mS): 1 and 2 from XP, 2 and 1 to XN, 1 across, 1.4 mS
set bridge [list [finger x1 xp rg a] [finger x2 xp rg b] [finger x3 a rg xn] \
    [finger x4 b rg xn] [finger x5 a rg b]]
check bridge [apf::network_conductance [apf::resistor_network $bridge] {1e-3 2e-3 2e-3 1e-3 1e-3}] \
    1.4e-3 1e-12

# dummies left out, VOUT taken when XN is merged into it
set network [apf::resistor_network [list [finger x1 xp rg vout] [finger x2 xp xp xp] \
    [finger x3 vout vss n9] [unit x4 zp vss]]]
check dummies_left_out [llength [dict get $network fingers]] 1 0
check merged_output [expr {[dict get $network xn] eq "vout"}] 1 0

refuses no_finger_path {apf::resistor_network [list [finger x1 xp rg n1] [unit x2 zp vss] \
    [dict create path r1 kind r model 5k nets {n1 xn} params {}]]} "no sg13_hv_nmos fingers*"
refuses inner_node_shared {apf::resistor_network [list [finger x1 xp rg n1] [finger x2 n1 rg xn] \
    [finger x3 n1 vdd vss]]} "net n1 of R_M also reaches x3"
refuses no_xp {apf::resistor_network [list [finger x1 xa rg xn]]} "no net XP*"

check divider_four_over_three [apf::capacitance 36.0 4.0 3.0] [expr {36 + 12 / 7.0}] 1e-12
check divider_three_over_four [apf::capacitance 36.0 3.0 4.0] [expr {36 + 12 / 7.0}] 1e-12
check divider_without_lower [apf::capacitance 36.0 4.0 0.0] 36.0 1e-12

set units [apf::capacitor_units [list [unit x1 zp vss] [unit x2 vss zp] [unit x3 zp rg] \
    [unit x4 rg vss] [unit x5 vss vss]] rg]
check units_grounded [llength [dict get $units grounded]] 2 0
check units_upper [llength [dict get $units upper]] 1 0
check units_lower [llength [dict get $units lower]] 1 0
refuses unit_to_other_net {apf::capacitor_units [list [unit x1 zp vss] [unit x2 zp xn]] rg} \
    "*joins ZP to xn"
refuses no_units_on_zp {apf::capacitor_units [list [unit x1 vss vss]] rg} "no cap_cmim units on ZP"

# m= counts units, is refused on a finger and on an own subcircuit
proc times {device m} {
    dict set device params m $m
    return $device
}
check units_m [llength [dict get [apf::capacitor_units [list [times [unit x1 zp vss] 2]] rg] grounded]] 2 0
refuses units_m_zero {apf::capacitor_units [list [times [unit x1 zp vss] 0]] rg} "*m=0, not a whole*"
refuses units_m_text {apf::capacitor_units [list [times [unit x1 zp vss] 2.5]] rg} "*m=2.5, not a whole*"
refuses finger_m {apf::resistor_network [list [times [finger x1 xp rg xn] 2]]} \
    "R_M finger x1 has m=2*"
set path [file join $root build tests filter_figures own_m.spice]
file mkdir [file dirname $path]
set channel [open $path w]
puts $channel ".subckt top ZP VSS\nXa ZP VSS half m=2\n.ends\n.subckt half A B\nXC1 A B cap_cmim w=9u l=9u\n.ends"
close $channel
refuses own_subckt_m {apf::flatten [apf::read_netlist $path] top} "*m= on xa of own subcircuit half*"
check own_subckt_plain [llength [apf::flatten [spice::read_netlist $path lower] half]] 1 0

# ----------------------------------------------------------------------------
# VC table
# ----------------------------------------------------------------------------

# table NAME TEXT: path of a table file holding TEXT
proc table {name text} {
    set path [file join $::root build tests filter_figures $name.tsv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc same {name got wanted} {
    if {$got eq $wanted} {
        puts "ok $name"
    } else {
        puts "not ok $name got \"$got\", wanted \"$wanted\""
        incr ::failures
    }
}

set header "# test table\ncell\tcorner\tvc_f0\n"
set rows [apf::read_table [table rows "$header\napf_inv\ttt\t3.0\n# comment\napf_ninv\ttt\t3.1\napf_inv\tss_hot\t3.2\n"]]
check table_inv_tt [apf::table_vc $rows apf_inv tt] 3.0 0
check table_ninv_tt [apf::table_vc $rows apf_ninv tt] 3.1 0
check table_inv_ss_hot [apf::table_vc $rows apf_inv ss_hot] 3.2 0
same table_no_row [apf::table_vc $rows apf_inv ff_cold] ""
same table_no_cell [apf::table_vc $rows apf_other tt] ""
check table_row_first [apf::table_vc [apf::read_table [table first \
    "${header}apf_inv\ttt\t2.5\napf_inv\tss_hot\t3.2\napf_ninv\ttt\t3.1\n"]] apf_inv tt] 2.5 0
check table_row_last [apf::table_vc [apf::read_table [table last \
    "${header}apf_inv\tss_hot\t3.2\napf_ninv\ttt\t3.1\napf_inv\ttt\t2.5\n"]] apf_inv tt] 2.5 0
check table_ends [dict size [apf::read_table [table ends "${header}apf_inv\ttt\t0\napf_inv\tss_hot\t5\n"]]] 2 0

# Unequal rows for one cell and corner, either order
refuses table_second_row_low_first {apf::read_table [table twice_up "${header}apf_inv\ttt\t3.0\napf_inv\ttt\t3.1\n"]} \
    "*line 4: a second row for apf_inv at tt"
refuses table_second_row_high_first {apf::read_table [table twice_down "${header}apf_inv\ttt\t3.1\napf_inv\ttt\t3.0\n"]} \
    "*line 4: a second row for apf_inv at tt"

# Garbled or missing tables
refuses table_missing {apf::read_table [file join $root build tests filter_figures nosuch.tsv]} "can't read the VC table*"
refuses table_empty {apf::read_table [table empty ""]} "*holds no header line"
refuses table_no_header {apf::read_table [table no_header "apf_inv\ttt\t3.0\n"]} "*line 1: the header is not*"
refuses table_header_spaces {apf::read_table [table spaces "cell corner vc_f0\napf_inv\ttt\t3.0\n"]} "*line 1: the header is not*"
refuses table_short_row {apf::read_table [table short "${header}apf_inv\ttt\n"]} "*line 3: garbled row*"
refuses table_long_row {apf::read_table [table long "${header}apf_inv\ttt\t3.0\t1\n"]} "*line 3: garbled row*"
refuses table_nan_row {apf::read_table [table nan "${header}apf_inv\ttt\tnan\n"]} "*line 3: garbled row*"
refuses table_inf_row {apf::read_table [table inf "${header}apf_inv\ttt\tInf\n"]} "*line 3: garbled row*"
refuses table_spaced_row {apf::read_table [table spaced "${header}apf_inv tt 3.0\n"]} "*line 3: garbled row*"
refuses table_text_vc {apf::read_table [table text "${header}apf_inv\ttt\tthree\n"]} "*line 3: garbled row*"
refuses table_vc_above {apf::read_table [table above "${header}apf_inv\ttt\t5.001\n"]} "*line 3: garbled row*"
refuses table_vc_below {apf::read_table [table below "${header}apf_inv\ttt\t-0.001\n"]} "*line 3: garbled row*"
refuses table_garbled_other_row {apf::read_table [table other "${header}apf_inv\ttt\t3.0\napf_ninv\ttt\n"]} \
    "*line 4: garbled row*"

# ----------------------------------------------------------------------------
# Start library
# ----------------------------------------------------------------------------

set good ".lib apf_inv_tt\n.nodeset v(xdut.zp)=1.65 v(vout)=1.6506\n.endl\n\n.lib apf_inv_ss_hot\n.nodeset v(xdut.rg)=2.93\n.endl\n"
same start_sections [apf::start_sections [table start_good $good]] {apf_inv_tt apf_inv_ss_hot}
same start_section_found [apf::start_section [table start_good2 $good] apf_inv ss_hot] apf_inv_ss_hot
same start_section_missing [apf::start_section [table start_good3 $good] apf_ninv tt] ""
same start_no_file [apf::start_sections [file join $root build tests filter_figures nosuch.lib]] {}
refuses start_twice {apf::start_sections [table start_twice "$good.lib apf_inv_tt\n.endl\n"]} "*section apf_inv_tt opened inside another or twice"
refuses start_nested {apf::start_sections [table start_nested ".lib a\n.lib b\n.endl\n.endl\n"]} "*opened inside another or twice"
refuses start_no_endl {apf::start_sections [table start_no_endl ".lib a\n.nodeset v(x)=1\n"]} "*section a has no .endl"
refuses start_outside {apf::start_sections [table start_outside ".nodeset v(x)=1\n"]} "*line 1: garbled line*"
refuses start_garbled_value {apf::start_sections [table start_value ".lib a\n.nodeset v(x)=one\n.endl\n"]} "*line 2: garbled line*"
refuses start_stray_endl {apf::start_sections [table start_endl ".endl\n"]} "*.endl outside a section"

# Operating points, ascii raw as ngspice writes it
proc raw {name pairs} {
    set text "Title: op\nPlotname: Operating Point\nFlags: real\nNo. Variables: [expr {[llength $pairs] / 2}]\nNo. Points: 1\nVariables:\n"
    set index 0
    foreach {variable value} $pairs {
        append text "\t$index\t$variable\tvoltage\n"
        incr index
    }
    append text "Values:\n 0"
    foreach {variable value} $pairs {
        append text "\t$value\n"
    }
    return [table $name $text]
}
set nodes [apf::raw_nodes [raw raw_good {vdd 3.3 vout 1.6506 xdut.zp 1.6501 xdut.xcc.xm1.n#noi 0.2 vvdd#branch -1e-4 v(xdut.RG) 2.93}]]
same raw_kept [lsort [dict keys $nodes]] {vout xdut.rg xdut.zp}
check raw_value [dict get $nodes xdut.rg] 2.93 0
refuses raw_count {apf::raw_nodes [table raw_count "No. Variables: 3\nVariables:\n\t0\tvout\tvoltage\nValues:\n 0\t1.65\n"]} \
    "*not the ascii raw file of one operating point"
refuses raw_value_text {apf::raw_nodes [raw raw_text {vout one}]} "*garbled value one of vout"
refuses raw_value_nan {apf::raw_nodes [raw raw_nan {vout nan}]} "*garbled value nan of vout"
refuses raw_no_cell {apf::raw_nodes [raw raw_none {vdd 3.3 ref 1.65}]} "*holds no node of the cell"
refuses raw_missing {apf::raw_nodes [file join $root build tests filter_figures nosuch.raw]} "can't read the operating point*"
same start_lines [apf::start_lines s [dict create b 2 a 1 c 3 d 4 e 5 f 6 g 7]] \
    [list ".lib s" ".nodeset v(a)=1 v(b)=2 v(c)=3 v(d)=4 v(e)=5 v(f)=6" ".nodeset v(g)=7" .endl]

# ----------------------------------------------------------------------------
# Finite numbers
# ----------------------------------------------------------------------------

set finite {}
foreach text {1.5 -2e-3 0 nan NaN -nan inf -Inf 1e400 one ""} {
    lappend finite [apf::finite $text]
}
same finite_numbers $finite {1 1 1 0 0 0 0 0 0 0 0}
same value_finite [apf::value {kuma_x 1.25} kuma_x] 1.25
refuses value_nan {apf::value {kuma_x nan} kuma_x} "ngspice printed no finite number for kuma_x"
refuses value_inf {apf::value {kuma_x -inf} kuma_x} "ngspice printed no finite number for kuma_x"
refuses value_missing {apf::value {kuma_y 1} kuma_x} "ngspice printed no finite number for kuma_x"
refuses figure_nan {apf::figure gain_max_db nan} "gain_max_db is not a finite number: nan"
refuses figure_inf {apf::figure rest_mv Inf} "rest_mv is not a finite number: Inf"
refuses thd_nan_fundamental {apf::thd_db {nan 0.001}} "no fundamental*"
set columns [table columns_inf "time v(a)\n0 1\n1e-9 inf\n"]
refuses columns_inf {apf::read_columns [dict create dir [file dirname $columns]] [file tail $columns]} \
    "garbled data in columns_inf.tsv: 1e-9 inf"

exit [expr {$failures > 0}]
