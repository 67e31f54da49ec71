#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# linearity.sh  Runs one R_M variant of the linearity study at corners
# ----------------------------------------------------------------------------
# Usage: benches/study/linearity.sh BENCH FILTER NAME "GEN" "RMRES" CORNER...
# GEN holds options of gen_apf_ideal.tcl and RMRES options of gen_rmres.tcl
# ("-" for none). GEN names -rmres when RMRES is given. The cell is written to
# build/study/linearity/NAME and at most 3 corners run at once. A corner whose
# run fails or prints no figure fails the study.
set -euo pipefail

if [ $# -lt 6 ]; then
    echo "usage: linearity.sh BENCH FILTER NAME GEN RMRES CORNER..." >&2
    exit 2
fi
bench=$1 filter=$2 name=$3 gen=$4 rmres=$5
shift 5
study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../.." && pwd)
folder=$root/build/study/linearity/$name
mkdir -p "$folder"

# Cell
files=("$study/fdccii_ideal.spice")
if [ "$rmres" != - ]; then
    # shellcheck disable=SC2086
    tclsh "$study/gen_rmres.tcl" -out "$folder/rmres.spice" $rmres
    files+=("$folder/rmres.spice")
fi
# shellcheck disable=SC2086
tclsh "$study/gen_apf_ideal.tcl" -out "$folder" -filters "$filter" $gen
files+=("$folder/apf_${filter}_ideal.spice")

# Corners, three at a time, each leaving its exit status
for corner in "$@"; do
    rm -f "$folder/${bench}_$corner".{out,err,status}
    echo "$corner"
done | xargs -P 3 -I CORNER sh -c \
    'RUN_DIR="$1/run_$2_CORNER" "$3/run_bench.sh" "$2" CORNER "apf_$4" $5 > "$1/$2_CORNER.out" 2> "$1/$2_CORNER.err"; echo $? > "$1/$2_CORNER.status"' \
    sh "$folder" "$bench" "$study" "$filter" "${files[*]}"

# One line a corner; a failed or silent run fails the study
failed=0
for corner in "$@"; do
    printf '%s %s %s' "$name" "$filter" "$corner"
    run=$folder/${bench}_$corner
    status=none
    [ -f "$run.status" ] && status=$(cat "$run.status")
    if [ "$status" != 0 ]; then
        printf ' exit=%s' "$status"
        failed=1
    fi
    if [ -s "$run.err" ]; then
        printf ' error="%s"' "$(head -1 "$run.err")"
    fi
    if ! grep -qE '^\w+ = ' "$run.out"; then
        printf ' no_figure'
        failed=1
    fi
    if [ -f "$run.out" ]; then
        awk '$2 == "=" { printf " %s=%s", $1, $3 }' "$run.out"
    fi
    echo
done
exit $failed
