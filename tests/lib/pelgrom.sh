# ----------------------------------------------------------------------------
# pelgrom.sh  Steps shared by the Pelgrom comparison tests
# ----------------------------------------------------------------------------
# Sourced from the project root. Sets status, work and cases.

python=${PYTHON_EXE:-python3}
cases=tests/cases/pelgrom
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

# expect NAME EXIT ARGUMENTS...: benches/pelgrom.py must exit with EXIT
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

# simulate NETLIST BENCH HAND UNIT "ROWS" [OPTION...]: 40 fixed-seed samples
# at tt, each row's sigma against HAND. NETLIST names the run: schematic
# (with --schematic) or layout, whose GDS must be built.
simulate() {
    local netlist=$1 bench=$2 hand=$3 unit=$4 rows=$5 row name
    shift 5
    local runs=build/signoff/kuma.sim.$bench/spec
    local units=()
    [ "$unit" = mV ] || units=(--unit "$unit")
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
        expect "$name" 0 "${units[@]}" "$work/$bench.csv" "$row" "$hand"
        sed 's/^/    /' "$work/$name.out"

        # the 30 % band holds for 40 samples only
        if ! grep -q '^samples *= 40$' "$work/$name.out"; then
            echo "not ok ${name}_samples the run did not hold 40 samples"
            status=1
        fi
    done
}

# layout CELL BENCH HAND UNIT "ROWS": the same on the extracted layout, which
# make test builds first, so a missing GDS fails
layout() {
    local cell=$1
    shift
    if [ ! -f "build/gds/$cell.gds" ]; then
        echo "not ok ${cell}_layout build/gds/$cell.gds is not built"
        status=1
        return
    fi
    simulate layout "$@"
}
