#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_structure_list.sh  README table, sign-off cells and netlists against the list
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
status=0

# expect CASE WANTED_EXIT LIST README TOML
expect() {
    local said got
    said=$(tclsh tools/structure_list_check.tcl "$3" "$4" "$5" 2>&1)
    got=$?
    if [ "$got" -eq "$2" ]; then
        echo "ok $1"
    else
        echo "not ok $1 exit $got, wanted $2: $(echo "$said" | tr '\n' ' ')"
        status=1
    fi
}

# Checker cases
cases=tests/cases/structures
list=$cases/list.tcl
expect same              0 $list $cases/readme_same.md    $cases/toml_same.toml
expect readme_extra_row  1 $list $cases/readme_extra.md   $cases/toml_same.toml
expect readme_short_row  1 $list $cases/readme_short.md   $cases/toml_same.toml
expect readme_content    1 $list $cases/readme_content.md $cases/toml_same.toml
expect readme_command    1 $list $cases/readme_command.md $cases/toml_same.toml
expect readme_garbled    2 $list $cases/readme_garbled.md $cases/toml_same.toml
expect readme_no_table   2 $list $cases/readme_notable.md $cases/toml_same.toml
expect readme_missing    2 $list $cases/nokit.md          $cases/toml_same.toml
expect toml_extra_cell   1 $list $cases/readme_same.md    $cases/toml_extra.toml
expect toml_short_cell   1 $list $cases/readme_same.md    $cases/toml_short.toml
expect toml_twice        1 $list $cases/readme_same.md    $cases/toml_twice.toml
expect toml_no_leaf      1 $list $cases/readme_same.md    $cases/toml_noleaf.toml
expect toml_garbled      2 $list $cases/readme_same.md    $cases/toml_garbled.toml
expect toml_no_cells     2 $list $cases/readme_same.md    $cases/toml_nocells.toml
expect toml_missing      2 $list $cases/readme_same.md    $cases/nokit.toml
expect list_garbled      2 $cases/list_garbled.tcl $cases/readme_same.md $cases/toml_same.toml
expect list_missing      2 $cases/nokit.tcl        $cases/readme_same.md $cases/toml_same.toml

# The project's own files
expect project 0 blocks/structures.tcl README.md signoff/kuma.toml

# netlist/structures.tcl against a changed copy of the list, both ways
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
typed() {
    local said got
    rm -rf "$scratch/tree"
    mkdir -p "$scratch/tree/blocks" "$scratch/tree/netlist"
    cp netlist/structures.tcl netlist/strings.tcl "$scratch/tree/netlist/"
    sed "$3" blocks/structures.tcl > "$scratch/tree/blocks/structures.tcl"
    said=$(tclsh "$scratch/tree/netlist/structures.tcl" "$scratch/tree/out" 2>&1)
    got=$?
    if [ "$got" -eq "$2" ]; then
        echo "ok $1"
    else
        echo "not ok $1 exit $got, wanted $2: $said"
        status=1
    fi
}
typed typed_same        0 's/^$//'
typed typed_list_extra  1 's/^structure rtest      resistor typed /structure rtest2     resistor typed    ptap {} {}\nstructure rtest      resistor typed /'
typed typed_list_short  1 '/^structure rtest      resistor typed /,+1d'

# The Makefile's xschem cells come from the list
got=$(make -s -n schematics | grep -o 'for cell in [a-z_ ]*;' | head -1)
if [ "$got" = "for cell in $(tclsh blocks/structures.tcl xschem);" ] && [ -n "$(tclsh blocks/structures.tcl xschem)" ]; then
    echo "ok makefile_schematics"
else
    echo "not ok makefile_schematics recipe says \"$got\""
    status=1
fi
exit $status
