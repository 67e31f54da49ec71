#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# make_fdccii.tcl  Types out the fdccii schematic from its device table
# ----------------------------------------------------------------------------
# Usage: tclsh xschem/make_fdccii.tcl [FOLDER]   (writes FOLDER/fdccii.sch,
# by default xschem/fdccii.sch)

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
# Each string holds SERIES unit fingers from SOURCE to DRAIN. A cap row has
# STRINGS cmim units from its top plate (DRAIN) to SOURCE.

set ports {Y1 Y2 Y3 Y4 XP XN ZP IBIAS IBS VDD VSS}

set table {
    group  structure                     polarity series strings drain  gate   source
    bdio   {bmir branch 0 (diode)}       n        4      2       IBIAS  IBIAS  VSS
    bpb    {bmir branch 1}               n        4      2       PB     IBIAS  VSS
    pbd    {pmir branch 0 (diode)}       p        4      2       PB     PB     VDD
    phs    {pmir branch 1}               p        4      8       HP     PB     VDD
    phz    {pmir branch 2}               p        4      8       ZP     PB     VDD
    pnt    {pmir branch 3}               p        4      2       NT     PB     VDD
    pns    {pmir branch 4}               p        4      3       NS     PB     VDD
    pibs   {pmir branch 5}               p        4      1       IBS    PB     VDD
    pcd    {pmir branch 6}               p        4      1       VCP    PB     VDD
    ncd1   {ncd row 0 (diode)}           n        1      1       VCM    VCM    VSS
    ncd2   {ncd row 1 (diode)}           n        1      1       VCP    VCP    VCM
    ntd    {ntm branch 0 (diode)}        n        1      2       NT     NT     VSS
    txn    {ntm branch 1}                n        1      14      XN     NT     VSS
    tcm    {ntm branch 2}                n        1      2       TCM    NT     VSS
    tbl    {ntm branch 3}                n        1      4       TBL    NT     VSS
    tpa    {tailp branch 0}              n        1      8       TPA    NT     VSS
    tpb    {tailp branch 1}              n        1      8       TPB    NT     VSS
    tna    {tailn branch 0}              n        1      8       TNA    NT     VSS
    tnb    {tailn branch 1}              n        1      8       TNB    NT     VSS
    tblc   {tblc row}                    n        1      4       VPL    VCP    TBL
    nsd    {nsm branch 0 (diode)}        n        8      1       NS     NS     VSS
    nsx    {nsm branch 1}                n        8      8       XP     NS     VSS
    nsz    {nsm branch 2}                n        8      8       ZP     NS     VSS
    ypa_a  {ypa device A}                n        3      8       GP     Y2     TPA
    ypa_b  {ypa device B}                n        3      8       LP     Y1     TPA
    ypb_a  {ypb device A}                n        3      8       GP     XP     TPB
    ypb_b  {ypb device B}                n        3      8       LP     Y3     TPB
    lpd    {lpm branch 0 (diode)}        p        2      4       VPL    VPL    VDD
    lpa    {lpm branch 1}                p        2      8       GP     VPL    VDD
    lpb    {lpm branch 2}                p        2      8       LP     VPL    VDD
    lca    {lcp device A}                n        3      1       VPL    GP     TCM
    lcb    {lcp device B}                n        3      1       VPX    LP     TCM
    lcd    {lcm branch 0 (diode)}        p        1      1       VPX    VPX    VDD
    lce    {lcm branch 1}                p        1      1       VPL    VPX    VDD
    clp    {clp caparray, 3 cmim units}  cap      -      3       LP     -      VPL
    cgp    {cgp caparray, 2 cmim units}  cap      -      2       GP     -      VDD
    mf     {mf row}                      n        1      16      HP     GP     XP
    ms     {zpm branch 0}                p        2      6       XP     HP     VDD
    mc     {zpm branch 1}                p        2      6       ZP     HP     VDD
    yna_a  {yna device A}                n        3      8       LQ     Y2     TNA
    yna_b  {yna device B}                n        3      8       GQ     Y1     TNA
    ynb_a  {ynb device A}                n        3      8       LQ     Y4     TNB
    ynb_b  {ynb device B}                n        3      8       GQ     XN     TNB
    lqd    {lqm branch 0 (diode)}        p        1      4       LQ     LQ     VDD
    lqo    {lqm branch 1}                p        1      4       GQ     LQ     VDD
    xnf    {xnf row}                     n        1      8       VDD    GQ     XN
    ccq    {ccq caparray, 2 cmim units}  cap      -      2       GQ     -      VDD
}
set table [lrange $table 8 end]

# tools/fdccii_check.tcl sources this file for the table alone
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# ----------------------------------------------------------------------------
# Arguments and kit symbols
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
if {$argc > 1} {
    puts stderr "usage: make_fdccii.tcl \[FOLDER\]"
    exit 2
}
set out [expr {$argc ? [lindex $argv 0] : $here}]

proc fail {message} {
    puts stderr "make_fdccii: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem sg13g2_pr]

source [file join $here symbol_pins.tcl]

set symbols {
    n   {sg13_hv_nmos {D G S B} hv_nmos}
    p   {sg13_hv_pmos {D G S B} hv_pmos}
    cap {cap_cmim     {c0 c1}   cap_cmim}
}
set pins [dict create]
dict for {polarity entry} $symbols {
    lassign $entry symbol names
    set places [symbol_pins [file join $kit $symbol.sym]]
    foreach name $names {
        if {![dict exists $places $name]} {
            fail "$symbol.sym has no pin $name"
        }
    }
    dict set pins $polarity $places
}

# ----------------------------------------------------------------------------
# Table checks
# ----------------------------------------------------------------------------

if {[llength $table] % 8} {
    fail "the device table has a short row"
}
set nets [concat $ports]
foreach {group structure polarity series strings drain gate source} $table {
    lappend nets $drain $source
    if {$polarity ne "cap"} {
        lappend nets $gate
    }
}
set nets [lsort -unique $nets]

set groups {}
set inner {}
foreach {group structure polarity series strings drain gate source} $table {
    if {$group in $groups} {
        fail "group $group comes twice"
    }
    lappend groups $group
    if {![string is integer -strict $strings] || $strings < 1} {
        fail "$group: strings $strings is not a positive count"
    }
    switch -- $polarity {
        n - p {
            if {![string is integer -strict $series] || $series < 1} {
                fail "$group: series $series is not a positive count"
            }
        }
        cap {
            if {$series ne "-" || $gate ne "-"} {
                fail "$group: a cap row takes no series count and no gate"
            }
        }
        default {
            fail "$group: polarity $polarity is not n, p or cap"
        }
    }
    if {$polarity ne "cap"} {
        for {set string 1} {$string <= $strings} {incr string} {
            for {set finger 1} {$finger < $series} {incr finger} {
                lappend inner ${group}_${string}_$finger
            }
        }
    }
}
set clash [concat $nets $inner]
if {[llength [lsort -unique $clash]] != [llength $clash]} {
    fail "an inner node name repeats or meets a table net"
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

# Block geometry: string pitch, finger pitch, strings a row, band width
set pitch_x     200
set pitch_y     100
set row_strings 8
set band_width  4000

# Generator note right after the version line, where xschem takes any object
set lines [list "v {xschem version=3.4.7 file_version=1.2}" \
    "T {generated by xschem/make_fdccii.tcl} -460 -60 0 0 0.2 0.2 {}" \
    "G {}" "K {}" "V {}" "S {}" "E {}" \
    "T {fdccii: fully differential CCII without Zn, hv unit fingers} -460 -200 0 0 0.5 0.5 {}" \
    "T {each block: group, kuma structure, strings of unit fingers in series from source to drain} -460 -140 0 0 0.3 0.3 {}"]

set label 0
proc label {x y net side} {
    global lines label
    set flip [expr {$side eq "right"}]
    lappend lines "C {lab_pin.sym} $x $y 0 $flip {name=l[incr label] lab=$net}"
}

set band_x   0
set band_y   0
set band_end 0
foreach {group structure polarity series strings drain gate source} $table {
    set columns [expr {min($strings, $row_strings)}]
    set rows    [expr {($strings + $row_strings - 1) / $row_strings}]
    set height  [expr {$polarity eq "cap" ? $pitch_y : $series * $pitch_y}]
    set width   [expr {$columns * $pitch_x + 100}]
    if {$band_x > 0 && $band_x + $width > $band_width} {
        set band_x 0
        set band_y $band_end
    }
    set x0 [expr {$band_x + 60}]
    set y0 [expr {$band_y + 100}]
    set band_end [expr {max($band_end, $y0 + $rows * ($height + 60) + 100)}]
    incr band_x $width

    lassign [dict get $symbols $polarity] symbol - device
    if {$polarity eq "cap"} {
        set about "$strings cmim units from $drain (top plate) to $source"
    } else {
        set about "$device, $strings strings of $series from $source to $drain"
    }
    lappend lines "T {$group: $structure} [expr {$x0 - 60}] [expr {$y0 - 90}] 0 0 0.3 0.3 {}" \
        "T {$about} [expr {$x0 - 60}] [expr {$y0 - 60}] 0 0 0.2 0.2 {}"
    set places [dict get $pins $polarity]

    for {set string 1} {$string <= $strings} {incr string} {
        set x [expr {$x0 + 40 + (($string - 1) % $row_strings) * $pitch_x}]
        set top [expr {$y0 + 30 + (($string - 1) / $row_strings) * ($height + 60)}]

        # Cap unit, top plate c0
        if {$polarity eq "cap"} {
            set y $top
            lappend lines "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {name=C${group}_$string model=cap_cmim\
                w=9.08u l=9.08u m=1 spiceprefix=X}"
            foreach pin {c0 c1} net [list $drain $source] {
                lassign [dict get $places $pin] dx dy
                label [expr {$x + $dx}] [expr {$y + $dy}] $net right
            }
            continue
        }

        # Finger 1 sits at the source end: the bottom of an NMOS string, the top of a PMOS one
        for {set finger 1} {$finger <= $series} {incr finger} {
            set step [expr {$polarity eq "n" ? $series - $finger : $finger - 1}]
            set y [expr {$top + $step * $pitch_y}]
            set low  [expr {$finger == 1 ? $source : "${group}_${string}_[expr {$finger - 1}]"}]
            set high [expr {$finger == $series ? $drain : "${group}_${string}_$finger"}]
            set body [expr {$polarity eq "n" ? "VSS" : "VDD"}]
            lappend lines "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {name=M${group}_${string}_$finger\
                l=0.72u w=3.6u ng=1 m=1 model=sg13_$device spiceprefix=X}"
            foreach pin {D G S B} net [list $high $gate $low $body] {
                lassign [dict get $places $pin] dx dy
                label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx < 0 ? "left" : "right"}]
            }
        }
    }
}

# Ports
set index 0
foreach port $ports {
    lappend lines "C {iopin.sym} -400 [expr {30 * $index}] 0 0 {name=p[incr index] lab=$port}"
}

file mkdir $out
set channel [open [file join $out fdccii.sch] w]
puts $channel [join $lines \n]
close $channel
