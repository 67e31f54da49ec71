#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_mirror_pelgrom.sh  zmir and smir4 ratio error against Pelgrom figures
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
source tests/lib/pelgrom.sh

# sigma of the current-ratio error in percent, doc/mirror_mismatch.md
hand_zmir=1.375
hand_smir4=0.448

# band edges in percent, values in both orders
expect percent_inside_low   0 --unit % $cases/percent_edges.csv edge_0705 1.0
expect percent_outside_low  1 --unit % $cases/percent_edges.csv edge_0695 1.0
expect percent_inside_high  0 --unit % $cases/percent_edges.csv edge_1295 1.0
expect percent_outside_high 1 --unit % $cases/percent_edges.csv edge_1305 1.0

# units that must not be mixed or guessed
expect percent_read_as_mv   2 $cases/percent_edges.csv edge_0705 1.0
expect mv_read_as_percent   2 --unit % $cases/inside_low.csv ypair_offset 1.0
expect unknown_unit         2 --unit uA $cases/percent_edges.csv edge_0705 1.0
expect unit_without_value   2 --unit
expect unit_without_hand    2 --unit % $cases/percent_edges.csv edge_0705

# 40 fixed-seed samples at tt on the schematic and on the layout
simulate schematic mirrormc_zmir "$hand_zmir" % "zmir_err1 zmir_err2" --schematic
layout zmir mirrormc_zmir "$hand_zmir" % "zmir_err1 zmir_err2"
simulate schematic mirrormc_smir4 "$hand_smir4" % smir4_err1 --schematic
layout smir4 mirrormc_smir4 "$hand_smir4" % smir4_err1

exit $status
