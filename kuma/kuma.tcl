# ----------------------------------------------------------------------------
# kuma.tcl  Core of the KUMA structure package for Magic
# ----------------------------------------------------------------------------

namespace eval kuma {
    variable here [file dirname [file normalize [info script]]]

    # Leaf cells and the unit finger they hold
    variable leaves {hvn_unit hvp_unit tap_unit cmim_unit}
    variable unit_w 3.6
    variable unit_l 0.72
    variable devices {
        hv_nmos {leaf hvn_unit model sg13_hv_nmos body VSS well 0}
        hv_pmos {leaf hvp_unit model sg13_hv_pmos body VDD well 1}
    }

    # Finger row geometry in um, taken from the leaf drawings
    variable finger_pitch  1.10
    variable column_offset 0.15
    variable column_width  0.26
    variable gate_offset   0.55
    variable tie_y         -0.80
    variable tie_height    0.30
    variable tracks        {4.40 5.00 5.60 6.20 6.80 7.40}
    variable strap_width   0.30
    variable via_size      0.20

    # Tap strip segment
    variable tap_length 0.34
    variable tap_width  0.60

    # Structures built in this session: name -> dict
    variable structures [dict create]

    # Command now drawing, and cells it failed to read
    variable drawing ""
    variable unread  {}
}

# ----------------------------------------------------------------------------
# Option handling
# ----------------------------------------------------------------------------

# Parses "-key value" and bare flags against a dict of defaults. A default
# of the literal "flag" marks a switch that takes no value.
proc kuma::options {command defaults arguments} {
    set result [dict create]
    dict for {key value} $defaults {
        dict set result $key [expr {$value eq "flag" ? 0 : $value}]
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "$command: unknown option \"$key\" (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        if {[dict get $defaults $name] eq "flag"} {
            dict set result $name 1
            continue
        }
        if {![llength $arguments]} {
            error "$command: option \"$key\" needs a value"
        }
        set arguments [lassign $arguments value]
        dict set result $name $value
    }
    return $result
}

proc kuma::check_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: bad cell name \"$name\" (letters, digits and _ only)"
    }
    if {[dict exists $kuma::structures $name]} {
        error "$command: structure \"$name\" exists already"
    }
    if {$name in $kuma::leaves} {
        error "$command: \"$name\" is a leaf cell"
    }
}

proc kuma::check_device {command device} {
    if {![dict exists $kuma::devices $device]} {
        error "$command: unknown device \"$device\" (known: [join [dict keys $kuma::devices] {, }])"
    }
    return [dict get $kuma::devices $device]
}

# The unit finger is a property of the kit leaf, so any other size is refused.
proc kuma::check_size {command w l} {
    foreach {key value unit} [list w $w $kuma::unit_w l $l $kuma::unit_l] {
        if {![string is double -strict $value] || abs($value - $unit) > 1e-6} {
            error "$command: -$key $value does not match the leaf finger ($key = $unit um)"
        }
    }
}

# Decimal digits only, so that 010 is not read as octal.
proc kuma::check_count {command key value minimum} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $minimum} {
        error "$command: -$key must be a whole number of at least $minimum, not \"$value\""
    }
}

# ----------------------------------------------------------------------------
# Finger rows
# ----------------------------------------------------------------------------

# Turns a unit sequence and a dummy count into the finger list of a row. A
# unit is a dict of device, gate, source, drain and optionally series (S):
# 2S fingers from source up to the drain and back, so neighbouring units
# share source columns. A unit with half a holds only its rising half
# (source to drain), with half b only its falling half (drain to source),
# so one unit can be split around others. Where two neighbours meet on
# different nets a diffusion break of one empty slot separates them. Finger
# slot k spans columns k and k+1. Dummies carry the tail net, or with an
# empty tail the net of the end column they share. Series nodes are named
# DRAIN__uNaK and DRAIN__uNbK (N counts the units of that drain, or is the
# unit's own number key), and reach no strap.
proc kuma::row_plan {units dummies tail} {
    set fingers {}
    if {![llength $units]} {
        return $fingers
    }
    set left_tail [expr {$tail eq "" ? [unit_end [lindex $units 0] left] : $tail}]
    set right_tail [expr {$tail eq "" ? [unit_end [lindex $units end] right] : $tail}]
    set index [expr {-$dummies}]
    set slot [expr {-$dummies}]

    # Left dummies
    for {set count 0} {$count < $dummies} {incr count} {
        lappend fingers [dict create index $index slot $slot mirrored [expr {$index % 2 != 0}] \
            gate $left_tail left $left_tail right $left_tail source $left_tail drain $left_tail role dummy]
        incr index
        incr slot
    }

    # Units
    set previous ""
    set seen [dict create]
    foreach unit $units {
        set source [dict get $unit source]
        set drain [dict get $unit drain]
        set series [expr {[dict exists $unit series] ? [dict get $unit series] : 1}]
        set half [expr {[dict exists $unit half] ? [dict get $unit half] : ""}]
        if {$previous ne "" && $previous ne [unit_end $unit left]} {
            incr slot
        }
        if {[dict exists $unit number]} {
            set number [dict get $unit number]
        } else {
            dict incr seen $drain
            set number [expr {[dict get $seen $drain] - 1}]
        }

        # Column nets from source up to the drain and back
        set chain [list $source]
        for {set step 1} {$step < $series} {incr step} {
            lappend chain "${drain}__u${number}a$step"
        }
        lappend chain $drain
        for {set step [expr {$series - 1}]} {$step >= 1} {incr step -1} {
            lappend chain "${drain}__u${number}b$step"
        }
        lappend chain $source
        switch -- $half {
            a { set first 0;       set last $series }
            b { set first $series; set last [expr {2 * $series}] }
            default { set first 0; set last [expr {2 * $series}] }
        }

        for {set step $first} {$step < $last} {incr step} {
            set left [lindex $chain $step]
            set right [lindex $chain [expr {$step + 1}]]
            set rising [expr {$step < $series}]
            lappend fingers [dict create index $index slot $slot mirrored [expr {$index % 2 != 0}] \
                gate [dict get $unit gate] left $left right $right \
                source [expr {$rising ? $left : $right}] drain [expr {$rising ? $right : $left}] \
                role [dict get $unit device]]
            incr index
            incr slot
        }
        set previous [unit_end $unit right]
    }

    # Right dummies
    for {set count 0} {$count < $dummies} {incr count} {
        lappend fingers [dict create index $index slot $slot mirrored [expr {$index % 2 != 0}] \
            gate $right_tail left $right_tail right $right_tail source $right_tail drain $right_tail role dummy]
        incr index
        incr slot
    }
    return $fingers
}

# Net on the left or right end column of a unit.
proc kuma::unit_end {unit side} {
    set half [expr {[dict exists $unit half] ? [dict get $unit half] : ""}]
    if {($half eq "b" && $side eq "left") || ($half eq "a" && $side eq "right")} {
        return [dict get $unit drain]
    }
    return [dict get $unit source]
}

# Net of every diffusion column; a column touched by two nets is an error.
proc kuma::row_columns {command fingers} {
    set columns [dict create]
    foreach finger $fingers {
        set slot [dict get $finger slot]
        foreach {column net} [list $slot [dict get $finger left] [expr {$slot + 1}] [dict get $finger right]] {
            if {[dict exists $columns $column] && [dict get $columns $column] ne $net} {
                error "$command: diffusion column $column joins nets [dict get $columns $column] and $net"
            }
            dict set columns $column $net
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Drawing helpers (Magic)
# ----------------------------------------------------------------------------

proc kuma::um {value} {
    return [format %.3fum $value]
}

proc kuma::paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc kuma::pin {net layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
    label $net c $layer
    port make
}

proc kuma::place {leaf instance orientation childx childy x y} {
    variable drawing
    variable unread
    box 0 0 0 0
    if {$orientation eq ""} {
        set use [getcell $leaf child [um $childx] [um $childy] parent [um $x] [um $y]]
    } else {
        set use [getcell $leaf $orientation child [um $childx] [um $childy] parent [um $x] [um $y]]
    }

    # Failed read: no instance; empty read: an instance of no size. Magic
    # also refuses an instance on an exact copy of itself, which the leaf
    # probe tells apart.
    set fault [placed_fault $use]
    if {$fault eq "unread" && [probe_leaf $leaf] eq ""} {
        error "$drawing: no instance $instance of $leaf was made at ($x, $y)"
    }
    if {$fault ne ""} {
        lappend unread $leaf
        set kind [expr {$leaf in $kuma::leaves ? "leaf cell" : "cell"}]
        error "$drawing: $kind $leaf cannot be read ([leaf_reason $leaf $fault])"
    }
    identify $instance
}

proc kuma::begin {command} {
    variable drawing $command
    variable unread {}
}

# Opens a fresh cell for editing; an existing cell of that name is an error.
proc kuma::open_cell {command name} {
    if {[in_session $name]} {
        error "$command: cell \"$name\" exists already"
    }
    begin $command
    load $name -silent
    snap internal
}

# Removes a half-built cell, so a failed command leaves nothing behind.
proc kuma::drop_cell {name} {
    catch {load kuma_scratch -silent}
    catch {cellname delete $name -noprompt}
    catch {cellname delete kuma_scratch -noprompt}
    forget_unread
}

# Bounding box in um of everything in the edit cell.
proc kuma::cell_box {} {
    select top cell
    set values [box values]
    select clear
    return $values
}

# Draws a finger row with its straps and vias. Returns the strap span.
proc kuma::draw_row {leaf fingers columns track_of} {
    variable finger_pitch
    variable column_offset
    variable gate_offset
    variable tracks
    variable strap_width
    variable via_size
    variable drawing

    need_leaf $drawing $leaf

    # Fingers
    foreach finger $fingers {
        set slot [dict get $finger slot]
        set column_x [expr {$column_offset + $finger_pitch * $slot}]
        set instance [string map {- m} "F[dict get $finger index]"]
        if {[dict get $finger mirrored]} {
            place $leaf $instance h 1.25 0 $column_x 0
        } else {
            place $leaf $instance "" 0 0 [expr {$finger_pitch * $slot}] 0
        }
    }

    # Straps across the full row
    set first [lindex [lsort -integer [dict keys $columns]] 0]
    set last [lindex [lsort -integer [dict keys $columns]] end]
    set x0 [expr {$column_offset + $finger_pitch * $first - 0.13}]
    set x1 [expr {$column_offset + $finger_pitch * $last + 0.13}]
    dict for {net track} $track_of {
        set y [lindex $tracks $track]
        paint_box metal2 $x0 [expr {$y - $strap_width / 2}] $x1 [expr {$y + $strap_width / 2}]
    }

    # Vias from columns and gates to their straps
    set half [expr {$via_size / 2}]
    dict for {column net} $columns {
        set x [expr {$column_offset + $finger_pitch * $column}]

        # Series nodes reach no strap. A plain label on a patch of the
        # column's own metal keeps their name in the extracted netlist.
        if {[string match *__* $net]} {
            paint_box metal1 [expr {$x - 0.10}] 1.70 [expr {$x + 0.10}] 1.90
            label $net c metal1
            continue
        }
        set y [lindex $tracks [dict get $track_of $net]]
        paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    foreach finger $fingers {
        set x [expr {$column_offset + $finger_pitch * [dict get $finger slot] + $gate_offset}]
        set y [lindex $tracks [dict get $track_of [dict get $finger gate]]]
        paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    return [list $x0 $x1]
}

# Labels each strap at its left end, and the body on the tie strip where no
# strap carries it.
proc kuma::label_row {track_of x0 body} {
    variable tracks
    variable tie_y
    variable tie_height
    dict for {net track} $track_of {
        set y [lindex $tracks $track]
        pin $net metal2 $x0 [expr {$y - 0.15}] [expr {$x0 + 0.30}] [expr {$y + 0.15}]
    }
    if {$body ne "VSS" && ![dict exists $track_of $body]} {
        set half [expr {$tie_height / 2}]
        pin $body metal1 0.0 [expr {$tie_y - $half}] 0.30 [expr {$tie_y + $half}]
    }
}

# Records a finger row with its devices and strap boxes.
proc kuma::record_row {name kind device fingers track_of x0 x1 box ports} {
    variable tracks
    variable strap_width
    set model [dict get $device model]
    set body [dict get $device body]
    set devices [lmap finger $fingers {
        list $model [dict get $finger drain] [dict get $finger gate] [dict get $finger source] $body
    }]
    set straps [dict create]
    dict for {net track} $track_of {
        set y [lindex $tracks $track]
        dict set straps $net [list $x0 [expr {$y - $strap_width / 2}] $x1 [expr {$y + $strap_width / 2}]]
    }
    record $name $kind $name $box $ports $devices $straps
}

# ----------------------------------------------------------------------------
# Leaf cells (Magic)
# ----------------------------------------------------------------------------

proc kuma::in_session {name} {
    return [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
}

# Magic gives a cell without layout a box of one internal unit (5 nm), and
# the smallest shape in a leaf file is 10 nm. The bound lies between them,
# because the box values carry rounding.
proc kuma::placed_fault {use} {
    if {$use eq ""} {
        return unread
    }
    lassign [box values] x0 y0 x1 y1
    if {$x1 - $x0 < 0.0075 || $y1 - $y0 < 0.0075} {
        return empty
    }
    return ""
}

# The file a leaf is read from is the one its session cell came from, or
# else the first of that name on the search path. Magic opens a directory
# of that name as well and then fails on it, so a directory counts here.
# Path entries holding a variable are left out, as Tcl cannot expand them.
proc kuma::leaf_file {leaf} {
    if {[in_session $leaf] && "not-found" ni [cellname flags $leaf]} {
        set file [cellname list filepath $leaf]
        if {[file extension $file] ne ".mag"} {
            append file .mag
        }
        if {[file exists $file]} {
            return [file normalize $file]
        }
    }
    foreach folder [path search] {
        if {[string first \$ $folder] < 0 && [file exists [file join $folder $leaf.mag]]} {
            return [file normalize [file join $folder $leaf.mag]]
        }
    }
    return ""
}

# Magic reads a file of another technology with a warning only, and skips a
# section whose layer it does not know, so a leaf is checked for both.
# Sections other than paint are taken by name, as Magic takes them.
proc kuma::leaf_text_fault {file lines} {
    set technology [tech name]
    set header [lindex $lines 1]
    if {![regexp {^tech\s+(\S+)} $header -> named]} {
        return "$file names no technology"
    }
    if {$named ne $technology} {
        return "$file names technology $named, not $technology"
    }
    foreach line $lines {
        if {![regexp {^<<\s*(\S+)} $line -> section]} {
            continue
        }
        if {$section in {labels elements properties end checkpaint error_p error_s error_ps}} {
            continue
        }

        # Magic takes aliases and unique abbreviations. A list or a pattern
        # would paint several layers, so only a plain name counts.
        if {![string is wordchar -strict $section]
                || [catch {tech layers $section} known] || [llength $known] != 1} {
            return "$file: layer $section is not a layer of $technology"
        }
    }
    return ""
}

# Why a leaf cannot be used, or "" when it can. FAULT is what the placement
# gave. The file is checked even after a clean read.
proc kuma::leaf_reason {leaf fault} {
    set file [leaf_file $leaf]
    if {$file eq ""} {
        return "not found on the search path"
    }
    if {[file isdirectory $file]} {
        return "$file is a directory"
    }
    if {[catch {
        set channel [open $file]
        set text [read $channel]
        close $channel
    }]} {
        return "$file cannot be opened"
    }

    # Magic skips comment lines anywhere in the file
    set lines [lsearch -all -inline -not [split $text \n] #*]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        return "$file is not a Magic layout"
    }
    set reason [leaf_text_fault $file $lines]
    if {$reason ne ""} {
        return $reason
    }
    switch -- $fault {
        ""      { return "" }
        empty   { return "$file holds no layout" }
        default { return "$file holds a format error" }
    }
}

# Deletes a cell that failed to read, unless some cell still uses it.
proc kuma::forget_leaf {leaf} {
    if {[in_session $leaf] && ![llength [cellname list parents $leaf]]} {
        cellname delete $leaf -noprompt
    }
}

proc kuma::forget_unread {} {
    variable unread
    foreach leaf [lsort -unique $unread] {
        catch {forget_leaf $leaf}
    }
    set unread {}
}

# Places a leaf once in a scratch cell, returns to the edit cell and gives
# the fault. Magic keeps an empty cell of that name after a failed read and
# never reads the file again while it exists, so such a cell goes first.
proc kuma::probe_leaf {leaf} {
    if {[in_session $leaf] && "not-found" in [cellname flags $leaf]} {
        forget_leaf $leaf
    }
    set edit [cellname list self]
    load kuma_scratch -silent
    box 0 0 0 0
    if {[catch {getcell $leaf child 0 0 parent 0 0} use]} {
        set fault unread
    } else {
        set fault [placed_fault $use]
    }
    if {$edit ni {"" "(UNNAMED)" kuma_scratch}} {
        load $edit -silent
    }
    cellname delete kuma_scratch -noprompt
    return $fault
}

# A leaf that fails to read or fails the file check is deleted again, so
# that nothing stays behind.
proc kuma::need_leaf {command leaf} {
    set reason [leaf_reason $leaf [probe_leaf $leaf]]
    if {$reason ne ""} {
        forget_leaf $leaf
        error "$command: leaf cell $leaf cannot be read ($reason)"
    }
}

# A structure is drawn from its cell in this session, never re-read.
proc kuma::need_cell {command name} {
    if {![in_session $name] || "not-found" in [cellname flags $name]} {
        error "$command: structure $name has no cell in the session"
    }
}

# ----------------------------------------------------------------------------
# Records and outputs
# ----------------------------------------------------------------------------

# A device is {MOSMODEL drain gate source body} or {cap_cmim top bottom w l}.
# Straps map each net to the box (um) of its full-width Metal2 strap.
proc kuma::record {name kind cell box ports devices {straps {}}} {
    variable structures
    dict set structures $name [dict create kind $kind cell $cell box $box \
        ports $ports devices $devices straps $straps ring {} ring_strap {}]
}

proc kuma::structure {name} {
    variable structures
    if {![dict exists $structures $name]} {
        error "kuma: no structure \"$name\""
    }
    return [dict get $structures $name]
}

# Structure list for the ring check: CELL STRUCTURE KIND X0 Y0 X1 Y1 (um).
proc kuma::write_structures {file} {
    variable structures
    set channel [open $file w]
    puts $channel "# Structure list written by kuma::write_structures"
    dict for {name record} $structures {
        if {[dict get $record kind] ne "stack"} {
            puts $channel [format "%-12s %-12s %-8s %s" [dict get $record cell] $name \
                [dict get $record kind] [join [lmap value [dict get $record box] {format %.3f $value}]]]
            continue
        }

        # A stack is listed by its parts, moved into the block
        foreach part [dict get $record parts] {
            lassign $part part_name map dx dy
            lassign [dict get $structures $part_name box] x0 y0 x1 y1
            puts $channel [format "%-12s %-12s %-8s %.3f %.3f %.3f %.3f" $name $part_name \
                [dict get $structures $part_name kind] [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    close $channel
}

# Structural netlist from the generator's own device list.
proc kuma::write_netlist {name file} {
    set record [structure $name]
    set channel [open $file w]
    puts $channel "* $name  Structural netlist written by kuma::write_netlist"
    puts $channel ".subckt $name [join [dict get $record ports]]"
    set index 0
    foreach device [dict get $record devices] {
        if {[lindex $device 0] eq "cap_cmim"} {
            lassign $device model top bottom w l
            puts $channel "XC[incr index] $top $bottom $model w=${w}u l=${l}u"
        } else {
            lassign $device model drain gate source body
            puts $channel "XM[incr index] $drain $gate $source $body $model w=${kuma::unit_w}u l=${kuma::unit_l}u ng=1"
        }
    }
    puts $channel ".ends"
    close $channel
}

# Writes the GDS, .mag and netlist of every structure into a build folder.
proc kuma::write {folder} {
    variable structures
    set folder [file normalize $folder]
    dict for {name record} $structures {
        need_cell kuma::write [dict get $record cell]
    }
    foreach sub {mag gds netlist layout lef} {
        file mkdir [file join $folder $sub]
    }
    set start [pwd]
    dict for {name record} $structures {
        load $name -silent
        gds write [file join $folder gds $name.gds]
        write_netlist $name [file join $folder netlist $name.spice]
        cd [file join $folder mag]
        save $name
        cd $start
    }
    write_structures [file join $folder layout structures.txt]
}

source [file join $kuma::here pair.tcl]
source [file join $kuma::here mirror.tcl]
source [file join $kuma::here resistor.tcl]
source [file join $kuma::here guard.tcl]
source [file join $kuma::here caparray.tcl]
source [file join $kuma::here size.tcl]
source [file join $kuma::here stack.tcl]
source [file join $kuma::here lef.tcl]

package provide kuma 0.1
