#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_caparray_magic.sh  KUMA MIM array cases run in Magic
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

out=build/tests/caparray_magic
log=$out/magic.log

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
timeout 600 magic -dnull -noconsole -rcfile "$rcfile" tests/cases/caparray_magic_cases.tcl \
    </dev/null >"$log" 2>&1
status=$?

grep -E '^(ok|not ok) ' "$log"
if ! grep -q '^caparray_magic_cases: done' "$log"; then
    echo "not ok magic_run script stopped early with status $status (see $log)"
    exit 1
fi
if [ "$status" -ne 0 ] && ! grep -q '^not ok ' "$log"; then
    echo "not ok magic_run magic exited $status (see $log)"
fi
exit "$status"
