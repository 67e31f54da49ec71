#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_bench.sh  Runs a filter bench on study cells at one corner
# ----------------------------------------------------------------------------
# Usage: benches/study/run_bench.sh BENCH CORNER CELL FILE...
# BENCH is ac, thd, dc or rest, CORNER a name of signoff/apf_inv.limits.toml
# (tt, ss_hot, ff_cold ...), and the FILEs together form the netlist.
# BENCH_ARGS follow the cell on the bench's command line (the stimulus of
# rest). RUN_DIR, CAP (typ, bcs, wcs), SEED, VDD, TIMEOUT (seconds) and
# APF_START_LIB override the defaults.
set -euo pipefail

if [ $# -lt 4 ]; then
    echo "usage: run_bench.sh BENCH CORNER CELL FILE..." >&2
    exit 2
fi
bench=$1 corner=$2 cell=$3
shift 3
root=$(cd "$(dirname "$0")/../.." && pwd)

case $corner in
    tt)            process=tt temp=27 ;;
    *_cold)        process=${corner%_cold} temp=-25 ;;
    *_hot)         process=${corner%_hot} temp=100 ;;
    *)             echo "run_bench.sh: unknown corner $corner" >&2; exit 2 ;;
esac
case $process in
    tt|ss|ff|sf|fs) ;;
    *)             echo "run_bench.sh: unknown process in $corner" >&2; exit 2 ;;
esac

# Run folder with header, netlist and the kit's start-up file
read -ra arguments <<< "${BENCH_ARGS:-}"
label=$bench
for argument in "${arguments[@]}"; do
    label=${label}_$argument
done
dir=${RUN_DIR:-$root/build/study/${label}_${cell}_${corner}}
mkdir -p "$dir"
rm -f "$dir"/*.sp "$dir"/*.log "$dir"/*.dat
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
vdd=${VDD:-3.3}
cat > "$dir/header.spice" <<HEADER
* study run at $corner
.lib $models/cornerMOShv.lib mos_$process
.lib $models/cornerCAP.lib cap_${CAP:-typ}
.option seed=${SEED:-1}
.temp $temp
.param vdd=$vdd
HEADER
cat "$@" > "$dir/cells.spice"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"

export PDK=ihp-sg13g2
export SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice
export SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp
export SIGNOFF_SEED=${SEED:-}

# Study cells share their names with the filters, so the filters' start
# values stay out unless APF_START_LIB names a library.
export APF_START_LIB=${APF_START_LIB:-/dev/null}
cd "$root"

# Time-out of the whole bench
# The ngspice runner waits without a bound, and an operating point of the
# transistor conveyor can stall in gmin or source stepping. timeout signals
# its whole process group, so ngspice stops with the bench.
limit=${TIMEOUT:-1800}
status=0
timeout --kill-after=10 "$limit" tclsh "benches/apf_$bench.tcl" "$cell" "${arguments[@]}" || status=$?
if [ "$status" -eq 124 ] || [ "$status" -eq 137 ]; then
    echo "run_bench.sh: $bench at $corner stopped after $limit s" >&2
fi
exit "$status"
