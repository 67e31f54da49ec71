#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_unit_triode.tcl  Triode table fit and sweep reading
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set keep_structures 1
source [file join $root kuma data unit_triode.tcl]
source [file join $root tests lib cases.tcl]
set work [file join $root build tests unit_triode]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

# Sweep of 331 points, g = slope (VG - crossing) above the crossing. Below
# it the tail is g = line * share, floored at 1 pS.
proc sweep {slope crossing {share 0}} {
    set points {}
    for {set step 0} {$step <= 330} {incr step} {
        set vg [expr {$step / 100.0}]
        set line [expr {$slope * ($vg - $crossing)}]
        if {$vg < $crossing + 0.14} {
            set line [expr {max($line * $share, 1e-12)}]
        }
        lappend points [list $vg $line]
    }
    return $points
}

proc close_to {name got wanted tolerance} {
    report $name [expr {abs($got - $wanted) <= $tolerance ? "" : "got $got, wanted $wanted"}]
}

proc write_sweep {name points} {
    set file [file join $::work $name]
    set channel [open $file w]
    foreach point $points {
        puts $channel [format " %.8e  %.8e " {*}$point]
    }
    close $channel
    return $file
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

lassign [triode::fit [sweep 5e-4 2.7]] slope crossing
close_to fit_line_slope    $slope 5e-4 1e-12
close_to fit_line_crossing $crossing 2.7 1e-9

# A tail at half the line, up to 0.14 V above the crossing, stays under a
# quarter of g at 3.3 V (0.3 mS), so the line is found exactly
lassign [triode::fit [sweep 5e-4 2.7 0.5]] slope crossing
close_to fit_tail_slope    $slope 5e-4 1e-12
close_to fit_tail_crossing $crossing 2.7 1e-9

# One stray point at VG = 2 V just under and just over the quarter
set points [sweep 5e-4 2.7]
set top [lindex $points end 1]
lset points 200 1 [expr {0.2499 * $top}]
close_to fit_edge_under [lindex [triode::fit $points] 1] 2.7 1e-9
lset points 200 1 [expr {0.2501 * $top}]
set moved [lindex [triode::fit $points] 1]
report fit_edge_over [expr {abs($moved - 2.7) > 1e-3 ? "" : "crossing $moved did not move"}]

refuses fit_flat {fewer than two points} {triode::fit [lrepeat 331 {1.0 0.0}]}
refuses fit_one  {fewer than two points} {triode::fit [lreplace [lrepeat 331 {1.0 0.0}] end end {3.3 1e-4}]}

# Row: slope 0.75 mS/V gives uncox 150 uA/V2, crossing 2.7 V gives vt 1.045 V
set row [triode::row tt tt 27 [sweep 7.5e-4 2.7] 9.95e-15]
equals row_text $row [join {tt tt 27 1.5000e-04 1.0450 9.95} \t]

# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

set good [sweep 5e-4 2.7]
accepts read_full      {triode::read_points [write_sweep full.out $good]}
close_to read_values   [lindex [triode::read_points [write_sweep full.out $good]] 300 1] 1.5e-4 1e-12
refuses read_short     {holds 330 points, not 331} {triode::read_points [write_sweep short.out [lrange $good 0 end-1]]}
refuses read_long      {holds 332 points, not 331} {triode::read_points [write_sweep long.out [linsert $good end {3.31 1e-4}]]}
refuses read_missing   {cannot read}               {triode::read_points [file join $work absent.out]}

set file [write_sweep garbled.out $good]
set channel [open $file a]
puts $channel " 3.31000000e+00  3.0l000000e-04 "
close $channel
refuses read_garbled   {garbled line}              {triode::read_points $file}

set channel [open [file join $work three.out] w]
puts $channel [join [lmap point $good {format "%s %s 0" {*}$point}] \n]
close $channel
refuses read_columns   {garbled line}              {triode::read_points [file join $work three.out]}

# ----------------------------------------------------------------------------
# Committed cgg against the kit's oxide and overlap
# ----------------------------------------------------------------------------
# Read from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib,
# card sg13g2_hv_nmos_psp: toxo 7.4256e-9 m (times sg13g2_hv_nmos_toxo, 1.0
# at mos_tt in cornerMOShv.lib), toxovo 7.4256e-9 m, lov 6.3866e-8 m,
# epsroxo 3.9 (eps_ox 3.45e-11 F/m). The PSP card has no cgso or cgdo; its
# overlap is eps_ox lov / toxovo a side.
# Cox W L = 3.45e-11 / 7.4256e-9 x 3.6 um x 0.72 um = 12.04 fF
# overlap = 2 x 3.45e-11 x 6.3866e-8 / 7.4256e-9 x 3.6 um = 2.14 fF
# The 14.18 fF sum bounds cgg from above, because the inversion layer and
# the charge length of the model only lower it. In strong triode cgg keeps
# more than half of it, so a lost or doubled factor of 2 falls outside.
set cgg_hand 14.18e-15
proc cgg_within {cgg} {
    return [expr {$cgg > 0.5 * $::cgg_hand && $cgg <= $::cgg_hand}]
}

set parm [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_parm.lib]
set card ""
if {![catch {open $parm} channel]} {
    regexp {\.model sg13g2_hv_nmos_psp .*?\n\.model} [read $channel] card
    close $channel
}
set missing {}
foreach pattern {{toxo\s*=\s*'7\.4256e-09\*} {toxovo\s*=\s*'7\.4256e-09\*} {lov\s*=\s*'6\.3866e-08 } {epsroxo\s*=\s*3\.9\s}} {
    if {![regexp $pattern $card]} {
        lappend missing $pattern
    }
}
report cgg_kit_card [expr {[llength $missing] ? "$parm does not hold [join $missing {, }]" : ""}]

source [file join $root kuma kuma.tcl]
set cgg [dict get [kuma::read_triode test [file join $root kuma data unit_triode.tsv]] tt cgg]
report cgg_hand   [expr {[cgg_within $cgg] ? "" : "tt cgg [expr {$cgg * 1e15}] fF, hand 14.18 fF"}]
report cgg_double [expr {[cgg_within [expr {2 * $cgg}]] ? "twice the tt cgg passes" : ""}]
report cgg_half   [expr {[cgg_within [expr {$cgg / 2}]] ? "half the tt cgg passes" : ""}]

exit [expr {$::failures > 0}]
