# ----------------------------------------------------------------------------
# list.tcl  A three-entry structure list for test_structure_list.sh
# ----------------------------------------------------------------------------

set structure_list {}

proc structure {name command reference ring options content} {
    lappend ::structure_list [dict create name $name command $command reference $reference \
        ring $ring options $options content $content]
}

proc structure_names {{reference ""}} {
    set names {}
    foreach entry $::structure_list {
        if {$reference eq "" || [dict get $entry reference] eq $reference} {
            lappend names [dict get $entry name]
        }
    }
    return $names
}

structure pair_a   pair     typed    ptap {-dev hv_nmos -nf 4} {hv_nmos, 4 fingers a device}
structure mirror_b mirror   typed    ptap {-dev hv_pmos -ratio {1 1}} {hv_pmos, {1 1}}
structure cap_c    caparray caparray {}   {-units 4} {4 units}
