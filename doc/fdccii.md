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
`xschem/fdccii.sch` is typed out by `xschem/make_fdccii.tcl` from the
device table of section 3, which is the design's source. The block runs
from 3.3 V with REF = VDD/2 at the filter, takes 10 uA at IBIAS and gives
5 uA at IBS to the gate servo of R_M. The pin order is Y1 Y2 Y3 Y4 XP XN
ZP IBIAS IBS VDD VSS.

Each X output is a voltage follower built around two Y pairs that share
one load. The pair that carries the inputs (Y1 and Y2) and the pair that
carries the feedback (Y3 or Y4 against the X port) put their drains on the
same two nodes, so the loop balances gm (V(Y1) - V(Y2)) + gm (V(Y3) - V(XP))
= 0 and the port takes the sum. All Y inputs are gates.

XP is driven by a flipped voltage follower. The XP pairs drive GP, the gate
of the NMOS follower `mf`, whose source is XP and whose drain HP is fed a
constant 40 uA by `phs`. HP drives the PMOS shunt `ms` from VDD to XP and,
beside it, the copy `mc` from VDD to ZP. The sink `nsx` takes 120 uA at
XP, so the shunt carries 80 uA and every signal current of XP. ZP receives
the copy, the replica `phz` of the HP source and the sink `nsz`, the twin
of `nsx`, so that the copy error is the mismatch of three matched pairs
(`ms` and `mc`, `nsx` and `nsz`, `phs` and `phz`). The follower's local
loop is fast, and the outer loop has its dominant pole at GP (two cmim
units, `cgp`), so the port stays stable with R_M open. Because the
follower does not invert, the feedback XP and the input Y2 sit on the pair
devices whose drains are on GP.

GP sits a follower drop above XP, 2.65 V to 2.87 V, too close to VDD for a
diode-connected load. The XP load is therefore two equal PMOS branches
(`lpa` on GP, `lpb` on LP) whose common gate VPL is set by a level loop
that holds LP at the level of GP. The pair `lcp` compares LP with GP and
steers the diode `lpd` through the mirror `lcm`, around a fixed bleed of
20 uA (`tbl`) that keeps the loads alive from power-up. The bleed's drain
is held near the pair tails' level by the cascode `tblc`, whose gate VCP
comes from the diode stack `ncd`, so that the bleed and the tails share
one ratio at every corner. Three cmim units from LP to VPL (`clp`) carry
the load's signal path above the level loop's bandwidth. The pair and
load then see equal drain voltages, and the systematic output offset
stays under 0.5 mV at every corner.

The XN output is an NMOS source follower (`xnf`) with a 70 uA sink. An
offset in the XN path is absorbed by ZP and hardly reaches the output, so
its load mirror `lqm` and its follower are plain parallel fingers, which
keep its loop fast. Two cmim units from GQ to VDD (`ccq`) set the dominant
pole of that loop.

One master mirror `bmir` takes IBIAS, and its single output feeds the PMOS
bias mirror `pmir`. Every stage current is mirrored from `pmir`, directly
(the HP source and its replica, the servo bias at IBS, the VCP stack) or
through the NMOS diodes NT (`ntm`: the pair tails, the XN sink, the level
loop's tail and the bleed) and NS (`nsm`: the two sinks). A fault that
triples the output device of `bmir` therefore triples every stage current.

## 2. Blocks and currents

The branch currents at tt are listed below, with the structure that carries
each.

| part | structures | current |
|---|---|---|
| master mirror, input and output | `bmir` | 10 uA + 10 uA |
| PMOS bias diode and NMOS diodes NT, NS | `pmir`, `ntm`, `nsm` | 10 uA + 10 uA + 15 uA |
| VCP stack | `pmir`, `ncd` | 5 uA |
| XP path pairs, two tails | `ypa`, `ypb`, `tailp` | 2 x 40 uA |
| XN path pairs, two tails | `yna`, `ynb`, `tailn` | 2 x 40 uA |
| XP load level loop, tail and bleed | `lcp`, `lcm`, `ntm`, `tblc` | 10 uA + 20 uA |
| follower, HP source | `mf`, `pmir` | 40 uA |
| shunt and copy | `zpm` | 80 uA + 80 uA |
| replica of the HP source into ZP | `pmir` | 40 uA |
| XN follower sink | `ntm` | 70 uA (84 uA as built) |
| servo bias out of IBS | `pmir` | 5 uA |
| total | | about 590 uA |

Every conveyor bench ties IBS to VSS, so the 5 uA flows to ground and is
part of idd_ua. The conveyor holds 608 fingers and 7 cmim units.

## 3. Device table

Each group is listed below as fingers in series (S) times strings in
parallel, with its nets and its KUMA structure. A pair's devices A and B
share the tail, a mirror's branch 0 is its diode, and a cap row holds cmim
units from its top plate (drain column) to the source column.

| group | structure | type | S x strings | drain | gate | source |
|---|---|---|---|---|---|---|
| bdio | `bmir` branch 0 | n | 4 x 2 | IBIAS | IBIAS | VSS |
| bpb | `bmir` branch 1 | n | 4 x 2 | PB | IBIAS | VSS |
| pbd | `pmir` branch 0 | p | 4 x 2 | PB | PB | VDD |
| phs | `pmir` branch 1 | p | 4 x 8 | HP | PB | VDD |
| phz | `pmir` branch 2 | p | 4 x 8 | ZP | PB | VDD |
| pnt | `pmir` branch 3 | p | 4 x 2 | NT | PB | VDD |
| pns | `pmir` branch 4 | p | 4 x 3 | NS | PB | VDD |
| pibs | `pmir` branch 5 | p | 4 x 1 | IBS | PB | VDD |
| pcd | `pmir` branch 6 | p | 4 x 1 | VCP | PB | VDD |
| ncd1, ncd2 | `ncd` rows (diodes) | n | 1 x 1 each | VCM, VCP | VCM, VCP | VSS, VCM |
| ntd | `ntm` branch 0 | n | 1 x 2 | NT | NT | VSS |
| txn | `ntm` branch 1 | n | 1 x 14 | XN | NT | VSS |
| tcm | `ntm` branch 2 | n | 1 x 2 | TCM | NT | VSS |
| tbl | `ntm` branch 3 | n | 1 x 4 | TBL | NT | VSS |
| tpa, tpb | `tailp` | n | 1 x 8 each | TPA, TPB | NT | VSS |
| tna, tnb | `tailn` | n | 1 x 8 each | TNA, TNB | NT | VSS |
| tblc | `tblc` row | n | 1 x 4 | VPL | VCP | TBL |
| nsd | `nsm` branch 0 | n | 8 x 1 | NS | NS | VSS |
| nsx, nsz | `nsm` branches 1, 2 | n | 8 x 8 each | XP, ZP | NS | VSS |
| ypa A, B | `ypa` | n | 3 x 8 each | GP, LP | Y2, Y1 | TPA |
| ypb A, B | `ypb` | n | 3 x 8 each | GP, LP | XP, Y3 | TPB |
| lpd | `lpm` branch 0 | p | 2 x 4 | VPL | VPL | VDD |
| lpa, lpb | `lpm` branches 1, 2 | p | 2 x 8 each | GP, LP | VPL | VDD |
| lca, lcb | `lcp` | n | 3 x 1 each | VPL, VPX | GP, LP | TCM |
| lcd, lce | `lcm` | p | 1 x 1 each | VPX, VPL | VPX | VDD |
| clp | `clp` caparray | cmim | 3 units | LP | | VPL |
| cgp | `cgp` caparray | cmim | 2 units | GP | | VDD |
| mf | `mf` row | n | 1 x 16 | HP | GP | XP |
| ms, mc | `zpm` (gate row) | p | 2 x 6 each | XP, ZP | HP | VDD |
| yna A, B | `yna` | n | 3 x 8 each | LQ, GQ | Y2, Y1 | TNA |
| ynb A, B | `ynb` | n | 3 x 8 each | LQ, GQ | Y4, XN | TNB |
| lqd, lqo | `lqm` | p | 1 x 4 each | LQ, GQ | LQ | VDD |
| xnf | `xnf` row | n | 1 x 8 | VDD | GQ | XN |
| ccq | `ccq` caparray | cmim | 2 units | GQ | | VDD |

The pairs map onto `kuma::pair -nf 24 -series 3 -pattern ABBA`, the mirrors
onto `kuma::mirror` (`-series` where S is above one), the single rows and
diode stacks onto `kuma::resistor` rows and the cap rows onto
`kuma::caparray`. `kuma::pair -nf` counts the fingers of a device at any
`-series`, so a pair of strings of three keeps the gate area of a plain
pair of the same count.

## 4. Headroom

Each group is saturated when the drain-end finger of its strings is. The
table lists the least margin |VDS| - |VDSsat| of that finger over the 11
corners and over VIN at REF and REF +/- 100 mV, with ZP at REF + 2 VIN
(filter I at DC), for the groups with less than 0.5 V at some corner. It
was printed by the command below on the schematic of this landing.

    make schematics corners-fdccii_headroom

| group | least margin (V) | corner |
|---|---|---|
| lqo (XN load output) | 0.048 | ss_hot |
| mf (XP follower) | 0.092 | ss_hot |
| lpa, lpb (XP load) | 0.129, 0.134 | ss_hot |
| lca, lcb (level loop pair) | 0.368, 0.448 | ss_cold |
| tnb, tna, tpa, tpb (pair tails) | 0.383 to 0.460 | ss_hot |
| ncd1, ntd (diodes) | 0.471 | ff_hot |
| tbl (bleed) | 0.481 | ff_hot |

The XN load output `lqo` is the tight one, as before: its drain is the
follower gate GQ, which sits a follower threshold with body effect above
XN. The XP load keeps more than 0.1 V because the follower `mf` runs 16
fingers at 2.5 uA each, which holds GP low.

## 5. Offset

At DC the ZP node integrates, so no current flows in R_M and the output
offset is the offset of the XP path plus R_M times the error of the ZP
copy. The XN path's own offset moves ZP and does not reach the output. The
table below gives the output's sensitivity to a 1 mV shift of every gate
of one group (filter-I DC connection, 4.5 kohm for R_M, tt), times the
unit-finger threshold mismatch (4.4 mV for an NMOS finger and 2.8 mV for a
PMOS finger, one sigma) over the square root of the group's fingers. It
ranks the terms; the sampled figure below is the one that counts.

| group | output per mV of gate shift | sigma term |
|---|---|---|
| nsx, nsz (sinks) | 1.80 mV | 0.99 mV each |
| ms, mc (shunt and copy) | 1.22 mV | 0.99 mV each |
| ypa, ypb (XP pairs, four devices) | 1.00 mV | 0.90 mV each |
| lpa, lpb (XP load) | 0.97 mV, 0.94 mV | 0.68 mV, 0.66 mV |
| phs, phz (HP source and replica) | 0.70 mV | 0.35 mV each |
| tbl and the rest | under 0.08 mV | under 0.2 mV |
| root sum of squares | | 2.9 mV |

Over 40 fixed-seed samples the output offset has a sigma of 4.15 mV at tt,
3.90 mV at ss_hot and 4.41 mV at ff_cold, of which the XP path (XP less
REF) gives 2.54 mV to 2.62 mV and the copy 2.32 mV to 3.01 mV. The sampled
sigma is about 1.4 times the ranked sum, because the kit's mismatch model
varies the current factor as well as the threshold. The nominal offset is
0.15 mV to 0.44 mV at the 11 corners.

## 6. Loops and port impedance

The XP loop has one dominant pole at GP. Opened at the gate of `mf` in
filter I (five lead units, 5 pF at ZP, 0.5 pF on XN), it crosses at
47 MHz to 68 MHz with 50.8 deg to 54.6 deg of phase margin with R_M at
4.4 kohm, and at 51 MHz to 74 MHz with 52.4 deg to 57.1 deg with R_M open
(1 Mohm). The level loop of the XP load, opened at the gate of `lcb`,
crosses at 15 MHz to 21 MHz with 63.9 deg to 65.9 deg. Both were printed by
the commands below on the schematic of this landing, whose decks
`benches/study/gen_fdccii_loop.tcl` types out from the device table.

    make schematics corners-fdccii_loop corners-fdccii_loop_level

No capacitor sits on XP itself, because any current that XP draws for its
own compensation is copied to ZP. The charge of the shunt and copy gates
at HP comes through the follower and is not copied, so alpha has a pole
near gm(shunt)/C(HP) and lags 0.64 deg to 1.26 deg at 6.366 MHz. The XP
port is nearly resistive (R_Xp -2.7 ohm to -8.7 ohm, L_Xp 0.28 uH to
0.52 uH), and the XN port keeps its inductance of 1.5 uH to 2.8 uH. The
lead of five cmim units across R_M in each filter is chosen for the gain
rows (All-pass filters apf_inv and apf_ninv, section 3.3), not to cancel
the port inductance, so lx_net lies well outside its window.

## 7. Figures

The benches are sign-off decks (`benches/fdccii_*.sp`) entered in
`signoff/apf_inv.toml`, which includes the locked limits of filter I and
holds a stretch row for each conveyor target. Each deck instantiates
`fdccii` by name, so the same decks run on the extracted conveyor once it
is laid out. Every port is loaded as the filter loads it (4.7 kohm to REF
on each X port, 0.5 pF on XN, ZP held at REF) unless the table says
otherwise, and every deck starts the operating point from node sets of the
internal nets. The benches and their figures are listed below.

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
| `fdccii_ring` | 10 mV step, filter I with R_M at 1 Mohm and the five-unit lead | ring_mv |

A pole is the first frequency at which the response falls 3 dB below its
1 MHz value or lags 45 deg. R_Zp is ZP's own output resistance with Y4
held at REF. x_current_ua is the least current, either way out of either
port, for which the port stays within 20 mV of its zero-current value and
the ZP copy within 5 %, printed as 100 where that holds up to 100 uA.
ygm_ratio takes the loop pair's gm from the follower's phase lag at
6.366 MHz, which is inversely proportional to it only where the loop gain
falls as one pole. That holds for the XN path. The XP path lags only
0.26 deg to 1.21 deg at 6.366 MHz, where the load's feedforward and the
follower's inner loop set the phase, so its part of the figure no longer
reads the pair's gm; the pair's gm taken from its drain currents by the
study deck below keeps 0.809 (ff_cold) to 0.892 (ss_hot) of its value at
+/-100 mV.

    make schematics corners-fdccii_ygm_drain

The figures below were printed by `signoff run signoff/apf_inv.toml` on
the schematic of this landing, each bench at its own corners.

| figure | unit | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| alpha_pole | MHz | 307 | 352 | 249 | 350 | 246 | 353 | 251 | 354 | 251 | 350 | 248 |
| alpha phase at 6.366 MHz | deg | -0.89 | -0.67 | -1.22 | -0.71 | -1.26 | -0.64 | -1.18 | -0.68 | -1.21 | -0.67 | -1.22 |
| betap_pole | MHz | 39.0 | 43.6 | 33.2 | 41.9 | 31.9 | 45.3 | 34.5 | 43.0 | 32.8 | 44.2 | 33.6 |
| betan_pole | MHz | 52.1 | 58.8 | 43.9 | 56.3 | 42.2 | 61.5 | 45.8 | 57.7 | 43.2 | 59.9 | 44.7 |
| xn_pm | deg | 62.7 | 61.4 | 64.5 | 62.3 | 65.4 | 60.4 | 63.6 | 61.8 | 64.9 | 60.9 | 64.1 |
| R_Xp | ohm | -4.4 | -3.1 | -7.3 | -3.7 | -8.7 | -2.7 | -6.4 | -3.1 | -7.4 | -3.1 | -7.4 |
| L_Xp | uH | 0.356 | 0.292 | 0.472 | 0.313 | 0.517 | 0.275 | 0.440 | 0.286 | 0.462 | 0.298 | 0.484 |
| R_Xn | ohm | 28.2 | 21.7 | 41.0 | 26.7 | 53.3 | 18.6 | 33.5 | 23.6 | 45.5 | 20.2 | 37.3 |
| L_Xn | uH | 1.969 | 1.589 | 2.662 | 1.702 | 2.828 | 1.476 | 2.490 | 1.636 | 2.731 | 1.540 | 2.589 |
| rx_sum | ohm | 23.7 | 18.6 | 33.6 | 23.0 | 44.6 | 15.9 | 27.1 | 20.4 | 38.2 | 17.1 | 29.9 |
| lx_net | uH | -11.49 | -11.94 | -10.69 | -11.80 | -10.48 | -12.07 | -10.89 | -11.89 | -10.63 | -11.98 | -10.75 |
| rzp | kohm | 439 | 412 | 475 | 419 | 481 | 404 | 469 | 413 | 477 | 410 | 473 |
| x_current | uA | 84.2 | 85.5 | 82.7 | 84.1 | 81.5 | 87.1 | 83.9 | 85.0 | 82.3 | 86.1 | 83.1 |
| ygm | ratio | 0.734 | 0.655 | 0.811 | 0.667 | 0.815 | 0.652 | 0.809 | 0.656 | 0.811 | 0.656 | 0.811 |
| fdccii_supply | uA | 592.3 | 594.5 | 590.1 | 586.9 | 584.1 | 602.7 | 596.6 | 592.1 | 588.3 | 597.1 | 592.1 |
| offset_mv, nominal | mV | 0.31 | 0.35 | 0.23 | 0.35 | 0.23 | 0.37 | 0.24 | 0.44 | 0.32 | 0.27 | 0.15 |
| ring | mV | 0 |  |  |  | 0 | 0 |  |  |  |  |  |

The 40-sample offset row (fixed seeds, 3 sigma about the mean) reads
12.75 mV at tt, 11.70 mV at ss_hot and 13.38 mV at ff_cold (section 5).
Started from an unpowered state at ss_cold, XN settles within 0.35 mV of
REF about 1.03 us after the supply ramp begins.

The targets are compared below. The targets that are missed stay in
`signoff/pending` as `release:fdccii` rows.

| target | limit | worst figure | result |
|---|---|---|---|
| pole of alpha | at least 500 MHz | 246 MHz (ss_hot) | missed |
| pole of beta, XP path | at least 250 MHz | 31.9 MHz (ss_hot) | missed |
| pole of beta, XN path, into 4.7 kohm and 0.5 pF | at least 150 MHz | 42.2 MHz (ss_hot) | missed |
| phase margin of XN | at least 60 deg | 60.4 deg (ff_cold) | met |
| XP loop with R_M open | no oscillation | ring 0 mV, 52.4 deg of margin or more | met |
| R_Xp + R_Xn at 6.4 MHz | under 150 ohm | 44.6 ohm (ss_hot) | met |
| L_Xp + L_Xn net of the lead | within +/-2 uH | -12.07 uH (ff_cold) | missed |
| R_Zp | at least 500 kohm | 404 kohm (ff_cold) | missed |
| X current without clipping | +/-60 uA | 81.5 uA (ss_hot) | met |
| Y pair gm at +/-100 mV | at least 0.7 | 0.809 (ff_cold) from the drain currents; the bench's 0.652 misreads the XP path | met by the study, missed by the bench |
| supply current | at most 400 uA | 602.7 uA (ff_cold) | missed |
| output offset, 3 sigma, 40 samples | under 10 mV | 13.38 mV (ff_cold) | missed |
| systematic offset | under 1 mV | 0.44 mV (sf_cold) | met |
| start-up at ss_cold | within 10 mV | 0.35 mV | met |

The XP beta pole lies where the outer loop crosses, because one fixed
dominant pole at GP must hold the margin with R_M open; a faster outer
loop costs the margin that the follower's inner loop leaves. R_Zp is set
by the copy's strings of two, which the alpha pole needs short. The supply
target of 400 uA predates the flipped follower, whose HP source, shunt,
copy and replica take 240 uA.

Each kind of figure was compared once with a hand figure or a second
simulation, as listed below.

| figure | bench value (tt) | check | check value |
|---|---|---|---|
| ygm_ratio, XN path | 0.844 (+100 mV) | the XP pair's drain-current study, same pairs and tails | 0.850 |
| lxp_uh, rxp_ohm | 0.356 uH, -4.4 ohm | XP port impedance from the follower gain into 4.7 kohm and into 47 kohm at 6.366 MHz, one instance, `make study-fdccii_port_gain` | 0.356 uH, -4.43 ohm |
| x_current_ua | 84.2 uA (XN sinking) | the XN sink current at the operating point, 14 fingers of `ntm` | 83.9 uA |
| idd_ua | 592.3 uA | sum of the branch currents of section 2 | about 590 uA |
| offset_mv, 3 sigma | 12.75 mV | ranked sum of section 5, times the kit's factor | 2.9 mV sigma, 4.15 mV sampled |
| startup_error_mv | 0.350 mV (ss_cold) | offset_mv of `fdccii_dc` at ss_cold | 0.350 mV |

## 8. Distortion with a linear resistor

Filter I was run with this conveyor, the 40-unit 5 pF array, the lead of
five cmim units, 0.5 pF on VOUT and, in the bench only, a linear resistor
of 0.1 mS per volt of VC that the tuning search sets to f0. The cell and
the runs were made by the commands below, one run folder a corner, on the
conveyor netlist of this landing.

    tclsh benches/study/gen_apf_ideal.tcl -out build/thd/cells/t_tun_l5 -conveyor transistor -tunable 1 -lead 5
    RUN_DIR=build/thd/runs/thd_CORNER benches/study/run_bench.sh thd CORNER apf_inv build/xschem/fdccii.spice build/thd/cells/t_tun_l5/apf_inv_ideal.spice build/thd/cells/t_tun_l5/fdccii_start.spice

The THD for 200 mVpp at f0 is listed below, against -50 dB for the
conveyor's share.

| corner | vc_f0 (V) | thd_db |
|---|---|---|
| tt | 2.103 | -45.1 |
| tt_cold | 2.088 | -44.4 |
| tt_hot | 2.128 | -44.9 |
| ss_cold | 2.097 | -43.5 |
| ss_hot | 2.148 | -39.9 |
| ff_cold | 2.082 | -44.6 |
| ff_hot | 2.116 | -46.5 |
| sf_cold | 2.091 | -44.3 |
| sf_hot | 2.135 | -43.4 |
| fs_cold | 2.086 | -44.3 |
| fs_hot | 2.123 | -45.2 |

The target is missed at every corner, by 3.5 dB (ff_hot) to 10.1 dB
(ss_hot), and the slow hot corners are the worst, where the XP loop
crosses lowest.

## 9. Review

The repair of the conveyor's XP port and of R_M's gate servo was given,
with the requirements and the architecture, to a reader who had no part
in it. The findings (T1 to T10) and what covers each are in section 6 of
`doc/design_review.rst`, and the conveyor plan's earlier findings (F1 to
F10) in its section 4.

## 10. Open points

The points below are not met, each with a row of `signoff/pending`.
- THD with a linear resistor is -39.9 dB to -46.5 dB against -50 dB
  (section 8).
- The alpha and beta poles, lx_net, R_Zp, the 400 uA supply and the 10 mV
  offset targets are missed (section 7).
- The XN load output `lqo` keeps 48 mV of saturation margin at ss_hot
  with XN 100 mV above REF (review case F9).
- The `fdccii_ygm` bench misreads the XP path (section 7).
- The conveyor's layout is drawn with the filter layouts.
