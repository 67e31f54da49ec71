# zmir and smir4 current-ratio error

## 1. Devices and bench

Both mirrors are built from sg13_hv_pmos fingers of W = 3.6 um and
L = 0.72 um with sources and body on VDD. In `zmir` each of the three
branches is one two-finger unit, with one dummy at each end. Branch 0 is
the diode, and the units are placed D1, G, D2, so the diode sits between
the outputs. In `smir4` each of the two branches is one unit made of two
halves in parallel, and each half is a stack of four fingers in series
(effective L = 2.88 um). The halves of the diode unit are placed at both
ends of the row with the output unit between them, and the end dummies
sit on G (section 8). The Zp copy of the conveyor runs near 30 uA, so both
are measured at that current.

The benches `benches/mirrormc_zmir.sp` and `benches/mirrormc_smir4.sp`
connect the ports as listed below.

| port | function | bench connection |
|---|---|---|
| G | diode drain and all gates | 30 uA drawn to VSS through a 0 V current probe |
| D1, D2 | output drains (D2 in zmir only) | held at V(G) by a unity VCVS, through 0 V probes |
| VDD | sources and body | vdd |
| VSS | ptap ring | 0 V |

The printed error of output k is `errk_pct` = (I(Dk) / I(G) - 1) x 100.
The outputs follow the diode voltage, so every active finger sees the same
Vsd and the error is mismatch alone. With the outputs at vdd/2 instead, the
output conductance adds a systematic error that belongs to the circuit
around the cell, not to the cell. The nominal error with `--samples 0` is
below 1e-9 % on the schematic and on the layout.

The operating point at tt and 27 C is listed below. It was printed by
`signoff sim signoff/kuma.toml mirrorop_zmir --schematic --corner tt
--samples 0` and the same command with `mirrorop_smir4` (benches
`benches/mirrorop_zmir.sp` and `benches/mirrorop_smir4.sp`).

| quantity | zmir | smir4 |
|---|---|---|
| current of one finger or stack | 15.00 uA | 15.00 uA |
| Vsg of the diode | 1.065 V | 1.518 V |
| gm/Id of one finger | 4.450 /V | |
| gm/Id of one stack, from Vsg against Iref +/- 1 % | | 2.173 /V |
| error with the outputs at vdd/2 (1.65 V) | 0.829 % | 0.054 % |

Both mirrors run in strong inversion. The stack of smir4 is described in
section 4.

## 2. Kit mismatch parameters

The kit's files `sg13g2_moshv_mismatch.lib` and
`sg13g2_moshv_mod_mismatch.lib` give every sg13_hv_pmos instance its own
random delvto and factuo, each with a sigma of the kit value divided by
sqrt(m l w) with l and w in um, and draw w and l of every instance with a
3 nm sigma that does not scale with area. Every finger is its own instance
in the schematic and in the extracted netlist.

The sigma of one finger (l w = 2.592 um^2) follows in the table below.

| parameter | kit value | sigma of one finger |
|---|---|---|
| delvto | 4.5 mV | 2.795 mV |
| factuo | 0.004 | 0.248 % |
| l | 3 nm | 3 nm (0.42 % of L) |
| w | 3 nm | 3 nm (0.08 % of W) |

## 3. Hand calculation, zmir

The diode branch carries exactly Iref, so its fingers set V(G), and the
error of an output is the mean current deviation of its two fingers minus
that of the two diode fingers at equal Vsg. Every finger enters with a
weight of one half. A threshold shift moves the finger current by gm/Id
times the shift, and factuo scales it directly. The w and l draws are not
Pelgrom terms, and their weights were taken from `benches/mirrorop_zmir.sp`,
which moves one finger both ways and takes the central difference of err1.

The weights of one output finger (xm3) are compared with the hand values in
the table below (command as in section 1). A diode finger (xm1) gives the
same values with the opposite sign.

| parameter | simulated weight | hand weight |
|---|---|---|
| delvto | -0.2261 % per mV | -(gm/Id)/2 = -0.2225 % per mV |
| factuo | 0.4725 % per % | 1/2 = 0.5 % per % |
| l | -0.0875 % per nm | |
| w | 0.0134 % per nm | 1/(2 W) = 0.0139 % per nm |

The 1/L scaling of the current alone gives an l weight of 0.0694 % per nm.
The rest is taken to be the change of threshold with L at this length.

Each term is the weight times the sigma of section 2 times sqrt(4), for the
four fingers that enter one output. The terms add in quadrature as listed
below.

| term | sigma of err1 |
|---|---|
| delvto | 1.244 % |
| factuo | 0.248 % |
| l | 0.525 % |
| w | 0.080 % |
| total | 1.375 % |
| total, 3 sigma | 4.12 % |

The threshold term carries 82 % of the variance and the l term 15 %. The
same figure holds for err2. The two outputs share the diode fingers, so
err1 and err2 are correlated with a coefficient of 0.5.

## 4. Hand calculation, smir4

A unit is two halves in parallel, so the current deviation of a unit is the
mean of those of its halves, and the error is that of the output unit minus
that of the diode unit. Each instance therefore enters the error with half
of its weight within its stack, and 16 instances enter in all.

The four instances of a stack carry the same current, so each takes an
equal share of the integral of inversion charge over channel potential
along the stack. A threshold shift in one instance moves the current in
proportion to the drop of inversion charge across that instance. In strong
inversion the charge falls linearly with channel potential, which puts the
inner nodes at 1 - sqrt(1 - k/4) of the saturation voltage (k = 1, 2, 3
from VDD) and gives the instances threshold weights of 0.134, 0.159, 0.207
and 0.500 of the stack's gm/Id. The drain-end instance alone carries half.
In weak inversion the weights would be equal. A factuo deviation scales the
share of one instance, so its weight is 1/4 of the stack current at any
inversion level.

The stack is therefore not a single device of L = 2.88 um. The threshold
weights have a sum of squares of 0.336 instead of 0.25, so the threshold
term is 16 % above that of the single device. The four l draws of 3 nm each
also give twice the 1/L spread of one 2.88 um device, because they do not
shrink with area.

The simulated inner nodes sit at 0.0828 V, 0.1813 V and 0.3122 V below VDD.
Scaled so that the third sits at 0.5, they are 0.133, 0.290 and 0.5,
against 0.134, 0.293 and 0.5 from the square law. The weights of one output stack, xm9 at VDD to
xm12 at D1, are compared with the hand values in the table below (command
as in section 1). The diode stack, xm1 to xm4, gives the same values with
the opposite sign.

| instance | gm/Id | delvto weight | share of the stack | hand share | factuo weight | l weight | w weight |
|---|---|---|---|---|---|---|---|
| xm9 | 1.076 /V | -0.01375 % per mV | 0.124 | 0.134 | 0.1041 % per % | -0.0194 % per nm | 0.0033 % per nm |
| xm10 | 1.348 /V | -0.01726 % per mV | 0.156 | 0.159 | 0.1072 % per % | -0.0197 % per nm | 0.0034 % per nm |
| xm11 | 1.885 /V | -0.02441 % per mV | 0.221 | 0.207 | 0.1124 % per % | -0.0200 % per nm | 0.0034 % per nm |
| xm12 | 4.430 /V | -0.05508 % per mV | 0.499 | 0.500 | 0.1155 % per % | -0.0222 % per nm | 0.0033 % per nm |

The delvto weights add up to 0.1105 % per mV, which is (gm/Id)/2 for a
stack gm/Id of 2.210 /V, 1.7 % above the 2.173 /V of section 1 (zmir shows
the same 1.6 %). The hand factuo weight is 1/8 = 0.125 % per %, and the
simulated ones add up to 0.88 of it. The hand l weight from 1/L alone is
1/(8 L) = 0.0174 % per nm.

The threshold term is (gm/Id) x 2.795 mV x sqrt(0.336), the factuo term is
0.248 % x sqrt(16) / 8, and the l and w terms are 3 nm times the simulated
weights over all 16 instances. The terms add in quadrature as listed below.

| term | sigma of err1 |
|---|---|
| delvto | 0.352 % |
| factuo | 0.124 % |
| l | 0.244 % |
| w | 0.040 % |
| total | 0.448 % |
| total, 3 sigma | 1.34 % |

The threshold term carries 62 % of the variance and the l term 30 %. The
simulated threshold and factuo weights give 0.359 % and 0.109 % for the
first two terms and a total of 0.449 %.

## 5. Simulated error

The Monte Carlo results at tt and 27 C are listed below. Each row was made
by `signoff sim signoff/kuma.toml mirrormc_zmir --corner tt --samples N`
and the same command with `mirrormc_smir4`, with `--schematic` for the
schematic rows. The layout rows use the netlists that signoff extracts from
`build/gds/zmir.gds` and `build/gds/smir4.gds`. Sigma is the sample
standard deviation, taken from the two values that signoff writes to
`spec/values.csv` for the rows of section 6.

| figure | netlist | samples | mean | sigma | sigma / hand | worst of mean +/- 3 sigma |
|---|---|---|---|---|---|---|
| zmir err1 | schematic | 40 | 0.023 % | 1.037 % | 0.754 | 3.13 % |
| zmir err2 | schematic | 40 | 0.003 % | 1.294 % | 0.941 | 3.88 % |
| zmir err1 | layout | 40 | -0.020 % | 1.534 % | 1.115 | -4.62 % |
| zmir err2 | layout | 40 | 0.085 % | 1.276 % | 0.928 | 3.91 % |
| zmir err1 | schematic | 1000 | 0.019 % | 1.388 % | 1.009 | 4.18 % |
| zmir err2 | schematic | 1000 | -0.006 % | 1.365 % | 0.993 | -4.10 % |
| zmir err1 | layout | 1000 | 0.017 % | 1.446 % | 1.052 | 4.35 % |
| zmir err2 | layout | 1000 | -0.048 % | 1.352 % | 0.983 | -4.10 % |
| smir4 err1 | schematic | 40 | -0.042 % | 0.387 % | 0.864 | -1.20 % |
| smir4 err1 | layout | 40 | -0.085 % | 0.411 % | 0.917 | -1.32 % |
| smir4 err1 | schematic | 1000 | -0.005 % | 0.441 % | 0.984 | -1.33 % |
| smir4 err1 | layout | 1000 | -0.013 % | 0.460 % | 1.027 | -1.39 % |

The layout rows belong to the placement of section 8. The previous
placement (G, D1, D2 in `zmir`, diode and output side by side in `smir4`)
read 4.63 %, 4.80 % and -1.44 % in the 40-sample rows.

The 1000-sample runs lie within 5.2 % of the hand figures, less than 2.5
standard errors (2.2 % at 1000 samples). A run of 40 samples takes about 2 s on eight
cores, and one of 1000 samples 30 to 36 s.

The Zp copy row of the architecture budget allows 1.5 mV at R_M = 5 kohm,
which is 1 % of 30 uA. One sigma of smir4 is 0.134 uA or 0.67 mV there,
and one of zmir 0.41 uA or 2.1 mV. The systematic error of zmir at vdd/2
adds another 1.2 mV, and that of smir4 0.08 mV.

## 6. Specification rows

The rows below are stretch rows. They are printed by `signoff run` and gate
nothing.

| row | figure | samples, statistic | limits |
|---|---|---|---|
| zmir_err1 | mirrormc_zmir.err1_pct | 40, 3sigma | -6 % to 6 % |
| zmir_err2 | mirrormc_zmir.err2_pct | 40, 3sigma | -6 % to 6 % |
| smir4_err1 | mirrormc_smir4.err1_pct | 40, 3sigma | -2 % to 2 % |

Each limit is 4.3 hand sigma, rounded up. The sample sigma of 40 draws
stays below 1.30 of the true value and the sample mean within 0.41 sigma
of zero with 99 % probability each, so a correct cell gives mean plus and
minus 3 sigma within 3 x 1.30 + 0.41 = 4.3 sigma.

## 7. Comparison test

`tests/test_mirror_pelgrom.sh` runs both 40-sample tt benches on the
schematic, and on the layout once `build/gds/zmir.gds` and
`build/gds/smir4.gds` are built. `benches/pelgrom.py --unit %` then
requires each simulated sigma to lie within 1 +/- 0.30 of the hand figure,
the band that `doc/pair_offset.md` section 5 explains. A factor of 2 either
way leaves the band with a probability above 99.9 %. The test takes about
13 s.

The cases of the percent mode in `tests/cases/pelgrom/percent_edges.csv`
are listed below.

| case | content | exit |
|---|---|---|
| `percent_inside_low`, `percent_outside_low` | sigma 0.705 and 0.695 of the hand figure, smaller value first in one, larger in the other | 0, 1 |
| `percent_inside_high`, `percent_outside_high` | sigma 1.295 and 1.305, in both orders as well | 0, 1 |
| `percent_read_as_mv` | a percent row read without `--unit %` | 2 |
| `mv_read_as_percent` | an mV row read with `--unit %` | 2 |
| `unknown_unit`, `unit_without_value`, `unit_without_hand` | `--unit uA`, `--unit` alone, no hand figure | 2 |

The hand calculation and the kit model cover random mismatch only, and the
rows are run at tt alone. In `zmir` each branch is a single unit, so the
row order does not cancel a linear gradient. In `smir4` the split diode
unit shares its centroid with the output unit, so a linear gradient along
the row cancels to first order. No gradient is modelled.

## 8. Placement and coupling

A plain mirror places the units of its branches by their fractional
position along the row. A group of units at one position left of the
centre ends with the diode unit, and a group right of the centre begins
with it, so {2 2} is placed D1, G, G, D1. At the centre position the
outputs are split around the diode unit, the smaller half on the left in
branch order, and the straps split the outputs around G in the same way,
with the rail on top. `zmir` is placed D1, G, D2, and its straps run D1, G,
D2, VDD from the fingers upwards, so each output is next to the diode in
the row and in the straps. Ratios such as {1 2} keep their interdigitated
order (D1, G, D1).

The mirror image about the diode holds for one output on each side of it
at most. With three outputs ({1 1 1 1}) the row is placed D1, G, D2, D3 and
the straps run D1, G, D2, D3, VDD, so D3 is neither next to the diode nor
matched by an output on the other side. With four outputs ({1 1 1 1 1})
the row is placed D1, D2, G, D3, D4 and the straps run D1, D2, G, D3, D4,
VDD. D1 and D4 then lie equally far from the diode in the row, but D4 runs
next to the VDD strap and D1 next to the fingers, so only D2 and D3 see the
diode alike. These orders are those of the plan that `kuma::mirror_plan`
returns for `-dev hv_pmos -interdigitate` and each ratio.

A {1 1} mirror of series-stacked units, such as `smir4`, splits the diode
unit into its two halves. The halves are turned so that neighbouring ends
share a net (G..VDD, VDD..D1, D1..VDD, VDD..G), so the row needs no
diffusion break, and both branches share the centre of the row. The end
columns carry G, and each end dummy carries the net of the column it
shares. The outermost VDD columns reach the tie strip. A series node keeps
its name (for example G__u0a1) in the extracted netlist through a plain
label on its column.

The couplings of the two mirrors before and after the change are listed
below. They were printed by `tests/test_coupling.sh`
(`tools/coupling_check.tcl` on the netlist of `signoff extract
signoff/kuma.toml CELL`). The `smir4` figure before was summed from the Cw
lines of the previous netlist, whose series nodes carried position names.

| cell | coupling pair | before | after |
|---|---|---|---|
| zmir | C(D1,G) / C(D2,G) | 2.635 / 1.259 fF (109 %) | 2.749 / 2.624 fF (4.8 %) |
| zmir | C(D1,D2) | 1.407 fF | 0.042 fF |
| smir4 | series nodes of G / of D1 to VDD | 0.578 / 0.578 fF | 0.579 / 0.579 fF (0.0 %) |
| smir4 | C(G,VSS) | 2.200 fF | 3.146 fF |

In `smir4` the series nodes of each branch see the source rail alike in
both placements, because the side-by-side rows were mirror images of each
other in their wiring. The split moves the branches to one centroid, which
the plan test checks (`tests/test_mirror_stack_plan.tcl`), rather than
changing a coupling. The end dummies on G add 0.95 fF from G to the ring.

## 9. Cascode row

`cmir` is the common-gate row of a cascode (`kuma::mirror cmir -dev
hv_nmos -ratio {1 1} -dummies 1 -cascode`). Each branch keeps its own
source and drain, no branch is diode-connected, and all gates share G.
Branch 0 is placed on the left and branch 1 on the right, each unit between
an end dummy on its own source and a diffusion break at the centre, so the
row is a mirror image about its centre with the branches swapped. A
series-stacked cascode row keeps this placement. The plan test
(`tests/test_mirror_stack_plan.tcl`) checks both rows finger by finger
(`cmir_row_mirrored`, `pmos_series_row_mirrored`).

The straps ran in port order (G, D0, D1, S0, S1 from the fingers upwards),
so D0 lay next to G and D1 next to S0. They now run S0, D0, G, D1, S1, a
mirror image about G in which both drains lie next to G and each source
lies outside its own drain. The plan test checks that every net of branch
0 lies as far below G as its twin lies above (`cmir_straps_mirrored`,
`pmos_series_mirrored`).

The couplings of `cmir` in five strap orders are listed below, from the
fingers upwards. Each was printed by `tools/coupling_check.tcl` on the
netlist that `signoff extract signoff/kuma.toml cmir` wrote for a build with
that order, for example `tclsh tools/coupling_check.tcl
build/extracted/cmir.spice 10 "D0 G D1 G" "D0 S1 D1 S0" "S0 VSS S1 VSS"`.
Every figure is in fF, branch 0 first.

| order | D-G | D0-S1, D1-S0 | D0-S0, D1-S1 | S-G | S-VSS | D-VSS |
|---|---|---|---|---|---|---|
| G, D0, D1, S0, S1 (before) | 2.419 / 1.211 | 0.083 / 1.289 | 0.367 / 0.370 | 1.318 / 1.329 | 1.251 / 1.498 | 0.172 / 0.173 |
| D0, S0, G, S1, D1 | 1.276 / 1.210 | 0.130 / 0.091 | 1.624 / 1.586 | 2.478 / 2.478 | 1.250 / 1.249 | 0.261 / 0.422 |
| S0, D0, G, D1, S1 (built) | 2.409 / 2.408 | 0.083 / 0.091 | 1.586 / 1.578 | 1.346 / 1.280 | 1.329 / 1.498 | 0.172 / 0.173 |
| D1, S0, G, S1, D0 | 1.210 / 1.276 | 1.300 / 1.338 | 0.378 / 0.416 | 2.478 / 2.478 | 1.250 / 1.249 | 0.422 / 0.261 |
| S1, D0, G, D1, S0 | 2.409 / 2.408 | 1.299 / 1.291 | 0.370 / 0.378 | 1.280 / 1.346 | 1.499 / 1.327 | 0.172 / 0.173 |

No order with G at the centre makes every twin alike, because the two
outer tracks do not see the same metal. The top strap lies 2.08 um below
the Metal1 of the ring's top side, and the bottom strap lies 0.20 um above
the gate poly of the fingers, so the net on the top track gains about
0.17 fF to VSS. With the drains outside, this is a 62 % difference in C(D,VSS), and
C(D0,S1) and C(D1,S0) differ by 42 %. With the sources outside, it is a
12.7 % difference in C(S,VSS), and every other twin lies within 9.2 %. The
built order keeps the sources outside, so that the drains, the
high-impedance outputs of the cascode, carry matched loads, and each
branch keeps its own nets on its own side of G. Moving all five straps up
by one track, with the track nearest the fingers left empty, widened the
difference (13.6 % in C(S,VSS) for the built order).

A scratch build of the same row as `-dev hv_pmos -ratio {1 1} -dummies 1
-cascode -series 2`, with the reference netlist of `cmir` typed to match,
gave the couplings below by the same commands.

| order | D-G | D0-S1, D1-S0 | D0-S0, D1-S1 | S-G | S-VSS | D-VSS |
|---|---|---|---|---|---|---|
| G, D0, D1, S0, S1 (before) | 3.152 / 1.276 | 0.083 / 1.957 | 0.081 / 0.083 | 1.383 / 1.405 | 0.721 / 1.107 | 0.170 / 0.171 |
| D0, S0, G, S1, D1 | 1.418 / 1.286 | 0.130 / 0.091 | 2.006 / 1.967 | 3.212 / 3.210 | 0.719 / 0.718 | 0.241 / 0.561 |
| S0, D0, G, D1, S1 (built) | 3.142 / 3.140 | 0.083 / 0.091 | 1.967 / 1.959 | 1.488 / 1.356 | 0.781 / 1.107 | 0.170 / 0.172 |
| D1, S0, G, S1, D0 | 1.286 / 1.418 | 1.967 / 2.006 | 0.091 / 0.130 | 3.212 / 3.210 | 0.719 / 0.718 | 0.561 / 0.241 |
| S1, D0, G, D1, S0 | 3.142 / 3.140 | 1.967 / 1.959 | 0.083 / 0.091 | 1.356 / 1.488 | 1.110 / 0.778 | 0.170 / 0.172 |

In this row the top track gains 0.33 fF to VSS, a 41.8 % difference in
C(S,VSS) for the built order. The other twins of the built order lie
within 9.7 %.

`tests/test_coupling.sh` checks C(D0,G) against C(D1,G), C(D0,S1) against
C(D1,S0), C(D0,S0) against C(D1,S1), C(S0,G) against C(S1,G) and C(D0,VSS)
against C(D1,VSS) of `cmir` as the case `extracted_cmir`, which passes.
C(S0,VSS) against C(S1,VSS) is the case `extracted_cmir_ring`, which fails
at 12.7 % and is listed in `tests/misses`. Only straps that put both
sources on one track, each over its own half of the row, would make the
ring coupling alike, and the row generator draws every strap across the
full row.
