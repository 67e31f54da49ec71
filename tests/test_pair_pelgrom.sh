#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_pair_pelgrom.sh  ypair Monte Carlo offset against the Pelgrom figure
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

python=${PYTHON_EXE:-python3}
cases=tests/cases/pelgrom
runs=build/signoff/kuma.sim.pairmc/spec
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

# sigma of the input offset from the kit's mismatch, doc/pair_offset.md
hand_mv=1.547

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

# band edges at 0.70 and 1.30, values in both orders
expect band_inside_low   0 $cases/inside_low.csv   ypair_offset 1.0
expect band_outside_low  1 $cases/outside_low.csv  ypair_offset 1.0
expect band_inside_high  0 $cases/inside_high.csv  ypair_offset 1.0
expect band_outside_high 1 $cases/outside_high.csv ypair_offset 1.0
expect other_rows        0 $cases/other_rows.csv   ypair_offset 1.0

# input that must not be read
expect missing_file      2 $cases/absent.csv          ypair_offset 1.0
expect missing_row       2 $cases/inside_low.csv      ypair_gain   1.0
expect empty_file        2 $cases/empty.csv           ypair_offset 1.0
expect garbled_value     2 $cases/garbled_value.csv   ypair_offset 1.0
expect garbled_header    2 $cases/garbled_header.csv  ypair_offset 1.0
expect one_value         2 $cases/one_value.csv       ypair_offset 1.0
expect short_line        2 $cases/short_line.csv      ypair_offset 1.0
expect not_3sigma        2 $cases/not_3sigma.csv      ypair_offset 1.0
expect mixed_runs        2 $cases/mixed_runs.csv      ypair_offset 1.0
expect garbled_hand      2 $cases/inside_low.csv      ypair_offset 1.O
expect negative_hand     2 $cases/inside_low.csv      ypair_offset -1.0

# 40 fixed-seed samples at tt, schematic always, layout once it is built
simulate() {
    local name=$1
    shift
    rm -f "$runs/values.csv"
    if ! signoff sim signoff/kuma.toml pairmc --corner tt --samples 40 "$@" >"$work/$name.sim" 2>&1 \
        || [ ! -s "$runs/values.csv" ]; then
        echo "not ok $name signoff sim gave no values: $(head -1 "$work/$name.sim")"
        status=1
        return
    fi
    cp "$runs/values.csv" "$work/$name.csv"
    expect "$name" 0 "$work/$name.csv" ypair_offset "$hand_mv"
    sed 's/^/    /' "$work/$name.out"

    # the 30 % band holds for 40 samples only
    if ! grep -q '^samples  = 40$' "$work/$name.out"; then
        echo "not ok ${name}_samples the run did not hold 40 samples"
        status=1
    fi
}

simulate pelgrom_schematic --schematic
if [ -f build/gds/ypair.gds ]; then
    simulate pelgrom_layout
else
    echo "# pelgrom_layout not run: build/gds/ypair.gds is not built"
fi

exit $status
