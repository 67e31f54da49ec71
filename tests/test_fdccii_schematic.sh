#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_fdccii_schematic.sh  The fdccii xschem netlist against its device table
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
built=build/xschem/fdccii.spice
work=build/tests/fdccii_schematic
status=0
rm -rf "$work"
mkdir -p "$work"

# expect CASE WANTED_EXIT NETLIST
expect() {
    local said got
    said=$(tclsh tools/fdccii_check.tcl "$3" 2>&1)
    got=$?
    if [ "$got" -eq "$2" ]; then
        echo "ok $1"
    else
        echo "not ok $1 exit $got, wanted $2: $(echo "$said" | head -3 | tr '\n' ' ')"
        status=1
    fi
}

# derive CASE WANTED_EXIT SED_SCRIPT: the built netlist with one edit
derive() {
    sed -E "$3" "$built" > "$work/$1.spice" 2>/dev/null
    if cmp -s "$built" "$work/$1.spice"; then
        echo "not ok $1 the edit left the netlist as built"
        status=1
    else
        expect "$1" "$2" "$work/$1.spice"
    fi
}

# Built netlist
expect built 0 "$built"

# One finger fewer or more
derive finger_removed_series 1 '/^XMypa_a_3_2 /d'
derive finger_removed_single 1 '/^XMtxn_14_1 /d'
derive finger_added          1 '/^XMtpa_8_1 /{p;s/^XMtpa_8_1/XMtpa_9_1/}'
derive cap_removed           1 '/^XCccq_2 /d'

# One gate on another net
derive gate_moved_single     1 '/^XMtpa_1_1 /s/ NT / VBN /'
derive gate_moved_series     1 '/^XMypa_a_3_2 /s/ Y2 / Y1 /'

# Strings sharing an inner node
derive inner_shared          1 '/^XMypa_a_3_[12] /s/ypa_a_3_1/ypa_a_4_1/'

# Sizes and ports
derive finger_m2             1 '/^XMxnf_1_1 /s/ m=1$/ m=2/'
derive ports_reordered       1 's/^(\.subckt fdccii) Y1 Y2 /\1 Y2 Y1 /'
derive ports_no_ibs          1 's/^(\.subckt fdccii .* IBIAS) IBS /\1 /'

# Servo bias string on another drain
derive ibs_drain_moved       1 '/^XMpibs_1_4 /s/^XMpibs_1_4 IBS /XMpibs_1_4 NT /'

# Unreadable netlists
derive garbled               2 '/^XMbdio_1_1 /s/ l=0\.72u / l= /'
derive unended               2 '/^\.ends/d'
expect missing               2 "$work/nokit.spice"

# generator CASE MESSAGE SED_SCRIPT [PDK_ROOT]: an edited generator must stop
# with MESSAGE and write nothing
generator() {
    local folder=$work/$1 said got
    mkdir -p "$folder"
    sed -E "$3" xschem/make_fdccii.tcl > "$folder/make_fdccii.tcl"
    cp xschem/symbol_pins.tcl "$folder/"
    said=$(PDK_ROOT=${4:-${PDK_ROOT:-}} tclsh "$folder/make_fdccii.tcl" "$folder/out" 2>&1)
    got=$?
    if [ "$got" -eq 1 ] && [ ! -e "$folder/out/fdccii.sch" ] && echo "$said" | grep -q "$2"; then
        echo "ok $1"
    else
        echo "not ok $1 exit $got, wanted 1, \"$2\" and no schematic: $said"
        status=1
    fi
}
generator generator_polarity 'polarity q is not'       '/^    xnf /s/ n      / q      /'
generator generator_twice    'group tpa comes twice'   '/^    tpb /s/^    tpb /    tpa /'
generator generator_clash    'inner node name repeats' '/^    bdio /s/IBIAS  IBIAS/pbd_1_1 IBIAS/'
generator generator_nokit    "can't read .*nokit"      '' "$PWD/$work/nokit"
exit $status
