# ----------------------------------------------------------------------------
# apf_measure.tcl  Figures of an AC sweep or a waveform
# ----------------------------------------------------------------------------

# A column at frequency f, linear in log f
proc apf::interpolate {frequency column f} {
    set last [expr {[llength $frequency] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set low [lindex $frequency $i]
        set high [lindex $frequency $i+1]
        if {$f >= $low && $f <= $high} {
            set weight [expr {log($f / $low) / log($high / $low)}]
            return [expr {[lindex $column $i] + $weight * ([lindex $column $i+1] - [lindex $column $i])}]
        }
    }
    fail "the sweep does not reach [format %g $f] Hz"
}

# Least and greatest from low to high, edges interpolated
proc apf::extremes {frequency column low high} {
    set band [list [interpolate $frequency $column $low] [interpolate $frequency $column $high]]
    foreach f $frequency value $column {
        if {$f > $low && $f < $high} {
            lappend band $value
        }
    }
    set band [lsort -real $band]
    return [list [lindex $band 0] [lindex $band end]]
}

# First sign change, or empty
proc apf::first_crossing {frequency column} {
    for {set i 0} {$i < [llength $column] - 1} {incr i} {
        set a [lindex $column $i]
        set b [lindex $column $i+1]
        if {$a * $b <= 0 && $a != $b} {
            set low [lindex $frequency $i]
            set high [lindex $frequency $i+1]
            return [expr {$low * pow($high / $low, $a / ($a - $b))}]
        }
    }
    return ""
}

# Amplitudes of harmonics 1 to count, over whole periods of points samples
proc apf::harmonics {samples points count} {
    variable pi
    set total [llength $samples]
    if {$total < $points || $total % $points} {
        fail "$total samples are not whole periods of $points"
    }
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set cosine 0.0
        set sine 0.0
        set i 0
        foreach value $samples {
            set angle [expr {2 * $pi * $harmonic * $i / $points}]
            set cosine [expr {$cosine + $value * cos($angle)}]
            set sine [expr {$sine + $value * sin($angle)}]
            incr i
        }
        lappend amplitudes [expr {2.0 * hypot($cosine, $sine) / $total}]
    }
    return $amplitudes
}

# THD in dB, the fundamental first
proc apf::thd_db {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {![finite $fundamental] || $fundamental <= 0} {
        fail "no fundamental at the output"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {10 * log10(max($power, 1e-30) / ($fundamental * $fundamental))}]
}

# Largest peak-to-peak of a column over windows {from to} of the first
# column, each window holding at least two rows
proc apf::swing {rows column windows} {
    set largest 0.0
    foreach window $windows {
        lassign $window from to
        set low ""
        set high ""
        set count 0
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $from || $time > $to} {
                continue
            }
            set value [lindex $row $column]
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                fail "no finite value at [format %g $time] s: $row"
            }
            if {$low eq "" || $value < $low} {
                set low $value
            }
            if {$high eq "" || $value > $high} {
                set high $value
            }
            incr count
        }
        if {$count < 2} {
            fail "[format %g $from] s to [format %g $to] s holds $count samples"
        }
        set largest [expr {max($largest, $high - $low)}]
    }
    return $largest
}
