#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gen_apf_ideal.tcl  Writes the study filter cells on the ideal conveyor
# ----------------------------------------------------------------------------
# Usage: tclsh benches/study/gen_apf_ideal.tcl [-option value ...]
# With no options it rewrites the committed apf_inv_ideal.spice and
# apf_ninv_ideal.spice beside this script.

set defaults {
    -out      ""
    -filters  {inv ninv}
    -series   3
    -parallel 2
    -units    40
    -upper    0
    -lower    0
    -rdc      1e9
    -rmres    0
    -ib       5u
    -rxp      1
    -rxn      1
    -fa       0
    -fbp      0
    -fbn      0
    -rzp      1e9
    -style    schematic
    -linear   ""
    -outpoles ""
    -conveyor ideal
    -tunable  0
    -lead     0
}
if {[llength $argv] % 2} {
    puts stderr "gen_apf_ideal: options come in pairs"
    exit 2
}
set options [dict merge $defaults $argv]
foreach key [dict keys $options] {
    if {![dict exists $defaults $key]} {
        puts stderr "gen_apf_ideal: unknown option $key"
        exit 2
    }
}
dict with options {}
if {${-out} eq ""} {
    set -out [file dirname [file normalize [info script]]]
}
if {${-style} ni {schematic extracted}} {
    puts stderr "gen_apf_ideal: -style is schematic or extracted"
    exit 2
}
foreach key {-series -parallel -units -upper -lower -lead} {
    if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
        puts stderr "gen_apf_ideal: $key takes a count"
        exit 2
    }
}
if {${-rmres} ni {0 pseudo servo}} {
    puts stderr "gen_apf_ideal: -rmres is 0, pseudo or servo"
    exit 2
}
if {${-rmres} ne "0" && (${-style} ne "schematic" || ${-linear} ne "" || ${-upper} || ${-lower})} {
    puts stderr "gen_apf_ideal: -rmres takes R_M and the divider from rmres, schematic style only"
    exit 2
}
if {${-conveyor} ni {ideal transistor}} {
    puts stderr "gen_apf_ideal: -conveyor is ideal or transistor"
    exit 2
}
if {${-conveyor} eq "transistor"} {
    foreach key {-rxp -rxn -fa -fbp -fbn -rzp -ib} {
        if {[dict get $options $key] ne [dict get $defaults $key]} {
            puts stderr "gen_apf_ideal: $key sets the ideal conveyor only"
            exit 2
        }
    }
}
if {${-tunable} ni {0 1}} {
    puts stderr "gen_apf_ideal: -tunable is 0 or 1"
    exit 2
}
if {${-tunable} && (${-style} ne "schematic" || ${-linear} ne "" || ${-rmres} ne "0" || ${-upper} || ${-lower})} {
    puts stderr "gen_apf_ideal: -tunable replaces the fingers, schematic style without a divider only"
    exit 2
}

# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

set finger "w=3.6u l=0.72u"
set unit   "w=9.08u l=9.08u"

# Each element is {kind nodes model-and-parameters}; kind M is a finger of
# R_M, C a cmim unit, D a dummy, O anything else.
proc resistor_fingers {a b gate series parallel name} {
    global finger
    set devices {}
    for {set string 1} {$string <= $parallel} {incr string} {
        set left $a
        for {set step 1} {$step <= $series} {incr step} {
            set right [expr {$step == $series ? $b : [$name $string $step]}]
            lappend devices [list M [list $left $gate $right VSS] "sg13_hv_nmos $finger"]
            set left $right
        }
    }
    return $devices
}

proc capacitor_units {top upper lower units} {
    global unit
    set devices {}
    for {set index 0} {$index < $units} {incr index} {
        lappend devices [list C [list $top VSS] "cap_cmim $unit"]
    }
    for {set index 0} {$index < $upper} {incr index} {
        lappend devices [list C [list $top RG] "cap_cmim $unit"]
    }
    for {set index 0} {$index < $lower} {incr index} {
        lappend devices [list C [list RG VSS] "cap_cmim $unit"]
    }
    return $devices
}

proc schematic_net {string step} { return "n${string}_$step" }
proc extracted_net {string step} { return "x3_a[expr {($string - 1) * 100 + $step}]" }

# Fixed shuffle, so that extracted device order differs from the schematic
proc shuffle {items} {
    set seed 12345
    set count [llength $items]
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        set other [expr {$seed % ($index + 1)}]
        set held [lindex $items $index]
        lset items $index [lindex $items $other]
        lset items $other $held
    }
    return $items
}

# ----------------------------------------------------------------------------
# Cell text
# ----------------------------------------------------------------------------

proc cell_text {filter options} {
    dict with options {}
    set cell apf_$filter
    if {$filter eq "inv"} {
        set inputs "VIN REF REF"
    } else {
        set inputs "REF VIN REF"
    }
    set conveyor "rxp=${-rxp} rxn=${-rxn} fa=${-fa} fbp=${-fbp} fbn=${-fbn} rzp=${-rzp}"
    set divided [expr {${-upper} > 0 || ${-lower} > 0}]
    set rule "* [string repeat - 76]"
    set lines [list $rule "* apf_${filter}_ideal.spice  Study cell of filter [expr {$filter eq "inv" ? "I" : "II"}],\
        written by gen_apf_ideal.tcl" $rule]
    if {${-linear} ne ""} {
        set summary "R_M a linear ${-linear} ohm"
    } elseif {${-tunable}} {
        set summary "R_M a linear 0.1 mS per volt of VC"
    } elseif {${-rmres} ne "0"} {
        set summary "R_M, divider and DC path of rmres (${-rmres})"
    } else {
        set summary "R_M of ${-series} fingers in series and ${-parallel} in parallel"
    }
    append summary ", C of ${-units} units"
    if {$divided} {
        append summary ", divider of ${-upper} over ${-lower} units"
    }
    if {${-lead}} {
        append summary ", lead of ${-lead} units"
    }
    if {${-outpoles} ne ""} {
        append summary ", output poles at ${-outpoles} Hz"
    }
    if {${-conveyor} eq "transistor"} {
        append summary ", transistor conveyor fdccii"
    }
    if {${-style} eq "extracted"} {
        append summary ", renamed as extracted"
    }
    lappend lines "* $summary" ""

    # extracted style merges XN into VOUT and, without a divider, RG into VC
    set extracted [expr {${-style} eq "extracted"}]
    set xn [expr {$extracted && ${-outpoles} eq "" ? "VOUT" : "XN"}]
    set gate [expr {$extracted && !$divided ? "VC" : "RG"}]

    lappend lines ".subckt $cell VDD VSS REF IBIAS VIN VC VOUT"
    if {${-conveyor} eq "ideal"} {
        set others [list "Xcc $inputs ZP XP $xn ZP VDD VSS fdccii_ideal $conveyor"]
    } else {
        # The conveyor's servo bias IBS feeds the servo, or else runs to VSS
        set servo [expr {${-rmres} eq "servo" ? "IBRM" : "VSS"}]
        set others [list "Xcc $inputs ZP XP $xn ZP IBIAS $servo VDD VSS fdccii"]
    }
    if {$xn eq "XN"} {
        if {${-outpoles} eq ""} {
            lappend others "Vxn XN VOUT 0"
        } else {
            # Two equal poles after the output, outside the filter loop
            lappend others "Eo1 o1 VSS XN VSS 1" "Ro1 o1 p1 1k" \
                "Co1 p1 VSS {1 / (6.283185307179586 * 1e3 * ${-outpoles})}" \
                "Eo2 o2 VSS p1 VSS 1" "Ro2 o2 p2 1k" \
                "Co2 p2 VSS {1 / (6.283185307179586 * 1e3 * ${-outpoles})}" \
                "Eo3 VOUT VSS p2 VSS 1"
        }
    }
    if {$gate eq "RG" && ${-rmres} eq "0"} {
        if {$divided} {
            lappend others "Rdc VC RG ${-rdc}"
        } else {
            lappend others "Vrg VC RG 0"
        }
    }
    if {${-conveyor} eq "ideal"} {
        lappend others "Rbias IBIAS VSS 100k"
    }

    if {${-linear} ne ""} {
        set resistor [list [list O [list XP $xn] "${-linear}"]]
    } elseif {${-tunable}} {
        set resistor [list [list B [list XP $xn] "I = V(A,B) * 1e-4 * V(G,VSS)"]]
    } else {
        set name [expr {$extracted ? "extracted_net" : "schematic_net"}]
        set resistor [resistor_fingers XP $xn $gate ${-series} ${-parallel} $name]
    }
    set capacitor [capacitor_units ZP ${-upper} ${-lower} ${-units}]
    set lead {}
    for {set index 0} {$index < ${-lead}} {incr index} {
        lappend lead [list C [list XP $xn] "cap_cmim $::unit"]
    }

    if {!$extracted} {
        # schematic style: R_M and C as subcircuits, as drawn
        set index 0
        foreach device $lead {
            lassign $device kind nodes rest
            lappend others "XL[incr index] [join $nodes] $rest"
        }
        if {${-rmres} eq "servo"} {
            # rmres takes A on XN, where its dummy fingers sit. On the ideal
            # conveyor an ideal IB stands in for the conveyor's IBS branch.
            if {${-conveyor} eq "ideal"} {
                lappend others "Irm VDD IBRM ${-ib}"
            }
            lappend lines {*}$others "Xrm XN XP ZP RG VC REF IBRM VDD VSS rmres" \
                "Xcap ZP RG VSS ${cell}_cap" .ends
        } elseif {${-rmres} eq "pseudo"} {
            lappend lines {*}$others "Xrm XN XP ZP RG VC VSS rmres" "Xcap ZP RG VSS ${cell}_cap" .ends
        } else {
            lappend lines {*}$others "Xrm XP $xn $gate VSS ${cell}_rm" "Xcap ZP RG VSS ${cell}_cap" .ends
            lappend lines ".subckt ${cell}_rm A B G VSS"
            set index 0
            foreach device $resistor {
                lassign $device kind nodes rest
                set nodes [string map {XP A XN B RG G VC G} $nodes]
                set prefix [dict get {M XM O R B B} $kind]
                lappend lines "$prefix[incr index] [join $nodes] $rest"
            }
            lappend lines .ends
        }
        lappend lines ".subckt ${cell}_cap ZP RG VSS"
        set index 0
        foreach device $capacitor {
            lassign $device kind nodes rest
            lappend lines "XC[incr index] [join $nodes] $rest"
        }
        lappend lines .ends
        return [join $lines \n]\n
    }

    # extracted style: one flat cell, devices renumbered
    # Dummies sit wholly on VSS and the parasitic is 1 aF, so the circuit is
    # the schematic's. A dummy on XP or RG would move f0 by about 0.1%,
    # because ZP copies every current that leaves XP, junctions included.
    set devices [concat $resistor $capacitor $lead]
    lappend devices [list D [list VSS VSS VSS VSS] "sg13_hv_nmos $::finger"]
    lappend devices [list D [list VSS VSS VSS VSS] "sg13_hv_nmos $::finger"]
    lappend devices [list D [list VSS VSS] "cap_cmim $::unit"]
    lappend devices [list D [list VSS VSS] "cap_cmim $::unit"]
    set index 0
    foreach device [shuffle $devices] {
        lassign $device kind nodes rest
        if {$kind eq "O"} {
            lappend lines "R$index [join $nodes] $rest"
        } else {
            lappend lines "X$index [join $nodes] $rest"
        }
        incr index
    }
    if {${-linear} eq "" && ${-series} > 1} {
        lappend lines "C0 [extracted_net 1 1] VSS 1e-18"
    }
    lappend lines {*}$others .ends
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Operating-point start of the transistor conveyor
# ----------------------------------------------------------------------------
# SPICE takes no .nodeset inside a .subckt, so the start values go in a file
# of their own, named after the bench instance Xdut and the conveyor Xcc.
# The conveyor's operating point needs gmin stepping at every corner. At
# fs_cold three of them took 167 s bare, 71 s from these values and 5 s
# with KLU as well.

proc start_text {} {
    set rule "* [string repeat - 76]"
    set lines [list $rule "* fdccii_start.spice  Conveyor start values, written by gen_apf_ideal.tcl" $rule ""]
    set values {
        GP  2.75  LP  2.76  VPL 2.3   VPX 2.4   HP  2.05  VCP 1.85
        NS  1.28  GQ  2.8   LQ  2.32  PB  2.1   TPA 0.6   TPB 0.6
        TNA 0.6   TNB 0.6
    }
    set cards {}
    foreach {net value} $values {
        lappend cards "v(xdut.xcc.$net)=$value"
    }
    lappend lines ".nodeset [join [lrange $cards 0 5]]" ".nodeset [join [lrange $cards 6 11]]" \
        ".nodeset [join [lrange $cards 12 end]]"
    lappend lines ".nodeset v(xdut.XP)=1.65 v(xdut.XN)=1.65 v(xdut.ZP)=1.65" ".option klu rshunt=1e12"
    return [join $lines \n]\n
}

foreach filter ${-filters} {
    if {$filter ni {inv ninv}} {
        puts stderr "gen_apf_ideal: filters are inv and ninv"
        exit 2
    }
}
foreach filter ${-filters} {
    set path [file join ${-out} apf_${filter}_ideal.spice]
    set channel [open $path w]
    puts -nonewline $channel [cell_text $filter $options]
    close $channel
}
if {${-conveyor} eq "transistor"} {
    set channel [open [file join ${-out} fdccii_start.spice] w]
    puts -nonewline $channel [start_text]
    close $channel
}
