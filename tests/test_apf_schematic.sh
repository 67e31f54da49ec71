#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_apf_schematic.sh  The filter xschem netlists against their part list
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/apf_schematic
status=0
rm -rf "$work"
mkdir -p "$work"

# expect CASE WANTED_EXIT NETLIST CELL
expect() {
    local said got
    said=$(tclsh tools/apf_check.tcl "$3" "$4" 2>&1)
    got=$?
    if [ "$got" -eq "$2" ]; then
        echo "ok $1"
    else
        echo "not ok $1 exit $got, wanted $2: $(echo "$said" | head -3 | tr '\n' ' ')"
        status=1
    fi
}

# derive CASE WANTED_EXIT CELL SED_SCRIPT [CHECKED_AS]: the built netlist of
# CELL with one edit, checked as CELL or as CHECKED_AS
derive() {
    local built=build/xschem/$3.spice
    sed -E "$4" "$built" > "$work/$1.spice" 2>/dev/null
    if cmp -s "$built" "$work/$1.spice"; then
        echo "not ok $1 the edit left the netlist as built"
        status=1
    else
        expect "$1" "$2" "$work/$1.spice" "${5:-$3}"
    fi
}

# Built netlists
expect built_inv  0 build/xschem/apf_inv.spice  apf_inv
expect built_ninv 0 build/xschem/apf_ninv.spice apf_ninv

# Y connections
derive inv_y_swapped    1 apf_inv  '/^Xcc /s/^Xcc VIN REF /Xcc REF VIN /'
derive ninv_y_swapped   1 apf_ninv '/^Xcc /s/^Xcc REF VIN /Xcc VIN REF /'
derive inv_as_ninv      1 apf_inv  's/apf_inv/apf_ninv/' apf_ninv
derive ninv_as_inv      1 apf_ninv 's/apf_ninv/apf_inv/' apf_inv
derive y4_on_ref        1 apf_inv  '/^Xcc /s/^Xcc VIN REF REF ZP /Xcc VIN REF REF REF /'

# Conveyor outputs and bias
derive xn_on_xp         1 apf_inv  '/^Xcc /s/ XP VOUT / XP XP /'
derive ibs_on_vss       1 apf_inv  '/^Xcc /s/ IBRM / VSS /'

# Resistor
derive rmres_ab_swapped 1 apf_inv  '/^Xrm /s/^Xrm VOUT XP /Xrm XP VOUT /'
derive rmres_ib_on_vss  1 apf_inv  '/^Xrm /s/ IBRM / VSS /'
derive rmres_rg_on_vc   1 apf_ninv '/^Xrm /s/ RG VC / VC VC /'
derive rmres_removed    1 apf_inv  '/^Xrm /d'
derive rmres_twice      1 apf_inv  '/^Xrm /{p;s/^Xrm /Xrm2 /}'

# Capacitor and lead
derive cap_on_xp        1 apf_inv  '/^Xc /s/^Xc ZP /Xc XP /'
derive lead_removed     1 apf_inv  '/^XClead5 /d'
derive lead_added       1 apf_ninv '/^XClead5 /{p;s/^XClead5/XClead6/}'
derive lead_on_zp       1 apf_inv  '/^XClead2 /s/ XP VOUT / ZP VOUT /'
derive lead_m2          1 apf_inv  '/^XClead1 /s/ m=1$/ m=2/'
derive lead_size        1 apf_inv  '/^XClead3 /s/ w=9\.08u / w=9.09u /'

# Own subcircuits take no m=, and no ideal element
derive rmres_m1         1 apf_inv  '/^Xrm /s/$/ m=1/'
derive cap_m2           1 apf_ninv '/^Xc /s/$/ m=2/'
derive ideal_source     1 apf_inv  '/^Xc /{p;s/^Xc .*/Vxn XN VOUT 0/}'
derive ideal_resistor   1 apf_inv  '/^Xc /{p;s/^Xc .*/Rm XP VOUT 4.7k/}'

# Ports
derive ports_reordered  1 apf_inv  's/^(\.subckt apf_inv) VDD VSS /\1 VSS VDD /'
derive port_missing     1 apf_ninv 's/^(\.subckt apf_ninv .*) VC VOUT$/\1 VOUT/'

# Unreadable netlists
derive garbled          2 apf_inv  '/^XClead1 /s/ l=9\.08u / l= /'
derive unended          2 apf_inv  '/^\.ends/d'
derive second_cell      2 apf_inv  '$a .subckt other A B\n.ends'
expect missing          2 "$work/nokit.spice" apf_inv
expect unknown_cell     2 build/xschem/apf_inv.spice apf_nokit

# ----------------------------------------------------------------------------
# Start values
# ----------------------------------------------------------------------------

# start CASE WANTED START_FILE: every node set names a net of the built cells
start() {
    local missing="" node net
    for node in $(grep -o 'v([^)]*)' "$3" 2>/dev/null | sed 's/^v(//; s/)$//'); do
        case $node in
            xdut.xcc.*) net=${node#xdut.xcc.}; grep -qE "^X\S* (\S+ )*$net( |$)" build/xschem/fdccii.spice ;;
            xdut.*)     net=${node#xdut.};     grep -qE "^X\S* (\S+ )*$net( |$)" build/xschem/apf_inv.spice ;;
            *)          grep -qE "^\.subckt apf_inv (\S+ )*$node( |$)" build/xschem/apf_inv.spice ;;
        esac || missing="$missing $node"
    done
    if [ ! -s "$3" ]; then
        missing=" (no file $3)"
    fi
    if { [ -z "$missing" ] && [ "$2" = found ]; } || { [ -n "$missing" ] && [ "$2" = missing ]; }; then
        echo "ok $1"
    else
        echo "not ok $1 wanted $2, nets not found:${missing:- none}"
        status=1
    fi
}
start start_values found benches/study/apf_start.spice
sed 's/xdut\.xcc\.GQ/xdut.xcc.GQX/' benches/study/apf_start.spice > "$work/start_renamed.spice"
start start_renamed missing "$work/start_renamed.spice"
start start_missing missing "$work/nokit_start.spice"

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

# Regenerated schematics and symbols equal the committed ones
regenerated=$work/regenerated
if tclsh xschem/make_apf.tcl "$regenerated" > "$work/regenerated.out" 2>&1 \
        && tclsh xschem/make_symbols.tcl -out "$regenerated" "$regenerated/apf_inv.sch" \
            "$regenerated/apf_ninv.sch" >> "$work/regenerated.out" 2>&1; then
    for file in apf_inv.sch apf_ninv.sch apf_inv.sym apf_ninv.sym; do
        if cmp -s "$regenerated/$file" "xschem/$file"; then
            echo "ok regenerated_$file"
        else
            echo "not ok regenerated_$file differs from the committed xschem/$file"
            status=1
        fi
    done
else
    echo "not ok regenerated the generator failed: $(head -3 "$work/regenerated.out" | tr '\n' ' ')"
    status=1
fi

# generator CASE MESSAGE EDIT [PDK_ROOT]: the generator, beside a copy of
# the symbols with EDIT (a shell command run in that folder), must stop with
# MESSAGE and write nothing
generator() {
    local folder=$work/$1 said got
    mkdir -p "$folder"
    cp xschem/make_apf.tcl xschem/symbol_pins.tcl xschem/fdccii.sym xschem/rmres.sym xschem/cap5p.sym "$folder/"
    (cd "$folder" && eval "$3")
    said=$(PDK_ROOT=${4:-${PDK_ROOT:-}} tclsh "$folder/make_apf.tcl" "$folder/out" 2>&1)
    got=$?
    if [ "$got" -eq 1 ] && [ ! -e "$folder/out" ] && echo "$said" | grep -q "$2"; then
        echo "ok $1"
    else
        echo "not ok $1 exit $got, wanted 1, \"$2\" and no schematic: $said"
        status=1
    fi
}
generator generator_pin_dropped   'fdccii.sym has pins'  "sed -i '/name=IBS /d' fdccii.sym"
generator generator_pins_swapped  'rmres.sym has pins'   "sed -i 's/name=A /name=TMP /; s/name=B /name=A /; s/name=TMP /name=B /' rmres.sym"
generator generator_symbol_gone   "can't read .*cap5p"   'rm cap5p.sym'
generator generator_nokit         "can't read .*nokit"   ':' "$PWD/$work/nokit"
exit $status
