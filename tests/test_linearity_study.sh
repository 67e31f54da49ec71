#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_linearity_study.sh  rmres generator, gate DC path check, study driver
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/linearity_study
study=benches/study
cases=tests/cases/filter
status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

# figure FILE NAME: the number printed as NAME = value
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1" | tail -1
}

# relative A B FRACTION: |A / B - 1| <= FRACTION, both numbers
relative() {
    awk -v a="$1" -v b="$2" -v f="$3" 'BEGIN {
        if (a !~ /^[-+0-9.eE]+$/ || b !~ /^[-+0-9.eE]+$/) exit 1
        d = a / b - 1; if (d < 0) d = -d; exit !(d <= f) }'
}

# cards FILE SUBCKT: the element cards of one subcircuit
cards() {
    awk -v cell="$2" 'tolower($1) == ".subckt" { inside = ($2 == cell); next }
        tolower($1) == ".ends" { inside = 0 } inside && /^X/' "$1"
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

tclsh $study/gen_rmres.tcl -out "$work/rmres.spice"
if cmp -s "$work/rmres.spice" netlist/rmres.spice; then
    pass rmres_committed
else
    miss rmres_committed "netlist/rmres.spice differs from gen_rmres.tcl output"
fi

net=$work/rmres.spice
if grep -qx '.subckt rmres A B ZP RG VC IB VDD VSS' "$net"; then
    pass rmres_ports
else
    miss rmres_ports "$(grep '^.subckt rmres ' "$net")"
fi

# R_M 5 x 2: 20 channel fingers on G, two dummies wholly on A
channel=$(cards "$net" rmres_r | awk '$3 == "G" && $2 != $4' | wc -l)
dummies=$(cards "$net" rmres_r | awk '$2 == "A" && $3 == "A" && $4 == "A"' | wc -l)
if [ "$channel" -eq 20 ] && [ "$dummies" -eq 2 ]; then
    pass rmres_fingers
else
    miss rmres_fingers "$channel channel fingers and $dummies dummies on A"
fi

# Divider 6 + 4 with the ring kuma::caparray draws around a 3 x 4 array,
# RG on the top plate of every unit (-toponly RG)
upper=$(cards "$net" rmres_div | awk '$2 == "RG" && $3 == "ZP"' | wc -l)
lower=$(cards "$net" rmres_div | awk '$2 == "RG" && $3 == "VSS"' | wc -l)
spare=$(cards "$net" rmres_div | awk '$2 == "VSS" && $3 == "VSS"' | wc -l)
ring=$(echo 'source kuma/kuma.tcl; lassign [kuma::cap_shape 10] r c; puts [expr {($r + 2) * ($c + 2) - 10}]' | tclsh)
if [ "$upper" -eq 6 ] && [ "$lower" -eq 4 ] && [ "$spare" -eq "$ring" ]; then
    pass rmres_divider
else
    miss rmres_divider "$upper upper, $lower lower, $spare dummies (kuma: $ring)"
fi

# Servo: pair gates on VC and RG, the RG side drained into RG
pair=$(cards "$net" rmres_sp | awk '$2 != $4' | wc -l)
inst=$(awk '$1 == "Xsp"' "$net")
if [ "$pair" -eq 8 ] && [ "$inst" = "Xsp  D   RG  VC  RG  T  VSS rmres_sp" ]; then
    pass rmres_servo
else
    miss rmres_servo "$pair pair fingers, instance '$inst'"
fi

for refused in "dc -dc foo" "upper -upper 0" "dummies -dummies x" "unknown -size 3"; do
    set -- $refused
    if tclsh $study/gen_rmres.tcl -out "$work/refused.spice" "$2" "$3" 2> /dev/null; then
        miss "rmres_refused_$1" "accepted $2 $3"
    else
        pass "rmres_refused_$1"
    fi
done

# ----------------------------------------------------------------------------
# Gate DC path: 1 Mohm and 1 pF by hand
# ----------------------------------------------------------------------------
# z_gate = 1 / (2 pi f0 1 pF) = 5 kohm x 5 pF / 1 pF = 25 kohm, and 80 mV
# drives 80 nA through 1 Mohm.

RUN_DIR=$work/gate tclsh $study/rmres_gate.tcl tt 3.0 $cases/rmres_gate_linear.spice > "$work/gate.out" 2>&1
for check in "r_dc_ohm 1e6" "z_gate_ohm 25000" "i_plus_na 80" "i_minus_na -80"; do
    set -- $check
    got=$(figure "$work/gate.out" "$1")
    if relative "$got" "$2" 0.001; then
        pass gate_hand_$1
    else
        miss gate_hand_$1 "$got, wanted $2"
    fi
done

if RUN_DIR=$work/gate_missing tclsh $study/rmres_gate.tcl tt 3.0 "$work/nosuch.spice" > "$work/missing.out" 2>&1; then
    miss gate_missing "exit 0"
elif grep -q ' = ' "$work/missing.out"; then
    miss gate_missing "printed a figure"
else
    pass gate_missing
fi

# ----------------------------------------------------------------------------
# Study driver against a direct bench run
# ----------------------------------------------------------------------------

RUN_DIR=$PWD/$work/direct $study/run_bench.sh thd tt apf_inv $study/fdccii_ideal.spice \
    $study/apf_inv_ideal.spice > "$work/direct.out" 2>&1
line=$($study/linearity.sh thd inv test_driver "-series 3 -parallel 2" - tt 2>&1)
driven=$(echo "$line" | tr ' ' '\n' | awk -F= '$1 == "thd_db" { print $2 }')
direct=$(figure "$work/direct.out" thd_db)
if [ -n "$direct" ] && [ "$driven" = "$direct" ]; then
    pass driver_same
else
    miss driver_same "driver '$line', direct $direct"
fi

exit $status
