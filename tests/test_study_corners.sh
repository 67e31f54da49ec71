#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_study_corners.sh  Corner runs of a study deck
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/study_corners
cases=tests/cases/study
driver=benches/study/study_corners.tcl
status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

# expect CASE WANTED_EXIT ARGUMENT...: output in $work/CASE.out
expect() {
    local name=$1 wanted=$2 got
    shift 2
    RUN_DIR=$work/$name tclsh $driver "$@" > "$work/$name.out" 2>&1
    got=$?
    if [ "$got" -eq "$wanted" ]; then
        pass "$name"
    else
        miss "$name" "exit $got, wanted $wanted: $(head -3 "$work/$name.out" | tr '\n' ' ')"
    fi
}

# printed CASE CORNER: the drain current printed for that corner
printed() {
    awk -v corner="$2" '$2 == corner { for (i = 3; i <= NF; i++) if ($i ~ /^drain_ua=/) print substr($i, 10) }' \
        "$work/$1.out"
}

# ----------------------------------------------------------------------------
# Good deck at three corners
# ----------------------------------------------------------------------------

expect good 0 $cases/good.sp tt ss_hot ff_cold
run=$work/good/good
if grep -qx '.lib cornerMOShv.lib mos_ss' "$run/ss_hot/good.sp" && grep -qx '.temp 100' "$run/ss_hot/good.sp" \
        && grep -qx '.lib cornerMOShv.lib mos_ff' "$run/ff_cold/good.sp" && grep -qx '.temp -25' "$run/ff_cold/good.sp"; then
    pass good_corner_lines
else
    miss good_corner_lines "a run deck lacks its corner library or .temp line"
fi
if grep -qx ".include $PWD/$cases/one_finger.spice" "$run/tt/good.sp"; then
    pass good_include
else
    miss good_include "$(grep '^.include' "$run/tt/good.sp")"
fi

# Each corner gives its own current, so the lines really reach ngspice
tt=$(printed good tt) ss=$(printed good ss_hot) ff=$(printed good ff_cold)
if awk -v a="$tt" -v b="$ss" -v c="$ff" 'BEGIN {
        if (a !~ /^[-+0-9.eE]+$/ || b !~ /^[-+0-9.eE]+$/ || c !~ /^[-+0-9.eE]+$/) exit 1
        exit !(a > 0 && b < a && c > a) }'; then
    pass good_corner_currents
else
    miss good_corner_currents "drain current tt ${tt:-none}, ss_hot ${ss:-none}, ff_cold ${ff:-none} uA"
fi

# ----------------------------------------------------------------------------
# Refused corners, decks and runs
# ----------------------------------------------------------------------------

expect corner_unknown   2 $cases/good.sp tt tt_warm
expect corner_process   2 $cases/good.sp nokit_hot
expect corner_bare      2 $cases/good.sp ss
expect corner_none      2 $cases/good.sp
expect deck_missing     2 $cases/nokit.sp tt
expect deck_no_lib      2 $cases/no_lib.sp tt
expect deck_two_libs    2 $cases/two_libs.sp tt
expect deck_no_temp     2 $cases/no_temp.sp tt
expect deck_two_temps   2 $cases/two_temps.sp tt
expect run_error        1 $cases/unknown_subckt.sp tt
expect run_no_figure    1 $cases/no_figure.sp tt
expect run_garbled      1 $cases/garbled_figure.sp tt
expect run_empty_figure 1 $cases/empty_figure.sp tt

# Nothing runs when one corner of the list is refused
if [ ! -e "$work/corner_unknown/good/tt" ]; then
    pass corner_unknown_no_run
else
    miss corner_unknown_no_run "tt ran before tt_warm was refused"
fi

# ----------------------------------------------------------------------------
# Corners of the Makefile and the driver against the filter limits
# ----------------------------------------------------------------------------

limits=signoff/apf_inv.limits.toml
triples=$(awk '/^\[\[corner\]\]/ { inside = 1; next } /^\[/ { inside = 0 }
    inside && ($1 == "name" || $1 == "process" || $1 == "temp") { gsub(/"/, "", $3); value[$1] = $3 }
    inside && $1 == "temp" { print value["name"], value["process"], value["temp"] }' $limits)
names=$(echo "$triples" | awk 'NF { printf "%s%s", sep, $1; sep = " " }')
got=$(make -s -n corners-ypair_steer | sed -n 's|^tclsh benches/study/study_corners.tcl benches/study/ypair_steer.sp ||p')
if [ -n "$names" ] && [ "$got" = "$names" ]; then
    pass makefile_corners
else
    miss makefile_corners "Makefile runs \"$got\", $limits names \"$names\""
fi

# shellcheck disable=SC2086
expect limit_corners 0 $cases/good.sp $names
reason=""
while read -r name process temp; do
    deck=$work/limit_corners/good/$name/good.sp
    if ! grep -qx ".lib cornerMOShv.lib mos_$process" "$deck" || ! grep -qx ".temp $temp" "$deck"; then
        reason="$reason $name"
    fi
done <<< "$triples"
if [ -z "$reason" ] && [ "$(echo "$triples" | wc -l)" -eq 11 ]; then
    pass limit_corner_lines
else
    miss limit_corner_lines "run decks differ from $limits at:${reason:- none, but not 11 corners}"
fi

no_pdk=$(env -u PDK_ROOT tclsh $driver $cases/good.sp tt 2>&1)
got=$?
if [ "$got" -eq 2 ]; then
    pass pdk_root_unset
else
    miss pdk_root_unset "exit $got: $no_pdk"
fi
exit $status
