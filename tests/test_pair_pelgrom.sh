#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_pair_pelgrom.sh  ypair Monte Carlo offset against the Pelgrom figure
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
source tests/lib/pelgrom.sh

# sigma of the input offset from the kit's mismatch, doc/pair_offset.md
hand_mv=1.547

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

# 40 fixed-seed samples at tt on the schematic and on the layout
simulate schematic pairmc "$hand_mv" mV ypair_offset --schematic
layout ypair pairmc "$hand_mv" mV ypair_offset

exit $status
