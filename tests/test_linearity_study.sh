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
if grep -qx '.subckt rmres A B ZP RG VC REF IB VDD VSS' "$net"; then
    pass rmres_ports
else
    miss rmres_ports "$(grep '^.subckt rmres ' "$net")"
fi

# R_M 7 x 6: 84 channel fingers on G, two dummies wholly on A
channel=$(cards "$net" rmres_r | awk '$3 == "G" && $2 != $4' | wc -l)
dummies=$(cards "$net" rmres_r | awk '$2 == "A" && $3 == "A" && $4 == "A"' | wc -l)
if [ "$channel" -eq 84 ] && [ "$dummies" -eq 2 ]; then
    pass rmres_fingers
else
    miss rmres_fingers "$channel channel fingers and $dummies dummies on A"
fi

# Divider 8 + 4 with the ring kuma::caparray draws around its array,
# RG on the top plate of every unit (-toponly RG)
upper=$(cards "$net" rmres_div | awk '$2 == "RG" && $3 == "ZP"' | wc -l)
lower=$(cards "$net" rmres_div | awk '$2 == "RG" && $3 == "VSS"' | wc -l)
spare=$(cards "$net" rmres_div | awk '$2 == "VSS" && $3 == "VSS"' | wc -l)
ring=$(echo 'source kuma/kuma.tcl; lassign [kuma::cap_shape 12] r c; puts [expr {($r + 2) * ($c + 2) - 12}]' | tclsh)
if [ "$upper" -eq 8 ] && [ "$lower" -eq 4 ] && [ "$spare" -eq "$ring" ]; then
    pass rmres_divider
else
    miss rmres_divider "$upper upper, $lower lower, $spare dummies (kuma: $ring)"
fi

# The defaults are the counts of the sizing call that builds the layout
sized=$(tclsh <<'EOF'
source kuma/kuma.tcl
set channel [open blocks/kuma_structs.tcl]
regexp {\[(kuma::size [^]]*)\]} [read $channel] -> call
close $channel
set size [eval $call]
puts "[dict get $size series] [dict get $size parallel] [dict get $size divider]"
EOF
)
if [ "$sized" = "7 6 8 4" ]; then
    pass rmres_sized
else
    miss rmres_sized "kuma_structs sizes '$sized', gen_rmres writes 7 6 8 4"
fi

# servo_pair NAME CELL FINGERS INSTANCE: FINGERS pair fingers, four string
# tops on the drains DA and DB, and the instance line INSTANCE
servo_pair() {
    local pair tops inst
    pair=$(cards "$net" "$2" | awk '$2 != $4' | wc -l)
    tops=$(cards "$net" "$2" | awk '($2 == "DA" && $3 == "GA") || ($2 == "DB" && $3 == "GB")' | wc -l)
    inst=$(awk -v name="${4%% *}" '$1 == name' "$net")
    if [ "$pair" -eq "$3" ] && [ "$tops" -eq 4 ] && [ "$inst" = "$4" ]; then
        pass "$1"
    else
        miss "$1" "$pair pair fingers, $tops string tops, instance '$inst'"
    fi
}

# Servo pair: two strings of sixteen a device, gates on VC and RG
servo_pair rmres_servo rmres_sp 64 "Xsp  DA  DB  VC  RG  T   VSS rmres_sp"

# Level pair: two strings of five a device, gates on B and REF, on the same
# drains, its own tail TL
servo_pair rmres_level rmres_sq 20 "Xsq  DA  DB  B   REF TL  VSS rmres_sq"

# Copies: 32 diode strings of two and 2 output strings in each hv_pmos
# mirror, the VC side sourced into RG and the RG side into M, which sinks
# from RG
copies=ok
for cell in rmres_sa rmres_sb; do
    diode=$(cards "$net" $cell | awk '$2 == "G" && $3 == "G" && $4 ~ /^G__u/' | wc -l)
    output=$(cards "$net" $cell | awk '$2 == "D1" && $3 == "G" && $4 ~ /^D1__u/' | wc -l)
    rail=$(cards "$net" $cell | awk '$2 == "VDD" && $3 == "VDD" && $4 == "VDD"' | wc -l)
    if [ "$diode" -ne 32 ] || [ "$output" -ne 2 ] || [ "$rail" -ne 2 ]; then
        copies="$cell $diode diode, $output output strings, $rail dummies"
    fi
done
nets=$(awk '$1 ~ /^X(pa|pb|nm|st)$/ { printf "%s %s %s %s;", $1, $2, $3, $NF }' "$net")
if [ "$copies" = ok ] && [ "$nets" = "Xpa DA RG rmres_sa;Xpb DB M rmres_sb;Xnm M RG rmres_nm;Xst IB T rmres_st;" ]; then
    pass rmres_copies
else
    miss rmres_copies "$copies, instances '$nets'"
fi

# Sink: one string of eight a side in each half, the dummies on the
# diode, where kuma splits it around the output
diode=$(cards "$net" rmres_nm | awk '$2 == "G" && $3 == "G" && $4 ~ /^G__u0[ab]7$/' | wc -l)
output=$(cards "$net" rmres_nm | awk '$2 == "D1" && $3 == "G"' | wc -l)
dummies=$(cards "$net" rmres_nm | awk '$2 == "G" && $3 == "G" && $4 == "G"' | wc -l)
fingers=$(cards "$net" rmres_nm | wc -l)
if [ "$diode" -eq 2 ] && [ "$output" -eq 2 ] && [ "$dummies" -eq 2 ] && [ "$fingers" -eq 34 ]; then
    pass rmres_sink
else
    miss rmres_sink "$diode diode and $output output strings, $dummies dummies on G, $fingers fingers"
fi

# Tails: eight diode units on IB, five output units on T and four on TL,
# strings of two, the dummies on VSS
diode=$(cards "$net" rmres_st | awk '$2 == "G" && $3 == "G" && $4 ~ /^G__u/' | wc -l)
output=$(cards "$net" rmres_st | awk '$2 == "D1" && $3 == "G" && $4 ~ /^D1__u/' | wc -l)
level=$(cards "$net" rmres_st | awk '$2 == "D2" && $3 == "G" && $4 ~ /^D2__u/' | wc -l)
dummies=$(cards "$net" rmres_st | awk '$2 == "VSS" && $3 == "VSS" && $4 == "VSS"' | wc -l)
fingers=$(cards "$net" rmres_st | wc -l)
if [ "$diode" -eq 16 ] && [ "$output" -eq 10 ] && [ "$level" -eq 8 ] && [ "$dummies" -eq 2 ] && [ "$fingers" -eq 70 ]; then
    pass rmres_tail
else
    miss rmres_tail "$diode diode, $output and $level output strings, $dummies dummies on VSS, $fingers fingers"
fi

# The old servo at its old counts comes out as it was committed
tclsh $study/gen_rmres.tcl -out "$work/servo_5x2.spice" -series 5 -units 2 -upper 6 -lower 4 -dc servo
if cmp -s "$work/servo_5x2.spice" $cases/servo_5x2/rmres.spice; then
    pass rmres_servo_5x2
else
    miss rmres_servo_5x2 "gen_rmres.tcl -dc servo differs from $cases/servo_5x2/rmres.spice"
fi

# Attempt 5, the first linear servo, at its own counts
tclsh $study/gen_rmres.tcl -out "$work/linear_attempt5.spice" -upper 4 -lower 2 -pairseries 6 -copyratio 8 -tailratio 1 -vctail 1 \
    -levelseries 0 -sinkseries 4 -tailseries 1
if cmp -s "$work/linear_attempt5.spice" $cases/linear_attempt5/rmres.spice; then
    pass rmres_linear_attempt5
else
    miss rmres_linear_attempt5 "gen_rmres.tcl differs from $cases/linear_attempt5/rmres.spice"
fi

for refused in "dc -dc foo" "upper -upper 0" "dummies -dummies x" "unknown -size 3" \
    "pairseries -pairseries 0" "copyratio -copyratio 16x" "tailratio -tailratio 0" \
    "levelseries -levelseries -1" "tailseries -tailseries 0"; do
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

# The free gate of the same fixture rests on VC
got=$(figure "$work/gate.out" rg_offset_mv)
if awk -v x="$got" 'BEGIN { exit !(x ~ /^[-+0-9.eE]+$/ && x > -0.001 && x < 0.001) }'; then
    pass gate_hand_rg_offset_mv
else
    miss gate_hand_rg_offset_mv "$got, wanted 0"
fi

# 10 nA drawn from RG: the free gate rests 10 mV below VC, and the held
# gate takes 90 nA at +80 mV and -70 nA at -80 mV
RUN_DIR=$work/gate_offset tclsh $study/rmres_gate.tcl tt 3.0 $cases/rmres_gate_offset.spice 5u > "$work/offset.out" 2>&1
for check in "r_dc_ohm 1e6" "i_plus_na 90" "i_minus_na -70" "rg_offset_mv -10"; do
    set -- $check
    got=$(figure "$work/offset.out" "$1")
    if relative "$got" "$2" 0.001; then
        pass gate_offset_$1
    else
        miss gate_offset_$1 "$got, wanted $2"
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
