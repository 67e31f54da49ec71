#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Runs every project test and tallies its cases
# ----------------------------------------------------------------------------
# Each tests/test_* script prints "ok CASE" or "not ok CASE REASON" a line and
# exits non-zero on any "not ok". A "not ok" whose case is listed in
# tests/misses is a known miss: printed and counted, but it fails nothing.
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
missed=0
misses=$(grep -v '^#' tests/misses 2>/dev/null | awk 'NF { print $1 }')

for test in tests/test_*; do
    [ -x "$test" ] || { echo "not ok $test is not executable"; failed=$((failed + 1)); continue; }
    echo "== $test"
    log=$(mktemp)
    "$test" >"$log" 2>&1
    status=$?
    cat "$log"
    cases=$(grep -cE '^(ok|not ok) ' "$log")
    while read -r word rest; do
        case "$word $rest" in
            "ok "*)     passed=$((passed + 1)) ;;
            "not ok"*)  name=$(echo "$rest" | awk '{ print $2 }')
                        if printf '%s\n' $misses | grep -qx "$name"; then
                            missed=$((missed + 1)); echo "   (listed miss: $name)"
                        else
                            failed=$((failed + 1))
                        fi ;;
        esac
    done < <(grep -E '^(ok|not ok) ' "$log")
    if [ "$cases" -eq 0 ]; then
        echo "not ok $test printed no case"
        failed=$((failed + 1))
    elif [ "$status" -ne 0 ] && ! grep -q '^not ok ' "$log"; then
        echo "not ok $test exited $status"
        failed=$((failed + 1))
    fi
    rm -f "$log"
done

echo "listed misses: $missed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
