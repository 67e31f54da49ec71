#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cap_value.sh  Extracted cap5p against the kit's MIM model
# ----------------------------------------------------------------------------
# KUMA_CONFIG names the sign-off configuration that holds cap5p.
set -u
cd "$(dirname "$0")/.."
config=${KUMA_CONFIG:-signoff/kuma.toml}
work=build/tests/cap_value
cases=tests/cases/cap_value
status=0
rm -rf "$work"
mkdir -p "$work/cases"

# expect CASE WANTED_EXIT NETLIST CELL PORT EXPECTED_FF BAND_PCT
expect() {
    local name=$1 wanted=$2 said got
    said=$(tools/cap_value.sh "$3" "$4" "$5" "$6" "$7" "$work/$name")
    got=$?
    if [ "$got" -eq "$wanted" ]; then
        echo "ok $name"
    else
        echo "not ok $name exit $got, wanted $wanted: $said"
        status=1
    fi
}

# ideal NAME VALUE_FF: one ideal capacitor between TOP and VSS
ideal() {
    printf '* %s  Ideal capacitor\n.subckt capx TOP VSS\nC1 TOP VSS %sf\n.ends capx\n' "$1" "$2" \
        > "$work/cases/$1.spice"
    echo "$work/cases/$1.spice"
}

scale() {
    awk -v value="$1" -v factor="$2" 'BEGIN { printf "%.4f", value * factor }'
}

# Kit model, cap_typ: cmim_core has 1.5 fF/um2 and 0.04 fF/um of perimeter
unit=$(awk 'BEGIN { w = 9.08; l = 9.08; printf "%.4f", 1.5 * w * l + 0.04 * 2 * (w + l) }')
expected=$(scale "$unit" 40)
band=5

# Judge
expect band_inside_high  0 "$(ideal inside_high "$(scale "$expected" 1.049)")"  capx TOP "$expected" $band
expect band_outside_high 1 "$(ideal outside_high "$(scale "$expected" 1.051)")" capx TOP "$expected" $band
expect band_inside_low   0 "$(ideal inside_low "$(scale "$expected" 0.951)")"   capx TOP "$expected" $band
expect band_outside_low  1 "$(ideal outside_low "$(scale "$expected" 0.949)")"  capx TOP "$expected" $band
expect value_half        1 "$(ideal half "$(scale "$expected" 0.5)")"           capx TOP "$expected" $band
expect value_double      1 "$(ideal double "$(scale "$expected" 2)")"           capx TOP "$expected" $band
expect held_port         0 $cases/divider.spice          capdiv ZP  "$(scale "$unit" 0.5)" 1
expect netlist_missing   2 $work/cases/nosuch.spice      cap5p  TOP "$expected" $band
expect netlist_garbled   2 $cases/garbled.spice          cap5p  TOP "$expected" $band
expect netlist_unended   2 $cases/unended.spice          cap5p  TOP "$expected" $band
expect netlist_cell      2 $cases/divider.spice          cap5p  TOP "$expected" $band
expect netlist_port      2 $cases/divider.spice          capdiv TOP "$expected" $band
expect expected_text     2 $cases/divider.spice          capdiv ZP  five $band

# cap5p as extracted
if signoff extract "$config" cap5p > "$work/extract.log" 2>&1 && [ -s build/extracted/cap5p.spice ]; then
    expect cap5p_extracted 0 build/extracted/cap5p.spice cap5p TOP "$expected" $band
else
    echo "not ok cap5p_extracted signoff extract $config cap5p failed (see $work/extract.log)"
    status=1
fi
exit $status
