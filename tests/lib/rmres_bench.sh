# ----------------------------------------------------------------------------
# rmres_bench.sh  Steps shared by the rmres bench tests
# ----------------------------------------------------------------------------
# Sourced from the project root with work and bench set. Sets status.

status=0
rm -rf "$work"
mkdir -p "$work"

pass() { echo "ok $1"; }
miss() { echo "not ok $1 $2"; status=1; }

printf '* tt\n.temp 27\n' > "$work/header.spice"
printf '# rows\ncell\tcorner\tvc_f0\napf_inv\ttt\t2.85\n' > "$work/table.tsv"

# bench_run NAME NETLIST [CORNER]: output in $work/NAME.out, exit in $work/NAME.exit
bench_run() {
    local name=$1 netlist=$2 corner=${3:-tt}
    mkdir -p "$work/$name"
    APF_VC_TABLE=$PWD/$work/table.tsv SIGNOFF_DIR=$PWD/$work/$name SIGNOFF_HEADER=$PWD/$work/header.spice \
        SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=3.3 SIGNOFF_CORNER=$corner \
        tclsh "benches/$bench.tcl" rmres apf_inv > "$work/$name.out" 2> "$work/$name.err"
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
summary() {
    tr '\n' ' ' < "$work/$1.out"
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

# fake_ngspice FOLDER SCRIPT: an ngspice in $work/FOLDER that runs the real
# one and passes its output through sed SCRIPT
fake_ngspice() {
    local real
    real=$(command -v ngspice)
    mkdir -p "$work/$1"
    printf '#!/usr/bin/env bash\n"%s" "$@" | sed -e %q\nexit ${PIPESTATUS[0]}\n' "$real" "$2" > "$work/$1/ngspice"
    chmod +x "$work/$1/ngspice"
}
