#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_structure_netlists.sh  Generator device lists against the typed netlists
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
status=0

# expect CASE WANTED_EXIT FIRST SECOND
expect() {
    local said got
    said=$(tclsh tools/netlist_compare.tcl "$3" "$4")
    got=$?
    if [ "$got" -eq "$2" ]; then
        echo "ok $1"
    else
        echo "not ok $1 exit $got, wanted $2: $said"
        status=1
    fi
}

# Comparison cases
cases=tests/cases/netlists
expect compare_reordered 0 $cases/pair_a.spice $cases/pair_a_reordered.spice
expect compare_swapped   1 $cases/pair_a.spice $cases/pair_a_swapped.spice
expect compare_swapped_r 1 $cases/pair_a_swapped.spice $cases/pair_a.spice
expect compare_ports     1 $cases/pair_a.spice $cases/pair_a_ports.spice
expect compare_garbled   2 $cases/pair_a.spice $cases/pair_a_garbled.spice
expect compare_missing   2 $cases/pair_a.spice $cases/nokit.spice

# Reading: continuations, comments and includes agree; case and m= differ
expect read_continued       0 $cases/pair_a.spice $cases/pair_a_continued.spice
expect read_included        0 $cases/pair_a.spice $cases/pair_a_included.spice
expect read_case            1 $cases/pair_a.spice $cases/pair_a_case.spice
expect read_m               1 $cases/pair_a.spice $cases/pair_a_m.spice
expect read_include_missing 2 $cases/pair_a.spice $cases/pair_a_include_missing.spice
expect read_resistor        2 $cases/pair_a.spice $cases/pair_a_resistor.spice
expect read_two_subckts     2 $cases/pair_a.spice $cases/pair_a_two.spice
expect read_leading         2 $cases/pair_a.spice $cases/pair_a_leading.spice
expect read_unended         2 $cases/pair_a.spice $cases/pair_a_unended.spice
expect read_late_node       2 $cases/pair_a.spice $cases/pair_a_late_node.spice

# Every built structure
for typed in netlist/structures/*.spice; do
    cell=$(basename "$typed" .spice)
    expect "generator_$cell" 0 "build/netlist/$cell.spice" "$typed"
done
exit $status
