# ----------------------------------------------------------------------------
# kuma_magic_cases.tcl  KUMA pair, guard and lef cases inside Magic
# ----------------------------------------------------------------------------
# Run from the project root by tests/test_kuma_magic.sh.

set root [pwd]
set out [file join $root build tests kuma_magic_cases]
lappend auto_path [file join $root kuma]
addpath [file join $root leaf]
source [file join $root tests lib cases.tcl]

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

proc near {a b} {
    return [expr {abs($a - $b) < 0.0051}]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc run_cases {} {
    global out

    package require kuma
    set good {-dev hv_nmos -w 3.6 -l 0.72 -nf 4 -pattern ABBA -dummies 1}

    # Bad options
    refuses_clean nocell_device kuma::pair  bad_device  {unknown device}      {-dev hv_nmosx -nf 4}
    refuses_clean nocell_size kuma::pair    bad_size    {does not match}      [concat $good -w 3.61]
    refuses_clean nocell_pattern kuma::pair bad_pattern {unknown pattern}     [concat $good -pattern AABB]
    refuses_clean nocell_nf kuma::pair      bad_nf      {ABBA needs an even}  [concat $good -nf 6]
    refuses_clean nocell_option kuma::pair  bad_option  {unknown option}      [concat $good -fingers 4]
    refuses_clean nocell_series_nf kuma::pair bad_series_nf {-nf 12 is not a multiple of 8; with -series 4} \
        [concat $good -nf 12 -series 4]
    refuses_clean nocell_series_abba kuma::pair bad_series_abba {ABBA needs an even unit count, so -nf must be a multiple of 16} \
        [concat $good -nf 8 -series 4]
    refuses_clean nocell_series_zero kuma::pair bad_series_zero {-series must be a whole number} \
        [concat $good -nf 8 -series 0]

    # Good pair
    if {[catch {kuma::pair kpair {*}$good} message]} {
        report pair_build "refused: $message"
        return
    }
    report pair_build [expr {[has_cell kpair] ? "" : "no cell kpair"}]

    set record [kuma::structure kpair]
    set ports [dict get $record ports]
    report pair_ports [expr {$ports eq {DA DB GA GB S VSS} ? "" : "ports {$ports}"}]

    set devices [dict get $record devices]
    set expected {}
    foreach unit {S A B B A S} {
        if {$unit eq "S"} {
            lappend expected {sg13_hv_nmos S S S VSS}
        } else {
            lappend expected [list sg13_hv_nmos D$unit G$unit S VSS] [list sg13_hv_nmos D$unit G$unit S VSS]
        }
    }
    if {[llength $devices] != 2 * 4 + 2 * 1} {
        report pair_devices "[llength $devices] devices, expected 10"
    } elseif {$devices ne $expected} {
        report pair_devices "devices {$devices}"
    } else {
        report pair_devices ""
    }

    set missing {}
    foreach port [layout_ports kpair] {
        if {$port ni $ports} {
            lappend missing $port
        }
    }
    report pair_labels [expr {$missing eq "" ? "" : "layout ports not recorded: $missing"}]

    # Straps mirrored about S in the drawn record
    foreach net {DA DB GA GB S} {
        lassign [dict get $record straps $net] sx0 sy0 sx1 sy1
        set $net [expr {($sy0 + $sy1) / 2}]
    }
    if {![near [expr {($DA + $DB) / 2}] $S] || ![near [expr {($GA + $GB) / 2}] $S]} {
        report pair_straps "strap centres DA $DA GA $GA S $S GB $GB DB $DB"
    } else {
        report pair_straps ""
    }

    # Split series mirror: series nodes labelled, never ports
    if {[catch {kuma::mirror ksplit -dev hv_pmos -ratio {1 1} -series 2 -interdigitate -dummies 1} message]} {
        report split_build "refused: $message"
    } else {
        set split_ports [dict get [kuma::structure ksplit] ports]
        set extra {}
        foreach port [layout_ports ksplit] {
            if {$port ni $split_ports} {
                lappend extra $port
            }
        }
        report split_build ""
        report split_ports [expr {$extra eq "" ? "" : "layout ports not recorded: $extra"}]
    }

    # Series pair: two strings of two a unit, series nodes labelled, never ports
    set series_options {-dev hv_nmos -w 3.6 -l 0.72 -nf 8 -series 2 -pattern ABBA -dummies 1}
    if {[catch {kuma::pair kpairs {*}$series_options} message]} {
        report series_build "refused: $message"
    } else {
        report series_build [expr {[has_cell kpairs] ? "" : "no cell kpairs"}]
        set series_record [kuma::structure kpairs]
        set series_ports [dict get $series_record ports]
        report series_ports [expr {$series_ports eq {DA DB GA GB S VSS} ? "" : "ports {$series_ports}"}]

        set extra {}
        foreach port [layout_ports kpairs] {
            if {$port ni $series_ports} {
                lappend extra $port
            }
        }
        report series_labels [expr {$extra eq "" ? "" : "layout ports not recorded: $extra"}]

        # Per device: 4 fingers from S, 4 onto the drain, 8 with inner nodes
        set reason ""
        set series_devices [dict get $series_record devices]
        if {[llength $series_devices] != 2 * 8 + 2 * 1} {
            set reason "[llength $series_devices] devices, expected 18"
        }
        foreach side {A B} {
            set own [lsearch -all -inline -index 2 $series_devices G$side]
            set from_source [lsearch -all -inline -index 3 $own S]
            set onto_drain [lsearch -all -inline -index 1 $own D$side]
            if {[llength $own] != 8 || [llength $from_source] != 4 || [llength $onto_drain] != 4} {
                append reason "$side: [llength $own] fingers, [llength $from_source] from S,\
                    [llength $onto_drain] onto D$side; "
            }
            foreach device $own {
                lassign $device model drain gate source
                if {($drain ne "D$side" && ![string match D${side}__* $drain])
                        || ($source ne "S" && ![string match D${side}__* $source])} {
                    append reason "device {$device}; "
                }
            }
        }
        report series_devices $reason

        if {[catch {kuma::guard kpairs -type ptap} message]} {
            report series_guard "refused: $message"
        } else {
            report series_guard [expr {[dict get [kuma::structure kpairs] ring] ne "" ? "" : "no ring recorded"}]
        }
    }

    # Names already taken
    set before [dict get $kuma::structures kpair]
    if {![catch {kuma::pair kpair {*}$good} message]} {
        report taken_structure "accepted a second kpair"
    } elseif {![regexp {exists already} $message]} {
        report taken_structure "message \"$message\""
    } elseif {![has_cell kpair] || [dict get $kuma::structures kpair] ne $before} {
        report taken_structure "kpair lost or changed"
    } else {
        report taken_structure ""
    }

    load handmade -silent
    box 0 0 1um 1um
    paint metal1
    if {![catch {kuma::pair handmade {*}$good} message]} {
        report taken_cell "accepted over the cell handmade"
    } elseif {![regexp {exists already} $message]} {
        report taken_cell "message \"$message\""
    } elseif {![has_cell handmade]} {
        report taken_cell "refused, but the existing cell handmade was deleted"
    } else {
        report taken_cell ""
    }

    # Guard ring
    set plan [kuma::ring_plan [dict get $record box] 1.0]
    if {[catch {kuma::guard kpair -type ptap} message]} {
        report guard_build "refused: $message"
        return
    }
    set ring [dict get [kuma::structure kpair] ring]
    report guard_record [expr {$ring eq [dict get $plan outer] ? "" : "ring {$ring}, plan {[dict get $plan outer]}"}]

    set children [cellname list children kpair]
    report guard_taps [expr {"tap_unit" in $children ? "" : "children {$children}"}]

    load kpair -silent
    select top cell
    set extent [box values]
    select clear
    set reason ""
    foreach value $extent expected [dict get $plan outer] {
        if {![near $value $expected]} {
            set reason "cell box {$extent}, ring {[dict get $plan outer]}"
        }
    }
    report guard_extent $reason

    set labels [lsort [layout_ports kpair]]
    report guard_ports [expr {$labels eq [lsort $ports] ? "" : "layout ports {$labels}, recorded {[lsort $ports]}"}]

    if {![catch {kuma::guard kpair} message]} {
        report guard_twice "a second ring was accepted"
    } else {
        report guard_twice [expr {[regexp {has a ring already} $message] ? "" : "message \"$message\""}]
    }

    # LEF
    if {![catch {kuma::lef nosuch $out} message]} {
        report lef_unknown "wrote $message"
    } else {
        report lef_unknown [expr {[regexp {no structure or leaf cell "nosuch"} $message] ? "" : "message \"$message\""}]
    }

    if {[catch {kuma::lef kpair $out} message]} {
        report lef_pair "refused: $message"
    } else {
        set channel [open $message]
        set text [read $channel]
        close $channel
        report lef_pair [expr {[regexp {MACRO kpair} $text] ? "" : "no MACRO kpair in $message"}]
    }
}

if {[catch run_cases message]} {
    report magic_script $message
}
puts "kuma_magic_cases: done"
if {$failures} {
    exit 1
}
quit -noprompt
