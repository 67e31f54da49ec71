#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_coupling.sh  Twin couplings of the extracted pairs and mirrors
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
status=0
limit=10

# expect CASE WANTED_EXIT FILE CHECK...
expect() {
    local name=$1 wanted=$2 file=$3 said got
    shift 3
    said=$(tclsh tools/coupling_check.tcl "$file" "$limit" "$@" 2>&1)
    got=$?
    if [ "$got" -eq "$wanted" ]; then
        echo "ok $name"
    else
        echo "not ok $name exit $got, wanted $wanted: $(echo "$said" | tr '\n' ' ')"
        status=1
    fi
}

# Reader cases
cases=tests/cases/coupling
expect inside_first_larger   0 $cases/couplings.spice "DA GB DB GA"
expect inside_second_larger  0 $cases/couplings.spice "DB GA DA GB"
expect past_first_larger     1 $cases/couplings.spice "GA S GB S"
expect past_second_larger    1 $cases/couplings.spice "GB S GA S"
expect one_of_two_past       1 $cases/couplings.spice "DA GB DB GA" "GA S GB S"
expect glob_sum_any_case     0 $cases/couplings.spice "VSS D1__U0* vss g__u0*"
expect zero_value            1 $cases/couplings.spice "DA VSS DA S"
expect missing_coupling      2 $cases/couplings.spice "DB S DA S"
expect missing_net           2 $cases/couplings.spice "DA GC DB GA"
expect garbled_value         2 $cases/garbled_value.spice "DA GB DB GA"
expect garbled_word          2 $cases/garbled_word.spice "DA GB DB GA"
expect short_line            2 $cases/short_line.spice "DA GB DB GA"
expect missing_file          2 $cases/nokit.spice "DA GB DB GA"
expect check_three_names     2 $cases/couplings.spice "DA GB DB"
limit=ten expect limit_text  2 $cases/couplings.spice "DA GB DB GA"
expect no_check              2 $cases/couplings.spice

# Extracted structures: the cross couplings and the gate-to-source couplings
# of every pair, both outputs of zmir to the diode, and for smir4 the series
# nodes of each branch to the source rail, which the split keeps alike
checks() {
    case $1 in
        zmir)  echo "D1 G D2 G" ;;
        smir4) echo "VDD g__u0* VDD d1__u0*" ;;
        *)     echo "DA GB DB GA|GA S GB S" ;;
    esac
}
for cell in ypair ypair4 npair_abab ppair rmres_sp zmir smir4; do
    if ! signoff extract signoff/kuma.toml "$cell" > build/coupling_$cell.out 2>&1; then
        echo "not ok extracted_$cell signoff extract failed: $(tail -1 build/coupling_$cell.out)"
        status=1
        continue
    fi
    IFS='|' read -r -a list <<< "$(checks "$cell")"
    said=$(tclsh tools/coupling_check.tcl "build/extracted/$cell.spice" 10 "${list[@]}" 2>&1)
    got=$?
    echo "$said" | sed "s/^/# $cell /"
    if [ "$got" -eq 0 ]; then
        echo "ok extracted_$cell"
    else
        echo "not ok extracted_$cell exit $got"
        status=1
    fi
done
exit $status
