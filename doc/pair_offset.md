# ypair input offset

## 1. Device and bench

The `ypair` cell is a matched pair of sg13_hv_nmos devices. Each device is
16 unit fingers of W = 3.6 um and L = 0.72 um, placed ABBA with one dummy at
each end inside a ptap ring. The dummies have gate, drain and source on S and
carry no current. The offset of the pair is the row `ypair_offset` in
`signoff/kuma.limits.toml`, where mean plus and minus 3 sigma of 40
fixed-seed samples at tt must stay within 6 mV.

The bench `benches/pairmc.sp` connects the ports as listed below.

| port | function | bench connection |
|---|---|---|
| DA, DB | drains | held at vdd through 0 V current probes |
| GA, GB | gates | vdd/2 + Vid/2 and vdd/2 - Vid/2 |
| S | common source | 40 uA ideal tail current to VSS |
| VSS | substrate, ptap ring | 0 V |

Vid is swept from -50 mV to +50 mV in 0.2 mV steps, and the offset
(`offset_mv`) is the Vid at which both drain currents are equal. It is
positive when GA must sit above GB. The crossing is interpolated linearly
between steps, which moved the result by 2 nV against a 0.05 mV sweep.
The sweep spans about 30 sigma, so a sample with no crossing is a broken
circuit and voids the run. One sample takes about 0.4 s of ngspice
time, and 40 samples take 3 to 5 s on eight cores.

The operating point of one finger at tt and 27 C is listed below. It was
printed by `signoff sim signoff/kuma.toml pairop --schematic --corner tt
--samples 0` (bench `benches/pairop.sp`).

| quantity | value |
|---|---|
| drain current Id | 1.250 uA |
| gm | 25.98 uS |
| Id/gm | 48.1 mV |
| V(S) | 0.825 V |

The fingers run in moderate inversion, and gm/Id is 20.8 /V.

## 2. Kit mismatch parameters

The kit's model files `sg13g2_moshv_mismatch.lib` and
`sg13g2_moshv_mod_mismatch.lib` give every sg13_hv_nmos instance its own
random delvto and factuo, each with a sigma of the kit value divided by
sqrt(m l w) with l and w in um. They also draw w and l of every instance
with a 3 nm sigma that does not scale with area. Every finger is its own
instance in the schematic and in the extracted netlist, so each device
holds 16 independent draws.

The sigma of one finger (l w = 2.592 um^2) follows in the table below.

| parameter | kit value | sigma of one finger |
|---|---|---|
| delvto | 7 mV | 4.348 mV |
| factuo | 0.005 | 0.311 % |
| l | 3 nm | 3 nm (0.42 % of L) |
| w | 3 nm | 3 nm (0.08 % of W) |

## 3. Hand calculation

The input offset is the sum of the deviation of each of the 32 active
fingers times its weight, and the weights of the A and B fingers are equal
and opposite. A threshold shift of one finger moves the offset by 1/16 of
the shift, so the threshold term is 4.348 mV x sqrt(2/16) = 1.537 mV. A
factuo deviation scales the finger current, and its weight is Id/gm/16, so
the term is 0.311 % x 48.1 mV x sqrt(2/16) = 0.053 mV. The w and l draws are
not Pelgrom terms. Their weights were taken from `benches/pairop.sp`, which
moves one A finger both ways and takes the central difference of the
offset, and each term is 3 nm x weight x sqrt(32).

The weights of one A finger are compared with the hand values in the table
below (same `pairop` command as in section 1).

| parameter | simulated weight | hand weight |
|---|---|---|
| delvto | 0.0630 mV/mV | 1/16 = 0.0625 mV/mV |
| factuo | -3.003 mV per unit | -Id/gm/16 = -3.007 mV per unit |
| l | 0.00998 mV/nm | |
| w | -0.00062 mV/nm | |

The l weight is 2.4 times the 0.0042 mV/nm that the 1/L scaling of the
current alone gives (Id/gm / L / 16). The rest is taken to be the change of
threshold with L at this length.

The terms add in quadrature as listed below.

| term | sigma of the input offset |
|---|---|
| delvto | 1.537 mV |
| factuo | 0.053 mV |
| l | 0.169 mV |
| w | 0.010 mV |
| total | 1.547 mV |
| total, 3 sigma | 4.64 mV |

The threshold term carries 99% of the variance. The hand figure of
1.547 mV is the reference of the test in section 5.

## 4. Simulated offset

The Monte Carlo results at tt and 27 C are listed below. Each row was made
by `signoff sim signoff/kuma.toml pairmc --corner tt --samples N`, with
`--schematic` for the schematic rows. The layout rows use the netlist that
signoff extracts from `build/gds/ypair.gds`. Sigma is the sample standard
deviation, taken from the two values that signoff writes to
`spec/values.csv` (mean minus and plus 3 sigma).

| netlist | samples | mean | sigma | sigma / hand | worst of mean +/- 3 sigma |
|---|---|---|---|---|---|
| schematic | 40 | 0.033 mV | 1.482 mV | 0.958 | 4.48 mV |
| layout | 40 | -0.362 mV | 1.440 mV | 0.931 | -4.68 mV |
| schematic | 300 | -0.158 mV | 1.596 mV | 1.032 | -4.95 mV |
| layout | 300 | 0.145 mV | 1.449 mV | 0.936 | 4.49 mV |
| schematic | 1000 | -0.042 mV | 1.592 mV | 1.029 | -4.82 mV |
| layout | 1000 | 0.105 mV | 1.581 mV | 1.022 | 4.85 mV |

The 1000-sample runs put sigma 2 to 3% above the hand figure, about one
standard error (2.2% at 1000 samples). The nominal offset, with
`--samples 0`, is below 1 nV on both netlists. The locked 40-sample row
reads -4.68 mV on the layout against the 6 mV limit.

The hand calculation and the kit model cover random mismatch only. Linear
process gradients, which the ABBA order cancels, are not modelled, and the
row is judged at tt alone. The `signoff run signoff/kuma.toml` that holds it
ends SIGNOFF OPEN, because the lvs of the tap strip stays open, so the row is
met there but not signed off.

## 5. Comparison test

`tests/test_pair_pelgrom.sh` runs the 40-sample tt bench on the schematic,
and on the layout once `build/gds/ypair.gds` is built. `benches/pelgrom.py`
then requires the simulated sigma to lie within 1 +/- 0.30 of the hand
figure. The sample sigma of 40 draws has 39 degrees of freedom, and its
ratio to the true sigma lies between 0.715 and 1.296 with 99% probability.
A correct hand figure therefore passes, while an error of a factor of 2
either way leaves the band with a probability above 99.9%. The seeds are
fixed, so the result of a given netlist does not change from run to run.
The test takes about 10 s.

The script exits 1 outside the band and 2 for input it cannot read. Its
cases in `tests/cases/pelgrom/` are listed below.

| case | content | exit |
|---|---|---|
| `inside_low.csv`, `outside_low.csv` | sigma 0.705 and 0.695 of the hand figure, smaller value first in one, larger in the other | 0, 1 |
| `inside_high.csv`, `outside_high.csv` | sigma 1.295 and 1.305, in both orders as well | 0, 1 |
| `other_rows.csv` | other rows around the two values | 0 |
| `empty.csv`, `garbled_header.csv`, `garbled_value.csv` | unreadable file, header or number | 2 |
| `one_value.csv`, `short_line.csv` | one value, a line short of a column | 2 |
| `not_3sigma.csv`, `mixed_runs.csv` | another statistic, values of two runs | 2 |

A missing file, a missing row and a garbled or negative hand figure must
exit 2 as well.

## 6. Strap order and coupling

The five Metal2 straps of a pair run along the row above the fingers, and
every drain column and gate stub crosses all of them. Adjacent straps
carry most of the coupling between two nets, so the strap order decides
which couplings are large. The straps are ordered DB, GA, S, GB, DA from
the fingers upwards, a mirror image about S in which each gate lies between
S and the opposite drain. The order DA, GA, S, GB, DB is mirrored as well,
but the straps nearest the fingers and nearest the top of the row do not
see the same metal around them, and its cross couplings differ by 61 %.

The couplings of `ypair` in four strap orders are listed below, from the
fingers upwards. Each was read from the Cw lines of the netlist that
`signoff extract signoff/kuma.toml ypair` wrote for a build with that order.

| order | DA-GB | DB-GA | GA-S | GB-S | DA-DB | GA-GB |
|---|---|---|---|---|---|---|
| S, GA, GB, DA, DB (before) | 6.10 fF | 0.43 fF | 15.61 fF | 9.85 fF | 5.99 fF | 6.40 fF |
| DA, GA, S, GB, DB | 0.69 fF | 0.43 fF | 15.30 fF | 15.26 fF | 0.36 fF | 0.68 fF |
| GA, DA, S, DB, GB | 0.41 fF | 0.47 fF | 9.82 fF | 9.60 fF | not read | not read |
| DB, GA, S, GB, DA (built) | 6.15 fF | 6.41 fF | 15.30 fF | 15.26 fF | 0.36 fF | 0.68 fF |

In the built order each drain carries about 6 fF to the opposite gate,
which the two earlier mirrored orders avoid, and the drain-to-drain and
gate-to-gate couplings drop below 0.7 fF. The total wiring capacitance of
DA and DB is 20.95 fF and 20.81 fF, against 25.34 fF and 20.94 fF before.

The couplings of the two drains to VSS are not matched. DA, the top strap,
sees more of the ring than DB, and `ypair` reads 2.246 fF against
1.395 fF (ypair4 0.644 fF against 0.392 fF), from the same extracted
netlists. The test of this section does not compare them. The total wiring
capacitance of each drain still agrees within 0.7 %.

`tests/test_coupling.sh` extracts every pair and fails where C(DA,GB) and
C(DB,GA), or C(GA,S) and C(GB,S), differ by more than 10 %, taken as the
larger over the smaller. The figures below were printed by that test
(`tools/coupling_check.tcl`), before on the netlists of the previous build.

| cell | C(DA,GB) / C(DB,GA) before | after | C(GA,S) / C(GB,S) before | after |
|---|---|---|---|---|
| ypair | 6.102 / 0.429 fF | 6.145 / 6.409 fF (4.3 %) | 15.61 / 9.849 fF | 15.30 / 15.26 fF (0.3 %) |
| ypair4, ppair, rmres_sp (then of 4 fingers a device) | 1.806 / 0.107 fF | 1.816 / 1.882 fF (3.6 %) | 4.270 / 2.519 fF | 4.193 / 4.152 fF (1.0 %) |
| npair_abab | 2.140 / 0.107 fF | 2.150 / 2.216 fF (3.1 %) | 4.648 / 2.604 fF | 4.571 / 4.570 fF (0.0 %) |

The present `rmres_sp` (two strings of twelve fingers a device, ABAB)
reads 8.856 / 9.252 fF (4.5 %) for C(DA,GB) / C(DB,GA) and 10.02 /
10.02 fF (0.0 %) for C(GA,S) / C(GB,S) in the same test.

The offset of section 4 is a DC figure and does not see these
capacitances. The layout rows of section 4 read the same with the built
strap order (-4.68 mV at 40 samples and 4.85 mV at 1000, same commands).

A missing coupling between two named nets stops the check with exit 2 and
is not read as 0 fF, because a renamed or mistyped net would otherwise pass
as zero against zero. The reader's cases in `tests/cases/coupling/` are
listed below.

| case | content | exit |
|---|---|---|
| `inside_first_larger`, `inside_second_larger` | 1.099 against 1.000 fF, in both orders | 0 |
| `past_first_larger`, `past_second_larger` | 1.101 against 1.000 fF, in both orders | 1 |
| `one_of_two_past` | two checks, the second past the limit | 1 |
| `glob_sum_any_case` | couplings of all matching nets summed, names in either case | 0 |
| `zero_value` | a 0 F coupling against 2 fF | 1 |
| `missing_coupling`, `missing_net` | no Cw line between the two nets | 2 |
| `garbled_value`, `garbled_word`, `short_line` | a value with a unit, an unknown element, a line short of its value | 2 |
| `missing_file`, `check_three_names`, `limit_text`, `no_check` | no netlist, a check of three names, a limit of "ten", no check | 2 |

## 7. Series pair and large-signal gm

The `ypairs4` cell holds the devices of `ypair` in strings of four unit
fingers in series (`kuma::pair -nf 16 -series 4`). Each device keeps 16
fingers and the same gate area, while its W/L falls 16-fold, from 80 to 5.
A placement unit is two strings that share a drain column in the middle
(S, four fingers, drain, four fingers, S), so each device has two units,
placed ABBA with one dummy at each end inside a ptap ring. The row is as
long as that of `ypair`. The inner nodes of a string (DA__u0a1 and so on)
are labelled in the layout and reach no strap. The cell passes drc and lvs
in `signoff run signoff/kuma.toml` against its typed netlist
`netlist/structures/ypairs4.spice`.

The bench `benches/study/ypairs4_steer.sp` is `benches/study/ypair_steer.sp`
with the series pair in place of `ypair`. It runs the schematic netlist with
a 40 uA ideal tail, both drains held at 2.5 V and the inputs about a common
mode of 1.65 V. Vid is swept from -150 mV to +150 mV in 2 mV steps, and gm
is the derivative of I(DB) - I(DA) against Vid. The figure of each pair is
gm at Vid = +100 mV and -100 mV as a fraction of gm at Vid = 0. The two
sides agree to within 2e-5, and the table gives the lower. V(S) is the
common source at Vid = 0.

The results at every corner of `signoff/apf_inv.limits.toml` are listed
below. They were printed by `make corners-ypair_steer corners-ypairs4_steer`,
which runs `benches/study/study_corners.tcl` on each deck with the kit's
`cornerMOShv.lib` section mos_PROCESS and the corner temperature.

| corner | temperature | ypair gm(0) | ypair gm(+/-100 mV) / gm(0) | ypair V(S) | ypairs4 gm(0) | ypairs4 gm(+/-100 mV) / gm(0) | ypairs4 V(S) |
|---|---|---|---|---|---|---|---|
| tt | 27 C | 412.0 uS | 0.437 | 0.817 V | 148.8 uS | 0.935 | 0.615 V |
| tt_cold | -25 C | 470.9 uS | 0.330 | 0.795 V | 166.6 uS | 0.918 | 0.612 V |
| tt_hot | 100 C | 345.0 uS | 0.565 | 0.853 V | 127.2 uS | 0.952 | 0.621 V |
| ss_cold | -25 C | 462.4 uS | 0.346 | 0.750 V | 162.6 uS | 0.922 | 0.564 V |
| ss_hot | 100 C | 339.2 uS | 0.578 | 0.809 V | 124.1 uS | 0.955 | 0.573 V |
| ff_cold | -25 C | 479.7 uS | 0.314 | 0.842 V | 170.9 uS | 0.913 | 0.662 V |
| ff_hot | 100 C | 351.0 uS | 0.552 | 0.900 V | 130.5 uS | 0.950 | 0.671 V |
| sf_cold | -25 C | 466.6 uS | 0.338 | 0.773 V | 164.6 uS | 0.920 | 0.588 V |
| sf_hot | 100 C | 342.1 uS | 0.572 | 0.831 V | 125.6 uS | 0.954 | 0.597 V |
| fs_cold | -25 C | 475.3 uS | 0.322 | 0.819 V | 168.7 uS | 0.915 | 0.637 V |
| fs_hot | 100 C | 348.0 uS | 0.559 | 0.876 V | 128.8 uS | 0.951 | 0.646 V |

The series pair keeps at least 0.913 of its gm at +/-100 mV (ff_cold),
where `ypair` keeps 0.314 at the same corner. The price is a small-signal
gm of 2.8 times less at tt and 27 C (148.8 uS against 412.0 uS) and a
common source 0.18 V to 0.24 V lower, which leaves the tail 0.564 V at
ss_cold. The nominal deck, `make study-ypairs4_steer`, runs the tt_cold row
alone.

The twin couplings of the extracted `ypairs4` are listed below. They were
printed by `tests/test_coupling.sh`, which fails on a pair more than 10 %
apart.

| couplings | values | difference |
|---|---|---|
| C(DA,GB) / C(DB,GA) | 6.050 / 6.314 fF | 4.4 % |
| C(GA,S) / C(GB,S) | 8.395 / 8.354 fF | 0.5 % |
| C(GA,DA__u*) / C(GB,DB__u*) | 13.62 / 13.62 fF | 0.0 % |
| C(VSS,DA__u*) / C(VSS,DB__u*) | 1.257 / 1.257 fF | 0.0 % |

The offset of `ypairs4` has not been simulated, and no `pairmc` run on it
exists. The gm figures come from the schematic, and no extracted netlist of
`ypairs4` has been run on the steering bench.
