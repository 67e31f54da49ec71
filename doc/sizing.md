# Filter sizing

## 1. Design

The all-pass filters take their pole from R_M and the capacitor at Zp, and
`kuma::size` turns the article's values into unit counts. The article's
R = 5 kohm and C = 5 pF give f0 = 1/(2 pi R C) = 6.3662 MHz, which is the
design target. C is built from 40 cmim units of 125.12 fF (5.0048 pF). The
bootstrap divider from Zp to the gate of R_M loads Zp with its series
capacitance, and the gate of R_M loads the divider's lower plate, so every
choice of R_M is tried with its own divider and its own R target.

R_M is a row of `kuma::resistor`. Each unit holds two halves of S fingers in
series, and P units sit in parallel, so the conductance is 2 P g1 / S with
g1 = uncox (W/L) (VC - REF - vt) for one finger. S and P are chosen so that
VC at f0 lies as near 3.2 V at ss_hot as whole counts allow. ss_hot is the
corner with the least conductance at 3.3 V, and 3.2 V leaves 0.1 V of
tuning range above it.

The results below were printed by the following command, run from the
project root. The gate wiring of 33.4 fF is the extracted load of G in
`capdiv` (`doc/caparray.md`).

    echo 'source kuma/kuma.tcl; kuma::size -cgate 33.4e-15' | tclsh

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

R_M is sized at 5 fingers in series and 2 units in parallel (20 fingers).
With the divider of section 4 the capacitance at Zp is 5.3729 pF, so the R
target is 4653.0 ohm and one finger must give 268.6 uS.

The candidates below show the choice. `-fingers` limits R_M to 24 fingers
by default, so that its gate stays below two MIM units and the divider
stays small. The first and last rows were printed with `-fingers 6` and
`-fingers 48` added to the command of section 1.

| S x P | fingers | divider | R target (ohm) | VC at ss_hot (V) |
|---|---|---|---|---|
| 3 x 1 | 6 | 4 + 3 | 4766 | 3.267 |
| 5 x 2 | 20 | 6 + 4 | 4653 | 3.180 |
| 8 x 3 | 48 | 4 + 2 | 4715 | 3.207 |

The predicted R was compared with a simulated 5 x 2 row of kit instances at
tt (`tests/test_size_op.sh`). At VC = 3.009 V the row gives 4670.2 ohm
against 4653.0 ohm predicted, 0.4 % apart.

VC at f0 for every corner is listed below, with the overdrive VC - REF - vt
and the divider's k of section 4. Every corner reaches f0 inside 0 V to
3.3 V.

| corner | VC (V) | overdrive (V) | k |
|---|---|---|---|
| tt | 3.009 | 0.341 | 1.146 |
| tt_cold | 2.963 | 0.264 | 1.146 |
| tt_hot | 3.096 | 0.476 | 1.146 |
| ss_cold | 3.035 | 0.282 | 1.147 |
| ss_hot | 3.180 | 0.506 | 1.147 |
| ff_cold | 2.890 | 0.246 | 1.145 |
| ff_hot | 3.011 | 0.446 | 1.146 |
| sf_cold | 2.999 | 0.273 | 1.146 |
| sf_hot | 3.138 | 0.491 | 1.147 |
| fs_cold | 2.926 | 0.254 | 1.146 |
| fs_hot | 3.053 | 0.461 | 1.146 |

The headroom at ss_hot is 0.120 V, so R_M still reaches f0 there with about
a quarter more capacitance at Zp than drawn. The extracted cap5p is 2.75 %
above its drawn value.

## 4. Bootstrap divider

The divider has 6 units from Zp to the gate and 4 units from the gate to
VSS. The gate of R_M (20 fingers of cgg) couples to its channel, which
carries the common mode v(Zp)/2, and only the wiring (33.4 fF) loads the
gate to ground, so

    k = (2 Cu + Cchannel) / (Cu + Cl + Cchannel + Cwire)

with Cu and Cl the upper and lower units. The linearity study measured this
form within 2 % on the stand-in, where a gate load counted to ground read
k = 1.14 for a 5 + 2 divider that measured 1.32 (`doc/linearity_study.md`).
The k of each corner is in the table of section 3. The series capacitance
of the divider at Zp is 368.1 fF.

The smallest divider is taken whose k lies within 5 % of the target
(`-ktol`), because a larger one adds more capacitance at Zp and needs a
lower R. The counts must also have a common centroid in `kuma::caparray`,
so an odd count needs an odd total whose array has a centre cell.

## 5. Left to the linearity study

The following points were left to the THD study of R_M, which took them up
in `doc/linearity_study.md`.
- k after extraction. The gate's wiring beside the divider, the DC feed
  from VC and the overlap of the gate with Xp and Xn are not counted here.
- THD at the tuned VC of ff_cold, fs_cold and ss_hot, plain and with k and
  k +/- 10 %, with the ideal conveyor.
- The drift of the tuned VC with cap_bcs and cap_wcs, which the table does
  not cover.
