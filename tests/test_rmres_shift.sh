#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rmres_shift.sh  Gate-shift bench on rmres stand-ins
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/rmres_shift
cases=tests/cases/filter/shift
bench=rmres_shift
source tests/lib/rmres_bench.sh

# Gate mean 3.1 mV up and down after 1 us, 15.5 mV below VC at the operating point
bench_run up $PWD/$cases/rmres_up.spice
if near "$(figure up rg_shift_mv)" 3.1 0.01 && near "$(figure up rg_drift_mv)" 0 0.01 \
        && near "$(figure up rg_offset_mv)" -15.5 0.01 && near "$(figure up vc)" 2.85 1e-9; then
    pass shift_up
else
    miss shift_up "$(summary up)"
fi
bench_run down $PWD/$cases/rmres_down.spice
if near "$(figure down rg_shift_mv)" -3.1 0.01; then
    pass shift_down
else
    miss shift_down "$(summary down)"
fi

# Refused inputs
bench_run missing $PWD/$work/nosuch.spice
refused missing
bench_run garbled $PWD/$cases/rmres_garbled.spice
refused garbled
bench_run ports $PWD/$cases/rmres_ports.spice
refused ports
bench_run no_row $PWD/$cases/rmres_up.spice ss_hot
refused no_row "no row for apf_inv at ss_hot"

# An ngspice whose measure of the late mean reads inf
fake_ngspice inf 's/^\(shift_late *= *\)[^ ]*/\1inf/'
PATH=$PWD/$work/inf:$PATH bench_run inf_value $PWD/$cases/rmres_up.spice
refused inf_value "no finite number for shift_late"

exit $status
