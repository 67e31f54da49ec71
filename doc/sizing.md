# Filter sizing

## 1. Design

The all-pass filters take their pole from R_M and the capacitor at Zp, and
`kuma::size` turns the article's values into unit counts. The article's
R = 5 kohm and C = 5 pF give f0 = 1/(2 pi R C) = 6.3662 MHz, which is the
design target. C is built from 40 cmim units of 125.12 fF (5.0048 pF). The
bootstrap divider from Zp to the gate of R_M loads Zp with its series
capacitance, and the gate of R_M loads the divider's lower plate, so every
choice of R_M is tried with its own R target, and with its own divider
unless `-divider` fixes one (section 4).

R_M is a row of `kuma::resistor`. Each unit holds two halves of S fingers in
series, and P units sit in parallel, so the conductance is 2 P g1 / S with
g1 = uncox (W/L) (VC - REF - vt) for one finger. S is fixed at 7 (`-series`),
the row at which the k window of the architecture (section 5.3) was found.
P is chosen so that VC at f0 lies as near 2.93 V at ss_hot as whole counts
allow. ss_hot is the corner with the least conductance at 3.3 V, and VC must
stay at or below 3.0 V there with cap_typ, so that the tuning can still take
up cap_wcs, extraction, the conveyor's ports and the servo's offset
(section 5.3 of the architecture).

The filter on the transistor-level conveyor does not tune to
R = 1/(2 pi f0 C). Its `ac` bench printed f0_rc_error_pct = -9.63 % at
ss_hot with the `rmres` of attempt 3 of the linearity study (5 x 2 units,
divider 6 over 4, servo at 50 nA) and a lead of 4 cmim units, so the tuned
R is 0.904 of that value. `-rscale` carries this factor, and the R target
is rscale / (2 pi f0 C), with C the capacitance at Zp. rscale must lie
above 0 and at most 2. The figure was printed by the commands below, after
`make all`, on the conveyor netlist `build/xschem/fdccii.spice`.

    tclsh benches/study/gen_rmres.tcl -out build/rscale/rmres.spice -series 5 -units 2 -upper 6 -lower 4 -dc servo
    tclsh benches/study/gen_apf_ideal.tcl -out build/rscale -filters inv -conveyor transistor -rmres servo -ib 50n -lead 4
    RUN_DIR=build/rscale/ac_ss_hot benches/study/run_bench.sh ac ss_hot apf_inv build/xschem/fdccii.spice \
        build/rscale/rmres.spice build/rscale/apf_inv_ideal.spice build/rscale/fdccii_start.spice

The results below were printed by the following command, run from the
project root. The gate wiring of 33.4 fF is the extracted load of G in
`capdiv` (`doc/caparray.md`). `-divider {8 4}` fixes the divider of
section 4. `blocks/kuma_structs.tcl` builds `rmres_r` and `rmres_div` from
the same call.

    echo 'source kuma/kuma.tcl; kuma::size -cgate 33.4e-15 -series 7 -vc 2.93 -rscale 0.904 -fingers 100 -divider {8 4}' | tclsh

## 2. Unit finger table

`make sizing` runs `kuma/data/unit_triode.tcl`, which simulates one finger
with `kuma/data/unit_triode.sp` at every corner and writes
`build/sizing/unit_triode.tsv`. The copy in `kuma/data/unit_triode.tsv` is
committed and must match it byte for byte. The run takes under a second.

The source sits at REF = 1.65 V, the drain 10 mV above and the body at 0 V,
while the gate is swept from 0 V to 3.3 V in 10 mV steps. g = Id/Vds is fitted
by a straight line against VG over every point where g is at least a quarter
of its value at 3.3 V, which drops the threshold tail. The slope gives
uncox, and the crossing less REF and half the drain offset gives vt. The fit
stays within 3 mV of the simulated curve at tt over the tuned range. cgg is
the gate capacitance of the finger at VG = 3.2 V.

The table is listed below.

| corner | uncox (uA/V2) | vt (V) | cgg (fF) |
|---|---|---|---|
| tt | 157.6 | 1.018 | 9.95 |
| tt_cold | 203.8 | 1.050 | 10.05 |
| tt_hot | 112.8 | 0.970 | 9.83 |
| ss_cold | 190.3 | 1.103 | 9.63 |
| ss_hot | 106.2 | 1.024 | 9.41 |
| ff_cold | 218.9 | 0.995 | 10.50 |
| ff_hot | 120.4 | 0.915 | 10.28 |
| sf_cold | 197.0 | 1.076 | 9.84 |
| sf_hot | 109.4 | 0.997 | 9.62 |
| fs_cold | 211.3 | 1.022 | 10.27 |
| fs_hot | 116.5 | 0.942 | 10.05 |

## 3. Resistor

R_M is sized at 7 fingers in series and 6 units in parallel (12 strings, 84
fingers). With the divider of section 4 the capacitance at Zp is
5.5749 pF, so the R target is 0.904 x 4484.4 ohm = 4053.9 ohm and one finger
must give 143.9 uS.

The candidates below show the choice. The first row was printed with
`-fingers 70` in place of `-fingers 100` and the last with `-vc 2.85` added
to the command of section 1. `-fingers 100` leaves room for 7 units, and 6
lands nearest 2.93 V.

| S x P | fingers | divider | k | R target (ohm) | VC at ss_hot (V) | VC at ff_cold (V) |
|---|---|---|---|---|---|---|
| 7 x 5 | 70 | 8 + 4 | 1.213 | 4072.8 | 2.998 | 2.802 |
| 7 x 6 | 84 | 8 + 4 | 1.201 | 4053.9 | 2.945 | 2.776 |
| 7 x 7 | 98 | 8 + 4 | 1.190 | 4037.2 | 2.907 | 2.758 |

The predicted R was compared with a simulated 7 x 6 row of kit instances at
tt (`tests/test_size_op.sh`, which uses the command of section 1). At
VC = 2.850 V the row gives 3988.7 ohm against 4053.9 ohm predicted, 1.6 %
apart.

VC at f0 for every corner is listed below, with the overdrive VC - REF - vt
and the divider's k of section 4. Every corner reaches f0 inside 0 V to
3.3 V.

| corner | VC (V) | overdrive (V) | k |
|---|---|---|---|
| tt | 2.850 | 0.183 | 1.197 |
| tt_cold | 2.841 | 0.141 | 1.196 |
| tt_hot | 2.875 | 0.255 | 1.198 |
| ss_cold | 2.904 | 0.151 | 1.199 |
| ss_hot | 2.945 | 0.271 | 1.201 |
| ff_cold | 2.776 | 0.132 | 1.193 |
| ff_hot | 2.804 | 0.239 | 1.195 |
| sf_cold | 2.872 | 0.146 | 1.198 |
| sf_hot | 2.910 | 0.263 | 1.199 |
| fs_cold | 2.808 | 0.136 | 1.195 |
| fs_hot | 2.839 | 0.247 | 1.196 |

The headroom at ss_hot is 0.355 V below 3.3 V. The k of each corner was
worked out from the form of section 4 with the cgg of section 2 and 84
fingers, and the printed k at ss_hot (1.201) is the same figure.

## 4. Bootstrap divider

The divider has 8 units from Zp to the gate and 4 units from the gate to
VSS. The gate of R_M (84 fingers of cgg) couples to its channel, which
carries the common mode v(Zp)/2, and only the wiring (33.4 fF) loads the
gate to ground, so

    k = (2 Cu + Cchannel) / (Cu + Cl + Cchannel + Cwire)

with Cu and Cl the upper and lower units. The linearity study measured this
form within 2 % on the stand-in, where a gate load counted to ground read
k = 1.14 for a 5 + 2 divider that measured 1.32 (`doc/linearity_study.md`).
The k of each corner is in the table of section 3. The series capacitance
of the divider at Zp is 570.1 fF.

Without `-divider`, the search takes the smallest divider, up to 40 units
(`-dividerunits`), whose k lies within 5 % of the target (`-ktol`), because
a larger one adds more capacitance at Zp and needs a lower R. The counts
must also have a common centroid in `kuma::caparray`, so an odd count needs
an odd total whose array has a centre cell. At 84 fingers 3 + 1 units would
give k = 1.164 at ss_hot, but a 2 by 2 array has no centre cell, so 4 + 2
is the first divider that the search would place.

The divider is fixed at 8 + 4 units, the divider of the linearity study's
attempt 6 (Resistor linearity study, section 8). It doubles the
capacitance at the gate, so the gate servo's DC path has a lower reactance
to exceed. The form gives k = 1.201 for it, which does not count the
servo's own load at the gate. With `-divider` the counts are taken as given,
whatever their k, but they must each be at least 1, total at most 400
units and have a common centroid.

## 5. Left to the linearity study

The following points were left to the THD study of R_M, which took them up
in `doc/linearity_study.md`.
- k after extraction. The gate's wiring beside the divider, the DC feed
  from VC and the overlap of the gate with Xp and Xn are not counted here.
- THD at the tuned VC of ff_cold, fs_cold and ss_hot, plain and with k and
  k +/- 10 %, with the ideal conveyor.
- The drift of the tuned VC with cap_bcs and cap_wcs, which the table does
  not cover.
