# ----------------------------------------------------------------------------
# caparray_magic_cases.tcl  KUMA MIM array cases inside Magic
# ----------------------------------------------------------------------------
# Run from the project root by tests/test_caparray_magic.sh.

set root [pwd]
set out [file join $root build tests caparray_magic_cases]
lappend auto_path [file join $root kuma]
addpath [file join $root leaf]
source [file join $root tests lib cases.tcl]

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc run_cases {} {
    global out
    package require kuma

    # Bad options
    refuses_clean nocell_option kuma::caparray  bad_option  {unknown option "-count"}   {-units 4 -count 4}
    refuses_clean nocell_zero kuma::caparray    bad_zero    {-units must be a whole}    {-units 0}
    refuses_clean nocell_nets kuma::caparray    bad_nets    {-nets holds 1 pairs}       {-units {4 3} -nets {{ZP G}}}
    refuses_clean nocell_netname kuma::caparray bad_netname {bad net name "Z-P"}        {-units 4 -nets {{Z-P G}}}
    refuses_clean nocell_odd kuma::caparray     bad_odd     {no common centroid}        {-units {3 3} -centroid}
    refuses_clean nocell_centre kuma::caparray  bad_centre  {has no centre cell}        {-units 3 -centroid}
    refuses_clean nocell_top_vss kuma::caparray bad_top_vss {VSS can't be top plate only} \
        {-units {4 3} -nets {{ZP G} {G VSS}} -toponly VSS}
    refuses_clean nocell_top_both kuma::caparray bad_top_both {capacitor 1 joins ZP and G, both top plate only} \
        {-units {4 3} -nets {{ZP G} {G VSS}} -toponly {ZP G}}
    refuses_clean nocell_top_garbled kuma::caparray bad_top_garbled {-toponly is not a list of net names} \
        {-units {4 3} -nets {{ZP G} {G VSS}} -toponly "\{G"}

    # A failure while drawing removes the half-built cell
    rename kuma::paint_box kuma::paint_box_kept
    proc kuma::paint_box {args} {
        error "planted paint failure"
    }
    refuses_clean drawing_failure kuma::caparray half_built {planted paint failure} {-units 4}
    rename kuma::paint_box {}
    rename kuma::paint_box_kept kuma::paint_box

    # A cell of that name drawn by hand is kept
    load handmade -silent
    box 0 0 1um 1um
    paint metal1
    if {![catch {kuma::caparray handmade -units 4} message]} {
        report taken_cell "accepted over the cell handmade"
    } elseif {![regexp {exists already} $message]} {
        report taken_cell "message \"$message\""
    } else {
        report taken_cell [expr {[has_cell handmade] ? "" : "the existing cell handmade was deleted"}]
    }

    # Divider
    if {[catch {kuma::caparray kdiv -units {4 3} -centroid -nets {{ZP G} {G VSS}}} message]} {
        report divider_build "refused: $message"
        return
    }
    report divider_build [expr {[has_cell kdiv] ? "" : "no cell kdiv"}]
    set record [kuma::structure kdiv]
    set ports [dict get $record ports]
    report divider_ports [expr {$ports eq {ZP G VSS} ? "" : "ports {$ports}"}]
    set layout [layout_ports kdiv]
    report divider_labels [expr {$layout eq $ports ? "" : "layout ports {$layout}, recorded {$ports}"}]

    set devices [dict get $record devices]
    set counts {}
    foreach device $devices {
        dict incr counts [lrange $device 1 2]
    }
    set wanted {{ZP G} 4 {G VSS} 3 {VSS VSS} 18}
    set reason ""
    dict for {pair count} $wanted {
        if {![dict exists $counts $pair] || [dict get $counts $pair] != $count} {
            set reason "devices by nets {$counts}"
        }
    }
    if {[dict size $counts] != 3 || [llength $devices] != 25} {
        set reason "devices by nets {$counts}"
    }
    report divider_devices $reason

    set children [cellname list children kdiv]
    report divider_leaf [expr {$children eq "cmim_unit" ? "" : "children {$children}"}]

    # Straps reach the left edge of the box, and the box is the drawn extent
    lassign [dict get $record box] x0 y0 x1 y1
    set reason ""
    dict for {net strap} [dict get $record straps] {
        if {abs([lindex $strap 0] - $x0) > 0.005 || abs([lindex $strap 2] - $x1) > 0.005} {
            set reason "strap $net {$strap}, box {[dict get $record box]}"
        }
    }
    if {[dict keys [dict get $record straps]] ne $ports} {
        set reason "strap nets {[dict keys [dict get $record straps]]}"
    }
    report divider_straps $reason

    load kdiv -silent
    select top cell
    set extent [box values]
    select clear
    set reason ""
    foreach value $extent expected [dict get $record box] {
        if {abs($value - $expected) > 0.005} {
            set reason "cell box {$extent}, record {[dict get $record box]}"
        }
    }
    report divider_box $reason

    # Top-only divider, extracted flat: G on the top plate of every unit it
    # touches and one net, though only one unit is tapped
    if {[catch {kuma::caparray ktop -units {4 3} -centroid -nets {{ZP G} {G VSS}} -toponly G} message]} {
        report toponly_build "refused: $message"
    } else {
        report toponly_ports [expr {[layout_ports ktop] eq {ZP G VSS} ? "" : "layout ports {[layout_ports ktop]}"}]
        set here [pwd]
        cd $out
        load ktop -silent
        select top cell
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice cthresh infinite
        ext2spice -o ktop.spice
        cd $here
        set counts {}
        if {[catch {open [file join $out ktop.spice]} channel]} {
            report toponly_extracted "no netlist: $channel"
        } else {
            foreach line [split [read $channel] \n] {
                if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\M} $line -> plus minus]} {
                    dict incr counts [list $plus $minus]
                }
            }
            close $channel
            set wanted {{G ZP} 4 {G VSS} 3 {VSS VSS} 18}
            set reason ""
            if {[dict size $counts] != [dict size $wanted]} {
                set reason "units by plates {$counts}"
            }
            dict for {pair count} $wanted {
                if {![dict exists $counts $pair] || [dict get $counts $pair] != $count} {
                    set reason "units by plates {$counts}"
                }
            }
            report toponly_extracted $reason
        }
    }

    # Name already taken by a structure
    if {![catch {kuma::caparray kdiv -units 4} message]} {
        report taken_structure "accepted a second kdiv"
    } else {
        report taken_structure [expr {[regexp {exists already} $message] && [has_cell kdiv] ? "" : "message \"$message\""}]
    }

    # LEF
    if {[catch {kuma::lef kdiv $out} message]} {
        report divider_lef "refused: $message"
    } else {
        set channel [open $message]
        set text [read $channel]
        close $channel
        set missing {}
        foreach net $ports {
            if {![regexp "PIN $net\\s" $text]} {
                lappend missing $net
            }
        }
        report divider_lef [expr {$missing eq "" ? "" : "no pin for $missing"}]
    }
}

if {[catch run_cases message]} {
    report magic_script $message
}
puts "caparray_magic_cases: done"
if {$failures} {
    exit 1
}
quit -noprompt
