#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rmres_shift.sh  Gate-shift bench on rmres stand-ins
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/rmres_shift
cases=tests/cases/filter/shift
status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

printf '* tt\n.temp 27\n' > "$work/header.spice"
printf '# rows\ncell\tcorner\tvc_f0\napf_inv\ttt\t2.85\n' > "$work/table.tsv"

# shift NAME NETLIST [CORNER]: output in $work/NAME.out, exit in $work/NAME.exit
shift_run() {
    local name=$1 netlist=$2 corner=${3:-tt}
    mkdir -p "$work/$name"
    APF_VC_TABLE=$PWD/$work/table.tsv SIGNOFF_DIR=$PWD/$work/$name SIGNOFF_HEADER=$PWD/$work/header.spice \
        SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=3.3 SIGNOFF_CORNER=$corner \
        tclsh benches/rmres_shift.tcl rmres apf_inv > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.exit"
}
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.out" | tail -1
}
near() {
    awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN {
        if (a !~ /^[-+0-9.eE]+$/) exit 1
        d = a - b; if (d < 0) d = -d; exit !(d <= tolerance) }'
}
refused() {
    if [ "$(cat "$work/$1.exit")" -ne 0 ] && ! grep -qE '^[a-z_]+ = [-+0-9.]' "$work/$1.out"; then
        pass "$1"
    else
        miss "$1" "exit $(cat "$work/$1.exit"): $(tr '\n' ' ' < "$work/$1.out")"
    fi
}

# Gate mean 3.1 mV up and down after 1 us, 15.5 mV below VC at the operating point
shift_run up $PWD/$cases/rmres_up.spice
if near "$(figure up rg_shift_mv)" 3.1 0.01 && near "$(figure up rg_drift_mv)" 0 0.01 \
        && near "$(figure up rg_offset_mv)" -15.5 0.01 && near "$(figure up vc)" 2.85 1e-9; then
    pass shift_up
else
    miss shift_up "$(tr '\n' ' ' < "$work/up.out")"
fi
shift_run down $PWD/$cases/rmres_down.spice
if near "$(figure down rg_shift_mv)" -3.1 0.01; then
    pass shift_down
else
    miss shift_down "$(tr '\n' ' ' < "$work/down.out")"
fi

# Refused inputs
shift_run missing $PWD/$work/nosuch.spice
refused missing
shift_run garbled $PWD/$cases/rmres_garbled.spice
refused garbled
shift_run ports $PWD/$cases/rmres_ports.spice
refused ports
shift_run no_row $PWD/$cases/rmres_up.spice ss_hot
refused no_row

exit $status
