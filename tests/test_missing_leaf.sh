#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_missing_leaf.sh  KUMA commands with a leaf that cannot be read
# ----------------------------------------------------------------------------
# Each setup runs in a Magic process of its own, because a leaf read once
# stays in memory for the rest of the process.
set -u
cd "$(dirname "$0")/.."

status=0
for setup in all no_hvn no_hvp no_tap no_cmim garbled garbled_hvp empty empty_hvp tiny_hvn \
        bad_layer bad_layer_hvp other_tech other_tech_hvp no_tech directory directory_hvp \
        alternate_hvn; do
    tests/lib/magic_run.sh missing_leaf "$setup" || status=1
done
exit "$status"
