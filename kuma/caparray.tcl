# ----------------------------------------------------------------------------
# caparray.tcl  kuma::caparray, MIM unit arrays in a dummy ring
# ----------------------------------------------------------------------------

namespace eval kuma {
    # MIM unit, from the cmim_unit drawing (um)
    variable mim_size   9.08
    variable mim_plate  0.60

    # Unit pitch. Across, the TopMetal1 plates keep 1.64 apart and the Metal5
    # plates 0.6 (wide-line rule over a run above 10 um). Upward, each unit
    # keeps a tap channel below it for its TopMetal1 and Metal5 taps.
    variable mim_pitch_x  10.90
    variable mim_pitch_y  12.80

    # Net straps below the array
    variable cap_strap_top    -3.30
    variable cap_strap_width   0.60
    variable cap_strap_pitch   1.20

    # TopMetal1 bridges between top plates of a top-only net
    variable cap_bridge_width  1.66

    # Limits
    variable mim_max_units  400
    variable mim_max_nets   8
}

# ----------------------------------------------------------------------------
# Planning (no Magic)
# ----------------------------------------------------------------------------

# Rows and columns for a unit count: the most square exact rectangle that is
# at most twice as wide as high, else a square-ish grid with spare cells.
proc kuma::cap_shape {count} {
    set rows 1
    while {($rows + 1) * ($rows + 1) <= $count} {
        incr rows
    }
    for {} {$rows >= 1} {incr rows -1} {
        if {$count % $rows == 0 && $count / $rows <= 2 * $rows} {
            return [list $rows [expr {$count / $rows}]]
        }
    }
    set columns 1
    while {$columns * $columns < $count} {
        incr columns
    }
    return [list [expr {($count + $columns - 1) / $columns}] $columns]
}

# Row-major fill, capacitor by capacitor; -1 marks a spare (dummy) cell.
proc kuma::cap_fill {counts rows columns} {
    set cells {}
    set index 0
    foreach count $counts {
        lappend cells {*}[lrepeat $count $index]
        incr index
    }
    lappend cells {*}[lrepeat [expr {$rows * $columns - [llength $cells]}] -1]
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $cells [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# Point-symmetric fill. Cells pair with their mirror through the centre and
# the pairs are handed out from the centre outward, each to the capacitor
# with the largest share of its pairs still to place, so that every
# capacitor spreads over the whole array. Spare pairs end up outermost.
proc kuma::cap_centroid {command counts rows columns} {
    variable mim_pitch_x
    variable mim_pitch_y

    set cells [expr {$rows * $columns}]
    set centre [expr {$rows % 2 && $columns % 2}]
    set odd [lsearch -all [lmap count $counts {expr {$count % 2}}] 1]
    if {[llength $odd] > 1} {
        set which [lmap index $odd {expr {$index + 1}}]
        error "$command: capacitors [join $which { and }] have odd unit counts\
            ([join [lmap index $odd {lindex $counts $index}] {, }]), so they have no common centroid"
    }
    if {[llength $odd] == 1 && !$centre} {
        set index [lindex $odd 0]
        error "$command: capacitor [expr {$index + 1}] has an odd unit count ([lindex $counts $index])\
            and the $rows x $columns array has no centre cell, so it has no common centroid"
    }

    set grid [lrepeat $rows [lrepeat $columns -1]]
    set middle_row [expr {($rows - 1) / 2.0}]
    set middle_column [expr {($columns - 1) / 2.0}]
    if {$centre && [llength $odd]} {
        lset grid [expr {$rows / 2}] [expr {$columns / 2}] [lindex $odd 0]
    }

    # One entry per pair: distance, then the cell index that keeps it stable
    set pairs {}
    for {set cell 0} {$cell < $cells / 2} {incr cell} {
        set row [expr {$cell / $columns}]
        set column [expr {$cell % $columns}]
        set distance [expr {hypot(($row - $middle_row) * $mim_pitch_y, ($column - $middle_column) * $mim_pitch_x)}]
        lappend pairs [list [expr {round($distance * 1000)}] $cell]
    }
    set pairs [lsort -integer -index 0 [lsort -integer -index 1 $pairs]]

    set total [lmap count $counts {expr {$count / 2}}]
    set left $total
    foreach pair $pairs {
        set cell [lindex $pair 1]
        set chosen -1
        for {set index 0} {$index < [llength $counts]} {incr index} {
            set remaining [lindex $left $index]
            if {$remaining == 0} continue
            if {$chosen < 0 || $remaining * [lindex $total $chosen] > [lindex $left $chosen] * [lindex $total $index]} {
                set chosen $index
            }
        }
        if {$chosen < 0} break
        lset left $chosen [expr {[lindex $left $chosen] - 1}]
        set row [expr {$cell / $columns}]
        set column [expr {$cell % $columns}]
        lset grid $row $column $chosen
        lset grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $chosen
    }
    return $grid
}

proc kuma::cap_nets {command counts nets} {
    if {$nets eq ""} {
        if {[llength $counts] == 1} {
            return {{TOP VSS}}
        }
        set index 0
        return [lmap count $counts {list TOP[incr index] VSS}]
    }
    if {[catch {llength $nets} length]} {
        error "$command: -nets is not a list of {TOP BOTTOM} pairs: \"$nets\""
    }
    if {$length != [llength $counts]} {
        error "$command: -nets holds $length pairs for [llength $counts] capacitors"
    }
    set index 0
    foreach pair $nets {
        incr index
        if {[catch {llength $pair} size] || $size != 2} {
            error "$command: net pair $index \"$pair\" is not {TOP BOTTOM}"
        }
        foreach net $pair {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "$command: bad net name \"$net\" in pair $index (letters, digits and _ only)"
            }
        }
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            error "$command: capacitor $index has both plates on [lindex $pair 0]"
        }
    }
    return $nets
}

# Nets that may only be a top plate. Every capacitor touching one gets it on
# its top plate, and a capacitor between two of them is refused.
proc kuma::cap_top_only {command nets top_only} {
    if {[catch {llength $top_only}]} {
        error "$command: -toponly is not a list of net names: \"$top_only\""
    }
    set seen {}
    foreach net $top_only {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$command: bad net name \"$net\" in -toponly (letters, digits and _ only)"
        }
        if {$net in $seen} {
            error "$command: -toponly names $net twice"
        }
        if {$net eq "VSS"} {
            error "$command: VSS can't be top plate only, because it is the bottom plate of every dummy unit"
        }
        if {$net ni [concat {*}$nets]} {
            error "$command: -toponly net $net is on no capacitor (nets: [join [lsort -unique [concat {*}$nets]] {, }])"
        }
        lappend seen $net
    }

    set index 0
    return [lmap pair $nets {
        incr index
        lassign $pair top bottom
        if {$top in $top_only && $bottom in $top_only} {
            error "$command: capacitor $index joins $top and $bottom, both top plate only,\
                so one of them would be a bottom plate"
        }
        expr {$bottom in $top_only ? [list $bottom $top] : $pair}
    }]
}

# Checks every option and returns the plan; draws nothing.
proc kuma::caparray_plan {name arguments} {
    variable mim_max_units
    variable mim_max_nets

    set command "kuma::caparray $name"
    set options [options $command {units "" centroid flag nets "" toponly ""} $arguments]
    check_name $command $name

    set counts [dict get $options units]
    if {[catch {llength $counts} length] || $length == 0} {
        error "$command: -units needs a unit count or a list of counts, not \"$counts\""
    }
    foreach count $counts {
        check_count $command units $count 1
    }
    set counts [lmap count $counts {expr {$count}}]
    set units [tcl::mathop::+ {*}$counts]
    if {$units > $mim_max_units} {
        error "$command: $units units in all, more than the limit of $mim_max_units"
    }

    set nets [cap_nets $command $counts [dict get $options nets]]
    set ports {}
    foreach pair $nets {
        foreach net $pair {
            if {$net ni $ports && $net ne "VSS"} {
                lappend ports $net
            }
        }
    }
    lappend ports VSS
    if {[llength $ports] > $mim_max_nets} {
        error "$command: [llength $ports] nets ([join $ports {, }]), more than the $mim_max_nets tracks a column holds"
    }

    # Plates turned for top-only nets; the ports keep the order given
    set top_only [dict get $options toponly]
    set nets [cap_top_only $command $nets $top_only]

    lassign [cap_shape $units] rows columns
    if {[dict get $options centroid]} {
        set grid [cap_centroid $command $counts $rows $columns]
    } else {
        set grid [cap_fill $counts $rows $columns]
    }
    return [dict create options $options counts $counts nets $nets ports $ports \
        top_only $top_only rows $rows columns $columns grid $grid]
}

# Track of each net inside a column, as an offset from the MIM's left edge.
# Every net has one, so taps of one net line up over the whole column.
proc kuma::cap_tracks {ports} {
    variable mim_size
    set count [llength $ports]
    set tracks [dict create]
    set index 0
    foreach net $ports {
        set offset [expr {($index + 0.5) * $mim_size / $count}]
        set offset [expr {min(max($offset, 0.83), $mim_size - 0.83)}]
        dict set tracks $net [expr {round($offset * 100) / 100.0}]
        incr index
    }
    return $tracks
}

# Top plates of a top-only net are joined on TopMetal1 to their neighbours
# of the same net, across the column gap and across the tap channel (at the
# net's track, where the upper unit has no tab). Each group so joined keeps
# the tap of its lowest unit, leftmost first, and drops the others. Returns
# the bridges and the names of the units without a top tap.
proc kuma::cap_top_joins {units tracks top_only} {
    variable mim_size
    variable mim_pitch_x
    variable mim_pitch_y
    variable cap_bridge_width

    # Units of top-only nets, bottom row first
    set joined [dict create]
    foreach unit $units {
        if {[dict get $unit capacitor] >= 0 && [dict get $unit top] in $top_only} {
            dict set joined [list [dict get $unit row] [dict get $unit column]] $unit
        }
    }

    # Bridges to the right and upward
    set half [expr {$cap_bridge_width / 2}]
    set bridges {}
    dict for {key unit} $joined {
        lassign $key row column
        set net [dict get $unit top]
        set x [dict get $unit x]
        set y [dict get $unit y]
        set right [list $row [expr {$column + 1}]]
        if {[dict exists $joined $right] && [dict get $joined $right top] eq $net} {
            set middle [expr {$y + $mim_size / 2}]
            lappend bridges [list [expr {$x + $mim_size}] [expr {$middle - $half}] \
                [expr {$x + $mim_pitch_x}] [expr {$middle + $half}]]
        }
        set up [list [expr {$row + 1}] $column]
        if {[dict exists $joined $up] && [dict get $joined $up top] eq $net} {
            set track [expr {$x + [dict get $tracks $net]}]
            lappend bridges [list [expr {$track - $half}] [expr {$y + $mim_size}] \
                [expr {$track + $half}] [expr {$y + $mim_pitch_y}]]
        }
    }

    # Groups, each seeded by its first unit in row order
    set joined_names {}
    set seen [dict create]
    dict for {key unit} $joined {
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        set net [dict get $unit top]
        set queue [list $key]
        while {[llength $queue]} {
            set queue [lassign $queue here]
            lassign $here row column
            foreach next [list [list $row [expr {$column + 1}]] [list $row [expr {$column - 1}]] \
                    [list [expr {$row + 1}] $column] [list [expr {$row - 1}] $column]] {
                if {[dict exists $seen $next] || ![dict exists $joined $next]
                        || [dict get $joined $next top] ne $net} {
                    continue
                }
                dict set seen $next 1
                lappend joined_names [dict get $joined $next name]
                lappend queue $next
            }
        }
    }
    return [list $bridges $joined_names]
}

# Full geometry of a plan in um: leaf placements, paint in drawing order,
# pins, straps, devices and the cell box. Unit (0, 0) is the lower left
# ring unit, with its MIM at the origin.
proc kuma::caparray_layout {plan} {
    variable mim_size
    variable mim_plate
    variable mim_pitch_x
    variable mim_pitch_y
    variable cap_strap_top
    variable cap_strap_width
    variable cap_strap_pitch

    set ports [dict get $plan ports]
    set nets [dict get $plan nets]
    set top_only [dict get $plan top_only]
    set grid [dict get $plan grid]
    set rows [expr {[dict get $plan rows] + 2}]
    set columns [expr {[dict get $plan columns] + 2}]
    set tracks [cap_tracks $ports]

    # Units row by row, ring included
    set units {}
    set devices {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set cell -1
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                set cell [lindex $grid [expr {$row - 1}] [expr {$column - 1}]]
            }
            if {$cell < 0} {
                lassign {VSS VSS} top bottom
            } else {
                lassign [lindex $nets $cell] top bottom
            }
            set x [expr {$column * $mim_pitch_x}]
            set y [expr {$row * $mim_pitch_y}]
            lappend units [dict create name U${row}_$column row $row column $column \
                x $x y $y top $top bottom $bottom capacitor $cell]
            lappend devices [list cap_cmim $top $bottom $mim_size $mim_size]
        }
    }

    set box_x0 [expr {-$mim_plate}]
    set box_x1 [expr {($columns - 1) * $mim_pitch_x + $mim_size + $mim_plate}]
    set box_y0 [expr {$cap_strap_top - [llength $ports] * $cap_strap_pitch + $cap_strap_pitch - $cap_strap_width}]
    set box_y1 [expr {($rows - 1) * $mim_pitch_y + $mim_size + $mim_plate}]

    # Taps below each unit. Top plate: TopMetal1 tab, TopVia1 onto a Metal5
    # island, then Via4 and Via3 onto the net's Metal3 track. Bottom plate:
    # Metal5 tab, Via4 and Via3. TopVia1 keeps 1.13 from the MIM (Vmim rule)
    # and Via4 keeps 0.85 (MIM.i in Magic's deck). A unit joined to a tapped
    # neighbour by a bridge has no top tap.
    lassign [cap_top_joins $units $tracks $top_only] metal6 joined
    set metal5 {}
    set metal4 {}
    set via5 {}
    set via4 {}
    set via3 {}
    set reach [dict create]
    foreach unit $units {
        dict with unit {}
        set top_x [expr {$x + [dict get $tracks $top]}]
        set bottom_x [expr {$x + [dict get $tracks $bottom]}]

        # Top plate
        if {$name ni $joined} {
            lappend metal6 [list [expr {$top_x - 0.83}] [expr {$y - 2.08}] [expr {$top_x + 0.83}] [expr {$y + 0.50}]]
            lappend via5 [list [expr {$top_x - 0.31}] [expr {$y - 1.75}] [expr {$top_x + 0.31}] [expr {$y - 1.13}]]
            lappend metal4 [list [expr {$top_x - 0.20}] [expr {$y - 2.80}] [expr {$top_x + 0.20}] [expr {$y - 2.10}]]
            lappend via4 [list [expr {$top_x - 0.10}] [expr {$y - 2.35}] [expr {$top_x + 0.10}] [expr {$y - 2.15}]]
            lappend via3 [list [expr {$top_x - 0.10}] [expr {$y - 2.75}] [expr {$top_x + 0.10}] [expr {$y - 2.55}]]
            dict lappend reach [list $column $top] [expr {$y - 2.50}]
            if {$top eq $bottom} {
                # Dummy: the island runs up into its own bottom plate
                lappend metal5 [list [expr {$top_x - 0.31}] [expr {$y - 2.40}] [expr {$top_x + 0.31}] [expr {$y - 0.50}]]
                continue
            }
            lappend metal5 [list [expr {$top_x - 0.31}] [expr {$y - 2.40}] [expr {$top_x + 0.31}] [expr {$y - 1.13}]]
        }

        # Bottom plate
        lappend metal5 [list [expr {$bottom_x - 0.30}] [expr {$y - 1.10}] [expr {$bottom_x + 0.30}] [expr {$y - 0.50}]]
        lappend metal4 [list [expr {$bottom_x - 0.20}] [expr {$y - 1.50}] [expr {$bottom_x + 0.20}] [expr {$y - 0.80}]]
        lappend via4 [list [expr {$bottom_x - 0.10}] [expr {$y - 1.05}] [expr {$bottom_x + 0.10}] [expr {$y - 0.85}]]
        lappend via3 [list [expr {$bottom_x - 0.10}] [expr {$y - 1.45}] [expr {$bottom_x + 0.10}] [expr {$y - 1.25}]]
        dict lappend reach [list $column $bottom] [expr {$y - 1.20}]
    }

    # Straps, one a net in port order from the top, and the tracks down to
    # them. A top-only strap ends just past its last track.
    set ends [dict create]
    foreach key [dict keys $reach] {
        lassign $key column net
        set x [expr {$column * $mim_pitch_x + [dict get $tracks $net] + 0.30}]
        if {$net in $top_only && (![dict exists $ends $net] || $x > [dict get $ends $net])} {
            dict set ends $net $x
        }
    }
    set straps [dict create]
    set centres [dict create]
    set pins {}
    set metal2 {}
    set metal3 {}
    set via2 {}
    set index 0
    foreach net $ports {
        set centre [expr {$cap_strap_top - $cap_strap_width / 2 - $index * $cap_strap_pitch}]
        set end [expr {[dict exists $ends $net] ? [dict get $ends $net] : $box_x1}]
        set strap [list $box_x0 [expr {$centre - $cap_strap_width / 2}] $end [expr {$centre + $cap_strap_width / 2}]]
        dict set straps $net $strap
        lappend metal2 $strap
        lappend pins [list $net $box_x0 [lindex $strap 1] [expr {$box_x0 + $cap_strap_width}] [lindex $strap 3]]
        dict set centres $net $centre
        incr index
    }
    dict for {key heights} $reach {
        lassign $key column net
        set x [expr {$column * $mim_pitch_x + [dict get $tracks $net]}]
        set centre [dict get $centres $net]
        lappend metal3 [list [expr {$x - 0.15}] [expr {$centre - 0.20}] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$heights]]
        lappend via2 [list [expr {$x - 0.10}] [expr {$centre - 0.10}] [expr {$x + 0.10}] [expr {$centre + 0.10}]]
    }

    # Metal first, then the vias over it, so that no via is painted over
    set paint {}
    foreach layer {metal2 metal3 metal4 metal5 metal6 via2 via3 via4 via5} {
        foreach rectangle [set $layer] {
            lappend paint [list $layer {*}[lmap value $rectangle {expr {round($value * 100) / 100.0}}]]
        }
    }
    return [dict create units $units paint $paint pins $pins straps $straps devices $devices \
        tracks $tracks box [list $box_x0 $box_y0 $box_x1 $box_y1]]
}

# ----------------------------------------------------------------------------
# Drawing (Magic)
# ----------------------------------------------------------------------------

proc kuma::caparray {name args} {
    set plan [caparray_plan $name $args]
    set layout [caparray_layout $plan]
    set command "kuma::caparray $name"

    need_leaf $command cmim_unit
    open_cell $command $name
    if {[catch {
        foreach unit [dict get $layout units] {
            place cmim_unit [dict get $unit name] "" 0 0 [dict get $unit x] [dict get $unit y]
        }
        foreach shape [dict get $layout paint] {
            paint_box {*}$shape
        }
        foreach shape [dict get $layout pins] {
            pin [lindex $shape 0] metal2 {*}[lrange $shape 1 end]
        }
        set box [cell_box]
        foreach value $box planned [dict get $layout box] {
            if {abs($value - $planned) > 0.005} {
                error "$command: drawn box {$box} differs from the planned box {[dict get $layout box]}"
            }
        }
    } message]} {
        drop_cell $name
        error $message
    }

    record $name caparray $name [dict get $layout box] [dict get $plan ports] \
        [dict get $layout devices] [dict get $layout straps]
    return $name
}
