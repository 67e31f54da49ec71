# ----------------------------------------------------------------------------
# guard.tcl  kuma::guard, a closed tap ring around one structure
# ----------------------------------------------------------------------------

# Ring geometry in um: the inner edge sits gap outside the structure box, and
# both sides are stretched to whole tap segments.
proc kuma::ring_plan {box gap} {
    variable tap_length
    variable tap_width
    lassign $box x0 y0 x1 y1
    set inner_x0 [expr {floor(($x0 - $gap) * 100) / 100.0}]
    set inner_y0 [expr {floor(($y0 - $gap) * 100) / 100.0}]
    set outer_x0 [expr {$inner_x0 - $tap_width}]
    set outer_y0 [expr {$inner_y0 - $tap_width}]
    set across [expr {int(ceil(($x1 + $gap + $tap_width - $outer_x0) / $tap_length - 1e-9))}]
    set up [expr {int(ceil(($y1 + $gap - $inner_y0) / $tap_length - 1e-9))}]
    set inner_x1 [expr {$outer_x0 + $across * $tap_length - $tap_width}]
    set inner_y1 [expr {$inner_y0 + $up * $tap_length}]
    return [dict create across $across up $up \
        outer [list $outer_x0 $outer_y0 [expr {$inner_x1 + $tap_width}] [expr {$inner_y1 + $tap_width}]] \
        inner [list $inner_x0 $inner_y0 $inner_x1 $inner_y1]]
}

# Deletes everything in the band between the outer and inner ring edges.
# The band holds the ring alone, because ring_plan keeps its inner edge at
# least the gap outside the structure box.
proc kuma::clear_ring {ring} {
    lassign [dict get $ring outer] outer_x0 outer_y0 outer_x1 outer_y1
    lassign [dict get $ring inner] inner_x0 inner_y0 inner_x1 inner_y1
    select clear
    foreach side [list \
        [list $outer_x0 $outer_y0 $outer_x1 $inner_y0] \
        [list $outer_x0 $inner_y1 $outer_x1 $outer_y1] \
        [list $outer_x0 $inner_y0 $inner_x0 $inner_y1] \
        [list $inner_x1 $inner_y0 $outer_x1 $inner_y1]] {
        box {*}[lmap value $side {um $value}]
        select more area
    }
    delete
    select clear
}

proc kuma::guard {name args} {
    variable tap_length
    variable tap_width
    variable structures

    set command "kuma::guard $name"
    set options [options $command {type ptap gap 1.0} $args]
    set record [structure $name]
    if {[dict get $options type] ne "ptap"} {
        error "$command: unknown ring type \"[dict get $options type]\" (known: ptap)"
    }
    if {![string is double -strict [dict get $options gap]] || [dict get $options gap] < 1.0} {
        error "$command: -gap must be at least 1.0 um, not \"[dict get $options gap]\""
    }
    if {[llength [dict get $record ring]]} {
        error "$command: structure has a ring already"
    }

    set ring [ring_plan [dict get $record box] [dict get $options gap]]
    lassign [dict get $ring inner] inner_x0 inner_y0 inner_x1 inner_y1
    lassign [dict get $ring outer] outer_x0 outer_y0 outer_x1 outer_y1

    # Nothing is drawn unless the structure cell and the tap leaf are there
    need_cell $command [dict get $record cell]
    need_leaf $command tap_unit

    begin $command
    load [dict get $record cell] -silent
    snap internal
    if {[catch {
        # Bottom and top rows of segments
        for {set index 0} {$index < [dict get $ring across]} {incr index} {
            set x [expr {$outer_x0 + $index * $tap_length}]
            place tap_unit RB$index "" 0 0 $x $outer_y0
            place tap_unit RT$index "" 0 0 $x $inner_y1
        }

        # Side columns, turned so that the strip runs upward
        for {set index 0} {$index < [dict get $ring up]} {incr index} {
            set y [expr {$inner_y0 + ($index + 1) * $tap_length}]
            place tap_unit RL$index 90 0 0 $outer_x0 $y
            place tap_unit RR$index 90 0 0 $inner_x1 $y
        }

        # Metal1 loop over the strips joins the corners; VSS pin on the bottom
        set near [expr {$tap_width / 4}]
        set far [expr {3 * $tap_width / 4}]
        paint_box metal1 [expr {$outer_x0 + $near}] [expr {$outer_y0 + $near}] [expr {$outer_x1 - $near}] [expr {$outer_y0 + $far}]
        paint_box metal1 [expr {$outer_x0 + $near}] [expr {$outer_y1 - $far}] [expr {$outer_x1 - $near}] [expr {$outer_y1 - $near}]
        paint_box metal1 [expr {$outer_x0 + $near}] [expr {$outer_y0 + $near}] [expr {$outer_x0 + $far}] [expr {$outer_y1 - $near}]
        paint_box metal1 [expr {$outer_x1 - $far}] [expr {$outer_y0 + $near}] [expr {$outer_x1 - $near}] [expr {$outer_y1 - $near}]
        pin VSS metal1 [expr {$outer_x0 + $tap_width}] [expr {$outer_y0 + $near}] \
            [expr {$outer_x0 + $tap_width + 0.60}] [expr {$outer_y0 + $far}]

        # VSS strap on Metal2 over the bottom row, so a stack can reach the ring
        set strap [list $outer_x0 [expr {$outer_y0 + $near}] $outer_x1 [expr {$outer_y0 + $far}]]
        paint_box metal2 {*}$strap
        set via [expr {$kuma::via_size / 2}]
        set middle [expr {$outer_y0 + $tap_width / 2}]
        for {set x [expr {$outer_x0 + 0.60}]} {$x < $outer_x1 - 0.60} {set x [expr {$x + 1.0}]} {
            paint_box via1 [expr {$x - $via}] [expr {$middle - $via}] [expr {$x + $via}] [expr {$middle + $via}]
        }
    } message]} {
        if {[catch {clear_ring $ring} problem]} {
            error "$message (the partial ring could not be removed: $problem)"
        }
        forget_unread
        error $message
    }

    dict set structures $name ring_strap $strap
    dict set structures $name ring [dict get $ring outer]
    return $name
}
