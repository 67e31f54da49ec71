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
# of every pair, for ypairs4 also the series nodes of each device to its
# gate and to VSS, both outputs of zmir to the diode, for smir4 the series
# nodes of each branch to the source rail, which the split keeps alike, and
# for cmir every twin coupling of its branches. The sources of cmir to the
# ring are a case of their own, so that their known miss hides no other.
checks() {
    case $1 in
        ypairs4)   echo "DA GB DB GA|GA S GB S|GA da__u* GB db__u*|VSS da__u* VSS db__u*" ;;
        zmir)      echo "D1 G D2 G" ;;
        smir4)     echo "VDD g__u0* VDD d1__u0*" ;;
        cmir)      echo "D0 G D1 G|D0 S1 D1 S0|D0 S0 D1 S1|S0 G S1 G|D0 VSS D1 VSS" ;;
        cmir_ring) echo "S0 VSS S1 VSS" ;;
        *)         echo "DA GB DB GA|GA S GB S" ;;
    esac
}
declare -A extracted
for check in ypair ypair4 npair_abab ppair ypairs4 rmres_sp rmres_sq zmir smir4 cmir cmir_ring; do
    cell=${check%_ring}
    if [ -z "${extracted[$cell]:-}" ]; then
        extracted[$cell]=ok
        signoff extract signoff/kuma.toml "$cell" > build/coupling_$cell.out 2>&1 || extracted[$cell]=failed
    fi
    if [ "${extracted[$cell]}" != ok ]; then
        echo "not ok extracted_$check signoff extract failed: $(tail -1 build/coupling_$cell.out)"
        status=1
        continue
    fi
    IFS='|' read -r -a list <<< "$(checks "$check")"
    said=$(tclsh tools/coupling_check.tcl "build/extracted/$cell.spice" 10 "${list[@]}" 2>&1)
    got=$?
    echo "$said" | sed "s/^/# $check /"
    if [ "$got" -eq 0 ]; then
        echo "ok extracted_$check"
    else
        echo "not ok extracted_$check exit $got"
        status=1
    fi
done
exit $status
