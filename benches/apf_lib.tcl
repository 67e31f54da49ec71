# ----------------------------------------------------------------------------
# apf_lib.tcl  Shared parts of the all-pass filter benches
# ----------------------------------------------------------------------------

namespace eval apf {
    variable pi        3.141592653589793
    variable f0        [expr {1.0 / (2 * $pi * 5e3 * 5e-12)}]
    variable vc_low    0.0
    variable vc_high   5.0
    variable steps     24
    variable rail      0.2
    variable unreached 9.9
    variable load      0.5p
    variable bench     apf
}

proc apf::fail {message} {
    variable bench
    puts stderr "$bench bench: $message"
    exit 1
}

proc apf::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

# Cards of a SPICE file in lower case, continuations joined, includes read
proc apf::read_cards {path {depth 0}} {
    if {$depth > 8} {
        fail "includes nest deeper than 8 at $path"
    }
    if {[catch {open $path r} channel]} {
        fail "can't read netlist $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set texts {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $texts]} {
                fail "continuation line before any card in $path"
            }
            lset texts end "[lindex $texts end] [string range $line 1 end]"
        } else {
            lappend texts $line
        }
    }

    set cards {}
    foreach text $texts {
        regsub {\s\$.*} $text "" text
        regsub {;.*} $text "" text
        regsub -all {\s*=\s*} [string tolower $text] = text
        set words [regexp -all -inline {\S+} $text]
        switch -- [lindex $words 0] {
            .include - .inc {
                set name [string trim [lindex $words 1] {"'}]
                if {[file pathtype $name] ne "absolute"} {
                    set name [file join [file dirname $path] $name]
                }
                lappend cards {*}[read_cards $name [expr {$depth + 1}]]
            }
            .end {
                break
            }
            default {
                lappend cards $words
            }
        }
    }
    return $cards
}

# One element card as a dict: name, kind, nodes, model, params
proc apf::element {words} {
    set name [lindex $words 0]
    set kind [string index $name 0]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params $key $value
        } else {
            lappend positional $word
        }
    }
    switch -- $kind {
        x {
            set count [expr {[llength $positional] - 1}]
        }
        m {
            set count 4
        }
        q {
            set count 3
        }
        k {
            set count 0
        }
        e - g {
            set count [expr {[regexp {^(value|poly|vol|cur)|\(} [lindex $positional 2]] ? 2 : 4}]
        }
        default {
            set count 2
        }
    }
    if {$count < 1 && $kind ne "k" || [llength $positional] < $count + ($kind in {x m})} {
        fail "garbled card: [join $words]"
    }
    return [dict create name $name kind $kind nodes [lrange $positional 0 [expr {$count - 1}]] \
        model [lindex $positional $count] params $params]
}

# Subcircuit table {name {ports cards}} and global nets
proc apf::read_netlist {path} {
    set subckts {}
    set globals {0 gnd}
    set current ""
    foreach words [read_cards $path] {
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    fail ".subckt [lindex $words 1] opens inside .subckt $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    fail ".subckt without a name"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:"} {
                        break
                    }
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                set body {}
            }
            .ends {
                if {$current eq ""} {
                    fail ".ends without .subckt"
                }
                dict set subckts $current [list $ports $body]
                set current ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            default {
                if {[string index [lindex $words 0] 0] ne "." && $current ne ""} {
                    lappend body [element $words]
                }
            }
        }
    }
    if {$current ne ""} {
        fail "netlist ends inside .subckt $current"
    }
    return [dict create subckts $subckts globals $globals]
}

# Leaf devices under a cell, with nets named from the cell's own level
# (top ports and nets as they are, inner nets as INSTANCE/NET)
proc apf::flatten {netlist cell} {
    set subckts [dict get $netlist subckts]
    if {![dict exists $subckts $cell]} {
        fail "netlist holds no .subckt $cell"
    }
    set ports [lindex [dict get $subckts $cell] 0]
    set map {}
    foreach port $ports {
        dict set map $port $port
    }
    return [expand $netlist $cell $map {} 0]
}

proc apf::expand {netlist cell map path depth} {
    if {$depth > 20} {
        fail "subcircuits nest deeper than 20 under $cell"
    }
    set subckts [dict get $netlist subckts]
    set globals [dict get $netlist globals]
    set prefix [expr {[llength $path] ? "[join $path /]/" : ""}]
    set devices {}
    foreach card [lindex [dict get $subckts $cell] 1] {
        set nets {}
        foreach node [dict get $card nodes] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node in $globals} {
                lappend nets $node
            } else {
                lappend nets $prefix$node
            }
        }
        set model [dict get $card model]
        if {[dict get $card kind] eq "x" && [dict exists $subckts $model]} {
            set formal [lindex [dict get $subckts $model] 0]
            if {[llength $formal] != [llength $nets]} {
                fail "[dict get $card name] gives $model [llength $nets] nets for [llength $formal] ports"
            }
            set inner {}
            foreach port $formal net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[expand $netlist $model $inner [concat $path [dict get $card name]] \
                [expr {$depth + 1}]]
        } else {
            lappend devices [dict create path [concat $path [dict get $card name]] \
                kind [dict get $card kind] model $model nets $nets params [dict get $card params]]
        }
    }
    return $devices
}

proc apf::nets_of {devices} {
    set used {}
    foreach device $devices {
        foreach net [dict get $device nets] {
            dict set used $net 1
        }
    }
    return $used
}

# ----------------------------------------------------------------------------
# R_M and C from the netlist
# ----------------------------------------------------------------------------

# Fingers of R_M: sg13_hv_nmos with the gate on RG (VC where RG was merged
# into it) and a channel on a path from XP to XN (VOUT where merged)
proc apf::resistor_network {devices} {
    set used [nets_of $devices]
    if {![dict exists $used xp]} {
        fail "no net XP in the cell"
    }
    set xn [expr {[dict exists $used xn] ? "xn" : "vout"}]
    set gate [expr {[dict exists $used rg] ? "rg" : "vc"}]

    set candidates {}
    foreach device $devices {
        lassign [dict get $device nets] drain control source
        if {[dict get $device model] eq "sg13_hv_nmos" && [llength [dict get $device nets]] == 4 \
                && $control eq $gate && $drain ne $source} {
            lappend candidates $device
        }
    }

    # nets reached from XP through finger channels
    set reached [dict create xp 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $candidates {
            lassign [dict get $device nets] drain - source
            if {[dict exists $reached $drain] != [dict exists $reached $source]} {
                dict set reached $drain 1
                dict set reached $source 1
                set grown 1
            }
        }
    }
    if {![dict exists $reached $xn]} {
        fail "no sg13_hv_nmos fingers with the gate on [string toupper $gate] join XP to [string toupper $xn]"
    }

    set fingers {}
    foreach device $candidates {
        if {[dict exists $reached [lindex [dict get $device nets] 0]]} {
            lappend fingers $device
        }
    }
    set inner [dict keys [dict remove $reached xp $xn]]

    # an inner node of R_M may carry only finger channels and parasitic caps
    foreach device $devices {
        if {$device in $fingers} {
            set nets [list [lindex [dict get $device nets] 1] [lindex [dict get $device nets] 3]]
        } elseif {[dict get $device kind] eq "c"} {
            continue
        } else {
            set nets [dict get $device nets]
        }
        foreach net $nets {
            if {$net in $inner} {
                fail "net $net of R_M also reaches [join [dict get $device path] /]"
            }
        }
    }
    return [dict create xn $xn gate $gate fingers $fingers inner $inner]
}

# Conductance from XP to XN of the finger network, by nodal solution
proc apf::network_conductance {network conductances} {
    set inner [dict get $network inner]
    set count [llength $inner]
    set index {}
    foreach net $inner {
        dict set index $net [dict size $index]
    }
    set row [lrepeat $count 0.0]
    set matrix [lrepeat $count $row]
    set vector $row
    set fixed [dict create xp 1.0 [dict get $network xn] 0.0]

    foreach device [dict get $network fingers] g $conductances {
        lassign [dict get $device nets] drain - source
        foreach {here there} [list $drain $source $source $drain] {
            if {![dict exists $index $here]} {
                continue
            }
            set i [dict get $index $here]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {[dict exists $index $there]} {
                set j [dict get $index $there]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            } else {
                lset vector $i [expr {[lindex $vector $i] + $g * [dict get $fixed $there]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-15} {
            fail "the finger network of R_M is singular at its operating point"
        }
        if {$pivot != $k} {
            set held [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $held
            set held [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $held
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set voltage $row
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $voltage $j]}]
        }
        lset voltage $i [expr {$sum / [lindex $matrix $i $i]}]
    }

    # current leaving XP at 1 V
    set current 0.0
    foreach device [dict get $network fingers] g $conductances {
        lassign [dict get $device nets] drain - source
        foreach {here there} [list $drain $source $source $drain] {
            if {$here ne "xp"} {
                continue
            }
            set far [expr {[dict exists $index $there] ? [lindex $voltage [dict get $index $there]] \
                : [dict get $fixed $there]}]
            set current [expr {$current + $g * (1.0 - $far)}]
        }
    }
    return $current
}

# cap_cmim units on ZP: grounded, upper divider (ZP to RG), lower (RG to VSS)
proc apf::capacitor_units {devices gate} {
    set units [dict create grounded {} upper {} lower {}]
    foreach device $devices {
        if {[dict get $device model] ne "cap_cmim"} {
            continue
        }
        set nets [lsort [dict get $device nets]]
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                fail "cap_cmim [join [dict get $device path] /] has no $key"
            }
        }
        set size [list [dict get $params w] [dict get $params l]]
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {$nets eq [lsort [list zp vss]]} {
            set part grounded
        } elseif {$gate eq "rg" && $nets eq [lsort [list zp rg]]} {
            set part upper
        } elseif {$gate eq "rg" && $nets eq [lsort [list rg vss]]} {
            set part lower
        } elseif {"zp" in $nets} {
            fail "cap_cmim [join [dict get $device path] /] joins ZP to [lsearch -inline -not $nets zp]"
        } else {
            continue
        }
        for {set index 0} {$index < $count} {incr index} {
            dict lappend units $part $size
        }
    }
    if {![llength [dict get $units grounded]] && ![llength [dict get $units upper]]} {
        fail "no cap_cmim units on ZP"
    }
    return $units
}

# C seen by ZP: the divider loads it through its series value (review S2)
proc apf::capacitance {grounded upper lower} {
    if {$upper > 0 && $lower > 0} {
        return [expr {$grounded + $upper * $lower / ($upper + $lower)}]
    }
    return $grounded
}

# ----------------------------------------------------------------------------
# Figures of a sweep or a waveform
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

# Least and greatest of a column from low to high, edges interpolated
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

# Frequency of the first sign change, or empty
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

# Amplitudes of harmonics 1 to count of samples spanning whole periods of
# points samples each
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

# THD in dB from harmonic amplitudes, the fundamental first
proc apf::thd_db {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {![string is double -strict $fundamental] || $fundamental <= 0} {
        fail "no fundamental at the output"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {10 * log10(max($power, 1e-30) / ($fundamental * $fundamental))}]
}

# ----------------------------------------------------------------------------
# Run setup and deck
# ----------------------------------------------------------------------------

proc apf::start {name arguments} {
    variable bench $name
    global env
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh benches/apf_$name.tcl CELL \[inv|ninv\]"
    }
    lassign $arguments cell filter
    if {$filter eq ""} {
        if {[string match -nocase *ninv* $cell]} {
            set filter ninv
        } elseif {[string match -nocase *inv* $cell]} {
            set filter inv
        }
    }
    if {$filter ni {inv ninv}} {
        fail "filter type of $cell is inv or ninv"
    }
    foreach key {DIR HEADER NETLIST VDD} {
        if {![info exists env(SIGNOFF_$key)] || $env(SIGNOFF_$key) eq ""} {
            fail "SIGNOFF_$key is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is not a voltage: $vdd"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        fail "no folder $env(SIGNOFF_DIR)"
    }
    foreach key {HEADER NETLIST} {
        if {![file readable $env(SIGNOFF_$key)]} {
            fail "can't read SIGNOFF_$key $env(SIGNOFF_$key)"
        }
    }

    set netlist [read_netlist $env(SIGNOFF_NETLIST)]
    set cell [string tolower $cell]
    set devices [flatten $netlist $cell]
    set ports [lindex [dict get $netlist subckts $cell] 0]
    if {$ports ne {vdd vss ref ibias vin vc vout}} {
        fail "$cell has ports [join $ports], not VDD VSS REF IBIAS VIN VC VOUT"
    }
    if {![dict exists [nets_of $devices] zp]} {
        fail "no net ZP in $cell"
    }
    return [dict create cell $cell filter $filter vdd $vdd ref [expr {$vdd / 2.0}] \
        dir [file normalize $env(SIGNOFF_DIR)] header [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] devices $devices]
}

# VC search on the sign of Re(H) at f0. Re(H) is negative below the tuned
# VC for filter I and positive for filter II. A probe whose Zp has left REF
# by more than the rail margin counts as below, because R_M is then too
# weak to hold the Zp integrator. Leaves kuma_ok and kuma_vc.
proc apf::tune_control {run} {
    variable f0
    variable vc_low
    variable vc_high
    variable steps
    variable rail
    variable unreached
    set side [expr {[dict get $run filter] eq "inv" ? -1 : 1}]
    set probe [list \
        "alter vvc dc = kuma_vc" \
        "op" \
        "let kuma_zp = v(xdut.zp)" \
        "ac lin 1 $f0 $f0" \
        "let kuma_re = real(v(vout) / v(vin))" \
        "let kuma_low = (abs(kuma_zp - kuma_ref) gt $rail) or (kuma_re * kuma_side gt 0)" \
        {echo "kuma probe $&kuma_vc $&kuma_zp $&kuma_re $&kuma_low"}]
    set lines [list \
        "let kuma_ref = [dict get $run ref]" \
        "let kuma_side = $side" \
        "let kuma_lo = $vc_low" \
        "let kuma_hi = $vc_high" \
        "let kuma_vc = $vc_low" \
        "let kuma_zp = 0" \
        "let kuma_re = 0" \
        "let kuma_low = 0" \
        "let kuma_ok = 1" \
        "let kuma_step = 0"]
    lappend lines {*}$probe "if kuma_low eq 0" "let kuma_ok = 0" "end"
    lappend lines "let kuma_vc = kuma_hi" {*}$probe "if kuma_low" "let kuma_ok = 0" "end"
    lappend lines "if kuma_ok" "while kuma_step lt $steps" "let kuma_vc = (kuma_lo + kuma_hi) / 2" \
        {*}$probe "if kuma_low" "let kuma_lo = kuma_vc" "else" "let kuma_hi = kuma_vc" "end" \
        "let kuma_step = kuma_step + 1" "end" "let kuma_vc = (kuma_lo + kuma_hi) / 2" \
        "else" "let kuma_vc = $unreached" "end" "print kuma_ok kuma_vc"
    return $lines
}

# Deck around the cell, written to the run folder; source is the VIN card
proc apf::write_deck {run source elements control} {
    variable load
    variable bench
    set vdd [dict get $run vdd]
    set lines [list \
        "* $bench bench of [dict get $run cell]" \
        ".include \"[dict get $run header]\"" \
        ".include \"[dict get $run netlist]\"" \
        "" \
        "Xdut VDD VSS REF IBIAS VIN VC VOUT [dict get $run cell]" \
        "" \
        "Vvdd  VDD   0     $vdd" \
        "Vvss  VSS   0     0" \
        "Vref  REF   0     [dict get $run ref]" \
        "Ibias VDD   IBIAS 10u" \
        "Vvc   VC    0     0" \
        "Cload VOUT  0     $load" \
        $source \
        {*}$elements \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        {*}[tune_control $run] \
        {*}$control \
        "echo kuma_done" \
        ".endc" \
        ".end"]
    set path [file join [dict get $run dir] $bench.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Runs ngspice on the deck in its own folder and returns {name value} of the
# lines PREFIX_name = value. A non-zero exit, an error line, a line matching
# EXTRA, or no PREFIX_done line fails the run.
proc apf::run_deck {deck prefix {extra ""}} {
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    if {[catch {open $log r} channel]} {
        fail "ngspice left no log: $message"
    }
    set text [read $channel]
    close $channel
    set pattern {(?i)^\s*(error|fatal)\M|error:|simulation\(s\) aborted|timestep too small|no such vector|no such command|not a valid|undefined parameter|unable to open|too (few|many) parameters|could not find|unknown subckt}
    foreach line [split $text \n] {
        if {[regexp $pattern $line] || ($extra ne "" && [regexp $extra $line])} {
            fail "ngspice: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        fail "ngspice stopped: $message (see $log)"
    }
    if {![regexp -line "^${prefix}_done" $text]} {
        fail "ngspice did not finish the deck (see $log)"
    }
    set values {}
    foreach {- name value} [regexp -all -line -inline "^(${prefix}_\\w+)\\s*=\\s*(\\S+)" $text] {
        dict set values $name $value
    }
    return $values
}

# Runs the bench's deck, which it wrote as RUNDIR/BENCH.sp
proc apf::simulate {run deck} {
    return [run_deck $deck kuma]
}

# Tuned VC, or the unreached mark; figures that need a tuned filter print
# as failed in that case
proc apf::tuned {values names} {
    variable unreached
    foreach key {kuma_ok kuma_vc} {
        if {![dict exists $values $key]} {
            fail "the tuning search printed no $key"
        }
    }
    if {[dict get $values kuma_ok] != 0} {
        figure vc_f0 [dict get $values kuma_vc]
        return 1
    }
    variable bench
    puts stderr "$bench bench: no VC from $apf::vc_low V to $apf::vc_high V brackets f0"
    figure vc_f0 $unreached
    foreach name $names {
        puts "$name = failed"
    }
    return 0
}

proc apf::value {values name} {
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        fail "ngspice printed no number for $name"
    }
    return [dict get $values $name]
}

# Columns of a wrdata file with a header line
proc apf::read_columns {run name} {
    set path [file join [dict get $run dir] $name]
    if {[catch {open $path r} channel]} {
        fail "no data file $name"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        foreach number $row {
            if {![string is double -strict $number]} {
                fail "garbled data in $name: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "$name holds too few rows"
    }
    return $rows
}
