#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# extract_times.sh  Wall time of signoff extract for each listed cell
# ----------------------------------------------------------------------------
# Usage: tools/extract_times.sh [CONFIG] CELL ...   (after make all)
set -eu
config=signoff/kuma.toml
if [[ "${1:-}" == *.toml ]]; then
    config=$1
    shift
fi
printf '| cell | seconds |\n|---|---|\n'
for cell in "$@"; do
    start=$(date +%s%N)
    signoff extract "$config" "$cell" > /dev/null
    end=$(date +%s%N)
    printf '| %s | %.2f |\n' "$cell" "$(awk -v ns=$((end - start)) 'BEGIN { print ns / 1e9 }')"
done
