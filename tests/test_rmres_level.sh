#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_rmres_level.sh  Level bench on rmres stand-ins
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
work=build/tests/rmres_level
cases=tests/cases/filter/level
bench=rmres_level
source tests/lib/rmres_bench.sh

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------
# R = 5 kohm (1 + 0.2 x + x^2) with x = V(A) - REF = d + 1 mV, so
# R(0) = 5001.005 ohm, R(+0.1) / R(0) - 1 = 0.0302 / 1.000201 = +3.01939 %
# and R(-0.1) / R(0) - 1 = -0.0102 / 1.000201 = -1.01980 %. RG moves by
# 0.6 (V(A) - REF) + 0.1 (V(ZP) - REF), which is 0.8 d with ZP at REF + 2 d.

bench_run hand $PWD/$cases/rmres_hand.spice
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

bench_run inside_high $PWD/$cases/rmres_inside_high.spice
if near "$(figure inside_high r_level_pct)" 4.99 0.001 && ! above "$(figure inside_high r_level_pct)" 5; then
    pass inside_high
else
    miss inside_high "$(summary inside_high)"
fi
bench_run past_high $PWD/$cases/rmres_past_high.spice
if near "$(figure past_high r_level_pct)" 5.01 0.001 && above "$(figure past_high r_level_pct)" 5; then
    pass past_high
else
    miss past_high "$(summary past_high)"
fi
bench_run inside_low $PWD/$cases/rmres_inside_low.spice
if near "$(figure inside_low r_level_pct)" -4.99 0.001 && above "$(figure inside_low r_level_pct)" -5; then
    pass inside_low
else
    miss inside_low "$(summary inside_low)"
fi
bench_run past_low $PWD/$cases/rmres_past_low.spice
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
bench_run high_down $PWD/$cases/rmres_high_down.spice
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
bench_run low_up $PWD/$cases/rmres_low_up.spice
if near "$(figure low_up r_level_pct)" 4 0.001 && near "$(figure low_up r_high_pct)" -2 0.001 \
        && near "$(figure low_up r_low_pct)" 4 0.001; then
    pass low_larger_up
else
    miss low_larger_up "$(summary low_up)"
fi

# +8 % at +50 mV, +7 % at -50 mV, +/-1 % at +/-100 mV
bench_run middle $PWD/$cases/rmres_middle.spice
if near "$(figure middle r_level_pct)" 8 0.001 && near "$(figure middle r_high_pct)" 1 0.001; then
    pass middle
else
    miss middle "$(summary middle)"
fi

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

bench_run missing $PWD/$work/nosuch.spice
refused missing
bench_run garbled $PWD/$cases/rmres_garbled.spice
refused garbled
bench_run ports $PWD/$cases/rmres_ports.spice
refused ports "not A B ZP RG VC REF IB VDD VSS"
bench_run no_row $PWD/$cases/rmres_hand.spice ss_hot
refused no_row "no row for apf_inv at ss_hot"
bench_run no_op $PWD/$cases/rmres_no_op.spice
refused no_op "Transient op failed|simulation\(s\) aborted|timestep too small"
bench_run reversed $PWD/$cases/rmres_reversed.spice
refused reversed "not a positive resistance"

# An ngspice whose output drops the value of R at REF, or prints it as nan
fake_ngspice drop '/^level_r3 /d'
PATH=$PWD/$work/drop:$PATH bench_run no_value $PWD/$cases/rmres_hand.spice
refused no_value "no finite number for level_r3"
fake_ngspice nan 's/^\(level_r3 *= *\).*/\1nan/'
PATH=$PWD/$work/nan:$PATH bench_run nan_value $PWD/$cases/rmres_hand.spice
refused nan_value "no finite number for level_r3"

exit $status
