#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rmres_level.sh  Level bench on rmres stand-ins
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/rmres_level
cases=tests/cases/filter/level
status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

printf '* tt\n.temp 27\n' > "$work/header.spice"
printf '# rows\ncell\tcorner\tvc_f0\napf_inv\ttt\t2.85\n' > "$work/table.tsv"

# level NAME STAND-IN [CORNER]: output in $work/NAME.out, exit in $work/NAME.exit
level_run() {
    local name=$1 netlist=$2 corner=${3:-tt}
    mkdir -p "$work/$name"
    APF_VC_TABLE=$PWD/$work/table.tsv SIGNOFF_DIR=$PWD/$work/$name SIGNOFF_HEADER=$PWD/$work/header.spice \
        SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=3.3 SIGNOFF_CORNER=$corner \
        tclsh benches/rmres_level.tcl rmres apf_inv > "$work/$name.out" 2> "$work/$name.err"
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
above() {
    awk -v a="$1" -v b="$2" 'BEGIN { exit !(a ~ /^[-+0-9.eE]+$/ && a + 0 > b + 0) }'
}
# refused NAME [PATTERN]: non-zero exit, no figure, PATTERN on stderr
refused() {
    if [ "$(cat "$work/$1.exit")" -ne 0 ] && ! grep -qE '^[a-z_]+ = [-+0-9.]' "$work/$1.out" \
            && grep -qE "${2:-.}" "$work/$1.err"; then
        pass "$1"
    else
        miss "$1" "exit $(cat "$work/$1.exit"): $(tr '\n' ' ' < "$work/$1.out" "$work/$1.err")"
    fi
}
summary() {
    tr '\n' ' ' < "$work/$1.out"
}

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------
# R = 5 kohm (1 + 0.2 x + x^2) with x = V(A) - REF = d + 1 mV, so
# R(0) = 5001.005 ohm, R(+0.1) / R(0) - 1 = 0.0302 / 1.000201 = +3.01939 %
# and R(-0.1) / R(0) - 1 = -0.0102 / 1.000201 = -1.01980 %. RG moves by
# 0.6 (V(A) - REF) + 0.1 (V(ZP) - REF), which is 0.8 d with ZP at REF + 2 d.

level_run hand $PWD/$cases/rmres_hand.spice
if near "$(figure hand r_ref_ohm)" 5001.005 0.1 && near "$(figure hand r_high_pct)" 3.01939 0.01 \
        && near "$(figure hand r_low_pct)" -1.01980 0.01 && near "$(figure hand r_level_pct)" 3.01939 0.01 \
        && near "$(figure hand rg_slope)" 0.8 1e-4 && near "$(figure hand vc)" 2.85 1e-9; then
    pass hand
else
    miss hand "$(summary hand)"
fi

# ----------------------------------------------------------------------------
# Either side of 5 %
# ----------------------------------------------------------------------------
# R = 5 kohm (1 + 0.4 m +/- c m^2) with m the mean of A and B less REF,
# so +/-100 mV gives 4 % +/- 100 c % on the larger side.

level_run inside_high $PWD/$cases/rmres_inside_high.spice
if near "$(figure inside_high r_level_pct)" 4.99 0.001 && ! above "$(figure inside_high r_level_pct)" 5; then
    pass inside_high
else
    miss inside_high "$(summary inside_high)"
fi
level_run past_high $PWD/$cases/rmres_past_high.spice
if near "$(figure past_high r_level_pct)" 5.01 0.001 && above "$(figure past_high r_level_pct)" 5; then
    pass past_high
else
    miss past_high "$(summary past_high)"
fi
level_run inside_low $PWD/$cases/rmres_inside_low.spice
if near "$(figure inside_low r_level_pct)" -4.99 0.001 && above "$(figure inside_low r_level_pct)" -5; then
    pass inside_low
else
    miss inside_low "$(summary inside_low)"
fi
level_run past_low $PWD/$cases/rmres_past_low.spice
if near "$(figure past_low r_level_pct)" -5.01 0.001 && ! above "$(figure past_low r_level_pct)" -5; then
    pass past_low
else
    miss past_low "$(summary past_low)"
fi

# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

# High side larger: +4.99 % over -3.01 %, -4 % over +2 %
if near "$(figure inside_high r_high_pct)" 4.99 0.001 && near "$(figure inside_high r_low_pct)" -3.01 0.001; then
    pass high_larger_up
else
    miss high_larger_up "$(summary inside_high)"
fi
level_run high_down $PWD/$cases/rmres_high_down.spice
if near "$(figure high_down r_level_pct)" -4 0.001 && near "$(figure high_down r_high_pct)" -4 0.001 \
        && near "$(figure high_down r_low_pct)" 2 0.001; then
    pass high_larger_down
else
    miss high_larger_down "$(summary high_down)"
fi

# Low side larger: -5.01 % over +2.99 %, +4 % over -2 %
if near "$(figure past_low r_low_pct)" -5.01 0.001 && near "$(figure past_low r_high_pct)" 2.99 0.001; then
    pass low_larger_down
else
    miss low_larger_down "$(summary past_low)"
fi
level_run low_up $PWD/$cases/rmres_low_up.spice
if near "$(figure low_up r_level_pct)" 4 0.001 && near "$(figure low_up r_high_pct)" -2 0.001 \
        && near "$(figure low_up r_low_pct)" 4 0.001; then
    pass low_larger_up
else
    miss low_larger_up "$(summary low_up)"
fi

# +8 % at +50 mV, +7 % at -50 mV, +/-1 % at +/-100 mV
level_run middle $PWD/$cases/rmres_middle.spice
if near "$(figure middle r_level_pct)" 8 0.001 && near "$(figure middle r_high_pct)" 1 0.001; then
    pass middle
else
    miss middle "$(summary middle)"
fi

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

level_run missing $PWD/$work/nosuch.spice
refused missing
level_run garbled $PWD/$cases/rmres_garbled.spice
refused garbled
level_run ports $PWD/$cases/rmres_ports.spice
refused ports "not A B ZP RG VC REF IB VDD VSS"
level_run no_row $PWD/$cases/rmres_hand.spice ss_hot
refused no_row "no row for apf_inv at ss_hot"
level_run no_op $PWD/$cases/rmres_no_op.spice
refused no_op "Transient op failed|simulation\(s\) aborted|timestep too small"
level_run reversed $PWD/$cases/rmres_reversed.spice
refused reversed "not a positive resistance"

# An ngspice that runs the real one and drops the value of R at REF
real=$(command -v ngspice)
mkdir -p "$work/fake"
printf '#!/usr/bin/env bash\n"%s" "$@" | grep -v "^level_r3 "\nexit ${PIPESTATUS[0]}\n' "$real" > "$work/fake/ngspice"
chmod +x "$work/fake/ngspice"
PATH=$PWD/$work/fake:$PATH level_run no_value $PWD/$cases/rmres_hand.spice
refused no_value "no number for level_r3"

exit $status
