# ----------------------------------------------------------------------------
# strings.tcl  Series strings of unit fingers for typed netlists
# ----------------------------------------------------------------------------

# Cards of UNITS units, each two strings of SERIES fingers from LOW up to
# HIGH, appended to the list LINES and numbered on from INDEX. Inner nodes
# read HIGH__u<unit><half><step>, as kuma names them.
proc strings {lines_name index_name units series low high gate body model} {
    upvar 1 $lines_name lines $index_name index
    for {set unit 0} {$unit < $units} {incr unit} {
        foreach half {a b} {
            set below $low
            for {set step 1} {$step <= $series} {incr step} {
                set above [expr {$step == $series ? $high : "${high}__u${unit}${half}$step"}]
                lappend lines "XM[incr index] $above $gate $below $body $model w=3.6u l=0.72u ng=1"
                set below $above
            }
        }
    }
}
