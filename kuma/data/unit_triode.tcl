#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# unit_triode.tcl  Unit finger triode fit at every corner
# ----------------------------------------------------------------------------
# Usage: tclsh kuma/data/unit_triode.tcl OUTPUT (run from the project root)

source [file join [file dirname [file normalize [info script]]] .. .. tools ngspice_run.tcl]

namespace eval triode {
    variable here [file dirname [file normalize [info script]]]

    # Bias and finger, as in unit_triode.sp
    variable ref    1.65
    variable offset 0.01
    variable width  3.6
    variable length 0.72
    variable points 331

    variable corners {
        tt      tt  27
        tt_cold tt -25
        tt_hot  tt 100
        ss_cold ss -25
        ss_hot  ss 100
        ff_cold ff -25
        ff_hot  ff 100
        sf_cold sf -25
        sf_hot  sf 100
        fs_cold fs -25
        fs_hot  fs 100
    }
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# VG and g from wrdata, every line two numbers, the full sweep.
proc triode::read_points {file} {
    variable points
    if {[catch {open $file} channel]} {
        error "cannot read $file"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] ||
            ![string is double -strict [lindex $fields 1]]} {
            error "$file: garbled line \"$line\""
        }
        lappend result $fields
    }
    if {[llength $result] != $points} {
        error "$file holds [llength $result] points, not $points"
    }
    return $result
}

proc triode::simulate {deck folder process temp} {
    set found [regsub -line {^\.lib cornerMOShv\.lib mos_\w+$} $deck ".lib cornerMOShv.lib mos_$process" text]
    incr found [regsub -line {^\.temp .*$} $text ".temp $temp" text]
    if {$found != 2} {
        error "unit_triode.sp needs one .lib cornerMOShv.lib line and one .temp line"
    }
    set channel [open [file join $folder unit_triode.sp] w]
    puts -nonewline $channel $text
    close $channel

    file delete [file join $folder unit_triode.out]
    lassign [ngspice::run [file join $folder unit_triode.sp]] log fault
    if {$fault ne "" || ![regexp -line {^cgg = (\S+)$} $log -> cgg]} {
        error "ngspice failed at $process $temp C: [expr {$fault ne "" ? $fault : "no cgg line"}]"
    }
    return [list [read_points [file join $folder unit_triode.out]] $cgg]
}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

# Straight line of g against VG, least squares over the strong-triode part,
# taken as every point where g is at least a quarter of g at the last point
# (VG = 3.3 V). The threshold tail below would bend the line. Returns the
# slope and the VG where the line crosses zero.
proc triode::fit {points} {
    set top [lindex $points end 1]
    lassign {0 0 0 0 0} count sx sy sxx sxy
    foreach point $points {
        lassign $point x y
        if {$y < 0.25 * $top} continue
        incr count
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$count < 2 || $spread <= 0 || $top <= 0} {
        error "fewer than two points in the strong-triode part"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope [expr {-$intercept / $slope}]]
}

# One table row. The 10 mV drain lifts the channel by half of it.
proc triode::row {corner process temp points cgg} {
    variable ref
    variable offset
    variable width
    variable length
    lassign [fit $points] slope crossing
    set uncox [expr {$slope * $length / $width}]
    set vt [expr {$crossing - $ref - $offset / 2}]
    return [join [list $corner $process $temp [format %.4e $uncox] [format %.4f $vt] \
        [format %.2f [expr {$cgg * 1e15}]]] \t]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc triode::main {output} {
    variable here
    variable ref
    variable offset
    variable width
    variable length
    variable corners
    global env

    set folder [file join [file dirname $output] unit_triode_run]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set env(PDK) ihp-sg13g2

    set channel [open [file join $here unit_triode.sp]]
    set deck [read $channel]
    close $channel

    set lines {}
    lappend lines "# unit_triode.tsv  Written by make sizing (kuma/data/unit_triode.tcl), do not edit"
    lappend lines "# One finger, source at REF = $ref V, drain $offset V above, body at 0 V."
    lappend lines "# g = uncox (W/L) (VG - REF - vt), W/L = $width/$length, cgg at VG = 3.2 V."
    lappend lines [join {corner process temp_c uncox_a_v2 vt_v cgg_ff} \t]
    foreach {corner process temp} $corners {
        lassign [simulate $deck $folder $process $temp] points cgg
        lappend lines [row $corner $process $temp $points $cgg]
    }

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

# Sourced by the tests, run by make sizing
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh kuma/data/unit_triode.tcl OUTPUT"
        exit 2
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "unit_triode: PDK_ROOT is not set"
        exit 2
    }
    triode::main [lindex $argv 0]
}
