# ----------------------------------------------------------------------------
# size.tcl  kuma::size, R_M and capacitor counts of the filter
# ----------------------------------------------------------------------------

namespace eval kuma {
    # Finger bias of the triode table and the range of VC
    variable size_ref   1.65
    variable size_vmax  3.3

    # Limits
    variable size_max_fingers 200
}

# ----------------------------------------------------------------------------
# Triode table
# ----------------------------------------------------------------------------

# Reads kuma/data/unit_triode.tsv into corner -> {uncox vt cgg}, in table
# order, with cgg in F. Any line that does not parse stops the read.
proc kuma::read_triode {command file} {
    if {[catch {open $file} channel]} {
        error "$command: cannot read the triode table \"$file\""
    }
    set lines [split [read $channel] \n]
    close $channel

    set rows [dict create]
    set header {corner process temp_c uncox_a_v2 vt_v cgg_ff}
    set seen 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {!$seen} {
            if {$fields ne $header} {
                error "$command: $file line $number is not the header \"[join $header]\""
            }
            set seen 1
            continue
        }
        if {[llength $fields] != 6} {
            error "$command: $file line $number holds [llength $fields] fields, not 6"
        }
        lassign $fields corner process temp uncox vt cgg
        if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
            error "$command: $file line $number has a bad corner name \"$corner\""
        }
        if {[dict exists $rows $corner]} {
            error "$command: $file line $number repeats corner $corner"
        }
        foreach {key value} [list uncox $uncox vt $vt cgg $cgg temp $temp] {
            if {![is_number $value]} {
                error "$command: $file line $number has a bad $key \"$value\""
            }
        }
        if {$uncox <= 0 || $cgg < 0} {
            error "$command: $file line $number needs uncox above 0 and cgg of at least 0"
        }
        dict set rows $corner [dict create uncox [expr {double($uncox)}] vt [expr {double($vt)}] \
            cgg [expr {$cgg * 1e-15}]]
    }
    if {![dict size $rows]} {
        error "$command: the triode table \"$file\" holds no corner"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Option checks
# ----------------------------------------------------------------------------

# Plain decimal notation only, so that hex, NaN and Inf are refused.
proc kuma::is_number {value} {
    return [expr {[regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value] &&
        abs(double($value)) < 1e300}]
}

# A number above low and below high; a bound named in closed is allowed
# itself, and an empty bound is open.
proc kuma::check_real {command key value low high {closed {}}} {
    set words {}
    set fail [expr {![is_number $value]}]
    if {$low ne ""} {
        set shut [expr {"low" in $closed}]
        lappend words [expr {$shut ? "at least $low" : "above $low"}]
        set fail [expr {$fail || ($shut ? $value < $low : $value <= $low)}]
    }
    if {$high ne ""} {
        set shut [expr {"high" in $closed}]
        lappend words [expr {$shut ? "at most $high" : "below $high"}]
        set fail [expr {$fail || ($shut ? $value > $high : $value >= $high)}]
    }
    if {$fail} {
        error "$command: -$key must be a number [join $words { and }], not \"$value\""
    }
    return [expr {double($value)}]
}

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

# Whether kuma::caparray can place the counts about one centroid.
proc kuma::size_centroid {counts} {
    variable size_centroids
    if {![info exists size_centroids]} {
        set size_centroids [dict create]
    }
    if {![dict exists $size_centroids $counts]} {
        set shape [cap_shape [tcl::mathop::+ {*}$counts]]
        dict set size_centroids $counts [expr {![catch {cap_centroid size $counts {*}$shape}]}]
    }
    return [dict get $size_centroids $counts]
}

# Upper and lower unit counts from Zp to the gate and from the gate to VSS.
# The smallest total whose k lies within the tolerance is taken, nearest k
# first inside it, to keep the divider's load on Zp small. Returns {} when
# no total up to the limit has one. R_M's own gate capacitance couples to
# its channel, which carries v(Zp)/2, not to ground, so
# k = (2 Cu + Cchannel) / (Cu + Cl + Cchannel + Cwire); the study measured
# this within 2 % where a grounded gate load read 15 % low. A FIXED pair of
# counts is taken as it is, whatever its k.
proc kuma::size_divider {k tolerance unit channel wire most {fixed {}}} {
    if {[llength $fixed]} {
        lassign $fixed upper lower
        set got [expr {(2.0 * $upper * $unit + $channel) / (($upper + $lower) * $unit + $channel + $wire)}]
        return [list $upper $lower [expr {abs($got - $k) / $k}] $got]
    }
    for {set total 2} {$total <= $most} {incr total} {
        set best {}
        for {set upper 1} {$upper < $total} {incr upper} {
            set lower [expr {$total - $upper}]
            set got [expr {(2.0 * $upper * $unit + $channel) / ($total * $unit + $channel + $wire)}]
            set miss [expr {abs($got - $k) / $k}]
            if {$miss > $tolerance || ![size_centroid [list $upper $lower]]} continue
            if {$best eq "" || $miss < [lindex $best 2]} {
                set best [list $upper $lower $miss $got]
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# f0 comes from the article's R and C. C is whole MIM units. The divider's
# series capacitance adds to C at Zp, and R_M's own gate adds to the
# divider's lower plate, so each S and P is tried with its own divider, or
# with the one that -divider fixes.
# Conductance of S x P is 2 P g1 / S, g1 = uncox (W/L) (VC - REF - vt).
# The filter tunes R to rscale / (2 pi f0 C at Zp), because the conveyor's
# ports and the lead across R_M move f0 away from 1/(2 pi R C).
proc kuma::size {args} {
    variable here
    variable unit_w
    variable unit_l
    variable mim_max_units
    variable size_ref
    variable size_vmax
    variable size_max_fingers

    set command kuma::size
    set options [options $command [dict create r 5000 c 5e-12 cunit 125.12e-15 \
        table [file join $here data unit_triode.tsv] corner ss_hot vc 3.2 k 1.15 cgate "" \
        fingers 24 divider "" dividerunits 40 ktol 0.05 series "" rscale 1.0 quiet flag] $args]
    dict with options {}

    # Options
    set r [check_real $command r $r 0 ""]
    set c [check_real $command c $c 0 ""]
    set cunit [check_real $command cunit $cunit 0 ""]
    set vc [check_real $command vc $vc 0 $size_vmax high]
    set k [check_real $command k $k 0 2]
    set rscale [check_real $command rscale $rscale 0 2 high]
    if {$cgate eq ""} {
        error "$command: -cgate is needed (gate wiring in F, 0 for none)"
    }
    set cgate [check_real $command cgate $cgate 0 "" low]
    set ktol [check_real $command ktol $ktol 0 0.5 high]
    check_count $command fingers $fingers 2
    if {$fingers > $size_max_fingers} {
        error "$command: -fingers $fingers is more than the limit of $size_max_fingers"
    }
    if {$series ne ""} {
        check_count $command series $series 1
        if {2 * $series > $fingers} {
            error "$command: -series $series needs [expr {2 * $series}] fingers, more than -fingers $fingers"
        }
    }
    check_count $command dividerunits $dividerunits 2
    if {$dividerunits > $mim_max_units} {
        error "$command: -dividerunits $dividerunits is more than the limit of $mim_max_units units"
    }
    if {$divider ne ""} {
        if {![string is list $divider] || [llength $divider] != 2} {
            error "$command: -divider takes two unit counts, upper and lower, not \"$divider\""
        }
        foreach count $divider {
            check_count $command divider $count 1
        }
        set sum [tcl::mathop::+ {*}$divider]
        if {$sum > $mim_max_units} {
            error "$command: -divider {$divider} is $sum units, more than the limit of $mim_max_units"
        }
        if {![size_centroid $divider]} {
            error "$command: -divider {$divider} has no common centroid in kuma::caparray"
        }
    }
    set units [expr {round($c / $cunit)}]
    if {$units < 1 || $units > $mim_max_units} {
        error "$command: -c $c is $units units of $cunit F, outside 1 to $mim_max_units"
    }
    set rows [read_triode $command $table]
    if {![dict exists $rows $corner]} {
        error "$command: corner \"$corner\" is not in $table (known: [join [dict keys $rows] {, }])"
    }

    # Capacitor and target
    set pi [expr {acos(-1)}]
    set f0 [expr {1.0 / (2 * $pi * $r * $c)}]
    set drawn [expr {$units * $cunit}]
    set ratio [expr {$unit_w / $unit_l}]
    dict with rows $corner {}

    # S and P: VC at the corner nearest the target, fewest fingers on a tie
    set best {}
    set closest {}
    set first [expr {$series eq "" ? 1 : $series}]
    set last [expr {$series eq "" ? $fingers / 2 : $series}]
    for {set series $first} {$series <= $last} {incr series} {
        for {set parallel 1} {2 * $series * $parallel <= $fingers} {incr parallel} {
            set count [expr {2 * $series * $parallel}]
            set load [expr {$cgate + $count * $cgg}]
            set split [size_divider $k $ktol $cunit [expr {$count * $cgg}] $cgate $dividerunits $divider]
            if {$split eq ""} {
                if {$closest eq ""} {
                    set closest [list $series $parallel $load]
                }
                continue
            }
            lassign $split upper lower
            set series_c [expr {$upper * $cunit * ($lower * $cunit + $load) / (($upper + $lower) * $cunit + $load)}]
            set total [expr {$drawn + $series_c}]
            set target [expr {$rscale / (2 * $pi * $f0 * $total)}]
            set finger [expr {$series / (2.0 * $parallel * $target)}]
            set got [expr {$size_ref + $vt + $finger / ($uncox * $ratio)}]
            set distance [expr {abs($got - $vc)}]
            if {$best eq "" || $distance < [dict get $best distance] - 1e-9 ||
                (abs($distance - [dict get $best distance]) <= 1e-9 && $count < [dict get $best fingers])} {
                set best [dict create series $series parallel $parallel fingers $count load $load \
                    split $split series_c $series_c total $total target $target finger $finger distance $distance]
            }
        }
    }
    if {$best eq ""} {
        lassign $closest series parallel load
        error "$command: no divider up to $dividerunits units gives k = $k within [format %g [expr {$ktol * 100}]] %\
            for any R_M, even $series x $parallel with [format %.1f [expr {$load * 1e15}]] fF at the gate"
    }

    # VC at every corner for the chosen S and P
    set finger [dict get $best finger]
    set reach [dict create]
    set unreachable {}
    dict for {name row} $rows {
        set value [expr {$size_ref + [dict get $row vt] + $finger / ([dict get $row uncox] * $ratio)}]
        dict set reach $name $value
        if {$value < 0 || $value > $size_vmax} {
            lappend unreachable $name
        }
    }

    lassign [dict get $best split] upper lower miss k_got
    set result [dict create f0 $f0 c_units $units c_drawn $drawn \
        divider [list $upper $lower] k_divider $k_got c_gate [dict get $best load] \
        c_divider [dict get $best series_c] c_zp [dict get $best total] \
        r_target [dict get $best target] r_scale $rscale corner $corner \
        series [dict get $best series] parallel [dict get $best parallel] fingers [dict get $best fingers] \
        g_finger $finger vc $reach unreachable $unreachable]

    # Report
    if {!$quiet} {
        puts [format "kuma::size  f0 %.4f MHz, C %d units (%.4f pF)" [expr {$f0 / 1e6}] $units [expr {$drawn * 1e12}]]
        puts [format "kuma::size  divider %d + %d units%s, k %.3f with %.1f fF at the gate, C at Zp %.4f pF" \
            $upper $lower [expr {$divider eq "" ? "" : " (fixed)"}] $k_got [expr {[dict get $best load] * 1e15}] [expr {[dict get $best total] * 1e12}]]
        puts [format "kuma::size  R_M %d in series x %d in parallel (%d fingers), R %.1f ohm (%.3f of 1/(2 pi f0 C))" \
            [dict get $best series] [dict get $best parallel] [dict get $best fingers] [dict get $best target] $rscale]
        dict for {name value} $reach {
            puts [format "kuma::size  %-8s VC %.3f V%s" $name $value [expr {$name in $unreachable ? "  cannot reach f0" : ""}]]
        }
        if {![llength $unreachable]} {
            puts "kuma::size  every corner reaches f0 inside 0 to $size_vmax V"
        }
    }
    return $result
}
