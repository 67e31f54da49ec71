#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# magic_run.sh  Runs one Tcl case file in batch Magic
# ----------------------------------------------------------------------------
# Usage: tests/lib/magic_run.sh NAME [RUN]  (runs tests/cases/NAME.tcl, which
# must print "NAME: done" as its last step and write under build/tests/NAME,
# or build/tests/NAME/RUN for a RUN that it reads from KUMA_CASE_RUN)
set -u
cd "$(dirname "$0")/../.."
name=$1
run=${2:-}
out=build/tests/$name${run:+/$run}
log=$out/magic.log
export KUMA_CASE_RUN=$run

# Setup
if [ -z "${PDK_ROOT:-}" ]; then
    echo "not ok magic_setup PDK_ROOT is not set"
    exit 1
fi
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if [ ! -f "$rcfile" ]; then
    echo "not ok magic_setup no ihp-sg13g2 magicrc under PDK_ROOT"
    exit 1
fi
if ! command -v magic >/dev/null; then
    echo "not ok magic_setup magic not found"
    exit 1
fi
rm -rf "$out"
mkdir -p "$out"

# Batch run; stdin is closed so that a stopped script cannot wait for input
timeout 600 magic -dnull -noconsole -rcfile "$rcfile" "tests/cases/$name.tcl" \
    </dev/null >"$log" 2>&1
status=$?

grep -E '^(ok|not ok) ' "$log"
if ! grep -q "^$name: done" "$log"; then
    echo "not ok magic_run${run:+_$run} script stopped early with status $status (see $log)"
    exit 1
fi
if [ "$status" -ne 0 ] && ! grep -q '^not ok ' "$log"; then
    echo "not ok magic_run${run:+_$run} magic exited $status (see $log)"
fi
exit "$status"
