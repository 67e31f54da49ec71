#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_filter_benches.sh  Filter benches on the ideal conveyor stand-in
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/filter_benches
study=benches/study
cases=tests/cases/filter
conveyor=$study/fdccii_ideal.spice
status=0
rm -rf "$work"
mkdir -p "$work/cells"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

# bench NAME BENCH CORNER CELL FILE...: output in $work/NAME.out, exit in
# $work/NAME.exit. The VC table is $table, which has no rows, or $vc_table
# where a case sets it, so the committed table never reaches a case.
table=$PWD/$work/no_rows.tsv
printf '# no rows\ncell\tcorner\tvc_f0\n' > "$table"
bench() {
    local name=$1 which=$2 corner=$3 cell=$4
    shift 4
    APF_VC_TABLE=${vc_table:-$table} RUN_DIR=$PWD/$work/$name $study/run_bench.sh "$which" "$corner" "$cell" "$@" \
        > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.exit"
}

# figure NAME FIGURE: the number printed, or empty
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$work/$1.out" | tail -1
}

# near A B TOLERANCE: |A - B| <= TOLERANCE, both numbers
near() {
    awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN {
        if (a !~ /^[-+0-9.eE]+$/ || b !~ /^[-+0-9.eE]+$/) exit 1
        d = a - b; if (d < 0) d = -d; exit !(d <= tolerance) }'
}

# relative A B FRACTION: |A / B - 1| <= FRACTION
relative() {
    near "$1" "$2" "$(awk -v b="$2" -v f="$3" 'BEGIN { if (b < 0) b = -b; print b * f }')"
}

# refused NAME: non-zero exit and no figure printed as a number
refused() {
    if [ "$(cat "$work/$1.exit")" -eq 0 ]; then
        miss "$1" "exit 0: $(tr '\n' ' ' < "$work/$1.out")"
    elif grep -qE '^[a-z_0-9]+ = [-+0-9.]' "$work/$1.out"; then
        miss "$1" "printed a figure: $(tr '\n' ' ' < "$work/$1.out")"
    else
        pass "$1"
    fi
}

# sweep NAME CORNER CELL FILE...: VC of the first sign change of Re(H) at
# f0 in 10 mV steps from 0 V, interpolated, with no search and no rail rule
sweep() {
    local name=$1 corner=$2 cell=$3
    shift 3
    local dir=$work/$name
    mkdir -p "$dir"
    cat "$@" > "$dir/cells.spice"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
    local process=${corner%_*} temp=27
    case $corner in *_cold) temp=-25 ;; *_hot) temp=100 ;; esac
    cat > "$dir/sweep.sp" <<DECK
* fine VC sweep
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_$process
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp $temp
.include cells.spice
Xdut VDD VSS REF IBIAS VIN VC VOUT $cell
Vvdd  VDD  0 3.3
Vvss  VSS  0 0
Vref  REF  0 1.65
Ibias VDD  IBIAS 10u
Vvc   VC   0 0
Vin   VIN  0 dc 1.65 ac 1
Cload VOUT 0 0.5p
.control
set num_threads=1
let sweep_vc = 0
let sweep_last = 0
let sweep_now = 0
let sweep_found = -1
while sweep_vc le 5
  alter vvc dc = sweep_vc
  ac lin 1 6.366198e6 6.366198e6
  let sweep_now = real(v(vout))
  if (sweep_vc gt 0) and (sweep_now * sweep_last le 0)
    let sweep_found = sweep_vc - 0.01 * sweep_now / (sweep_now - sweep_last)
    break
  end
  let sweep_last = sweep_now
  let sweep_vc = sweep_vc + 0.01
end
echo "sweep_vc $&sweep_found"
.endc
.end
DECK
    local log
    log=$(cd "$dir" && PDK=ihp-sg13g2 ngspice -b sweep.sp 2>&1) || return 1
    grep -qiE '^\s*(error|fatal)\b|error:|no such vector|could not find' <<<"$log" && return 1
    awk '$1 == "sweep_vc" { print $2 }' <<<"$log"
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

generate() {
    local folder=$work/cells/$1
    shift
    mkdir -p "$folder"
    tclsh $study/gen_apf_ideal.tcl -out "$folder" "$@" || { miss generate "gen_apf_ideal.tcl $*"; exit 1; }
}
generate double    -filters inv -units 80
generate unreached -filters inv -units 320
generate wrap      -filters inv -outpoles 40e6
generate drawn     -filters inv -units 36 -upper 4 -lower 3
generate renamed   -filters inv -units 36 -upper 4 -lower 3 -style extracted
generate linear    -linear 5k
generate default
generate tunable   -tunable 1
generate lead      -filters inv -lead 4
generate leadflat  -filters inv -lead 4 -style extracted
generate fdccii    -conveyor transistor -tunable 1 -lead 4
generate servo     -conveyor transistor -rmres servo
generate bias      -rmres servo
inv=$study/apf_inv_ideal.spice
ninv=$study/apf_ninv_ideal.spice

# ----------------------------------------------------------------------------
# Generator options
# ----------------------------------------------------------------------------

# count FILE PATTERN: lines matching PATTERN
count() {
    grep -cE "$2" "$1"
}

if cmp -s $work/cells/default/apf_inv_ideal.spice $inv && cmp -s $work/cells/default/apf_ninv_ideal.spice $ninv; then
    pass gen_default
else
    miss gen_default "default options no longer write the committed cells"
fi

cell=$work/cells/fdccii/apf_inv_ideal.spice
if grep -qx 'Xcc VIN REF REF ZP XP XN ZP IBIAS VSS VDD VSS fdccii' $cell && [ "$(count $cell '^Rbias')" -eq 0 ] \
        && grep -qx 'Xcc REF VIN REF ZP XP XN ZP IBIAS VSS VDD VSS fdccii' $work/cells/fdccii/apf_ninv_ideal.spice; then
    pass gen_transistor
else
    miss gen_transistor "conveyor card or bias resistor of $cell"
fi

# The conveyor's IBS feeds the servo in place of the ideal source
cell=$work/cells/servo/apf_inv_ideal.spice
if grep -qx 'Xcc VIN REF REF ZP XP XN ZP IBIAS IBRM VDD VSS fdccii' $cell && [ "$(count $cell '^Irm')" -eq 0 ] \
        && grep -qx 'Xrm XN XP ZP RG VC REF IBRM VDD VSS rmres' $cell \
        && grep -qx 'Irm VDD IBRM 5u' $work/cells/bias/apf_inv_ideal.spice; then
    pass gen_servo_bias
else
    miss gen_servo_bias "servo bias of $cell or of the ideal-conveyor cell"
fi

start=$work/cells/fdccii/fdccii_start.spice
if [ -f "$start" ] && [ "$(grep -o 'v(xdut\.[A-Za-z.]*)=[0-9.]*' "$start" | wc -l)" -eq 17 ] \
        && [ ! -f $work/cells/tunable/fdccii_start.spice ]; then
    pass gen_start
else
    miss gen_start "start values of the transistor conveyor"
fi

cell=$work/cells/tunable/apf_inv_ideal.spice
if grep -qx 'B1 A B I = V(A,B) \* 1e-4 \* V(G,VSS)' $cell && [ "$(count $cell 'sg13_hv_nmos')" -eq 0 ]; then
    pass gen_tunable
else
    miss gen_tunable "R_M of $cell"
fi

if [ "$(count $work/cells/lead/apf_inv_ideal.spice '^XL[0-9]+ XP XN cap_cmim w=9.08u l=9.08u$')" -eq 4 ] \
        && [ "$(count $work/cells/leadflat/apf_inv_ideal.spice '^X[0-9]+ XP VOUT cap_cmim')" -eq 4 ]; then
    pass gen_lead
else
    miss gen_lead "lead units of the schematic or extracted cell"
fi

for refused in "conveyor -conveyor real" "conveyor_ideal_only -conveyor transistor -rxp 5" \
        "conveyor_servo_source -conveyor transistor -rmres servo -ib 50n" \
        "tunable -tunable yes" "tunable_linear -tunable 1 -linear 5k" "tunable_divider -tunable 1 -upper 4 -lower 3" \
        "lead -lead -1" "lead_text -lead four"; do
    set -- $refused
    name=$1
    shift
    if tclsh $study/gen_apf_ideal.tcl -out "$work/cells" "$@" 2> /dev/null; then
        miss "gen_refused_$name" "accepted $*"
    else
        pass "gen_refused_$name"
    fi
done

# ----------------------------------------------------------------------------
# All-pass by hand: linear 5 kohm, 40 units of 125.1224 fF, f0 6.3600 MHz
# ----------------------------------------------------------------------------

hand=$work/hand
mkdir -p "$hand"
cat $conveyor $work/cells/linear/apf_inv_ideal.spice $work/cells/linear/apf_ninv_ideal.spice \
    > "$hand/cells.spice"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$hand/"
cat > "$hand/hand.sp" <<DECK
* all-pass by hand
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include cells.spice
Xi    VDD 0 REF IBIAS VIN VC VOI apf_inv
Xn    VDD 0 REF IBIAS VIN VC VON apf_ninv
Vvdd  VDD 0 3.3
Vref  REF 0 1.65
Ibias VDD IBIAS 10u
Vvc   VC  0 3
Vin   VIN 0 dc 1.65 ac 1
.control
set num_threads=1
ac lin 3 1meg 21meg
wrdata hand.dat vdb(voi) vp(voi) vdb(von) vp(von)
.endc
.end
DECK
(cd "$hand" && PDK=ihp-sg13g2 ngspice -b hand.sp > hand.log 2>&1)
for filter in inv ninv; do
    if [ ! -s "$hand/hand.dat" ]; then
        miss allpass_hand_$filter "ngspice wrote no hand.dat"
        continue
    fi
    worst=$(awk -v filter=$filter 'BEGIN { f0 = 1 / (2 * 3.141592653589793 * 5000 * 40 * 125.1224e-15) }
        NF >= 8 && $1 + 0 > 0 {
            f = $1; want = -2 * atan2(f / f0, 1)
            if (filter == "inv") { gain = $2; phase = $4 } else { gain = $6; phase = $8; want += 3.141592653589793 }
            error = phase - want; if (error < 0) error = -error
            if (gain < 0) gain = -gain
            if (error * 57.29578 > worst) worst = error * 57.29578
            if (gain * 10 > worst) worst = gain * 10
        } END { print worst + 0 }' "$hand/hand.dat")
    if near "$worst" 0 0.05; then
        pass allpass_hand_$filter
    else
        miss allpass_hand_$filter "phase or tenfold gain off by $worst"
    fi
done

# ----------------------------------------------------------------------------
# Tuning search against a fine sweep (review R1)
# ----------------------------------------------------------------------------

for point in "inv tt" "inv ss_hot" "inv ff_cold" "ninv tt"; do
    set -- $point
    name=tune_$1_$2
    files=$inv
    [ "$1" = ninv ] && files=$ninv
    bench $name ac "$2" apf_$1 $conveyor $files
    tuned=$(figure $name vc_f0)
    swept=$(sweep ${name}_sweep "$2" apf_$1 $conveyor $files)
    if relative "$tuned" "$swept" 0.01; then
        pass $name
    else
        miss $name "tuned $tuned V, sweep $swept V"
    fi
done

# Hand value: the linear fixture reaches f0 at VC = 2 V in both filters
for filter in inv ninv; do
    bench hand_vc_$filter dc tt apf_$filter $conveyor $cases/tunable_linear.spice
    tuned=$(figure hand_vc_$filter vc_f0)
    if relative "$tuned" 2.0 0.001; then
        pass hand_vc_$filter
    else
        miss hand_vc_$filter "vc_f0 $tuned, wanted 2.0"
    fi
done

# Tunable R_M of the generator: 0.1 mS/V with 40 units of 125.1224 fF
# reaches f0 at VC = 2 V x 5.004896 pF / 5 pF = 2.00196 V
bench tunable_vc dc tt apf_inv $conveyor $work/cells/tunable/apf_inv_ideal.spice
if relative "$(figure tunable_vc vc_f0)" 2.00196 0.001; then
    pass tunable_vc
else
    miss tunable_vc "vc_f0 $(figure tunable_vc vc_f0), wanted 2.00196"
fi

# Lead units from XP to XN are not part of C: 40 x 125.1224 fF = 5.00490 pF
bench lead_c_pf ac tt apf_inv $conveyor $work/cells/lead/apf_inv_ideal.spice
if relative "$(figure lead_c_pf c_pf)" 5.00490 0.001; then
    pass lead_c_pf
else
    miss lead_c_pf "c_pf $(figure lead_c_pf c_pf), wanted 5.00490"
fi

# Zp 0.19 V and 0.21 V from REF at the f0 point: the second is too low, so
# the search moves on to where Zp is 0.2 V off (VC = 2.1 V)
printf '.param inject=38u\n' > "$work/rail_inside.param"
printf '.param inject=42u\n' > "$work/rail_outside.param"
for side in inside outside; do
    bench rail_$side dc tt apf_inv $conveyor $cases/tunable_linear.spice "$work/rail_$side.param"
done
bench rail_outside_ninv dc tt apf_ninv $conveyor $cases/tunable_linear.spice "$work/rail_outside.param"
if relative "$(figure rail_inside vc_f0)" 2.0 0.001; then
    pass rail_inside
else
    miss rail_inside "vc_f0 $(figure rail_inside vc_f0), wanted 2.0"
fi
if relative "$(figure rail_outside vc_f0)" 2.1 0.002; then
    pass rail_outside
else
    miss rail_outside "vc_f0 $(figure rail_outside vc_f0), wanted 2.1"
fi
if relative "$(figure rail_outside_ninv vc_f0)" 2.1 0.002; then
    pass rail_outside_ninv
else
    miss rail_outside_ninv "vc_f0 $(figure rail_outside_ninv vc_f0), wanted 2.1"
fi

# Doubled C needs VC above the row; eightfold C has no bracket below 5 V
bench double_c ac tt apf_inv $conveyor $work/cells/double/apf_inv_ideal.spice
tuned=$(figure double_c vc_f0)
if awk -v v="$tuned" 'BEGIN { exit !(v ~ /^[-+0-9.eE]+$/ && (v > 3.3 || v < 0)) }'; then
    pass double_c
else
    miss double_c "vc_f0 $tuned is inside 0 V to 3.3 V"
fi
bench unreached ac tt apf_inv $conveyor $work/cells/unreached/apf_inv_ideal.spice
if [ "$(figure unreached vc_f0)" = 9.9 ] && [ "$(figure unreached gain_max_db)" = failed ] \
        && [ "$(cat $work/unreached.exit)" -eq 0 ]; then
    pass unreached
else
    miss unreached "$(tr '\n' ' ' < $work/unreached.out)"
fi

# ----------------------------------------------------------------------------
# Phase swing past -180 deg
# ----------------------------------------------------------------------------
# Two poles at 40 MHz after the output: the search sets the all-pass pole fp
# so that 2 atan(f0/fp) + 2 atan(f0/40M) = 90 deg, and the swing to 60 MHz
# is then about 275 deg.

bench wrap ac tt apf_inv $conveyor $work/cells/wrap/apf_inv_ideal.spice
wanted=$(awk 'BEGIN { pi = 3.141592653589793; f0 = 1 / (2 * pi * 5e3 * 5e-12); fq = 40e6
    lag = 2 * atan2(f0, fq); fp = f0 / (sin(pi / 4 - lag / 2) / cos(pi / 4 - lag / 2))
    high = 2 * atan2(60e6, fp) + 2 * atan2(60e6, fq); low = 2 * atan2(1e5, fp) + 2 * atan2(1e5, fq)
    print (high - low) * 180 / pi }')
swing=$(figure wrap phase_swing_deg)
if near "$swing" "$wanted" 1.0; then
    pass wrap_swing
else
    miss wrap_swing "phase_swing_deg $swing, wanted $wanted"
fi

# ----------------------------------------------------------------------------
# R and C found by nets (reviews R2 and S2)
# ----------------------------------------------------------------------------

bench drawn ac tt apf_inv $conveyor $work/cells/drawn/apf_inv_ideal.spice
bench renamed ac tt apf_inv $conveyor $work/cells/renamed/apf_inv_ideal.spice

# 36 grounded units and 4 over 3: 125.1224 fF x (36 + 4 x 3 / 7) = 4.71890 pF
# Tuned to f0 = 1 / (2 pi 5 kohm 5 pF): R = 5 kohm x 5 pF / 4.71890 pF = 5297.8 ohm
for cell in drawn renamed; do
    if relative "$(figure $cell c_pf)" 4.71890 0.001; then
        pass ${cell}_c_pf
    else
        miss ${cell}_c_pf "c_pf $(figure $cell c_pf), wanted 4.71890"
    fi
    if relative "$(figure $cell rm_ohm)" 5297.8 0.002; then
        pass ${cell}_rm_ohm
    else
        miss ${cell}_rm_ohm "rm_ohm $(figure $cell rm_ohm), wanted 5297.8"
    fi
done
if relative "$(figure renamed vc_f0)" "$(figure drawn vc_f0)" 0.0001; then
    pass renamed_vc_f0
else
    miss renamed_vc_f0 "renamed $(figure renamed vc_f0), drawn $(figure drawn vc_f0)"
fi

# ----------------------------------------------------------------------------
# Supply current, offset, gain and f0 error against hand values
# ----------------------------------------------------------------------------

# hand_value CASE BENCH FIGURE WANTED TOLERANCE
hand_value() {
    if near "$(figure $2 $3)" "$4" "$5"; then
        pass $1
    else
        miss $1 "$3 $(figure $2 $3), wanted $4 +/- $5"
    fi
}

# 3.3 V / 33 kohm + 10 uA of IBIAS = 110 uA, and 3.3 V / 66 kohm + 10 uA = 60 uA
printf '.param rdd=66k\n' > "$work/rdd_66k.param"
bench idd_33k dc tt apf_inv $conveyor $cases/supply_linear.spice
bench idd_66k dc tt apf_inv $conveyor $cases/supply_linear.spice "$work/rdd_66k.param"
hand_value idd_33k          idd_33k          idd_ua 110 0.01
hand_value idd_66k          idd_66k          idd_ua 60 0.01

# VOUT 5 mV above REF reads +5 mV, 5 mV below reads -5 mV
printf '.param shift=5m\n' > "$work/shift_plus.param"
printf '.param shift=-5m\n' > "$work/shift_minus.param"
bench offset_plus dc tt apf_inv $conveyor $cases/tunable_linear.spice "$work/shift_plus.param"
bench offset_minus dc tt apf_inv $conveyor $cases/tunable_linear.spice "$work/shift_minus.param"
bench offset_ninv_plus dc tt apf_ninv $conveyor $cases/tunable_linear.spice "$work/shift_plus.param"
hand_value offset_plus      offset_plus      offset_mv 5 0.001
hand_value offset_minus     offset_minus     offset_mv -5 0.001
hand_value offset_ninv_plus offset_ninv_plus offset_mv 5 0.001

# The all-pass of these cells sits 0.016 dB low at 20 MHz by itself, so
# the gain cases allow 0.03 dB.
# Pole at 20 MHz: -10 log10(1 + (0.1/20)^2) = -0.0001 dB at 100 kHz, -3.0103 dB at 20 MHz
bench gain_pole ac tt apf_inv_pole $conveyor $cases/known_cells.spice
hand_value gain_pole_max    gain_pole        gain_max_db -0.0001 0.03
hand_value gain_pole_min    gain_pole        gain_min_db -3.0103 0.03
# Lead: 10 log10(0.25 (1 + (f/2M)^2) / (1 + (f/4M)^2)) = -6.0125 dB at 100 kHz, -0.1271 dB at 20 MHz
bench gain_lead ac tt apf_inv_lead $conveyor $cases/known_cells.spice
hand_value gain_lead_max    gain_lead        gain_max_db -0.1271 0.03
hand_value gain_lead_min    gain_lead        gain_min_db -6.0125 0.03

# f0 = (1 + copy) G / (2 pi C): +10 % for copy 0.1, -10 % for -0.1, 0 for 0.
# R_M's channel charges its AC-grounded gate, which puts f0 about 0.12 %
# above G / (2 pi C) without a copy, so the cases allow 0.25 points.
printf '.param copy=-0.1\n' > "$work/copy_minus.param"
printf '.param copy=0\n' > "$work/copy_zero.param"
bench f0_copy_plus ac tt apf_inv_copy $conveyor $cases/known_cells.spice
bench f0_copy_minus ac tt apf_inv_copy $conveyor $cases/known_cells.spice "$work/copy_minus.param"
bench f0_copy_zero ac tt apf_inv_copy $conveyor $cases/known_cells.spice "$work/copy_zero.param"
hand_value f0_copy_plus     f0_copy_plus     f0_rc_error_pct 10 0.25
hand_value f0_copy_minus    f0_copy_minus    f0_rc_error_pct -10 0.25
hand_value f0_copy_zero     f0_copy_zero     f0_rc_error_pct 0 0.25

# ----------------------------------------------------------------------------
# THD of a set distortion
# ----------------------------------------------------------------------------
# 100 mV at XN, c2 = 0.2 and c3 = 4: 1 mV of second and third harmonic on a
# 103 mV fundamental, -37.246 dB.

printf '.param c2=0.2 c3=4\n' > "$work/thd_known.param"
bench thd_known thd tt apf_inv $conveyor $cases/tunable_linear.spice "$work/thd_known.param"
if near "$(figure thd_known thd_db)" -37.246 0.05; then
    pass thd_known
else
    miss thd_known "thd_db $(figure thd_known thd_db), wanted -37.246"
fi
bench thd_clean thd tt apf_inv $conveyor $cases/tunable_linear.spice
if awk -v v="$(figure thd_clean thd_db)" 'BEGIN { exit !(v ~ /^[-+0-9.eE]+$/ && v < -80) }'; then
    pass thd_clean
else
    miss thd_clean "thd_db $(figure thd_clean thd_db) on a linear filter"
fi

# ----------------------------------------------------------------------------
# Bootstrap ratio at the gate
# ----------------------------------------------------------------------------
# 4 pF over 3 pF gives k = 2 x 4/7; the gate of the linear fixture is VC.

bench k_divider thd tt apf_inv $conveyor $cases/divider_linear.spice
if relative "$(figure k_divider k_gate)" 1.142857 0.001; then
    pass k_divider
else
    miss k_divider "k_gate $(figure k_divider k_gate), wanted 1.142857"
fi
if [ "$(figure thd_clean k_gate)" = 0 ]; then
    pass k_plain
else
    miss k_plain "k_gate $(figure thd_clean k_gate), wanted 0"
fi

# ----------------------------------------------------------------------------
# Warm start from the VC table
# ----------------------------------------------------------------------------
# The full searches above are the references. A row within 20 mV of the
# tuned VC closes inside its window, any other row or none falls back to
# the full search, and every way lands within 1 uV of the full search.

# exact NAME: kuma_vc of the run's ngspice log, all its digits
exact() {
    awk '$1 == "kuma_vc" && $2 == "=" { print $3 }' "$work/$1"/*.log 2> /dev/null | tail -1
}

# rows NAME [CELL CORNER VC]...: path of a table with these rows
rows() {
    local path=$PWD/$work/$1.tsv
    shift
    printf '# case table\ncell\tcorner\tvc_f0\n' > "$path"
    while [ $# -ge 3 ]; do
        printf '%s\t%s\t%s\n' "$1" "$2" "$3" >> "$path"
        shift 3
    done
    echo "$path"
}

# shifted VALUE DELTA: VALUE + DELTA to six digits, as the generator writes
shifted() {
    awk -v v="$1" -v d="$2" 'BEGIN { printf "%.6g\n", v + d }'
}

# warm NAME REFERENCE MOST: within 1 uV of REFERENCE in at most MOST
# probes, with no fallback on stderr
warm() {
    local probes
    probes=$(figure $1 probes)
    if ! near "$(exact $1)" "$(exact $2)" 1e-6; then
        miss $1 "VC $(exact $1), full search $(exact $2)"
    elif ! [ "${probes:-99}" -le "$3" ] 2> /dev/null; then
        miss $1 "$probes probes, wanted at most $3"
    elif grep -q 'full search' "$work/$1.err"; then
        miss $1 "fell back: $(tr '\n' ' ' < "$work/$1.err")"
    else
        pass $1
    fi
}

# fallback NAME REFERENCE PROBES REASON: the full search's VC after PROBES
# probes, with REASON on stderr
fallback() {
    if ! near "$(exact $1)" "$(exact $2)" 1e-6; then
        miss $1 "VC $(exact $1), full search $(exact $2)"
    elif [ "$(figure $1 probes)" != "$3" ]; then
        miss $1 "$(figure $1 probes) probes, wanted $3"
    elif ! grep -q "$4.*full search from" "$work/$1.err"; then
        miss $1 "no fallback message: $(tr '\n' ' ' < "$work/$1.err")"
    else
        pass $1
    fi
}

full=$(exact tune_inv_tt)
vc_table=$(rows right apf_inv tt "$(shifted $full 0)") bench table_right ac tt apf_inv $conveyor $inv
warm table_right tune_inv_tt 10
vc_table=$(rows ninv_right apf_ninv tt "$(shifted $(exact tune_ninv_tt) 0)") \
    bench table_ninv_right ac tt apf_ninv $conveyor $ninv
warm table_ninv_right tune_ninv_tt 10
vc_table=$(rows off apf_inv tt "$(shifted $full 0.1)") bench table_off ac tt apf_inv $conveyor $inv
fallback table_off tune_inv_tt 28 "holds no sign change"
vc_table=$(rows no_row apf_ninv tt 3 apf_inv ss_hot 3.2) bench table_no_row ac tt apf_inv $conveyor $inv
fallback table_no_row tune_inv_tt 26 "no row for apf_inv at tt"

# Window edges, 1 mV inside and outside on either side
for edge in "above_inside 0.019" "above_outside 0.021" "below_inside -0.019" "below_outside -0.021"; do
    set -- $edge
    vc_table=$(rows edge_$1 apf_inv tt "$(shifted $full $2)") bench table_$1 ac tt apf_inv $conveyor $inv
done
warm table_above_inside tune_inv_tt 12
warm table_below_inside tune_inv_tt 12
fallback table_above_outside tune_inv_tt 28 "holds no sign change"
fallback table_below_outside tune_inv_tt 28 "holds no sign change"

# The same row first and last among others
vc_table=$(rows first apf_inv tt "$(shifted $full 0)" apf_ninv tt 2 apf_inv ss_hot 2) \
    bench table_row_first dc tt apf_inv $conveyor $inv
vc_table=$(rows last apf_ninv tt 2 apf_inv ss_hot 2 apf_inv tt "$(shifted $full 0)") \
    bench table_row_last dc tt apf_inv $conveyor $inv
warm table_row_first tune_inv_tt 10
warm table_row_last tune_inv_tt 10

# Zp rail as the edge, and the thd bench
vc_table=$(rows rail apf_inv tt "$(shifted $(exact rail_outside) 0)") \
    bench table_rail dc tt apf_inv $conveyor $cases/tunable_linear.spice "$work/rail_outside.param"
warm table_rail rail_outside 12
vc_table=$(rows thd apf_inv tt "$(shifted $(exact thd_known) 0)") \
    bench table_thd thd tt apf_inv $conveyor $cases/tunable_linear.spice "$work/thd_known.param"
warm table_thd thd_known 12
if [ "$(figure table_thd thd_db)" = "$(figure thd_known thd_db)" ]; then
    pass table_thd_db
else
    miss table_thd_db "thd_db $(figure table_thd thd_db), full search $(figure thd_known thd_db)"
fi

# A garbled row, even of another cell, and unequal rows either way stop every bench
rows garbled apf_inv tt 3.04744 > /dev/null
printf 'apf_ninv\ttt\n' >> "$work/garbled.tsv"
rows twice_up apf_inv tt 3.04744 apf_inv tt 3.05 > /dev/null
rows twice_down apf_inv tt 3.05 apf_inv tt 3.04744 > /dev/null
for which in ac thd dc; do
    for garbled in garbled twice_up twice_down; do
        vc_table=$PWD/$work/$garbled.tsv bench table_${garbled}_$which $which tt apf_inv $conveyor $inv
        if grep -q "$garbled.tsv line [0-9]*: " "$work/table_${garbled}_$which.err"; then
            refused table_${garbled}_$which
        else
            miss table_${garbled}_$which "no table message: $(tr '\n' ' ' < "$work/table_${garbled}_$which.err")"
        fi
    done
done
vc_table=$PWD/$work/nosuch.tsv bench table_missing dc tt apf_inv $conveyor $inv
refused table_missing

# The committed table is read where APF_VC_TABLE is unset, and names its generator
(
    unset APF_VC_TABLE
    RUN_DIR=$PWD/$work/table_committed $study/run_bench.sh dc tt apf_inv_pole $conveyor $cases/known_cells.spice \
        > "$work/table_committed.out" 2> "$work/table_committed.err"
)
if grep -q "no row for apf_inv_pole at tt in $PWD/benches/apf_vc.tsv" "$work/table_committed.err" \
        && [ "$(figure table_committed probes)" = 26 ] \
        && head -2 benches/apf_vc.tsv | grep -q '^# .*generated by benches/gen_apf_vc.sh'; then
    pass table_committed
else
    miss table_committed "$(tr '\n' ' ' < "$work/table_committed.err")"
fi

# Generator: two corners of both committed cells, as the full searches print them
RUN_DIR=$PWD/$work/generator CELLS="apf_inv apf_ninv" CORNERS="tt ss_hot" \
    benches/gen_apf_vc.sh "$work/generated.tsv" $conveyor $inv $ninv > "$work/generator.log" 2>&1
wanted=$(printf 'cell\tcorner\tvc_f0\napf_inv\ttt\t%s\napf_inv\tss_hot\t%s\napf_ninv\ttt\t%s\napf_ninv\tss_hot\t%s' \
    "$(figure tune_inv_tt vc_f0)" "$(figure tune_inv_ss_hot vc_f0)" "$(figure tune_ninv_tt vc_f0)" \
    "$(figure tune_inv_ss_hot vc_f0)")
sections=$(grep '^\.lib ' "$work/apf_start.lib" 2> /dev/null | tr '\n' ' ')
if [ "$(grep -v '^#' "$work/generated.tsv" 2> /dev/null)" = "$wanted" ] \
        && head -1 "$work/generated.tsv" | grep -q 'generated by benches/gen_apf_vc.sh' \
        && [ "$sections" = ".lib apf_inv_tt .lib apf_inv_ss_hot .lib apf_ninv_tt .lib apf_ninv_ss_hot " ]; then
    pass generator
else
    miss generator "$(tr '\n' ' ' < "$work/generated.tsv" 2>&1) start sections: $sections"
fi
RUN_DIR=$PWD/$work/generator_unreached CELLS=apf_inv CORNERS=tt \
    benches/gen_apf_vc.sh "$work/unreached.tsv" $conveyor $work/cells/unreached/apf_inv_ideal.spice \
    > "$work/generator_unreached.log" 2>&1
code=$?
if [ "$code" -ne 0 ] && [ ! -e "$work/unreached.tsv" ] && grep -q 'found no VC' "$work/generator_unreached.log"; then
    pass generator_unreached
else
    miss generator_unreached "exit $code: $(tr '\n' ' ' < "$work/generator_unreached.log")"
fi
RUN_DIR=$PWD/$work/generator_missing CELLS=apf_inv CORNERS=tt \
    benches/gen_apf_vc.sh "$work/missing.tsv" $conveyor "$work/nosuch.spice" > "$work/generator_missing.log" 2>&1
code=$?
if [ "$code" -ne 0 ] && [ ! -e "$work/missing.tsv" ]; then
    pass generator_missing
else
    miss generator_missing "exit $code: $(tr '\n' ' ' < "$work/generator_missing.log")"
fi

# ----------------------------------------------------------------------------
# Nominal run and mismatch samples of the dc bench
# ----------------------------------------------------------------------------
# The nominal run (SEED empty) tunes from the table and refuses a tuned VC
# more than 2 mV from the row. A sample (SEED set) with a row takes the
# row's VC with one operating point: with 38 uA into ZP, the offset is then
# 38 uA / (0.1 mS/V x VC), 172.727 mV at 2.2 V against 190 mV when tuned.

linear=$(exact hand_vc_inv)
vc_table=$(rows nominal apf_inv tt "$(shifted $linear 0)") bench dc_nominal dc tt apf_inv $conveyor $cases/tunable_linear.spice
warm dc_nominal hand_vc_inv 10
for edge in "inside_plus 0.0019" "outside_plus 0.0021" "inside_minus -0.0019" "outside_minus -0.0021"; do
    set -- $edge
    vc_table=$(rows stale_$1 apf_inv tt "$(shifted $linear $2)") \
        bench dc_stale_$1 dc tt apf_inv $conveyor $cases/tunable_linear.spice
done
warm dc_stale_inside_plus hand_vc_inv 12
warm dc_stale_inside_minus hand_vc_inv 12
for side in plus minus; do
    if grep -q 'the table is stale' "$work/dc_stale_outside_$side.err"; then
        refused dc_stale_outside_$side
    else
        miss dc_stale_outside_$side "no stale message: $(tr '\n' ' ' < "$work/dc_stale_outside_$side.err")"
    fi
done

SEED=3 vc_table=$(rows sample apf_inv tt 2.2) \
    bench dc_sample dc tt apf_inv $conveyor $cases/tunable_linear.spice "$work/rail_inside.param"
analyses=$(grep -c 'Doing analysis' "$work/dc_sample/dc.log")
if [ "$(figure dc_sample vc_f0)" = 2.2 ] && [ "$(figure dc_sample probes)" = 0 ] && [ "$analyses" -eq 1 ] \
        && relative "$(figure dc_sample offset_mv)" 172.727 0.001; then
    pass dc_sample
else
    miss dc_sample "$analyses analyses: $(tr '\n' ' ' < "$work/dc_sample.out")"
fi
SEED=3 bench dc_sample_no_row dc tt apf_inv $conveyor $cases/tunable_linear.spice
fallback dc_sample_no_row hand_vc_inv 26 "no row for apf_inv at tt"

# The study setting gives a sample its own search from the row
SEED=3 APF_SAMPLE_SEARCH=1 vc_table=$(rows sample_search apf_inv tt 2.01) \
    bench dc_sample_search dc tt apf_inv $conveyor $cases/tunable_linear.spice
if [ "$(figure dc_sample_search probes)" -gt 0 ] 2> /dev/null; then
    warm dc_sample_search hand_vc_inv 12
else
    miss dc_sample_search "no search: $(tr '\n' ' ' < "$work/dc_sample_search.out")"
fi
for seed in x 0 -1; do
    SEED=$seed vc_table=$(rows seed apf_inv tt 2.2) bench dc_seed_$seed dc tt apf_inv $conveyor $cases/tunable_linear.spice
    if grep -q 'SIGNOFF_SEED is not a sample number' "$work/dc_seed_$seed.err"; then
        refused dc_seed_$seed
    else
        miss dc_seed_$seed "no seed message: $(tr '\n' ' ' < "$work/dc_seed_$seed.err")"
    fi
done
mkdir -p "$work/dc_seed_unset"
(
    export SIGNOFF_DIR=$PWD/$work/dc_seed_unset SIGNOFF_HEADER=$PWD/$work/tune_inv_tt/header.spice
    export SIGNOFF_NETLIST=$PWD/$work/hand_vc_inv/cells.spice SIGNOFF_VDD=3.3 SIGNOFF_CORNER=tt
    export APF_VC_TABLE=$table PDK=ihp-sg13g2
    unset SIGNOFF_SEED
    tclsh benches/apf_dc.tcl apf_inv > "$work/dc_seed_unset.out" 2> "$work/dc_seed_unset.err"
    echo $? > "$work/dc_seed_unset.exit"
)
if grep -q 'SIGNOFF_SEED is not set' "$work/dc_seed_unset.err"; then
    refused dc_seed_unset
else
    miss dc_seed_unset "no seed message: $(tr '\n' ' ' < "$work/dc_seed_unset.err")"
fi

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

head -12 $inv > "$work/cells/garbled.spice"
sed 's/^XM3 .*/XM3 n1_2 G/' $inv > "$work/cells/garbled_card.spice"
for which in ac thd dc; do
    mkdir -p "$work/missing_$which"
    cp "$work/tune_inv_tt/header.spice" "$work/missing_$which/"
    (
        export SIGNOFF_DIR=$PWD/$work/missing_$which SIGNOFF_HEADER=$PWD/$work/missing_$which/header.spice
        export SIGNOFF_NETLIST=$PWD/$work/missing_$which/nosuch.spice SIGNOFF_VDD=3.3 PDK=ihp-sg13g2
        export SIGNOFF_CORNER=tt SIGNOFF_SEED= APF_VC_TABLE=$table
        tclsh benches/apf_$which.tcl apf_inv > "$work/missing_$which.out" 2> "$work/missing_$which.err"
        echo $? > "$work/missing_$which.exit"
    )
    refused missing_$which
    bench garbled_$which $which tt apf_inv $conveyor "$work/cells/garbled.spice"
    refused garbled_$which
    bench garbled_card_$which $which tt apf_inv $conveyor "$work/cells/garbled_card.spice"
    refused garbled_card_$which
done
bench no_fingers ac tt apf_inv $conveyor $work/cells/linear/apf_inv_ideal.spice
refused no_fingers

# A run past its time-out stops with ngspice and prints no figure
TIMEOUT=0.2 bench timeout_thd thd tt apf_inv $conveyor $inv
if grep -q 'stopped after 0.2 s' "$work/timeout_thd.err"; then
    refused timeout_thd
else
    miss timeout_thd "no time-out message: $(tr '\n' ' ' < "$work/timeout_thd.err")"
fi

exit $status
