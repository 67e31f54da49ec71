# All-pass filters apf_inv and apf_ninv

## 1. Design

`apf_inv` (filter I) and `apf_ninv` (filter II) are first-order all-pass
filters built from the `fdccii` conveyor, the bootstrapped resistor R_M
(`rmres`) and a grounded capacitor of 5 pF (`cap5p`). R_M floats between XP
and XN, and C is grounded at ZP, which also drives Y4. The output is the XN
port itself, which the cell names VOUT. With R = 5 kohm and C = 5 pF the
all-pass frequency f0 = 1/(2 pi R C) is 6.366 MHz, and VC tunes R_M to it.

The schematics `xschem/apf_inv.sch` and `xschem/apf_ninv.sch` are typed out
by `xschem/make_apf.tcl` from one part list, and their symbols by
`xschem/make_symbols.tcl` from the schematic pins. The two filters differ
only in the conveyor inputs Y1 and Y2, as listed below.

| filter | Y1 | Y2 | Y3 | Y4 | XP | XN | ZP | H(s) |
|---|---|---|---|---|---|---|---|---|
| apf_inv (I) | VIN | REF | REF | ZP | XP | VOUT | ZP | -(sRC - 1)/(sRC + 1) |
| apf_ninv (II) | REF | VIN | REF | ZP | XP | VOUT | ZP | (sRC - 1)/(sRC + 1) |

The parts of both filters are listed below, each with the nets on its pins.

| instance | part | structure | pins and nets |
|---|---|---|---|
| Xcc | `fdccii` | conveyor of 608 unit fingers and 7 cmim units | Y1 to Y4 as above, XP on XP, XN on VOUT, ZP on ZP, IBIAS on IBIAS, IBS on IBRM, VDD, VSS |
| Xrm | `rmres` | stack of the triode row of R_M, the gate divider and the gate servo | A on VOUT, B on XP, ZP on ZP, RG on RG, VC on VC, REF on REF, IB on IBRM, VDD, VSS |
| Xc | `cap5p` | caparray of 40 cmim units in a common centroid, 30 dummies | TOP on ZP, VSS on VSS |
| XClead1 to XClead5 | kit `cap_cmim`, W = L = 9.08 um | one unit an instance | c0 on XP, c1 on VOUT |

The gate servo of `rmres` takes its 5 uA bias at IB from the conveyor's IBS
output (net IBRM), so the whole filter runs from the 10 uA at IBIAS. The A
side of R_M, where the dummy fingers of its row sit, is on XN, because every
current that XP draws, parasitic ones included, is copied into ZP. The lead
of five cmim units (0.63 pF) across R_M holds the gain peak of the hot
corners under 1 dB and lowers the distortion at f0. Section 3.3 gives the
choice. Its bottom plates (c1) are on VOUT for the same reason.

The cells hold no ideal element. The nets ZP, XP and RG keep their names in
the netlist, because the `ac` bench finds the fingers of R_M by the gate net
RG and their channel path from XP to the output, and C as the cmim units on
ZP (all-pass filter benches, section 3).

## 2. Pins

The pins are listed below in the order of the cell's subcircuit.

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground |
| REF | input | mid-rail reference from a low-impedance source. The rows are measured with an ideal source, and a divider of two 10 kohm resistors fails gain_low of filter I at tt and at the five cold corners, -1.87 dB at ff_cold (section 5.3) |
| IBIAS | input | 10 uA bias current into the block |
| VIN | input | filter input, biased at REF. Held 100 mV above or below REF, or driven with a 200 mVpp sine at 100 kHz or a 200 mVpp square wave at 1 MHz, the filter comes to rest at every corner (All-pass filter benches, section 5.5) |
| VC | input | resistor control voltage, 0 V to 3.3 V. Set 15 mV or 60 mV below its tuned value, either filter still comes to rest at tt, ss_hot and ff_cold, and filter I also 200 mV below (All-pass filter benches, section 5.6) |
| VOUT | output | filter output (XN), rated for 0.5 pF |

## 3. Resistor, bootstrap and lead

### 3.1 R_M and its control range

R_M is a row of 7 hv_nmos fingers in series by 6 units of two strings (84
fingers), sized by `kuma::size -cgate 33.4e-15 -series 7 -vc 2.93 -rscale
0.904 -divider {8 4}` in `blocks/kuma_structs.tcl` (Filter sizing). The
factor 0.904 is the tuned R of the transistor-level conveyor over
1/(2 pi f0 C), review case F4, so R_M reaches f0 about 0.1 V lower in VC
than a row sized from 5 kohm. The tuned VC of every corner is held in the
committed table `benches/apf_vc.tsv`, written by `benches/gen_apf_vc.sh` on
the filter schematics. Its rows for filter I are listed below. Filter II
tunes within 0.2 mV of filter I at every corner.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| VC at f0 (V) | 2.850 | 2.837 | 2.877 | 2.904 | 2.950 | 2.769 | 2.804 | 2.870 | 2.914 | 2.803 | 2.840 |

VC at f0 is thus at most 2.950 V (ss_hot) with cap_typ, inside the 3.0 V
that the architecture allows before the capacitor corners, extraction and
the servo's offset take their share. With cap_wcs the tuned VC at ss_hot is
2.977 V, which leaves 0.32 V to 3.3 V, and the same run reads gain_max_db =
0.622 and f0_rc_error_pct = -8.05, both inside their rows. The capacitor
corners, which the specification's corners leave at cap_typ, stay open as
crossings (review case G6). That run was made by the command below.

    CAP=wcs APF_START_LIB=$PWD/benches/apf_start.lib benches/study/run_bench.sh ac ss_hot apf_inv build/xschem/apf_inv.spice build/xschem/fdccii.spice netlist/rmres.spice netlist/structures/cap5p.spice

### 3.2 Bootstrap and gate servo

The gate RG takes the AC of ZP through a divider of 8 cmim units from ZP to
RG and 4 from RG to VSS, with RG on the top plate of every unit
(`kuma::caparray -toponly {RG}`). Its DC comes from the gate servo, whose
two NMOS pairs share the diode loads DA and DB. The VC pair (two strings of
16 fingers a device, 3.125 uA tail) compares VC with RG, and the level pair
(two strings of 5, 2.5 uA tail) compares B, the resistor's XP end, with
REF. The drain currents are copied at 1/16 into RG, so at DC the gate sits
at VC + 1.15 to 1.20 times (V(B) - REF), and R_M keeps its value when the
input's level moves instead of following it (Resistor linearity study,
section 11). Both tails come from one mirror of IB, the VC pair's a quarter
above the level pair's, so that a level pair fully steered by an input far
below REF can never pull RG to VSS.

The servo loads RG with 864 kohm (ff_cold) to 1206 kohm (ss_hot), 95 to 129
times the reactance at RG at f0, settles with 2.4 us to 3.2 us, and RG
rests 18.5 mV to 21.3 mV below VC at REF, which the tuning takes up. These
figures were printed by `tclsh benches/study/rmres_gate.tcl CORNER VC
netlist/rmres.spice 5u` at the table's VC. The bootstrap ratio k printed by
the `thd` bench and the distortion are given in section 8, the shift of
the gate's DC under a full signal in section 7, and R_M against the input's
level in section 7 as well.

### 3.3 Lead

The lead of cmim units from XP to VOUT was chosen from `ac` and `thd` runs
of filter I with three to six units, at ss_hot, where the gain peaks
highest, at ff_cold, where it dips lowest, and at tt. The table gives the
largest |H| at ss_hot and the smallest at ff_cold from 100 kHz to 20 MHz,
and the THD for 200 mVpp at f0. The runs were made by
`benches/study/run_bench.sh ac CORNER apf_inv` (and `thd`) on the filter
schematic of this landing with the lead units changed, and each run tuned
its own VC.

| lead | gain_max_db, ss_hot | gain_min_db, ff_cold | thd_db, tt | thd_db, ss_hot | thd_db, ff_cold |
|---|---|---|---|---|---|
| 3 units | 1.057 | -0.197 | -40.65 | -37.49 | -39.41 |
| 4 units | 0.795 | -0.459 | -40.87 | -37.95 | -39.59 |
| 5 units | 0.532 | -0.755 | -41.06 | -38.39 | -39.76 |
| 6 units | 0.270 | -1.065 | -41.23 | -38.82 | -39.91 |

Three units leave ss_hot above the 1 dB row, and six open a dip below
-1 dB at ff_cold. Each added unit lowers the distortion by 0.15 dB to
0.45 dB. Five units are chosen, with 0.47 dB to the 1 dB row at ss_hot and
0.25 dB to the -1 dB row at ff_cold. With the laid-out `rmres` and `cap5p`
in place of their schematics, the five units keep the largest |H| at
0.442 dB (filter I, ss_hot) and the smallest at -0.824 dB (filter II,
ff_cold), so both gain rows hold at every corner of both filters
(section 5.2).

## 4. Benches and run cost

Every filter bench first tunes VC (All-pass filter benches, section 2).
It probes the corner's row of `benches/apf_vc.tsv` 20 mV below and above
and closes that bracket in 5 to 8 probes, and every operating point starts
from the corner's section of `benches/apf_start.lib` with
`.option klu rshunt=1e12`. Each of the 40 offset samples of a corner runs
one operating point at the row's VC (section 6), and the rest bench takes
the row's VC without a search. The conveyor's own benches in
`signoff/apf_inv.toml` are plain decks.

At tt and the hot corners an offset sample converges by Newton from the
start values in about 6 s. At ss_cold, sf_cold, fs_cold and in part of
tt_cold Newton does not converge from the start values, nor from a
sample's own solution, and the operating point is found by gmin stepping
in about 20 s. The three cold corners thus take 13 to 14 core-minutes of
the 78 that the offset samples of one filter cost.

Two runs of the whole `.ci/run` on clean clones of this design, at commits
e31aa6c and 4caf82e, took 3068 s and 2657 s on this machine's 8 cores, with
the runs listed below. The first is over the 45 minutes that review case Q3
allows and the second is 43 s under them, and both are far over its 100
core-minutes, so the overrun stays open under `release:apf:ci_budget`.

| run | wall time, e31aa6c | wall time, 4caf82e |
|---|---|---|
| `signoff run signoff/kuma.toml` | 28 s | 24 s |
| `signoff run signoff/apf_inv.toml` | 1693 s | 1358 s |
| `signoff run signoff/apf_ninv.toml` | 1211 s | 1143 s |
| whole `.ci/run` | 3068 s | 2657 s |

## 5. Specification

### 5.1 Rows on the schematic

Every row of the specification was judged on the schematic netlists at
every corner by the two sign-off runs of section 4, with cap_typ. The
tables give the figures of each run's `spec/values.csv`, filter I first.

| corner | vc_f0 (V) | gain_max_db | gain_min_db | phase_swing_deg | f0_rc_error_pct | thd_db | idd_ua | offset_mv, mean -/+ 3 sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 2.850 | -0.100 | -0.606 | 240.7 | -5.61 | -40.4 | 599.0 | -12.02 / 12.21 |
| tt_cold | 2.837 | -0.106 | -0.796 | 223.6 | -4.95 | -38.8 | 601.3 | -12.56 / 12.80 |
| tt_hot | 2.877 | 0.407 | -0.344 | 268.1 | -6.77 | -41.8 | 596.8 | -11.47 / 11.55 |
| ss_cold | 2.904 | -0.104 | -0.768 | 229.0 | -5.33 | -38.7 | 593.6 | -12.30 / 12.54 |
| ss_hot | 2.950 | 0.423 | -0.346 | 272.4 | -7.57 | -38.6 | 590.7 | -11.27 / 11.36 |
| ff_cold | 2.769 | -0.108 | -0.839 | 218.4 | -4.72 | -38.7 | 609.6 | -12.81 / 13.08 |
| ff_hot | 2.804 | 0.334 | -0.370 | 262.8 | -6.28 | -42.2 | 603.4 | -11.67 / 11.76 |
| sf_cold | 2.870 | -0.105 | -0.788 | 225.8 | -5.07 | -39.0 | 598.8 | -12.53 / 12.94 |
| sf_hot | 2.913 | 0.405 | -0.347 | 270.1 | -7.05 | -41.3 | 594.9 | -11.44 / 11.68 |
| fs_cold | 2.803 | -0.107 | -0.807 | 221.4 | -4.87 | -38.6 | 603.9 | -12.59 / 12.67 |
| fs_hot | 2.840 | 0.398 | -0.346 | 265.9 | -6.55 | -41.6 | 598.8 | -11.50 / 11.42 |

| corner | vc_f0 (V) | gain_max_db | gain_min_db | phase_swing_deg | f0_rc_error_pct | thd_db | idd_ua | offset_mv, mean -/+ 3 sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 2.850 | -0.096 | -0.623 | 242.4 | -5.53 | -42.7 | 599.0 | -12.02 / 12.21 |
| tt_cold | 2.837 | -0.103 | -0.813 | 225.3 | -4.86 | -41.5 | 601.3 | -12.56 / 12.81 |
| tt_hot | 2.877 | 0.403 | -0.361 | 270.2 | -6.72 | -42.8 | 596.8 | -11.48 / 11.56 |
| ss_cold | 2.903 | -0.100 | -0.790 | 230.7 | -5.23 | -40.9 | 593.6 | -12.30 / 12.54 |
| ss_hot | 2.950 | 0.409 | -0.368 | 274.7 | -7.51 | -38.4 | 590.7 | -11.27 / 11.37 |
| ff_cold | 2.769 | -0.105 | -0.850 | 220.0 | -4.64 | -41.3 | 609.6 | -12.82 / 13.09 |
| ff_hot | 2.804 | 0.339 | -0.383 | 264.6 | -6.23 | -44.3 | 603.4 | -11.67 / 11.76 |
| sf_cold | 2.870 | -0.102 | -0.805 | 227.5 | -4.98 | -41.5 | 598.8 | -12.53 / 12.94 |
| sf_hot | 2.913 | 0.399 | -0.366 | 272.2 | -6.99 | -41.5 | 594.9 | -11.44 / 11.69 |
| fs_cold | 2.803 | -0.103 | -0.823 | 223.0 | -4.77 | -41.4 | 603.9 | -12.59 / 12.68 |
| fs_hot | 2.840 | 0.397 | -0.362 | 267.9 | -6.49 | -43.4 | 598.8 | -11.51 / 11.42 |

The margins and misses are listed below, from the worst corner of each row.

| row | limit | filter I | filter II | result |
|---|---|---|---|---|
| f0_reach | 0 V to 3.3 V | 2.950 V (ss_hot), 0.35 V to spare | 2.950 V (ss_hot) | met |
| gain_high | at most 1 dB | 0.423 dB (ss_hot) | 0.409 dB (ss_hot) | met, 0.58 dB margin, and 0.56 dB with the laid-out rmres and cap5p (section 5.2) |
| gain_low | at least -1 dB | -0.839 dB (ff_cold) | -0.850 dB (ff_cold) | met, 0.15 dB margin |
| phase_swing | at least 150 deg | 218.4 deg (ff_cold) | 220.0 deg (ff_cold) | met, 68 deg margin |
| f0_rc | -10 % to +10 % | -7.57 % (ss_hot) | -7.51 % (ss_hot) | met, 2.4 points margin. With the laid-out rmres and cap5p the row fails at tt_hot, ss_hot and sf_hot, since the wiring at ZP and RG is not in C (section 5.2) |
| thd | at most -40 dB | -38.6 dB (ss_hot, fs_cold) | -38.4 dB (ss_hot) | missed at six corners (filter I) and at ss_hot (filter II), section 8 |
| supply | at most 1000 uA | 609.6 uA (ff_cold) | 609.6 uA (ff_cold) | met, 390 uA margin |
| offset | -15 mV to 15 mV at 3 sigma | 13.08 mV (ff_cold) | 13.09 mV (ff_cold) | met, 1.9 mV margin |

The offsets of both filters agree to the printed digits, because with VIN
at REF both filters have the same DC connection. The figure f0_rc stays
below -4.6 % at every corner, since the ports' resistance of the conveyor
(review case F4) lowers f0 against 1/(2 pi R C).

### 5.2 Rows with the laid-out rmres and cap5p

The `ac` bench was run on both filters with `rmres` and `cap5p` extracted
from their layouts in place of their schematics, the conveyor on its
schematic, the bench's ideal sources and 0.5 pF on VOUT. Each run tuned
its own VC, and its operating point started cold, because the start values
name the nets of the schematics. The layouts were built and extracted and
the runs made on this landing by the commands below, with FILTER and
CORNER set for each run.

    make layout
    signoff extract signoff/kuma.toml rmres
    signoff extract signoff/kuma.toml cap5p
    benches/study/run_bench.sh ac CORNER FILTER build/xschem/FILTER.spice build/xschem/fdccii.spice build/extracted/rmres.spice build/extracted/cap5p.spice

The figures are listed below, filter I (I) and filter II (II) in turn.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vc_f0 (V), I | 2.857 | 2.843 | 2.887 | 2.910 | 2.960 | 2.774 | 2.813 | 2.876 | 2.923 | 2.808 | 2.850 |
| vc_f0 (V), II | 2.857 | 2.843 | 2.887 | 2.910 | 2.960 | 2.774 | 2.813 | 2.876 | 2.923 | 2.808 | 2.849 |
| gain_max_db, I | -0.096 | -0.101 | 0.428 | -0.099 | 0.442 | -0.103 | 0.357 | -0.100 | 0.425 | -0.102 | 0.420 |
| gain_max_db, II | -0.092 | -0.098 | 0.426 | -0.095 | 0.429 | -0.099 | 0.362 | -0.097 | 0.421 | -0.098 | 0.419 |
| gain_min_db, I | -0.581 | -0.769 | -0.324 | -0.740 | -0.325 | -0.813 | -0.349 | -0.760 | -0.327 | -0.781 | -0.326 |
| gain_min_db, II | -0.598 | -0.785 | -0.340 | -0.762 | -0.347 | -0.824 | -0.362 | -0.778 | -0.345 | -0.796 | -0.341 |
| f0_rc_error_pct, I | -9.07 | -8.42 | -10.21 | -8.83 | -11.02 | -8.15 | -9.69 | -8.55 | -10.49 | -8.31 | -9.97 |
| f0_rc_error_pct, II | -8.99 | -8.33 | -10.15 | -8.73 | -10.95 | -8.07 | -9.64 | -8.46 | -10.44 | -8.22 | -9.92 |

Both gain rows hold at every corner with the laid-out parts, and VC at f0
rises by at most 10 mV, to 2.960 V at ss_hot. The f0_rc row fails at
tt_hot, ss_hot and sf_hot in both filters, down to -11.02 % (filter I,
ss_hot), and fs_hot keeps 0.03 points in filter I. The bench counts C from
the drawn units (All-pass filter benches, section 3), while the extracted
parts add 177.9 fF of wiring from ZP to VSS and the substrate (40.1 fF in
`rmres`, 137.8 fF in `cap5p`) and 91.1 fF from RG to VSS. The wiring at ZP
alone is 3.33 % of the 5.339 pF that the bench counts, which lowers f0 by
3.2 %. Against the schematic, f0 over 1/(2 pi R C) falls by 3.6 % to 3.7 %
at every corner, and the rest comes from the wiring at RG and in R_M. The
f0_rc rows stay open for this (section 9). The `ac` bench prints no k, so k
on the extracted `rmres` is still not measured in the filter.

### 5.3 REF from a divider

REF drives Y2 and Y3 of filter I, Y1 and Y3 of filter II and the level pair
of the gate servo, and carries the signal currents of their gates. Every
bench drives it from an ideal source. The `ac` bench was run with REF taken
inside the cell from a divider of two 10 kohm resistors across the supply
(5 kohm at 1.65 V), on the filter schematics at every corner. The bench's
own REF source then drives the REF pin alone, and VIN stays at 1.65 V.
The netlist copies and the runs were made on this landing by the commands
below, with FILTER and CORNER set for each run.

    sed -e '/^X/s/\bREF\b/REFD/g' -e 's/^\.ends/RD1 VDD REFD 10k\nRD2 REFD VSS 10k\n.ends/' build/xschem/FILTER.spice > build/study/FILTER_refdiv.spice
    APF_START_LIB=$PWD/benches/apf_start.lib benches/study/run_bench.sh ac CORNER FILTER build/study/FILTER_refdiv.spice build/xschem/fdccii.spice netlist/rmres.spice netlist/structures/cap5p.spice

The figures are listed below.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_max_db, I | -0.098 | -0.104 | -0.092 | -0.102 | -0.092 | -0.106 | -0.093 | -0.103 | -0.092 | -0.105 | -0.093 |
| gain_max_db, II | 0.285 | -0.102 | 0.917 | -0.052 | 0.932 | -0.104 | 0.846 | -0.097 | 0.909 | -0.103 | 0.914 |
| gain_min_db, I | -1.352 | -1.741 | -0.824 | -1.634 | -0.790 | -1.869 | -0.908 | -1.695 | -0.812 | -1.791 | -0.847 |
| gain_min_db, II | -0.460 | -0.636 | -0.231 | -0.618 | -0.239 | -0.667 | -0.246 | -0.631 | -0.236 | -0.643 | -0.231 |
| f0_rc_error_pct, I | -7.59 | -7.05 | -8.59 | -7.33 | -9.28 | -6.92 | -8.20 | -7.12 | -8.82 | -7.02 | -8.42 |
| f0_rc_error_pct, II | -5.80 | -5.17 | -6.95 | -5.49 | -7.70 | -4.99 | -6.50 | -5.27 | -7.21 | -5.09 | -6.74 |

With the divider, filter I fails gain_low at tt and at the five cold
corners, down to -1.87 dB at ff_cold, and filter II lifts its largest |H|
by up to 0.52 dB, to 0.932 dB at ss_hot. REF must therefore come from a
low-impedance source, as the pin table states. The response above 20 MHz
and sources between 0 and 5 kohm were not run.

## 6. Offset at the corner's VC

The comparison of this section was made on the filters of the earlier
landing (class AB conveyor, servo without the level pair) and was not
repeated on this design.

Each of the 40 offset samples at a corner is measured at the VC of that
corner's row of `benches/apf_vc.tsv`, with one operating point, and not at
the VC to which its own mismatch would tune it. The two were compared on
filter I at tt, ss_hot and ff_cold with the same 40 seeds, by the commands
below. The second sets `APF_SAMPLE_SEARCH=1`, so that every sample runs its
own search from the row (All-pass filter benches, section 2.3).

    signoff sim signoff/apf_inv.toml dc --corner CORNER --samples 40
    APF_SAMPLE_SEARCH=1 signoff sim signoff/apf_inv.toml dc --corner CORNER --samples 40

The results are listed below. A sample's own VC lies 21 mV below to 13 mV
above the row, mostly from the gate servo's offset, and R_M moves by about
0.75 % a millivolt of RG, which scales the part of the offset that the
copied Zp offset current sets across R_M.

| corner | own VC less the row's | largest change of a sample's offset | 3 sigma about the mean, row's VC | 3 sigma about the mean, own VC |
|---|---|---|---|---|
| tt | -20.4 mV to +12.1 mV | 0.229 mV | 9.276 mV | 9.291 mV |
| ss_hot | -20.3 mV to +13.0 mV | 0.130 mV | 8.943 mV | 8.947 mV |
| ff_cold | -21.1 mV to +11.5 mV | 0.357 mV | 9.757 mV | 9.791 mV |

The offset of single samples changes by up to 0.36 mV, more than the
0.1 mV that review case Q3 allows for measuring at the corner's VC. The
figure of the offset row changes by at most 0.034 mV, against 5.2 mV of
margin to the 15 mV row. Tuning every sample from the row costs 7 probes a
sample (about 3 times the cost of one operating point), which CI cannot
afford (section 4), so the samples stay at the corner's VC and the
difference stays open under `release:apf:offset_tuning`.

## 7. Gate shift under a full signal and R_M against the input's level

The `rmres_shift` bench (`benches/rmres_shift.tcl`) drives `rmres` alone
with the waveforms of filter I at f0 for a 200 mVpp input (ZP 141 mV peak
at -45 deg, XP 100 mV at 0 deg, XN 100 mV at -90 deg, around REF), with VC
at the corner's row of the table, 5 uA at IB and REF at mid-rail. It runs
30 us, ten time constants of the servo at its slowest corner, at a step of
a 50th of a period, and prints rg_shift_mv, the mean of RG over the last 12
periods less RG at the operating point without signal, rg_drift_mv, the
change of that mean from the 12 periods before, and rg_offset_mv, RG less
VC at the operating point. CI runs it at tt, ss_hot and ff_cold (stretch
row `rg_shift`, at most 3 mV either way, review case P1). The figures of
the sign-off runs of this landing are listed below. The other eight
corners were not run with this servo.

| corner | VC (V) | rg_shift_mv | rg_drift_mv | rg_offset_mv |
|---|---|---|---|---|
| tt | 2.8502 | -0.142 | 0.000 | -19.43 |
| ss_hot | 2.9500 | -0.057 | -0.002 | -21.32 |
| ff_cold | 2.7689 | -0.198 | 0.000 | -18.57 |

The mean of RG moves by -0.06 mV to -0.20 mV, inside the 3 mV of review
case P1, and the last two windows of 12 periods agree within 2 uV, so the
gate had settled. The servo holds RG 18.6 mV to 21.3 mV below VC, which
the tuning takes up.

`tests/test_rmres_shift.sh` runs the bench on stand-ins of `rmres`
(`tests/cases/filter/shift`) whose gate sits 15.5 mV below VC at the
operating point and whose mean moves by +3.1 mV or -3.1 mV after 1 us
under an 80 mV sine at f0. The bench prints 3.104 mV and -3.096 mV, drift
0 and offset -15.5 mV, which is the hand value of each within the 4 uV that
the 50 points of a period leave in the mean. A missing netlist, one cut
inside `rmres`, an `rmres` without the REF port, a corner without a row
in the VC table and an ngspice that prints the late mean as inf each stop
it with a message and no figure.

The `rmres_level` bench (All-pass filter benches, section 10) holds both
ends of R_M 50 mV and 100 mV above and below REF, with ZP at twice that, as
a filter at DC holds them, and prints the largest change of R_M against its
value at REF (stretch row `rm_level`, within +/-5 %). The figures of the
sign-off run of this landing are listed below.

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| r_level_pct (%) | 2.27 | 2.88 | 1.59 | 2.79 | 1.36 | 3.27 | 1.87 | 2.74 | 1.47 | 3.05 | 1.72 |

The servo of the earlier landing, without the level pair, let R_M grow by
up to 205 % over the same range (Resistor linearity study, section 11).

## 8. Distortion

The `thd` row is met on the schematic at tt, tt_hot, ff_hot, sf_hot and
fs_hot in filter I and at every corner but ss_hot in filter II (section 5).
Filter I misses it by 0.2 dB to 1.4 dB at the cold corners and ss_hot, and
filter II by 1.6 dB at ss_hot. The conveyor with a linear resistor gives
-39.9 dB (ss_hot) to -46.5 dB (FDCCII conveyor datasheet, section 8), so
at ss_hot it sets the figure, and each added lead unit gains 0.15 dB to
0.45 dB (section 3.3). The k that the `thd` bench prints lies at 1.10 at
ff_cold, the lower edge of the window that R_M needs on its own (review
case L3). The row stays open on the schematic with these figures.

## 9. Open rows

The rows of `signoff/pending` that this landing leaves for the filters
are listed below. Each filter row also stays open for the layout, which is
not built yet.

| key | figure reached | reason |
|---|---|---|
| apf_inv:spec:thd/schematic, apf_ninv:spec:thd/schematic | -38.6 dB and -38.4 dB at ss_hot | the conveyor's own distortion at the slow hot corner (section 8) |
| apf_inv:spec:f0_rc, apf_ninv:spec:f0_rc | -11.02 % and -10.95 % at ss_hot with the laid-out rmres and cap5p, met on the schematic | the wiring at ZP and RG is not in C (section 5.2) |
| release:apf:offset_tuning | 0.36 mV of a sample's offset, on the earlier design | samples run at the corner's VC (section 6) |
| release:apf:ci_budget | 2657 s and 3068 s of CI on 8 cores | the cold corners' gmin stepping and the transients (section 4) |
| release:apf:startup | VOUT within 1 mV after 18 us to 37 us at tt | no start-up bench of the filters yet (review cases G5 and L1) |
| release:apf:stability | rest_mv at most 0.020 mV at every corner, and at rest with VC 15 mV and 60 mV below its tuned value at tt, ss_hot and ff_cold | the rest rows stay stretch until the filter layouts exist (All-pass filter benches, sections 5.5 and 5.6) |
| release:rmres:servo_offset | 9.2 mV to 9.9 mV sigma of RG - VC | review cases G4, T6 and L2 |
| release:rmres:k_extracted | k = 1.10 at ff_cold on the schematic | review case L3 |
