#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rest_bench.sh  Rest bench on stand-ins with planted ripple
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/rest_bench
study=benches/study
conveyor=$study/fdccii_ideal.spice
cells=tests/cases/filter/rest/rest_cells.spice
status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

# The stand-ins tune at 2.0004 V (2 V and the conveyor's 1 ohm ports)
table=$PWD/$work/vc.tsv
printf '# stand-in rows\ncell\tcorner\tvc_f0\n' > "$table"
for cell in apf_inv apf_ninv apf_inv_noxp apf_inv_noop; do
    printf '%s\ttt\t2.0004\n' $cell >> "$table"
done

# rest NAME STIMULUS CELL [PARAMETER=VALUE]...: output in $work/NAME.out,
# exit in $work/NAME.exit
rest() {
    local name=$1 stimulus=$2 cell=$3
    shift 3
    local parameters=$work/$name.param
    : > "$parameters"
    for parameter in "$@"; do
        echo ".param $parameter" >> "$parameters"
    done
    APF_VC_TABLE=$table BENCH_ARGS=$stimulus RUN_DIR=$PWD/$work/$name \
        $study/run_bench.sh rest tt "$cell" $conveyor $cells "$parameters" \
        > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.exit"
}

# figure NAME FIGURE: the number printed, or empty
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.out" | tail -1
}

# relative A B FRACTION: |A / B - 1| <= FRACTION, both numbers
relative() {
    awk -v a="$1" -v b="$2" -v f="$3" 'BEGIN {
        if (a !~ /^[-+0-9.eE]+$/ || b !~ /^[-+0-9.eE]+$/) exit 1
        d = a / b - 1; if (d < 0) d = -d; exit !(d <= f) }'
}

# below A LIMIT: A < LIMIT, a number
below() {
    awk -v a="$1" -v limit="$2" 'BEGIN { exit !(a ~ /^[-+0-9.eE]+$/ && a < limit) }'
}

# expect NAME FIGURE WANTED: within 2 % of the hand value
expect() {
    if relative "$(figure $1 $2)" "$3" 0.02; then
        return 0
    fi
    miss $1 "$2 $(figure $1 $2), wanted $3 within 2 %"
    return 1
}

# quiet NAME: every figure far below the 1 mV limit
quiet() {
    local figure
    for figure in rest_mv rest_vout_mv rest_xp_mv; do
        if ! below "$(figure $1 $figure)" 0.1; then
            miss $1 "$figure $(figure $1 $figure), wanted below 0.1"
            return
        fi
    done
    pass $1
}

# refused NAME PATTERN: non-zero exit, no figure printed as a number and
# PATTERN on stderr
refused() {
    if [ "$(cat "$work/$1.exit")" -eq 0 ]; then
        miss "$1" "exit 0: $(tr '\n' ' ' < "$work/$1.out")"
    elif grep -qE '^[a-z_0-9]+ = [-+0-9.]' "$work/$1.out"; then
        miss "$1" "printed a figure: $(tr '\n' ' ' < "$work/$1.out")"
    elif ! grep -qE "$2" "$work/$1.err"; then
        miss "$1" "no message matching '$2': $(tr '\n' ' ' < "$work/$1.err")"
    else
        pass "$1"
    fi
}

# ----------------------------------------------------------------------------
# Quiet stand-ins
# ----------------------------------------------------------------------------

for filter in inv ninv; do
    for stimulus in sine square high low; do
        rest quiet_${filter}_$stimulus $stimulus apf_$filter
        quiet quiet_${filter}_$stimulus
    done
done

# ----------------------------------------------------------------------------
# Planted ripple against the hand value
# ----------------------------------------------------------------------------
# The high-pass is a 10 MHz Butterworth, |H| = x^2 / sqrt((1 - x^2)^2 + 2 x^2)
# at x = f / 10 MHz, 25 / sqrt(626) = 0.999201 at 50 MHz. A ripple of P mVpp
# after the high-pass is planted as P / 0.999201 mVpp.

gain=$(awk 'BEGIN { x = 5; print x * x / sqrt((1 - x * x) ^ 2 + 2 * x * x) }')
planted() {
    awk -v pp="$1" -v gain="$gain" 'BEGIN { printf "%.6gm\n", pp / gain }'
}

rest past_limit high apf_inv "vout_pp=$(planted 1.1)"
if expect past_limit rest_mv 1.1 && ! below "$(figure past_limit rest_mv)" 1.0; then
    pass past_limit
fi
rest inside_limit high apf_inv "vout_pp=$(planted 0.9)"
if expect inside_limit rest_mv 0.9 && below "$(figure inside_limit rest_mv)" 1.0; then
    pass inside_limit
fi

# Unequal ripple on the two nodes, both orders
rest vout_larger high apf_inv "vout_pp=$(planted 1.1)" "xp_pp=$(planted 0.5)"
if expect vout_larger rest_mv 1.1 && expect vout_larger rest_vout_mv 1.1 && expect vout_larger rest_xp_mv 0.5; then
    pass vout_larger
fi
rest xp_larger high apf_ninv "vout_pp=$(planted 0.5)" "xp_pp=$(planted 1.1)"
if expect xp_larger rest_mv 1.1 && expect xp_larger rest_xp_mv 1.1 && expect xp_larger rest_vout_mv 0.5; then
    pass xp_larger
fi

# ----------------------------------------------------------------------------
# Judging windows
# ----------------------------------------------------------------------------
# high judges 1.0 us to 1.5 us, square 300 ns after each edge of the last
# two periods to the next edge (2.8 us to 3.0 us is the last), sine 1 us to
# 10 us. The ripple's edges are 40 ns raised cosines.

rest window_inside_high high apf_inv "vout_pp=$(planted 1.1)" ripple_on=1.06u ripple_off=1.44u
if expect window_inside_high rest_mv 1.1; then
    pass window_inside_high
fi
rest window_inside_square square apf_inv "xp_pp=$(planted 1.1)" ripple_on=2.80u ripple_off=3.0u
if expect window_inside_square rest_mv 1.1; then
    pass window_inside_square
fi
rest window_outside_high high apf_inv "vout_pp=$(planted 1.1)" ripple_on=0.2u ripple_off=0.8u
quiet window_outside_high
rest window_outside_square square apf_inv "vout_pp=$(planted 1.1)" ripple_on=2.02u ripple_off=2.22u
quiet window_outside_square
rest window_first_period_square square apf_inv "xp_pp=$(planted 1.1)" ripple_on=0.3u ripple_off=0.5u
quiet window_first_period_square
rest window_outside_sine sine apf_ninv "vout_pp=$(planted 1.1)" ripple_on=0.1u ripple_off=0.9u
quiet window_outside_sine
rest window_late_half_sine sine apf_inv "vout_pp=$(planted 1.1)" ripple_on=6.5u ripple_off=9.5u
if expect window_late_half_sine rest_mv 1.1; then
    pass window_late_half_sine
fi

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

# Missing netlist, outside run_bench.sh
mkdir -p "$work/missing_netlist"
cp "$work/quiet_inv_high/header.spice" "$work/missing_netlist/"
(
    export SIGNOFF_DIR=$PWD/$work/missing_netlist SIGNOFF_HEADER=$PWD/$work/missing_netlist/header.spice
    export SIGNOFF_NETLIST=$PWD/$work/missing_netlist/nosuch.spice SIGNOFF_VDD=3.3 PDK=ihp-sg13g2
    export SIGNOFF_CORNER=tt SIGNOFF_SEED= APF_VC_TABLE=$table
    tclsh benches/apf_rest.tcl apf_inv high > "$work/missing_netlist.out" 2> "$work/missing_netlist.err"
    echo $? > "$work/missing_netlist.exit"
)
refused missing_netlist "can't read SIGNOFF_NETLIST"

rest no_xp high apf_inv_noxp
refused no_xp "no net XP in apf_inv_noxp"
rest unknown_stimulus step apf_inv
refused unknown_stimulus "unknown stimulus step"
rest no_stimulus "" apf_inv
refused no_stimulus "usage: "
rest op_fails high apf_inv_noop
refused op_fails "Transient op failed|simulation\(s\) aborted|timestep too small"

# Garbled ngspice output: an ngspice that runs the real one and then spoils
# the data file in the deck's folder, or that runs nothing
real=$(command -v ngspice)
spoil() {
    mkdir -p "$work/fake_$1"
    {
        echo '#!/usr/bin/env bash'
        echo "\"$real\" \"\$@\""
        echo 'status=$?'
        echo "$2"
        echo 'exit $status'
    } > "$work/fake_$1/ngspice"
    chmod +x "$work/fake_$1/ngspice"
}
spoil no_data 'rm -f rest.dat'
spoil cut 'head -n 1000 rest.dat > cut.dat && mv cut.dat rest.dat'
spoil nan 'rows=$(wc -l < rest.dat); awk -v row=$((rows - 10)) '"'"'NR == row { $2 = "nan" } 1'"'"' rest.dat > nan.dat && mv nan.dat rest.dat'
spoil short_row 'sed -i '"'"'$ s/ *[^ ]* *$//'"'"' rest.dat'
mkdir -p "$work/fake_silent"
printf '#!/usr/bin/env bash\nexit 0\n' > "$work/fake_silent/ngspice"
chmod +x "$work/fake_silent/ngspice"

for fake in no_data cut nan short_row silent; do
    PATH=$PWD/$work/fake_$fake:$PATH rest garbled_$fake high apf_inv
done
refused garbled_no_data "no data file rest.dat"
refused garbled_cut "rest.dat runs from 0 s to"
refused garbled_nan "garbled data in rest.dat: .* nan"
refused garbled_short_row "no finite value"
refused garbled_silent "did not finish the deck"

exit $status
