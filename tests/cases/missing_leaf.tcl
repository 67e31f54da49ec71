# ----------------------------------------------------------------------------
# missing_leaf.tcl  KUMA commands with a leaf that cannot be read
# ----------------------------------------------------------------------------
# Run from the project root by tests/test_missing_leaf.sh, one setup a Magic
# process. A leaf once read stays in Magic's memory, so a setup never shares
# a process with one that reads that leaf.

set root [pwd]
set setup $env(KUMA_CASE_RUN)
set out [file join $root build tests missing_leaf $setup]
set leaf_folder [file join $out leaf]
lappend auto_path [file join $root kuma]
source [file join $root tests lib cases.tcl]

# ----------------------------------------------------------------------------
# Setups
# ----------------------------------------------------------------------------

# State of each leaf that is not a plain copy of leaf/
set setups {
    all             {}
    no_hvn          {hvn_unit absent}
    no_hvp          {hvp_unit absent}
    no_tap          {tap_unit absent}
    no_cmim         {cmim_unit absent}
    garbled         {hvn_unit garbled tap_unit garbled cmim_unit garbled}
    garbled_hvp     {hvp_unit garbled}
    empty           {hvn_unit empty tap_unit empty cmim_unit empty}
    empty_hvp       {hvp_unit empty}
    tiny_hvn        {hvn_unit tiny}
    bad_layer       {hvn_unit bad_layer tap_unit bad_layer cmim_unit bad_layer}
    bad_layer_hvp   {hvp_unit bad_layer}
    other_tech      {hvn_unit other_tech tap_unit other_tech cmim_unit other_tech}
    other_tech_hvp  {hvp_unit other_tech}
    no_tech         {hvn_unit no_tech}
    directory       {hvn_unit directory tap_unit directory cmim_unit directory}
    directory_hvp   {hvp_unit directory}
    alternate_hvn   {hvn_unit alternate}
}

# Layer section of each leaf and the misspelt name that replaces it
set misspelt {
    hvn_unit  {hvnmos        hv_nmos}
    hvp_unit  {hvpmos        hv_pmos}
    tap_unit  {hvpsubdiff    hv_psubdiff}
    cmim_unit {mimcapcontact mimcap_contact}
}

# Structures, each with the leaf it places
set commands {
    pair_nmos     {kuma::pair     hvn_unit  {-dev hv_nmos -nf 4}}
    pair_pmos     {kuma::pair     hvp_unit  {-dev hv_pmos -nf 4}}
    pair_series   {kuma::pair     hvn_unit  {-dev hv_nmos -nf 8 -series 2}}
    mirror_nmos   {kuma::mirror   hvn_unit  {-dev hv_nmos -ratio {1 2} -interdigitate}}
    mirror_pmos   {kuma::mirror   hvp_unit  {-dev hv_pmos -ratio {1 2} -interdigitate}}
    resistor_nmos {kuma::resistor hvn_unit  {-dev hv_nmos -series 2 -units 2}}
    caparray      {kuma::caparray cmim_unit {-units 4}}
}

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

proc leaf_state {leaf} {
    global setups setup
    set states [dict get $setups $setup]
    return [expr {[dict exists $states $leaf] ? [dict get $states $leaf] : "copy"}]
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# A leaf drawn anew could lack the text that a state changes, and the case
# would then test a plain copy, so a missing text stops the setup.
proc replace_text {text from to} {
    if {[string first $from $text] < 0} {
        error "leaf text holds no \"$from\""
    }
    return [string map [list $from $to] $text]
}

# Leaf folder of the setup, filled from leaf/ at run time
proc make_leaves {} {
    global root leaf_folder misspelt
    file mkdir $leaf_folder
    foreach leaf $kuma::leaves {
        set file [file join $leaf_folder $leaf.mag]
        set channel [open [file join $root leaf $leaf.mag]]
        set text [read $channel]
        close $channel
        switch -- [leaf_state $leaf] {
            copy {
                file copy [file join $root leaf $leaf.mag] $file
            }
            bad_layer {
                lassign [dict get $misspelt $leaf] layer wrong
                write_text $file [replace_text $text "<< $layer >>" "<< $wrong >>"]
            }
            other_tech {
                write_text $file [replace_text $text "tech ihp-sg13g2" "tech nokit"]
            }
            no_tech {
                write_text $file [replace_text $text "tech ihp-sg13g2\n" ""]
            }
            directory {
                file mkdir $file
            }
            alternate {
                # Forms that Magic reads in full: a comment, the long name of
                # the device layer and the sections that a save of the cell adds
                set text [replace_text $text "magic\n" "magic\n# copy for a test\n"]
                set text [replace_text $text "<< hvnmos >>" "<< hvntransistor >>"]
                set extra "<< checkpaint >>\nrect -20 -20 160 880\n<< properties >>\nstring kuma_case alternate\n"
                write_text $file [replace_text $text "<< end >>" "$extra<< end >>"]
            }
            garbled {
                set channel [open $file w]
                puts $channel "PK\x03\x04 $leaf packed by mistake"
                puts $channel "<< end >>"
                close $channel
            }
            empty {
                set channel [open $file w]
                puts $channel "magic\ntech ihp-sg13g2\ntimestamp 0\n<< end >>"
                close $channel
            }
            tiny {
                # One 10 nm square, just past an empty cell
                set channel [open $file w]
                puts $channel "magic\ntech ihp-sg13g2\ntimestamp 0\n<< metal1 >>\nrect 0 0 1 1\n<< end >>"
                close $channel
            }
        }
    }
}

# Start of the message that a refusal must give
proc leaf_message {command leaf} {
    global leaf_folder misspelt
    set file [file join $leaf_folder $leaf.mag]
    switch -- [leaf_state $leaf] {
        absent     { set reason "not found on the search path" }
        garbled    { set reason "$file is not a Magic layout" }
        empty      { set reason "$file holds no layout" }
        bad_layer  { set reason "$file: layer [lindex [dict get $misspelt $leaf] 1] is not a layer of ihp-sg13g2" }
        other_tech { set reason "$file names technology nokit, not ihp-sg13g2" }
        no_tech    { set reason "$file names no technology" }
        directory  { set reason "$file is a directory" }
    }
    return "$command: leaf cell $leaf cannot be read ($reason)"
}

proc cell_list {} {
    return [lsort [cellname list allcells]]
}

# A refused command must name the leaf and leave the session as it was
proc refuses_leaf {case leaf command name arguments} {
    set before [cell_list]
    set status [catch {$command $name {*}$arguments} message]
    set after [cell_list]
    set wanted [leaf_message "$command $name" $leaf]
    if {!$status} {
        report $case "accepted, returned \"$message\""
    } elseif {$message ne $wanted} {
        report $case "message \"$message\", wanted \"$wanted\""
    } elseif {[has_cell $name]} {
        report $case "cell $name left behind"
    } elseif {[has_cell $leaf]} {
        report $case "a cell $leaf stays in the session"
    } elseif {[dict exists $kuma::structures $name]} {
        report $case "structure $name recorded"
    } elseif {$before ne $after} {
        report $case "cells {$before} became {$after}"
    } else {
        report $case ""
    }
}

proc builds {case command name arguments} {
    if {[catch {$command $name {*}$arguments} message]} {
        report $case "refused: $message"
    } elseif {![has_cell $name] || ![dict exists $kuma::structures $name]} {
        report $case "no cell or no record $name"
    } else {
        report $case ""
    }
}

# Layout text of a cell without its timestamp and DRC check area
proc mag_body {cell folder} {
    file mkdir $folder
    load $cell -silent
    set start [pwd]
    cd $folder
    save $cell
    cd $start
    set channel [open [file join $folder $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    set skip 0
    foreach line $lines {
        if {[string match "<< *" $line]} {
            set skip [expr {$line eq "<< checkpaint >>"}]
        }
        if {!$skip && ![string match "timestamp *" $line]} {
            lappend body $line
        }
    }
    return $body
}

# A refused ring must leave the structure cell, its record and the session
# as they were
proc refuses_ring {case name wanted folder} {
    set record [kuma::structure $name]
    set before [mag_body $name [file join $folder before]]
    set cells [cell_list]
    set status [catch {kuma::guard $name} message]
    set after [mag_body $name [file join $folder after]]
    if {!$status} {
        report $case "accepted"
    } elseif {$message ne $wanted} {
        report $case "message \"$message\", wanted \"$wanted\""
    } elseif {[kuma::structure $name] ne $record} {
        report $case "record of $name changed"
    } elseif {$before ne $after} {
        report $case "layout of $name changed"
    } elseif {[cell_list] ne $cells} {
        report $case "cells {$cells} became {[cell_list]}"
    } else {
        report $case ""
    }
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc run_cases {} {
    global setup out root commands leaf_folder
    package require kuma
    make_leaves
    addpath $leaf_folder
    set bad [lmap leaf $kuma::leaves {
        if {[leaf_state $leaf] in {copy tiny alternate}} continue
        set leaf
    }]

    # Every structure command with its own leaf
    set refused {}
    set built {}
    foreach {key entry} $commands {
        lassign $entry command leaf arguments
        if {$leaf in $bad} {
            refuses_leaf ${setup}_$key $leaf $command $key $arguments
            lappend refused $key
        } else {
            builds ${setup}_$key $command $key $arguments
            lappend built $key
        }
    }

    # LEF of a leaf
    foreach leaf $kuma::leaves {
        set case ${setup}_lef_$leaf
        set file [file join $out lef $leaf.lef]
        set status [catch {kuma::lef $leaf [file join $out lef]} message]
        if {$leaf ni $bad} {
            report $case [expr {$status ? "refused: $message" : ""}]
            continue
        }
        set wanted [leaf_message kuma::lef $leaf]
        if {!$status} {
            report $case "wrote $message"
        } elseif {$message ne $wanted} {
            report $case "message \"$message\", wanted \"$wanted\""
        } elseif {[file exists $file] || [has_cell $leaf]} {
            report $case "a LEF file or a cell $leaf was left"
        } else {
            report $case ""
        }
    }

    # Ring around the first transistor structure
    set target [lindex [lsearch -all -inline -not $built caparray] 0]
    if {"tap_unit" in $bad} {
        set wanted [leaf_message "kuma::guard $target" tap_unit]
        refuses_ring ${setup}_guard $target $wanted [file join $out guard]
    } else {
        builds ${setup}_guard kuma::guard $target {}
    }

    if {$setup eq "all"} {
        control_cases
    }

    # Written outputs hold the built structures alone
    set folder [file join $out write]
    if {[catch {kuma::write $folder} message]} {
        report ${setup}_write "refused: $message"
    } else {
        set reason ""
        foreach key $refused {
            foreach file [list gds/$key.gds netlist/$key.spice mag/$key.mag] {
                if {[file exists [file join $folder $file]]} {
                    append reason "$file written for the refused $key; "
                }
            }
        }
        foreach key $built {
            if {![file exists [file join $folder gds $key.gds]]} {
                append reason "no GDS of $key; "
            }
        }
        report ${setup}_write $reason

        # A refused ring leaves no tap in the written cell
        if {"tap_unit" in $bad} {
            set channel [open [file join $folder mag $target.mag]]
            set text [read $channel]
            close $channel
            report ${setup}_write_no_ring [expr {[regexp {use tap_unit} $text] ? "$target.mag holds taps" : ""}]
        }
    }

    # With the leaves back on the path the first refused command builds, so
    # no stale cell of the leaf is in the way
    if {[llength $refused]} {
        path search [list . [file join $root leaf]]
        set key [lindex $refused 0]
        lassign [dict get $commands $key] command leaf arguments
        builds ${setup}_retry $command ${key}_retry $arguments
    }
    if {"tap_unit" in $bad} {
        path search [list . [file join $root leaf]]
        builds ${setup}_retry_guard kuma::guard $target {}
    }
}

# All leaves present: stack, a ring that fails halfway and a part cell gone
proc control_cases {} {
    global out setup

    builds ${setup}_stack kuma::stack block {{pair_nmos caparray}}

    # Deliberate test faults: the fifth tap placement fails, then the first
    # ring via, after the loop, the pin and the strap are drawn
    builds ${setup}_ring_target kuma::pair ring_target {-dev hv_nmos -nf 4}
    rename kuma::place kuma::place_kept
    set ::placed 0
    proc kuma::place {leaf args} {
        if {$leaf eq "tap_unit" && [incr ::placed] == 5} {
            error "planted tap failure"
        }
        uplevel 1 [list kuma::place_kept $leaf {*}$args]
    }
    refuses_ring ${setup}_guard_halfway ring_target "planted tap failure" [file join $out halfway]
    rename kuma::place {}
    rename kuma::place_kept kuma::place

    rename kuma::paint_box kuma::paint_box_kept
    proc kuma::paint_box {layer args} {
        if {$layer eq "via1"} {
            error "planted via failure"
        }
        uplevel 1 [list kuma::paint_box_kept $layer {*}$args]
    }
    refuses_ring ${setup}_guard_late ring_target "planted via failure" [file join $out late]
    rename kuma::paint_box {}
    rename kuma::paint_box_kept kuma::paint_box
    builds ${setup}_guard_after_faults kuma::guard ring_target {}

    # Part whose cell was deleted
    builds ${setup}_gone_part kuma::pair gone_part {-dev hv_nmos -nf 4}
    cellname delete gone_part -noprompt
    set cells [cell_list]
    set wanted "kuma::stack gone_block: structure gone_part has no cell in the session"
    if {![catch {kuma::stack gone_block {pair_nmos gone_part}} message]} {
        report ${setup}_stack_gone_part "accepted"
    } elseif {$message ne $wanted} {
        report ${setup}_stack_gone_part "message \"$message\", wanted \"$wanted\""
    } elseif {[has_cell gone_block] || [dict exists $kuma::structures gone_block] || [cell_list] ne $cells} {
        report ${setup}_stack_gone_part "a cell or record was left"
    } else {
        report ${setup}_stack_gone_part ""
    }

    set wanted "kuma::lef: structure gone_part has no cell in the session"
    if {![catch {kuma::lef gone_part [file join $out lef_gone]} message]} {
        report ${setup}_lef_gone_part "wrote $message"
    } else {
        report ${setup}_lef_gone_part [expr {$message eq $wanted ? "" : "message \"$message\", wanted \"$wanted\""}]
    }

    set folder [file join $out write_gone]
    set wanted "kuma::write: structure gone_part has no cell in the session"
    if {![catch {kuma::write $folder} message]} {
        report ${setup}_write_gone_part "accepted"
    } elseif {$message ne $wanted} {
        report ${setup}_write_gone_part "message \"$message\", wanted \"$wanted\""
    } else {
        report ${setup}_write_gone_part [expr {[file exists $folder] ? "$folder written" : ""}]
    }
    dict unset kuma::structures gone_part
}

if {[catch run_cases message]} {
    report ${setup}_magic_script "$message ($::errorInfo)"
}
puts "missing_leaf: done"
if {$failures} {
    exit 1
}
quit -noprompt
