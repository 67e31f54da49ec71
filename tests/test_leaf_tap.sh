#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_leaf_tap.sh  Extracted tap segment: one port, one net, no device
# ----------------------------------------------------------------------------
# Stands in for the LVS that signoff refuses on a cell without devices.
set -u
cd "$(dirname "$0")/.."
rm -rf build/tests/tap

# A strip passes when its extraction has the port VSS alone and no device.
judge() {
    local cell=$1 netlist=build/tests/tap/$1.spice
    KUMA_CELL=$cell magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
        tests/cases/tap_extract.tcl > /dev/null 2>&1
    [ -s "$netlist" ] || { echo "no extracted netlist"; return 1; }
    grep -qiE "^\.subckt $cell VSS\$" "$netlist" || { echo "ports are not exactly VSS"; return 1; }
    ! grep -qiE '^[xmrcdq]' "$netlist" || { echo "holds a device"; return 1; }
    echo "one port, no device"
}

status=0
expect() {
    local name=$1 cell=$2 wanted=$3 said
    said=$(judge "$cell")
    local got=$?
    if { [ "$wanted" = pass ] && [ $got -eq 0 ]; } || { [ "$wanted" != pass ] && [ $got -ne 0 ] && [[ "$said" == *"$wanted"* ]]; }; then
        echo "ok $name"
    else
        echo "not ok $name wanted $wanted, got: $said"
        status=1
    fi
}

expect tap_strip      tap_unit   pass
expect tap_finger     hvn_unit   "ports are not exactly VSS"
expect tap_missing    nokit_cell "no extracted netlist"
exit $status
