#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_size_op.sh  kuma::size R against the simulated S x P row
# ----------------------------------------------------------------------------
# The row is taken from kuma::resistor_plan, one kit instance a finger, at
# tt with the VC that the committed table gives for the R target.
set -u
cd "$(dirname "$0")/.."
work=build/tests/size_op
status=0
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

# The line fit of the table stays within 3 mV of the simulated curve at tt,
# about 2 % of R at the tuned overdrive of 0.175 V. A 5 % band leaves room
# for that and still fails a lost half, a swapped S and P or a factor of 2.
band=0.05

# judge CASE PREDICTED MEASURED WANTED_EXIT (0 inside, 1 outside, 2 unreadable)
judge() {
    local name=$1 wanted=$4 got
    awk -v p="$2" -v m="$3" -v band=$band 'BEGIN {
        number = "^[+-]?[0-9]+([.][0-9]*)?([eE][+-]?[0-9]+)?$"
        if (p !~ number || m !~ number || p <= 0 || m <= 0) exit 2
        d = m / p - 1
        exit (d > band || d < -band)
    }'
    got=$?
    if [ "$got" -eq "$wanted" ]; then
        echo "ok $name"
    else
        echo "not ok $name exit $got, wanted $wanted (predicted $2, measured $3)"
        status=1
    fi
}

# deck HALVES FILE: writes the row at tt and prints "R_TARGET VC S P"
deck() {
    HALVES=$1 DECK=$2 tclsh <<'EOF'
source kuma/kuma.tcl
set halves $env(HALVES)
set file $env(DECK)
set result [kuma::size -quiet -cgate 33.4e-15 -series 7 -vc 2.93 -rscale 0.904 -fingers 100 -divider {8 4}]
set series [dict get $result series]
set plan [kuma::resistor_plan rsize [list -dev hv_nmos -series $series \
    -units [dict get $result parallel] -dummies 0]]
set vc [dict get $result vc tt]

set lines [list "* size_op.sp  R_M row at tt, written by test_size_op.sh" \
    ".lib cornerMOShv.lib mos_tt" ".temp 27" \
    "VA A 0 1.65" "VB B A 0.001" [format "VG G 0 %.6f" $vc]]
set index 0
foreach finger [dict get $plan fingers] {
    # Halves 1 keeps the first half of every unit only
    if {$halves == 1 && [dict get $finger index] % (2 * $series) >= $series} continue
    lappend lines "XM[incr index] [dict get $finger drain] [dict get $finger gate]\
        [dict get $finger source] 0 sg13_hv_nmos w=3.6u l=0.72u ng=1"
}
lappend lines ".control" "set num_threads=1" "op" "let r = 0.001 / (-i(VB))" \
    {echo "r_sim = $&r"} ".endc" ".end"
set channel [open $file w]
puts $channel [join $lines \n]
close $channel
puts [format "%.2f %.6f %d %d" [dict get $result r_target] $vc $series [dict get $result parallel]]
EOF
}

# simulate FILE: prints R of the row, nothing when ngspice fails
simulate() {
    local log
    log=$(cd "$(dirname "$1")" && PDK=ihp-sg13g2 ngspice -b "$(basename "$1")" 2>&1) || return 1
    grep -qiE '^\s*(error|fatal)\b|error:|no such vector|could not find' <<<"$log" && return 1
    awk '$1 == "r_sim" && $2 == "=" { print $3 }' <<<"$log"
}

# ----------------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------------

judge band_inside_high  1000 1049  0
judge band_outside_high 1000 1051  1
judge band_inside_low   1000 951   0
judge band_outside_low  1000 949   1
judge factor_two        1000 2000  1
judge factor_half       1000 500   1
judge measured_garbled  1000 1O00  2
judge measured_empty    1000 ""    2
judge measured_zero     1000 0     2
judge predicted_text    five 1000  2

# ----------------------------------------------------------------------------
# Row as sized, and with one half of every unit lost
# ----------------------------------------------------------------------------

if read -r target vc series parallel < <(deck 2 "$work/size_op.sp"); then
    measured=$(simulate "$work/size_op.sp")
    echo "# $series x $parallel at VC $vc V: R $target ohm predicted, ${measured:-none} simulated"
    judge row_tt "$target" "$measured" 0
    deck 1 "$work/size_op_half.sp" > /dev/null
    judge row_tt_half "$target" "$(simulate "$work/size_op_half.sp")" 1
else
    echo "not ok row_tt kuma::size failed"
    status=1
fi
exit $status
