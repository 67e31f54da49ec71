# ----------------------------------------------------------------------------
# apf_ngspice.tcl  Bench setup, deck, ngspice run and its output
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Setup and deck
# ----------------------------------------------------------------------------

# Checks the run's SIGNOFF_ variables and returns the supply voltage
proc apf::environment {} {
    global env
    foreach key {DIR HEADER NETLIST VDD CORNER} {
        if {![info exists env(SIGNOFF_$key)] || $env(SIGNOFF_$key) eq ""} {
            fail "SIGNOFF_$key is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![finite $vdd] || $vdd <= 0} {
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
    return $vdd
}

proc apf::start {name arguments} {
    variable bench $name
    global env

    # Arguments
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

    set vdd [environment]

    # Cell
    set netlist [read_netlist $env(SIGNOFF_NETLIST)]
    set cell [string tolower $cell]
    set devices [flatten $netlist $cell]
    set ports [dict get $netlist subckts $cell ports]
    if {$ports ne {vdd vss ref ibias vin vc vout}} {
        fail "$cell has ports [join $ports], not VDD VSS REF IBIAS VIN VC VOUT"
    }
    if {![dict exists [nets_of $devices] zp]} {
        fail "no net ZP in $cell"
    }

    # VC table
    variable table
    if {[info exists env(APF_VC_TABLE)] && $env(APF_VC_TABLE) ne ""} {
        set table [file normalize $env(APF_VC_TABLE)]
    }
    set corner $env(SIGNOFF_CORNER)
    set table_vc [table_vc [read_table $table] $cell $corner]

    # A wider window lets a table generator search without the end probes
    variable window
    if {[info exists env(APF_VC_WINDOW)] && $env(APF_VC_WINDOW) ne ""} {
        set window $env(APF_VC_WINDOW)
        if {![finite $window] || $window <= 0 || $window > 1} {
            fail "APF_VC_WINDOW is not a window of more than 0 V and at most 1 V: $window"
        }
    }

    # Start values
    variable start
    if {[info exists env(APF_START_LIB)] && $env(APF_START_LIB) ne ""} {
        set start [file normalize $env(APF_START_LIB)]
    }
    set section [start_section $start $cell $corner]

    return [dict create cell $cell filter $filter vdd $vdd ref [expr {$vdd / 2.0}] \
        dir [file normalize $env(SIGNOFF_DIR)] header [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] devices $devices \
        corner $corner table $table table_vc $table_vc fixed 0 stale 0 \
        start $start section $section]
}

# VC search on the sign of Re(H) at f0. Re(H) is negative below the tuned
# VC for filter I and positive for filter II. A probe whose Zp has left REF
# by more than the rail margin counts as below, because R_M is then too
# weak to hold the Zp integrator. Leaves kuma_ok, kuma_vc and kuma_probes.
proc apf::tune_control {run} {
    variable vc_low
    variable vc_high
    variable window
    variable steps
    variable unreached
    set lines [list \
        "let kuma_ref = [dict get $run ref]" \
        "let kuma_side = [expr {[dict get $run filter] eq "inv" ? -1 : 1}]" \
        "let kuma_vc = $vc_low" \
        "let kuma_zp = 0" \
        "let kuma_re = 0" \
        "let kuma_f = 0" \
        "let kuma_low = 0" \
        "let kuma_ok = 1" \
        "let kuma_step = 0" \
        "let kuma_probes = 0" \
        "let kuma_lo = $vc_low" \
        "let kuma_hi = $vc_high" \
        "let kuma_flo = 0" \
        "let kuma_fhi = 0" \
        "let kuma_moved = 0" \
        "let kuma_stall = 0" \
        "let kuma_width = 0" \
        "let kuma_window = 0" \
        "let kuma_open = 0"]
    set table_vc [dict get $run table_vc]

    # Sample at the table's VC, no search
    if {[dict get $run fixed]} {
        lappend lines "let kuma_vc = $table_vc" "print kuma_ok kuma_vc kuma_probes"
        return $lines
    }

    # Window around the table's VC
    if {$table_vc ne ""} {
        set low [expr {max($table_vc - $window, $vc_low)}]
        set high [expr {min($table_vc + $window, $vc_high)}]
        lappend lines "let kuma_vc = $low" {*}[probe_control] \
            "let kuma_lo = kuma_vc" "let kuma_flo = kuma_f" "let kuma_window = kuma_low" \
            "let kuma_vc = $high" {*}[probe_control] \
            "let kuma_hi = kuma_vc" "let kuma_fhi = kuma_f" \
            "if kuma_low" "let kuma_window = 0" "end" \
            "if kuma_window" {*}[window_control] "end"
    }

    # Full search, as the fallback
    lappend lines "if kuma_window eq 0" \
        "let kuma_lo = $vc_low" "let kuma_hi = $vc_high" \
        "let kuma_vc = kuma_lo" {*}[probe_control] "if kuma_low eq 0" "let kuma_ok = 0" "end" \
        "let kuma_vc = kuma_hi" {*}[probe_control] "if kuma_low" "let kuma_ok = 0" "end" \
        "if kuma_ok" "while kuma_step lt $steps" "let kuma_vc = (kuma_lo + kuma_hi) / 2" \
        {*}[probe_control] "if kuma_low" "let kuma_lo = kuma_vc" "else" "let kuma_hi = kuma_vc" "end" \
        "let kuma_step = kuma_step + 1" "end" "let kuma_vc = (kuma_lo + kuma_hi) / 2" \
        "else" "let kuma_vc = $unreached" "end" \
        "end" \
        "print kuma_ok kuma_vc kuma_probes kuma_window kuma_open"
    return $lines
}

# One probe at kuma_vc: an AC step at f0, whose operating point is kept as
# the plot before it (option keepopinfo), so Zp is read without an op of
# its own. kuma_f is positive exactly when the probe counts as below.
proc apf::probe_control {} {
    variable f0
    variable rail
    return [list \
        "alter vvc dc = kuma_vc" \
        "ac lin 1 $f0 $f0" \
        "let kuma_re = real(v(vout) / v(vin))" \
        "setplot previous" \
        "let kuma_zp = v(xdut.zp)" \
        "let kuma_f = kuma_re * kuma_side" \
        "if (abs(kuma_zp - kuma_ref) - $rail) gt kuma_f" \
        "let kuma_f = abs(kuma_zp - kuma_ref) - $rail" \
        "end" \
        "let kuma_low = kuma_f gt 0" \
        "let kuma_probes = kuma_probes + 1" \
        {echo "kuma probe $&kuma_vc $&kuma_zp $&kuma_re $&kuma_low"}]
}

# Regula falsi, Illinois variant, inside a bracket from kuma_lo (below) to
# kuma_hi, down to the bisection's resolution. After three steps that have
# not halved the bracket the next one bisects, so four steps a halving is
# the most that the count below must allow.
proc apf::window_control {} {
    variable window
    variable vc_low
    variable vc_high
    variable steps
    set resolution [expr {($vc_high - $vc_low) / 2.0 ** $steps}]
    set limit [expr {4 * int(ceil(log(2 * $window / $resolution) / log(2))) + 4}]
    return [list \
        "let kuma_step = 0" \
        "let kuma_width = kuma_hi - kuma_lo" \
        "while ((kuma_hi - kuma_lo) gt $resolution) and (kuma_step lt $limit)" \
        "if kuma_stall ge 3" \
        "let kuma_vc = (kuma_lo + kuma_hi) / 2" \
        "else" \
        "let kuma_vc = kuma_hi - kuma_fhi * (kuma_hi - kuma_lo) / (kuma_fhi - kuma_flo)" \
        "if kuma_vc lt (kuma_lo + [expr {$resolution / 2}])" \
        "let kuma_vc = kuma_lo + [expr {$resolution / 2}]" \
        "end" \
        "if kuma_vc gt (kuma_hi - [expr {$resolution / 2}])" \
        "let kuma_vc = kuma_hi - [expr {$resolution / 2}]" \
        "end" \
        "end" \
        {*}[probe_control] \
        "if kuma_low" \
        "let kuma_lo = kuma_vc" \
        "let kuma_flo = kuma_f" \
        "if kuma_moved eq -1" \
        "let kuma_fhi = kuma_fhi / 2" \
        "end" \
        "let kuma_moved = -1" \
        "else" \
        "let kuma_hi = kuma_vc" \
        "let kuma_fhi = kuma_f" \
        "if kuma_moved eq 1" \
        "let kuma_flo = kuma_flo / 2" \
        "end" \
        "let kuma_moved = 1" \
        "end" \
        "if (kuma_hi - kuma_lo) le (kuma_width / 2)" \
        "let kuma_width = kuma_hi - kuma_lo" \
        "let kuma_stall = 0" \
        "else" \
        "let kuma_stall = kuma_stall + 1" \
        "end" \
        "let kuma_step = kuma_step + 1" \
        "end" \
        "if (kuma_hi - kuma_lo) gt $resolution" \
        "let kuma_open = 1" \
        "end" \
        "let kuma_vc = (kuma_lo + kuma_hi) / 2"]
}

# Deck around the cell in the run folder; source is the VIN card
proc apf::write_deck {run source elements control} {
    variable load
    variable bench
    set vdd [dict get $run vdd]
    set lines [list \
        "* $bench bench of [dict get $run cell]" \
        ".include \"[dict get $run header]\"" \
        ".include \"[dict get $run netlist]\"" \
        {*}[start_include $run] \
        "" \
        "* A 1 Tohm shunt on every node takes the singular inner nodes out of the" \
        "* PSP fingers of R_M, whose channel carries no DC current, so Newton" \
        "* converges from the start values. It draws at most 3.3 pA a node." \
        ".option klu rshunt=1e12" \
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
        "option keepopinfo" \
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

# ----------------------------------------------------------------------------
# ngspice runner
# ----------------------------------------------------------------------------

# Returns {name value} of the lines PREFIX_name = value. A non-zero exit, an
# error line, a line matching EXTRA, or no PREFIX_done line fails the run.
proc apf::run_deck {deck prefix {extra ""}} {
    lassign [ngspice::run $deck $extra] text fault
    if {$fault ne ""} {
        fail $fault
    }
    if {![regexp -line "^${prefix}_done" $text]} {
        fail "ngspice did not finish the deck (see [file rootname [file normalize $deck]].log)"
    }
    set values {}
    foreach {- name value} [regexp -all -line -inline "^(${prefix}_\\w+)\\s*=\\s*(\\S+)" $text] {
        dict set values $name $value
    }
    return $values
}

proc apf::simulate {run deck} {
    return [run_deck $deck kuma]
}

# Tuned VC, or the unreached mark with the dependent figures as failed
proc apf::tuned {run values names} {
    variable unreached
    variable bench
    variable window
    variable stale
    foreach key {kuma_ok kuma_vc kuma_probes} {
        if {![dict exists $values $key]} {
            fail "the tuning search printed no $key"
        }
    }

    # Window or fallback
    set table_vc [dict get $run table_vc]
    set where "[dict get $run cell] at [dict get $run corner] in [dict get $run table]"
    if {$table_vc eq ""} {
        puts stderr "$bench bench: no row for $where, full search from $apf::vc_low V to $apf::vc_high V"
    } elseif {![dict get $run fixed]} {
        if {[value $values kuma_open] != 0} {
            fail "the search inside $table_vc V +/- [format %g [expr {$window * 1e3}]] mV, row of $where, did not close"
        }
        if {[value $values kuma_window] == 0} {
            puts stderr "$bench bench: the window $table_vc V +/- [format %g [expr {$window * 1e3}]] mV, row of $where,\
                holds no sign change, full search from $apf::vc_low V to $apf::vc_high V"
        }
    }

    if {[dict get $values kuma_ok] != 0} {
        # A VC that has left the table's is refused where the bench asks,
        # so a stale table can't pass on to the samples.
        set vc [dict get $values kuma_vc]
        if {[dict get $run stale] && $table_vc ne "" && abs($vc - $table_vc) > $stale} {
            fail [format "tuned VC %.6g V is %+.3f mV from %s V, row of %s (limit %g mV):\
                the table is stale, write it again with benches/gen_apf_vc.sh" \
                $vc [expr {($vc - $table_vc) * 1e3}] $table_vc $where [expr {$stale * 1e3}]]
        }
        figure vc_f0 $vc
        figure probes [dict get $values kuma_probes]
        return 1
    }
    puts stderr "$bench bench: no VC from $apf::vc_low V to $apf::vc_high V brackets f0"
    figure vc_f0 $unreached
    figure probes [dict get $values kuma_probes]
    foreach name $names {
        puts "$name = failed"
    }
    return 0
}

proc apf::value {values name} {
    if {![dict exists $values $name] || ![finite [dict get $values $name]]} {
        fail "ngspice printed no finite number for $name"
    }
    return [dict get $values $name]
}

# Columns of a wrdata file, header line first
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
            if {![finite $number]} {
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
