# FDCCII conveyor

## 1. Design

`fdccii` is the fully differential second-generation current conveyor of
both filters, without its Zn output. Its ports follow the matrix of section
"Description of ABB: FDCCII" of the reference "CMOS Realizable and Highly
Cascadable Structures of First-Order All-Pass Filters".

    V(XP) = V(Y1) - V(Y2) + V(Y3)
    V(XN) = -V(Y1) + V(Y2) + V(Y4)
    I(ZP) = I(XP), both taken out of the port

Every device is an sg13_hv unit finger (W 3.6 um, L 0.72 um), repeated, and
every group of devices is one KUMA structure. The schematic
`xschem/fdccii.sch` is typed out by `xschem/make_fdccii.tcl` from the device
table of section 3, which is the design's source. The block runs from 3.3 V
with REF = VDD/2 at the filter, takes 10 uA at IBIAS and gives 5 uA at IBS
to the gate servo of R_M.

Each X output is a voltage follower built around two Y pairs that share one
load. The pair that carries the inputs (Y1 and Y2) and the pair that carries
the feedback (Y3 or Y4 against the X port) put their drains on the same two
nodes, so the loop balances gm (V(Y1) - V(Y2)) + gm (V(Y3) - V(XP)) = 0 and
the port takes the sum. All Y inputs are gates.

The XP output is a class AB pair of common-source devices (`zpp` and `zpn`),
and the ZP copy shares their gates, so alpha has no pole of its own beyond
the loading of the gate nodes. The pair load `lpm` drives the PMOS gate GP.
A floating class AB cell (`abp` and `abn`, after Monticelli) joins GP to the
NMOS gate GN, and two replica diode stacks (`rp1` with `rp2`, `rn1` with
`rn2`) set its gate voltages, so the quiescent current of the output follows
the bias current at every corner. The output and copy devices are three
fingers in series, the same string as the load mirror, at the same current
per string. GP then sits at the voltage of the load's diode side, which
removes the systematic offset that a mismatch of these two voltages would
leave through the mirror's output conductance.

The XN output is an NMOS source follower (`xnf`) with a 70 uA sink. An
offset in the XN path is absorbed by ZP and hardly reaches the output, so
its load mirror `lqm` and its follower are plain parallel fingers, which keep
its loop fast. Two cmim units from GQ to VDD (`ccq`) set the dominant pole of
that loop.

One master mirror `bmir` takes IBIAS, and its single output feeds the PMOS
bias mirror `pmir`. Every stage current is mirrored from `pmir`, either
directly (the class AB top current and the NMOS replica stack) or through
the NMOS diodes NB (`nmir`, the class AB bottom current) and NT (`ntm`,
`tailp` and `tailn`: the pair tails, the PMOS replica stack and the XN sink).
The servo bias at IBS is a `pmir` branch as well.
A fault that triples the output device of `bmir` therefore triples every
stage current.

## 2. Blocks and currents

The branch currents at tt are listed below, with the structure that carries
each.

| part | structures | current |
|---|---|---|
| master mirror, input and output | `bmir` | 10 uA + 10 uA |
| PMOS bias diode and NMOS diodes NB, NT | `pmir`, `nmir`, `ntm` | 10 uA + 10 uA + 10 uA |
| replica stacks of the class AB cell | `rp1`, `rp2`, `rn1`, `rn2` | 20 uA + 20 uA |
| class AB top and bottom current | `pmir`, `nmir`, `abp`, `abn` | 20 uA |
| XP path pairs, two tails | `ypa`, `ypb`, `tailp` | 2 x 40 uA |
| XN path pairs, two tails | `yna`, `ynb`, `tailn` | 2 x 40 uA |
| XP output and ZP copy, quiescent | `zpp`, `zpn` | 20 uA + 20 uA |
| XN follower sink | `ntm` | 70 uA (84 uA as built, see section 7) |
| servo bias out of IBS | `pmir` | 5 uA |
| total | | about 395 uA |

The supply row of the conveyor is 400 uA, within the 500 uA that the plan
gives the whole filter. The current counts as measured by the `fdccii_dc`
bench are in section 7.

### 2.1 Servo bias output

The gate servo of R_M takes 5 uA into its IB pin, the diode of its NMOS tail
mirror. The conveyor gives it from `pibs`, a sixth branch of `pmir` with one
string of four fingers, which is half of a two-string branch. The current is
drawn from VDD, so in the filter it counts in the supply row with the rest
of the conveyor. The pin order of `fdccii` is Y1 Y2 Y3 Y4 XP XN ZP IBIAS IBS
VDD VSS.

Every conveyor bench ties IBS to VSS, so the 5 uA flows to ground and is
part of idd_ua. On the schematic with IBS, `signoff sim signoff/apf_inv.toml
fdccii_dc --corner tt` prints idd_ua = 401.08 uA, against 395.83 uA without
it, and `signoff sim signoff/apf_inv.toml fdccii_range --corner tt` prints
the same x_current_ua of 84.16 uA. The supply stretch row of 400 uA is
therefore missed at tt as well. The figures of section 7 were made before
IBS was added.

## 3. Device table

Each group is listed below as fingers in series (S) times strings in
parallel, with its nets and its KUMA structure. A pair device A and B share
the tail, and a mirror's branch 0 is its diode.

| group | structure | type | S x strings | drain | gate | source |
|---|---|---|---|---|---|---|
| bdio | `bmir` branch 0 | n | 4 x 2 | IBIAS | IBIAS | VSS |
| bpb | `bmir` branch 1 | n | 4 x 2 | PB | IBIAS | VSS |
| pbd | `pmir` branch 0 | p | 4 x 2 | PB | PB | VDD |
| topp | `pmir` branch 1 | p | 4 x 4 | GP | PB | VDD |
| pvbn | `pmir` branch 2 | p | 4 x 4 | VBN | PB | VDD |
| pnb | `pmir` branch 3 | p | 4 x 2 | NB | PB | VDD |
| pnt | `pmir` branch 4 | p | 4 x 2 | NT | PB | VDD |
| pibs | `pmir` branch 5 | p | 4 x 1 | IBS | PB | VDD |
| nbd | `nmir` branch 0 | n | 4 x 2 | NB | NB | VSS |
| botp | `nmir` branch 1 | n | 4 x 4 | GN | NB | VSS |
| ntd | `ntm` branch 0 | n | 1 x 2 | NT | NT | VSS |
| tvbp | `ntm` branch 1 | n | 1 x 4 | VBP | NT | VSS |
| txn | `ntm` branch 2 | n | 1 x 14 | XN | NT | VSS |
| tpa, tpb | `tailp` (gate row) | n | 1 x 8 each | TPA, TPB | NT | VSS |
| tna, tnb | `tailn` (gate row) | n | 1 x 8 each | TNA, TNB | NT | VSS |
| ypa A, B | `ypa` | n | 3 x 8 each | GP, LP | Y1, Y2 | TPA |
| ypb A, B | `ypb` | n | 3 x 8 each | GP, LP | Y3, XP | TPB |
| lpd, lpo | `lpm` | p | 3 x 4 each | LP, GP | LP | VDD |
| outp, cpyp | `zpp` (gate row) | p | 3 x 2 each | XP, ZP | GP | VDD |
| outn, cpyn | `zpn` (gate row) | n | 3 x 2 each | XP, ZP | GN | VSS |
| abp | `abp` row | p | 1 x 2 | GN | VBP | GP |
| abn | `abn` row | n | 3 x 2 | GP | VBN | GN |
| rp1 | `rp1` row (diode) | p | 3 x 2 | RP1 | RP1 | VDD |
| rp2 | `rp2` row (diode) | p | 1 x 4 | VBP | VBP | RP1 |
| rn1 | `rn1` row (diode) | n | 3 x 2 | RN1 | RN1 | VSS |
| rn2 | `rn2` row (diode) | n | 3 x 4 | VBN | VBN | RN1 |
| yna A, B | `yna` | n | 3 x 8 each | LQ, GQ | Y2, Y1 | TNA |
| ynb A, B | `ynb` | n | 3 x 8 each | LQ, GQ | Y4, XN | TNB |
| lqd, lqo | `lqm` | p | 1 x 4 each | LQ, GQ | LQ | VDD |
| xnf | `xnf` row | n | 1 x 8 | VDD | GQ | XN |
| ccq | `ccq` caparray | cmim | 2 units | GQ | | VDD |

The pairs map onto `kuma::pair -nf 24 -series 3 -pattern ABBA`, the mirrors
onto `kuma::mirror` (`-series` where S is above one, `-cascode` for the gate
rows whose branches keep their own drains), the single devices and diode
stacks onto `kuma::resistor` rows (two strings a unit), and `ccq` onto
`kuma::caparray`. The conveyor holds 444 fingers and two cmim units.
`kuma::pair -nf` counts the fingers of a device at any `-series`, so a pair
of strings of three keeps the gate area of a plain pair of the same count.

## 4. Headroom

The hv thresholds at the devices' own bias are 0.63 V for an NMOS finger with
its source at VSS and 0.74 V for a PMOS finger with its source at VDD (tt,
27 C). With the body at VSS and the source near REF, the NMOS threshold
rises to about 1.0 V (`doc/sizing.md`, table of section 2), which sets the
gate of the XN follower at about 2.8 V. The pairs' common source sits at
0.6 V to 0.7 V, where the threshold of their source-end fingers is 0.80 V.

Each group is saturated when the drain-end finger of its strings is. The
table below lists the least margin |VDS| - |VDSsat| of that finger over the
11 corners and over VIN at REF and REF +/- 100 mV, with ZP at REF + 2 VIN
(filter I at DC), as printed by the command below. Groups with more than
0.9 V of margin at every corner are left out.

    make schematics corners-fdccii_headroom

| group | least margin (V) | corner |
|---|---|---|
| lqo (XN load output) | 0.046 | ss_hot |
| tvbp (PMOS replica sink) | 0.371 | ss_cold |
| tnb, tpa, tpb, tna (pair tails) | 0.383 to 0.459 | ss_hot |
| ntd (NT diode) | 0.471 | ff_hot |
| bdio, nbd (diodes) | 0.506, 0.509 | ff_hot |
| rn1 (NMOS replica) | 0.546 | ff_hot |
| botp (class AB bottom) | 0.580 | ff_hot |
| lqd (XN load diode) | 0.595 | ff_hot |
| pbd (PMOS bias diode) | 0.620 | ff_hot |
| abn, abp (class AB cell) | 0.666, 0.720 | ss_hot |
| lpd, lpo (XP load) | 0.687, 0.691 | ff_hot |
| rp1, rn2 | 0.689, 0.699 | ff_hot |
| pvbn, topp | 0.703, 0.765 | ss_hot, ff_hot |
| ypa, ypb (XP path pairs) | 0.930 | fs_hot |

The XN load output `lqo` is the tight one. Its drain is the follower gate GQ,
which sits a follower threshold with body effect above XN, and at ss_hot
with XN 100 mV above REF it keeps only 46 mV. Section 11 lists it.

## 5. Offset

At DC the ZP node integrates, so no current flows in R_M and the output
offset is the offset of the XP path plus R_M times the error of the ZP copy.
The XN path's own offset moves ZP and does not reach the output. The budget
below is a hand estimate from the unit-finger threshold mismatch (4.4 mV for
an NMOS finger and 2.8 mV for a PMOS finger, one sigma, from
`doc/pair_offset.md` and `doc/mirror_mismatch.md`) and the operating-point
gm of each group.

| term | sigma |
|---|---|
| two XP path pairs, 24 fingers a device | 1.8 mV |
| XP load `lpm` (12 fingers a side, 40 uA), referred through 240 uS | 0.6 mV |
| class AB top and bottom currents (20 uA each, strings of 4) | 0.4 mV |
| ZP copy error (`zpp`, `zpn`, 20 uA) times 4.7 kohm | 1.2 mV |
| total, 3 sigma | 7 mV |

The plan's review measured 9.0 mV at tt, 8.4 mV at ss_hot and 9.75 mV at
ff_cold at 3 sigma over 40 samples. The XP path term agreed with the hand
figure (2.0 mV sigma), and the copy term was about 2.2 mV, nearly twice the
estimate, because `zpp` and `zpn` hold only six fingers a device. The
40-sample row of section 7 is the conveyor's own figure.

## 6. Loops and port impedance

The XP loop has its dominant pole at GP and GN and sees R_M to the XN port as
its load. No Miller capacitor sits on XP, because any current that XP draws
for its own compensation is copied to ZP and appears as an alpha error. The
XN loop is a single gain stage into the source follower, with its pole set by
`ccq`. Both follower ports are inductive, with L set by the gate-node
capacitance over the product of the pair gm and the output gm, and L
roughly follows the inverse of the mobility from ss_hot to ff_cold. A lead
capacitor of four cmim units (about 0.5 pF) across R_M in each filter
cancels most of it near tt. The hot corners keep up to 1.04 dB of gain
peak (section 8), because one fixed lead cannot follow the mobility.

## 7. Figures

The benches are sign-off decks (`benches/fdccii_*.sp`) entered in
`signoff/apf_inv.toml`, which includes the locked limits of filter I and
holds a stretch row for each conveyor target. Each deck instantiates
`fdccii` by name, so the same decks run on the extracted conveyor once it is
laid out. Every port is loaded as the filter loads it (4.7 kohm to REF on
each X port, 0.5 pF on XN, ZP held at REF) unless the table says otherwise,
and every deck starts the operating point from node sets of the internal
nets. The benches and their figures are listed below.

| bench | analysis | figures |
|---|---|---|
| `fdccii_alpha` | AC, 1 MHz to 5 GHz, Y1 driven | alpha_pole_mhz, alpha_gain_db and alpha_phase_deg at 6.366 MHz, alpha_peak_db |
| `fdccii_beta` | AC, Y1 to XP and Y4 to XN | betap_pole_mhz, betan_pole_mhz, peaks |
| `fdccii_pm` | 10 mV step on Y4 | xn_overshoot_pct, xn_pm_deg |
| `fdccii_port` | AC at 6.366 MHz, 1 A into each X port | rxp_ohm, lxp_uh, rxn_ohm, lxn_uh, rx_sum_ohm, lx_net_uh, c_lead_ff |
| `fdccii_rzp` | AC at 100 kHz into ZP, Y4 held at REF | rzp_kohm (rzp_loop_kohm with Y4 on ZP) |
| `fdccii_range` | DC, -110 uA to +110 uA out of each X port | x_current_ua and its four directions |
| `fdccii_ygm` | AC at 6.366 MHz, loop pair steered by +/-100 mV | ygm_ratio and its four cases |
| `fdccii_dc` | operating point, filter I at DC | idd_ua, offset_mv, xp_offset_mv, copy_offset_mv |
| `fdccii_startup` | supply ramp from 0 V in 1 us, 10 us | startup_error_mv, startup_idd_ua, startup_settle_us |
| `fdccii_ring` | 10 mV step, filter I with R_M at 1 Mohm | ring_mv |

A pole is the first frequency at which the response falls 3 dB below its
1 MHz value or lags 45 deg. alpha rises with frequency (a lead of 1.6 deg at
6.4 MHz and a peak of 14 dB to 17 dB near 1 GHz to 2 GHz), because ZP also
copies the current of the XP node's own capacitance, so alpha_pole_mhz is
printed as 5000, the end of the sweep. The phase margin of XN follows from
the step's overshoot by the two-pole model, with the overshoot floored at
0.01 %, so it cannot read above about 75 deg. R_Zp is ZP's own output
resistance with Y4 held at REF. With Y4 on ZP, as in the filter, the loop
copies the R_M current and ZP reads about 4.9 kohm. x_current_ua is the
least current, either way out of either port, for which the port stays
within 20 mV of its zero-current value and the ZP copy within 5 %, printed
as 100 where that holds up to 100 uA. ygm_ratio takes the loop pair's gm
from the follower's phase lag at 6.366 MHz, which is inversely proportional
to it in the one-pole region of the loop.

The figures below were made by `signoff run signoff/apf_inv.toml` on the
schematic netlist with the benches and configuration of commit 6dde227
(4 min 29 s wall on 8 cores, 33 core-minutes). The command `signoff sim signoff/apf_inv.toml BENCH
--schematic` prints any one bench at all 11 corners.

| figure | unit | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| alpha_pole | MHz | 5000 | 5000 | 5000 | 5000 | 5000 | 5000 | 5000 | 5000 | 5000 | 5000 | 5000 |
| alpha phase at 6.366 MHz | deg | 1.612 | 1.629 | 1.599 | 1.598 | 1.571 | 1.663 | 1.629 | 1.610 | 1.582 | 1.649 | 1.617 |
| betap_pole | MHz | 51.08 | 60.75 | 40.17 | 56.99 | 38.03 | 64.66 | 42.35 | 60.52 | 39.95 | 60.93 | 40.37 |
| betan_pole | MHz | 52.10 | 58.76 | 43.90 | 56.25 | 42.15 | 61.45 | 45.81 | 57.71 | 43.16 | 59.86 | 44.68 |
| xn_pm | deg | 62.68 | 61.34 | 64.48 | 62.27 | 65.37 | 60.41 | 63.57 | 61.78 | 64.89 | 60.89 | 64.05 |
| R_Xp | ohm | 64.99 | 60.33 | 70.71 | 64.54 | 74.16 | 56.58 | 67.65 | 57.89 | 67.94 | 63.05 | 73.78 |
| L_Xp | uH | 9.418 | 7.678 | 12.53 | 8.311 | 13.42 | 7.102 | 11.72 | 7.734 | 12.64 | 7.627 | 12.43 |
| R_Xn | ohm | 28.18 | 21.68 | 40.98 | 26.68 | 53.26 | 18.64 | 33.52 | 23.55 | 45.55 | 20.16 | 37.26 |
| L_Xn | uH | 1.969 | 1.589 | 2.662 | 1.702 | 2.828 | 1.477 | 2.490 | 1.636 | 2.731 | 1.540 | 2.589 |
| rx_sum | ohm | 93.17 | 82.01 | 111.7 | 91.21 | 127.4 | 75.22 | 101.2 | 81.44 | 113.5 | 83.22 | 111.0 |
| lx_net | uH | 0.332 | -1.787 | 4.135 | -1.040 | 5.192 | -2.475 | 3.146 | -1.684 | 4.311 | -1.886 | 3.962 |
| rzp | kohm | 1274 | 1173 | 1421 | 1242 | 1495 | 1109 | 1353 | 1174 | 1424 | 1173 | 1419 |
| x_current | uA | 84.16 | 85.53 | 82.65 | 84.06 | 81.52 | 87.12 | 83.88 | 85.00 | 82.25 | 86.10 | 83.08 |
| ygm | ratio | 0.825 | 0.785 | 0.870 | 0.790 | 0.873 | 0.781 | 0.866 | 0.787 | 0.871 | 0.784 | 0.868 |
| fdccii_supply | uA | 395.8 | 396.4 | 395.7 | 387.9 | 388.9 | 405.5 | 402.9 | 394.9 | 394.4 | 398.1 | 397.0 |
| ring | mV | 2561 |  |  |  | 2507 | 2776 |  |  |  |  |  |

The 40-sample offset row (fixed seeds, 3 sigma about the mean) reads
9.45 mV at tt, 9.08 mV at ss_hot and 9.95 mV at ff_cold, inside the 10 mV
target at all three. Started from an unpowered state at ss_cold, the worst
corner for start-up, XN settles within 0.58 mV of REF (its DC offset) about
1.03 us after the supply ramp begins. With R_M open, XP swings 2.5 V to
2.8 V, which is review case F1.

The targets are compared below. The four targets that are missed, and the
ring, stay in `signoff/pending` as `release:fdccii` rows.

| target | limit | worst figure | result |
|---|---|---|---|
| pole of alpha | at least 500 MHz | above 5 GHz | met |
| pole of beta, XP path | at least 250 MHz | 38.0 MHz (ss_hot) | missed |
| pole of beta, XN path, into 4.7 kohm and 0.5 pF | at least 150 MHz | 42.1 MHz (ss_hot) | missed |
| phase margin of XN | at least 60 deg | 60.4 deg (ff_cold) | met |
| R_Xp + R_Xn at 6.4 MHz | under 150 ohm | 127.4 ohm (ss_hot) | met |
| L_Xp + L_Xn net of the lead | within +/-2 uH | -2.48 uH (ff_cold), 5.19 uH (ss_hot) | missed |
| R_Zp | at least 500 kohm | 1109 kohm (ff_cold) | met |
| X current without clipping | +/-60 uA | 81.5 uA (ss_hot) | met |
| Y pair gm at +/-100 mV | at least 0.7 | 0.781 (ff_cold) | met |
| supply current | at most 400 uA | 405.5 uA (ff_cold) | missed |
| output offset, 3 sigma, 40 samples | under 10 mV | 9.95 mV (ff_cold) | met |
| start-up at ss_cold | within 10 mV | 0.58 mV | met |

The betas and the port inductance miss for the reason of section 8. The
follower loops cross over at 40 MHz to 70 MHz, so the poles sit there, and
L follows the mobility from cold to hot, so a fixed lead of four units
cancels it only near tt. The supply misses by 1.4 % at ff_cold, where the
tails run 4 % above their 40 uA.

Each kind of figure was compared once with a hand figure or a second
simulation, as listed below. The second simulations are study decks run by
`make schematics study-NAME` at tt.

| figure | bench value (tt) | check | check value |
|---|---|---|---|
| ygm_ratio | 0.825 (+100 mV), 0.873 (-100 mV) | `fdccii_ygm_drain`: gm of the loop pair from its drain currents | 0.851 at both signs, gm 226 uS |
| lxp_uh, rxp_ohm | 9.418 uH, 65.0 ohm | `fdccii_port_gain`: R_L (1/beta - 1) from the follower gain | 9.448 uH, 52.5 ohm |
| betap_pole_mhz | 51.1 MHz | first-order pole (R_L + R_Xp)/(2 pi L_Xp) from the port bench | 80.5 MHz |
| xn_pm_deg | 62.7 deg | loop broken at the XN pair's gate in the plan's review (`doc/design_review.rst`, section 4) | 54 deg to 59 deg |
| x_current_ua | 84.2 uA (XN sinking) | the XN sink current at the operating point, 14 fingers of `ntm` | 83.9 uA |
| idd_ua | 395.8 uA | sum of the branch currents of section 2, without IBS | about 390 uA |
| offset_mv, 3 sigma | 9.45 mV | hand budget of section 5 | 7 mV |
| startup_error_mv | 0.580 mV (ss_cold) | offset_mv of `fdccii_dc` at ss_cold | 0.580 mV |
| alpha_phase_deg | +1.61 deg | atan(2 pi f R_L C_XP) for the XP node's 148 fF | the same by construction |

The first-order beta pole lies 58 % above the bench value because the port
is no pure inductance near the loop's crossover. The alpha phase was not
checked independently, so the last row only shows what the lead means.

## 8. Distortion with a linear resistor

Filter I was run with this conveyor, the 40-unit 5 pF array, a lead of four
cmim units across the resistor, 0.5 pF on VOUT and, in the bench only, a
linear resistor of 0.1 mS per volt of VC that the tuning search sets to f0.
The cell and the run are made by the commands below, one run folder a
corner, on the conveyor netlist of commit fcfbc4e.

    tclsh benches/study/gen_apf_ideal.tcl -out build/thd/cells/t_tun_l4 -conveyor transistor -tunable 1 -lead 4
    RUN_DIR=build/thd/runs/thd_CORNER benches/study/run_bench.sh thd CORNER apf_inv build/xschem/fdccii.spice build/thd/cells/t_tun_l4/apf_inv_ideal.spice build/thd/cells/t_tun_l4/fdccii_start.spice

The THD for 200 mVpp at f0 is listed below, against -50 dB for the
conveyor's share. The same cell on the ideal conveyor gives -219 dB to
-221 dB at every corner, so all of it comes from the conveyor.

| corner | vc_f0 (V) | thd_db | fundamental (mV) |
|---|---|---|---|
| tt | 2.149 | -35.2 | 100.5 |
| tt_cold | 2.128 | -35.8 | 98.9 |
| tt_hot | 2.184 | -33.9 | 103.4 |
| ss_cold | 2.141 | -35.3 | 99.2 |
| ss_hot | 2.207 | -32.6 | 103.4 |
| ff_cold | 2.119 | -36.2 | 98.5 |
| ff_hot | 2.168 | -34.5 | 103.0 |
| sf_cold | 2.132 | -35.7 | 98.9 |
| sf_hot | 2.191 | -33.6 | 103.2 |
| fs_cold | 2.126 | -35.9 | 99.0 |
| fs_hot | 2.179 | -34.1 | 103.5 |

Filter II gives -35.9 dB at tt, -32.5 dB at ss_hot and -37.2 dB at ff_cold.
The target is missed at every corner by 14 dB to 17 dB, and the filter's own
-40 dB row is missed as well. The second harmonic dominates (-33.4 dBc to
-39.0 dBc at the output, against -40.1 dBc to -42.1 dBc for the third).

The error enters at the XP follower. At tt, v(XP) - v(VIN) holds 11.9 mV of
fundamental with 2.0 mV of second and 1.5 mV of third harmonic, while GP
swings 188 mV with 51 mV of second harmonic. The follower's loop gain at
6.4 MHz is only about eight (crossover 40 MHz to 70 MHz), so the class AB
stage's curvature under the 30 uA to 40 uA that R_M carries is suppressed by
no more than that. Driven alone at a tenth of f0, the same port gives
-52.6 dB, and at half amplitude -37.7 dB. The XN path adds a share of
comparable size.

The same runs with the plain finger R_M (3 in series, 2 in parallel) preview
the small-signal rows. |H| stays within +1 dB at every corner but ss_hot
(1.040 dB), with 0.83 dB to 0.96 dB at the other hot corners, and
f0_rc_error_pct lies between -5.0 % and -8.8 %. The lead of four units is
the best of three, four and five units.

## 9. Design attempts

The circuit reached its present form in three steps, each run on the
development netlist with scratch decks at tt, ss_hot and ff_cold (the decks
are not part of the project; the figures of section 7 are the ones that
count). They are recorded here because they bear on the targets that stay
unmet.

The first form drove both X outputs with class AB common-source devices and
loaded every pair with a four-high PMOS mirror. The XN loop, a second gain
stage into 0.5 pF and R_M, had its loop phase past -180 deg at crossover
(-215 deg to -243 deg), and the XP response peaked 6 dB to 8 dB near
80 MHz. Miller capacitors of 100 fF from XP to GP and GN steadied the loop
but moved the alpha phase at 6.4 MHz from +0.56 deg to +3.9 deg, because the
current they draw from XP is copied to ZP. The XN output then became a
source follower with its own dominant pole, and XP kept no Miller capacitor.

The second form left a systematic output offset of 10.6 mV at tt and
14.8 mV at ss_hot. GP sat 0.74 V above the load's diode side, and the load's
output conductance turned that into an unbalanced current. Output and copy
devices of three fingers in series at the load's current per string put GP
within 30 mV of the diode side and the offset at 0.5 mV to 0.7 mV. The class
AB cell moved GN by only 0.41 of GP, because its NMOS had about 2.5 times the
gm of its PMOS. A three-high NMOS in the cell took R_Xp from 83 ohm to
105 ohm down to 54 ohm to 62 ohm.

The third form raised the pair gm at the same compression by 24 fingers a
device as strings of three (gm 1.6 times that of 16 fingers in strings of
four). L_Xp fell from 10.4 uH to 17.9 uH to 6.9 uH to 12.5 uH. With a
fixed 5 kohm and 0.5 pF of lead, |H| from 100 kHz to 20 MHz then stayed
within -0.28 dB and +0.79 dB at all 11 corners. The remaining spread
follows the mobility, because L is set by two gm values that both fall from
cold to hot, and a fixed lead cancels it at one temperature only.

Two further attempts at the distortion were made on the development
netlist after the review of section 10. Output and copy devices of four and
six strings (40 uA and 60 uA quiescent) took the THD at tt from -35.5 dB to
-37.5 dB and -38.1 dB, and at ss_hot to -36.5 dB and -37.7 dB, while the
phase margin of the XP loop at 5 kohm fell from 24 deg to 17 deg and 14 deg.
Matched Miller capacitors of 60 fF and 120 fF from XP and from ZP to GP and
GN made it worse (-32.8 dB and -30.3 dB at tt). The distortion is set by the
XP loop's gain at f0, which these steps do not raise.

## 10. Review

The plan was given, with the requirements, to a reader who had no part in
it. Its ten findings (F1 to F10), with their failing cases, fixes and the
runs that cover them, are in section 4 of `doc/design_review.rst`. Three are
high and stay open: the XP loop is unstable with R_M open (F1), the THD with
a linear resistor misses its target (F2, section 8) and |H| passes 1 dB at
the hot corners (F3). All three come from the bandwidth of the XP loop.

## 11. Open points

The points below are not met or not built yet, each with a row of
`signoff/pending`.
- The XP loop has no phase margin with R_M open (review case F1).
- THD with a linear resistor is -32.6 dB to -36.2 dB against -50 dB (F2).
- |H| reaches 1.04 dB at ss_hot in the filter preview (F3).
- The XN load output `lqo` keeps 46 mV of saturation margin at ss_hot with
  XN 100 mV above REF (F9).
- The conveyor's layout is drawn with the filter layouts.
