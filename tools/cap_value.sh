#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# cap_value.sh  Simulated capacitance of a netlist against an expected value
# ----------------------------------------------------------------------------
# Usage: tools/cap_value.sh NETLIST CELL PORT EXPECTED_FF BAND_PCT [FOLDER]
# AC at 1 MHz (cap_typ) between PORT and VSS of CELL; other ports are held
# by 1 Tohm to ground. Exit 0 inside the band, 1 outside it, 2 when the
# netlist is missing or unreadable or ngspice gives no value.
set -u

fail() {
    echo "ERROR $1"
    exit 2
}

[ $# -ge 5 ] || fail "usage: cap_value.sh NETLIST CELL PORT EXPECTED_FF BAND_PCT [FOLDER]"
netlist=$1
cell=$2
port=$3
expected=$4
band=$5
folder=${6:-build/tests/cap_value/$cell}

number='^[0-9]+([.][0-9]+)?$'
[[ $expected =~ $number ]] || fail "expected value \"$expected\" is not a number"
[[ $band =~ $number ]] || fail "band \"$band\" is not a number"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -r "$netlist" ] || fail "no netlist $netlist"

# Ports from the subcircuit line
ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { $1 = ""; $2 = ""; print; exit }' "$netlist")
[ -n "$ports" ] || fail "$netlist holds no subcircuit $cell with ports"
grep -qiE '^\.ends' "$netlist" || fail "$netlist has no .ends"
for needed in "$port" VSS; do
    [[ " $ports " == *" $needed "* ]] || fail "$cell has no port $needed (ports:$ports)"
done

# Deck
rm -rf "$folder"
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
nodes=""
holds=""
for name in $ports; do
    case $name in
        "$port") nodes="$nodes measured" ;;
        VSS)     nodes="$nodes 0" ;;
        *)       nodes="$nodes held_$name"
                 holds="$holds
R_$name held_$name 0 1e12" ;;
    esac
done
cat > "$folder/cap_value.sp" <<EOF
* cap_value.sp  $cell between $port and VSS at 1 MHz
.lib cornerCAP.lib cap_typ
.include $(realpath "$netlist")
V1 measured 0 dc 0 ac 1
X1$nodes $cell
$holds
.control
set num_threads=1
ac lin 1 1meg 1meg
let value_ff = mag(i(V1)) / (2 * 3.14159265358979 * 1e6) * 1e15
echo "value_ff = \$&value_ff"
.endc
.end
EOF

# Simulation; a non-zero exit or any error line voids the value
log=$folder/ngspice.log
(cd "$folder" && PDK=ihp-sg13g2 ngspice -b cap_value.sp) > "$log" 2>&1
status=$?
if grep -qiE '^\s*error|error on line|unknown subckt|could not find' "$log"; then
    fail "ngspice reported an error (see $log)"
fi
[ "$status" -eq 0 ] || fail "ngspice exited $status (see $log)"
measured=$(awk '$1 == "value_ff" && $2 == "=" { print $3 }' "$log" | tail -1)
[[ $measured =~ ^[0-9.eE+-]+$ ]] || fail "ngspice gave no value (see $log)"

# Comparison
awk -v measured="$measured" -v expected="$expected" -v band="$band" -v cell="$cell" 'BEGIN {
    deviation = (measured - expected) / expected * 100
    verdict = (deviation <= band && deviation >= -band) ? "PASS" : "FAIL"
    printf "%s %s: %.2f fF, expected %.2f fF, %+.2f%% (band %s%%)\n", verdict, cell, measured, expected, deviation, band
    exit verdict == "PASS" ? 0 : 1
}'
