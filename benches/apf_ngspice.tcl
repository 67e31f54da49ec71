# ----------------------------------------------------------------------------
# apf_ngspice.tcl  Bench setup, deck, ngspice run and its output
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Setup and deck
# ----------------------------------------------------------------------------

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

    # Environment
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
    return [dict create cell $cell filter $filter vdd $vdd ref [expr {$vdd / 2.0}] \
        dir [file normalize $env(SIGNOFF_DIR)] header [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] devices $devices]
}

# VC search on the sign of Re(H) at f0. Re(H) is negative below the tuned
# VC for filter I and positive for filter II. A probe whose Zp has left REF
# by more than the rail margin counts as below, because R_M is then too
# weak to hold the Zp integrator. Each probe is one AC step at f0, whose
# operating point is kept as the plot before it (option keepopinfo), so Zp
# is read without an op of its own. Leaves kuma_ok and kuma_vc.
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
        "ac lin 1 $f0 $f0" \
        "let kuma_re = real(v(vout) / v(vin))" \
        "setplot previous" \
        "let kuma_zp = v(xdut.zp)" \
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

# Deck around the cell in the run folder; source is the VIN card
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
