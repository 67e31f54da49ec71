#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_tool_failures.sh  A failing xschem or ngspice fails its step
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/tests/tool_failures
cases=$root/tests/cases/tool_failures
status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

for tool in xschem ngspice make; do
    if ! command -v "$tool" > /dev/null; then
        echo "not ok tool_failures_setup $tool is not on PATH"
        exit 1
    fi
done

# fake NAME TOOL SCRIPT: writes $work/NAME/TOOL, a bash script in which
# $real is the real tool
fake() {
    mkdir -p "$work/$1"
    printf '#!/usr/bin/env bash\nreal=%s\n%s\n' "$(command -v "$2")" "$3" > "$work/$1/$2"
    chmod +x "$work/$1/$2"
}

# tree NAME: a copy of the files that make and the study driver use
tree() {
    local copy=$work/$1/tree
    mkdir -p "$copy"
    cp -r Makefile rules xschem benches kuma tools blocks "$copy/"
    echo "$copy"
}

# expect NAME WANT LOG COMMAND...: COMMAND's exit, 0 or non-zero, against WANT
expect() {
    local name=$1 want=$2 log=$3 got
    shift 3
    "$@" > "$log" 2>&1
    got=$?
    if [ "$want" = 0 ] && [ "$got" -ne 0 ]; then
        miss "$name" "exit $got: $(tail -1 "$log")"
        return 1
    elif [ "$want" != 0 ] && [ "$got" -eq 0 ]; then
        miss "$name" "exit 0: $(tail -1 "$log")"
        return 1
    fi
    return 0
}

# ----------------------------------------------------------------------------
# make schematics
# ----------------------------------------------------------------------------

# schematics NAME WANT [FAKE]: make schematics in a fresh tree, xschem from FAKE
schematics() {
    local name=$1 want=$2 path=$PATH copy
    [ -n "${3:-}" ] && path=$work/$3:$PATH
    copy=$(tree "$name")
    expect "$name" "$want" "$work/$name/make.log" env PATH="$path" make --no-print-directory -C "$copy" schematics
}

copy=$work/schematics_real/tree
if schematics schematics_real 0; then
    if grep -q '^\.subckt tblock ' "$copy/build/xschem/tblock.spice" \
        && grep -q '^\.subckt rmres ' "$copy/build/xschem/rmres.spice"; then
        pass schematics_real
    else
        miss schematics_real "no .subckt line in build/xschem"
    fi
fi

fake xschem_exit_1 xschem '"$real" "$@"; echo "Error: undriven node: A" >&2; exit 1'
copy=$work/schematics_exit_1/tree
if schematics schematics_exit_1 1 xschem_exit_1; then
    if [ -e "$copy/build/xschem/tblock.spice" ]; then
        miss schematics_exit_1 "left build/xschem/tblock.spice"
    else
        pass schematics_exit_1
    fi
fi

fake xschem_exit_1_quiet xschem '"$real" "$@"; exit 1'
schematics schematics_exit_1_quiet 1 xschem_exit_1_quiet && pass schematics_exit_1_quiet

fake xschem_error_line xschem '"$real" "$@"; echo "Error: undriven node: A" >&2'
schematics schematics_error_line 1 xschem_error_line && pass schematics_error_line

fake xschem_warning xschem '"$real" "$@"; echo "Warning: open net: A" >&2'
schematics schematics_warning 0 xschem_warning && pass schematics_warning

fake xschem_no_netlist xschem 'exit 0'
schematics schematics_no_netlist 1 xschem_no_netlist && pass schematics_no_netlist

# The real xschem exits 0 on a missing symbol
copy=$(tree schematics_missing_symbol)
rm "$copy/xschem/rmres_sa.sym"
expect schematics_missing_symbol 1 "$work/schematics_missing_symbol/make.log" make --no-print-directory -C "$copy" schematics \
    && pass schematics_missing_symbol

# A structure list that cannot be read names no schematic
copy=$(tree schematics_no_list)
rm "$copy/blocks/structures.tcl"
expect schematics_no_list 1 "$work/schematics_no_list/make.log" make --no-print-directory -C "$copy" schematics \
    && pass schematics_no_list

# ----------------------------------------------------------------------------
# make study-NAME
# ----------------------------------------------------------------------------

copy=$(tree study)
cp "$cases/badvector.sp" "$cases/nofigure.sp" "$copy/benches/study/"

# study NAME WANT DECK [FAKE]
study() {
    local name=$1 want=$2 deck=$3 path=$PATH
    [ -n "${4:-}" ] && path=$work/$4:$PATH
    expect "$name" "$want" "$work/study/$name.log" env PATH="$path" make --no-print-directory -C "$copy" "study-$deck"
}

if study study_real 0 cmim_unit; then
    if grep -qE '^unit_ff = [0-9.]+$' "$work/study/study_real.log"; then
        pass study_real
    else
        miss study_real "printed no unit_ff"
    fi
fi

fake ngspice_exit_1 ngspice '"$real" "$@"; exit 1'
study study_exit_1 1 cmim_unit ngspice_exit_1 && pass study_exit_1

# ngspice 45 exits 0 here, with error lines and an empty figure
study study_error_line 1 badvector && pass study_error_line
study study_no_figure 1 nofigure && pass study_no_figure

# ----------------------------------------------------------------------------
# benches/study/linearity.sh
# ----------------------------------------------------------------------------

copy=$(tree linearity)

# linearity NAME WANT [FAKE] CORNER...
linearity() {
    local name=$1 want=$2 path=$PATH
    [ -n "$3" ] && path=$work/$3:$PATH
    shift 3
    expect "$name" "$want" "$work/linearity/$name.log" env PATH="$path" \
        "$copy/benches/study/linearity.sh" thd inv "$name" "-series 3 -parallel 2" - "$@"
}

# corner LOG CORNER: the driver's line of CORNER
corner() {
    awk -v corner="$2" '$3 == corner' "$1"
}

if linearity linearity_real 0 "" tt; then
    if corner "$work/linearity/linearity_real.log" tt | grep -qE ' thd_db=-?[0-9.]+'; then
        pass linearity_real
    else
        miss linearity_real "no thd_db: $(cat "$work/linearity/linearity_real.log")"
    fi
fi

if linearity linearity_exit_1 1 ngspice_exit_1 tt; then
    if corner "$work/linearity/linearity_exit_1.log" tt | grep -q ' exit=1'; then
        pass linearity_exit_1
    else
        miss linearity_exit_1 "no exit=1 on the tt line"
    fi
fi

fake ngspice_error_line ngspice '"$real" "$@"; echo "Error: unknown subckt: x1 a b nosuch"'
linearity linearity_error_line 1 ngspice_error_line tt && pass linearity_error_line

# One corner of two fails; both lines are printed
fake ngspice_ss_hot ngspice '"$real" "$@"; status=$?; [[ $PWD == *ss_hot* ]] && exit 1; exit $status'
if linearity linearity_one_corner 1 ngspice_ss_hot tt ss_hot; then
    log=$work/linearity/linearity_one_corner.log
    if corner "$log" tt | grep -q ' exit=' || ! corner "$log" tt | grep -q ' thd_db='; then
        miss linearity_one_corner "tt line: $(corner "$log" tt)"
    elif ! corner "$log" ss_hot | grep -q ' exit=1'; then
        miss linearity_one_corner "ss_hot line: $(corner "$log" ss_hot)"
    else
        pass linearity_one_corner
    fi
fi

linearity linearity_bad_corner 1 "" tt_warm && pass linearity_bad_corner

# ----------------------------------------------------------------------------
# tools/cap_value.sh
# ----------------------------------------------------------------------------

# exit_code NAME WANT FAKE COMMAND...: COMMAND's exact exit against WANT,
# with the fake tools of FAKE first on the path when FAKE is not empty
exit_code() {
    local name=$1 want=$2 path=$PATH got
    [ -n "$3" ] && path=$work/$3:$PATH
    shift 3
    PATH=$path "$@" > "$work/$name.log" 2>&1
    got=$?
    if [ "$got" -eq "$want" ]; then
        pass "$name"
    else
        miss "$name" "exit $got, wanted $want: $(tail -1 "$work/$name.log")"
    fi
}

# cap_value NAME WANT [FAKE]: committed cap5p against 40 kit units
cap_value() {
    exit_code "$1" "$2" "${3:-}" tools/cap_value.sh netlist/structures/cap5p.spice cap5p TOP 5004.9 1 "$work/$1"
}

cap_value cap_value_real 0
cap_value cap_value_exit_1 2 ngspice_exit_1

# ----------------------------------------------------------------------------
# tools/cap_divider.tcl
# ----------------------------------------------------------------------------

# cap_divider NAME WANT [FAKE]: the committed divider case, ZP over G
cap_divider() {
    exit_code "$1" "$2" "${3:-}" tclsh tools/cap_divider.tcl tests/cases/cap_value/divider.spice capdiv ZP G "$work/$1"
}

# A ratio printed by a tool that then crashed is no figure
fake ngspice_ratio_crash ngspice 'echo "ratio = 0.5"; exit 139'
cap_divider cap_divider_real 0
cap_divider cap_divider_exit_1 2 ngspice_exit_1
cap_divider cap_divider_crash 2 ngspice_ratio_crash

# ----------------------------------------------------------------------------
# make sizing
# ----------------------------------------------------------------------------

copy=$(tree sizing)

# sizing NAME WANT [FAKE]
sizing() {
    local name=$1 want=$2 path=$PATH
    [ -n "${3:-}" ] && path=$work/$3:$PATH
    expect "$name" "$want" "$work/sizing/$name.log" env PATH="$path" make --no-print-directory -C "$copy" sizing
}

sizing sizing_real 0 && pass sizing_real
sizing sizing_exit_1 1 ngspice_exit_1 && pass sizing_exit_1
sizing sizing_error_line 1 ngspice_error_line && pass sizing_error_line

# ----------------------------------------------------------------------------
# tools/setup.sh
# ----------------------------------------------------------------------------
# PATH holds links to exactly the commands that setup.sh runs or asks for.

# setup NAME WANT TOOL...: setup.sh with links to TOOLs alone on PATH
setup() {
    local name=$1 want=$2 folder=$work/$1/bin tool
    shift 2
    mkdir -p "$folder"
    for tool in "$@"; do
        ln -s "$(command -v "$tool")" "$folder/$tool"
    done
    expect "$name" "$want" "$work/$name/setup.log" env PATH="$folder" "$(command -v bash)" tools/setup.sh
}

tools="bash env dpkg dpkg-query tclsh magic klayout ngspice netgen signoff"
[[ ${PYTHON_EXE:-python3} == */* ]] || tools="$tools ${PYTHON_EXE:-python3}"
setup setup_all_tools 0 $tools xschem && pass setup_all_tools

if setup setup_no_xschem 1 $tools; then
    if grep -q 'xschem is not on PATH' "$work/setup_no_xschem/setup.log"; then
        pass setup_no_xschem
    else
        miss setup_no_xschem "$(tail -1 "$work/setup_no_xschem/setup.log")"
    fi
fi

exit $status
