#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_mirror_pelgrom.sh  zmir and smir4 ratio error against Pelgrom figures
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

python=${PYTHON_EXE:-python3}
cases=tests/cases/pelgrom
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

# sigma of the current-ratio error in percent, doc/mirror_mismatch.md
hand_zmir=1.375
hand_smir4=0.448

expect() {
    local name=$1 want=$2 got
    shift 2
    "$python" benches/pelgrom.py "$@" >"$work/$name.out" 2>&1
    got=$?
    if [ "$got" -eq "$want" ]; then
        echo "ok $name"
    else
        echo "not ok $name exit $got, expected $want: $(tail -1 "$work/$name.out")"
        status=1
    fi
}

# band edges in percent, values in both orders
expect percent_inside_low   0 --unit % $cases/percent_edges.csv edge_0705 1.0
expect percent_outside_low  1 --unit % $cases/percent_edges.csv edge_0695 1.0
expect percent_inside_high  0 --unit % $cases/percent_edges.csv edge_1295 1.0
expect percent_outside_high 1 --unit % $cases/percent_edges.csv edge_1305 1.0

# units that must not be mixed or guessed
expect percent_read_as_mv   2 $cases/percent_edges.csv edge_0705 1.0
expect mv_read_as_percent   2 --unit % $cases/inside_low.csv ypair_offset 1.0
expect unknown_unit         2 --unit uA $cases/percent_edges.csv edge_0705 1.0
expect unit_without_value   2 --unit
expect unit_without_hand    2 --unit % $cases/percent_edges.csv edge_0705

# 40 fixed-seed samples at tt, schematic always, layout once it is built
simulate() {
    local netlist=$1 bench=$2 hand=$3 rows=$4 row name
    shift 4
    local runs=build/signoff/kuma.sim.$bench/spec
    rm -f "$runs/values.csv"
    if ! signoff sim signoff/kuma.toml "$bench" --corner tt --samples 40 "$@" >"$work/$bench.sim" 2>&1 \
        || [ ! -s "$runs/values.csv" ]; then
        echo "not ok ${bench}_$netlist signoff sim gave no values: $(head -1 "$work/$bench.sim")"
        status=1
        return
    fi
    cp "$runs/values.csv" "$work/$bench.csv"
    for row in $rows; do
        name=${row}_$netlist
        expect "$name" 0 --unit % "$work/$bench.csv" "$row" "$hand"
        sed 's/^/    /' "$work/$name.out"

        # the 30 % band holds for 40 samples only
        if ! grep -q '^samples *= 40$' "$work/$name.out"; then
            echo "not ok ${name}_samples the run did not hold 40 samples"
            status=1
        fi
    done
}

simulate schematic mirrormc_zmir "$hand_zmir" "zmir_err1 zmir_err2" --schematic
if [ -f build/gds/zmir.gds ]; then
    simulate layout mirrormc_zmir "$hand_zmir" "zmir_err1 zmir_err2"
else
    echo "# zmir layout not run: build/gds/zmir.gds is not built"
fi

simulate schematic mirrormc_smir4 "$hand_smir4" smir4_err1 --schematic
if [ -f build/gds/smir4.gds ]; then
    simulate layout mirrormc_smir4 "$hand_smir4" smir4_err1
else
    echo "# smir4 layout not run: build/gds/smir4.gds is not built"
fi

exit $status
