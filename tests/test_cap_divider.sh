#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cap_divider.sh  Divider ratio and wiring at G, ideal and extracted
# ----------------------------------------------------------------------------
# KUMA_CONFIG names the sign-off configuration that holds capdiv.
set -u
cd "$(dirname "$0")/.."
config=${KUMA_CONFIG:-signoff/kuma.toml}
work=build/tests/cap_divider
cases=tests/cases/cap_value
status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

# run NAME NETLIST CELL TOP MID: output in $work/NAME.out, exit in $work/NAME.exit
run() {
    local name=$1
    shift
    tclsh tools/cap_divider.tcl "$@" "$work/$name" > "$work/$name.out" 2>&1
    echo $? > "$work/$name.exit"
}

# printed NAME FIGURE
printed() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.out" | tail -1
}

# holds CASE NAME FIGURE WANTED TOLERANCE
holds() {
    local got
    got=$(printed "$2" "$3")
    if awk -v a="$got" -v b="$4" -v t="$5" 'BEGIN {
            if (a !~ /^[-+0-9.eE]+$/) exit 1
            d = a - b; if (d < 0) d = -d; exit !(d <= t) }'; then
        pass "$1"
    else
        miss "$1" "$3 ${got:-none}, wanted $4 +/- $5"
    fi
}

# refused CASE NAME: exit 2 and no ratio
refused() {
    if [ "$(cat "$work/$2.exit")" -eq 2 ] && [ -z "$(printed "$2" ratio)" ]; then
        pass "$1"
    else
        miss "$1" "exit $(cat "$work/$2.exit"): $(tr '\n' ' ' < "$work/$2.out")"
    fi
}

# ----------------------------------------------------------------------------
# Ideal wiring
# ----------------------------------------------------------------------------

# One unit over one: 0.5
run equal $cases/divider.spice capdiv ZP G
holds equal_ratio equal ratio 0.5 0.0005

# Units of 125.1224 fF (cap_typ): (4 Cu + 50 fF) / (7 Cu + 180 fF) = 0.5214
run wired $cases/divider_wired.spice capdiv ZP G
holds wired_ratio  wired ratio 0.5214 0.0006
holds wired_drawn  wired ratio_drawn 0.571 0.0005
holds wired_units  wired units_zp 4 0
holds wired_vss    wired c_g_vss_ff 100 0.05
holds wired_zp     wired c_g_zp_ff 50 0.05
holds wired_substrate wired c_g_substrate_ff 30 0.05

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

run missing $work/nosuch.spice capdiv ZP G
refused netlist_missing missing
run garbled $cases/garbled.spice cap5p TOP VSS
refused netlist_garbled garbled
run unended $cases/unended.spice cap5p TOP G
refused netlist_unended unended
run cell $cases/divider.spice cap5p ZP G
refused cell_missing cell
run port $cases/divider.spice capdiv ZP X
refused port_missing port
run stray $cases/divider_stray.spice capdiv ZP G
refused unit_stray stray
run value $cases/divider_value.spice capdiv ZP G
refused wire_value value

# ----------------------------------------------------------------------------
# capdiv as extracted, the figures of the capacitor array datasheet
# ----------------------------------------------------------------------------

if signoff extract "$config" capdiv > "$work/extract.log" 2>&1 && [ -s build/extracted/capdiv.spice ]; then
    run extracted build/extracted/capdiv.spice capdiv ZP G
    holds capdiv_ratio     extracted ratio 0.557 0
    holds capdiv_g_vss     extracted c_g_vss_ff 24.2 0
    holds capdiv_substrate extracted c_g_untied_substrate_ff 9.2 0
else
    miss capdiv_extracted "signoff extract $config capdiv failed (see $work/extract.log)"
fi
exit $status
