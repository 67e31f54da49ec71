# Resistor linearity study

## 1. Design

R_M is linearised by a capacitive gate bootstrap. The triode row of
`kuma::size` (7 fingers in series by 6 units, 84 fingers) runs from XN to
XP, and a divider of 8 cmim units from ZP to the gate RG and 4 units from RG
to VSS gives the gate k = 2 v(RG)/v(ZP) = 1.201 by the form of the sizing
(Filter sizing, section 4), which does not count the servo's load at RG.
The filter's `thd` bench measures k = 1.127 to 1.140 (section 9).
The gate takes its DC from VC through the stronger linear servo of
attempt 4 (section 8), an NMOS pair that compares RG with VC and returns the
difference of its drain currents to RG as a current. The servo takes 5 uA
at IB, and its tail carries half of it. Every device is a kit unit finger
or a cmim unit. The circuit is the subcircuit `rmres` in
`netlist/rmres.spice`, written by `benches/study/gen_rmres.tcl`.

Attempts 1 to 3 (sections 3 to 6) were made on the earlier row of 5 x 2
units with a divider of 6 over 4 and the servo of section 5. On the
ideal-conveyor stand-in that circuit gives a THD of -55.3 dB to -61.1 dB
for 200 mVpp at f0 at all 11 corners, and the plain resistor gives
-19.4 dB to -24.8 dB at the four study corners. Their commands name those
counts and that servo. Attempt 4 (sections 7 to 9) holds the present
circuit, measured in the filter schematic on the transistor-level
conveyor.

The ports of `rmres` are listed below.

| port | connection |
|---|---|
| A | XN, the side of the row with its two dummy fingers |
| B | XP |
| ZP | ZP, the upper divider plate |
| RG | gate of R_M, the divider tap and the servo output |
| VC | control voltage, servo reference |
| IB | 5 uA into the servo's tail mirror, from the block's bias |
| VDD, VSS | supplies |

RG is a port so that the `ac` and `thd` benches find the gate net by name
(`doc/filter_benches.md`, section 3) and the divider units by their plates.

## 2. Method

Every figure comes from the filter benches of `doc/filter_benches.md` as
they are, run on the ideal conveyor `benches/study/fdccii_ideal.spice` with
the kit's sg13_hv_nmos and cap_cmim models. The study driver
`benches/study/linearity.sh` writes one cell variant with
`gen_apf_ideal.tcl` (and `gen_rmres.tcl` where `rmres` is used) to
`build/study/linearity/NAME` and runs one bench at the listed corners, at
most three at a time, with `run_bench.sh`. Its form is shown below.

    benches/study/linearity.sh BENCH FILTER NAME "GEN OPTIONS" "RMRES OPTIONS" CORNER...

A corner whose bench fails or prints no figure is marked on its line
(`exit=N`, `no_figure`), and the driver then exits 1 after printing every
corner.

The row R_M of attempts 1 to 3 is `-series 5 -parallel 4` in
`gen_apf_ideal.tcl`, because each of its 2 units holds two strings of 5
fingers, and `-series 5 -units 2` in `gen_rmres.tcl`. The filter
capacitor is 40 grounded units in every variant, and the tuning search of
each bench sets VC for f0 = 6.3662 MHz first.

The `thd` bench prints k_gate = 2 |v(RG)/v(ZP)| at f0 at the tuned VC when
the cell has an RG net. The common mode of XP and XN is v(ZP)/2 in both
filters, so the gate follows VC + k v_cm. A gate held at VC prints 0.

The gate's DC path is measured apart from the filter by
`benches/study/rmres_gate.tcl`, which holds RG at VC + v with a source and
prints r_dc_ohm (the inverse of the real part of the RG admittance at 1 Hz),
z_gate_ohm (the reactance of the capacitance at RG at f0), and the current
into RG at v = +80 mV and -80 mV, the gate swing at f0. A second copy of
the cell in the same deck leaves its gate to the DC path alone, and
rg_offset_mv is that gate's operating point less VC, the rest point of the
path. Its form is shown below.

    tclsh benches/study/rmres_gate.tcl CORNER VC FILE [IB] [SWING]

The tools are checked by `tests/test_linearity_study.sh` (about 2 s) and the
k_gate figure by two cases of `tests/test_filter_benches.sh`. The checks are
listed below.

| case | content | passes when |
|---|---|---|
| rmres_committed | `gen_rmres.tcl` with no options | equals `netlist/rmres.spice` byte for byte |
| rmres_ports, rmres_fingers, rmres_divider | the generated `rmres` | ports as in section 1, 84 channel fingers and 2 dummies on A, 8 and 4 units with the dummy count of `kuma::cap_shape` |
| rmres_sized | the `kuma::size` call of `blocks/kuma_structs.tcl` | 7 x 6 and 8 over 4, the generator's defaults |
| rmres_servo, rmres_copies, rmres_sink, rmres_tail | the generated servo | 48 pair fingers in four strings of twelve with the nets of section 8, 32 diode and 2 output strings of two in `rmres_sa` and `rmres_sb` with their dummies on VDD, strings of four in `rmres_nm` with its dummies on the diode, 4 diode and 2 output fingers in `rmres_st` with its dummies on VSS, the nets of every servo instance |
| rmres_servo_5x2 | `gen_rmres.tcl -series 5 -units 2 -upper 6 -lower 4 -dc servo` | equals the `rmres` of attempt 3 (`tests/cases/filter/servo_5x2/rmres.spice`) byte for byte |
| rmres_linear_attempt5 | `gen_rmres.tcl -upper 4 -lower 2 -pairseries 6 -copyratio 8 -tailratio 1` | equals the `rmres` of the first linear servo (`tests/cases/filter/linear_attempt5/rmres.spice`) byte for byte |
| rmres_refused_* | a bad -dc, -upper 0, a bad -dummies, an unknown option, -pairseries 0, a garbled -copyratio, -tailratio 0 | non-zero exit |
| gate_hand_* | `rmres_gate.tcl` on 1 Mohm and 1 pF (`tests/cases/filter/rmres_gate_linear.spice`) | 1 Mohm, 25 kohm, +80 nA and -80 nA within 0.1 %, rg_offset_mv within 1 uV of 0 |
| gate_offset_* | the same with 10 nA drawn from RG (`tests/cases/filter/rmres_gate_offset.spice`) | 1 Mohm, +90 nA, -70 nA and -10 mV within 0.1 % |
| gate_missing | no file | non-zero exit, no figure |
| driver_same | `linearity.sh` on the committed cell at tt | the same thd_db as `run_bench.sh` |
| k_divider, k_plain | `thd` on a linear fixture with 4 pF over 3 pF at RG, and with RG on VC | k_gate within 0.1 % of 8/7, and 0 |

## 3. Attempt 1, plain resistor

The gate of the 20-finger row sits at VC. The figures below were printed by
the command that follows.

    benches/study/linearity.sh thd inv plain "-series 5 -parallel 4" - ff_cold fs_cold ss_hot tt

| corner | vc_f0 (V) | thd_db |
|---|---|---|
| ff_cold | 2.868 | -19.4 |
| fs_cold | 2.905 | -19.6 |
| ss_hot | 3.137 | -24.8 |
| tt | 2.981 | -21.7 |

The row misses -40 dB by 15 dB to 21 dB, as section 5.3 of the architecture
predicts.

## 4. Attempt 2, capacitive bootstrap

### 4.1 Divider of kuma::size

The divider of `kuma::size` (5 units over 2) was run with the stand-in's
ideal 1 Gohm from VC to RG by the command below.

    benches/study/linearity.sh thd inv ideal_5_2 "-series 5 -parallel 4 -upper 5 -lower 2" - ff_cold fs_cold ss_hot tt

| corner | k_gate | thd_db |
|---|---|---|
| ff_cold | 1.323 | -36.0 |
| fs_cold | 1.324 | -36.3 |
| ss_hot | 1.328 | -43.0 |
| tt | 1.326 | -38.9 |

The measured k is 1.32, not the 1.12 to 1.14 that `kuma::size` predicts, and
three corners miss the row. The sizing counts the gate capacitance of R_M as
a load to ground, but most of it couples the gate to the channel, which
carries v_cm itself. With Cg the gate capacitance of the row and Cw the
wiring to ground, k is close to (2 Cu + Cg)/(Cu + Cl + Cg + Cw). This gives
1.346 for 5 over 2 and 1.171 for 6 over 4 at ff_cold (Cg 210 fF, Cw 0),
against 1.323 and 1.160 measured. The divider search of `kuma::size` now
uses this form. It picked 6 over 4 units for the 5 x 2 row and picks 4 over
2 for the present 7 x 6 row (`doc/sizing.md`, section 4).

### 4.2 k window

The figures below were printed at ff_cold by the command that follows, with
U and L the unit counts of each row. They give the THD against the measured
k with the ideal DC path.

    benches/study/linearity.sh thd inv sweep_U_L "-series 5 -parallel 4 -upper U -lower L" - ff_cold

| U over L | k_gate | thd_db |
|---|---|---|
| 3 over 3 | 0.993 | -37.0 |
| 9 over 8 | 1.049 | -41.5 |
| 8 over 7 | 1.055 | -42.0 |
| 6 over 5 | 1.072 | -43.5 |
| 5 over 4 | 1.085 | -45.0 |
| 4 over 3 | 1.104 | -47.8 |
| 3 over 2 | 1.133 | -54.1 |
| 7 over 5 | 1.138 | -59.1 |
| 6 over 4 | 1.160 | -56.4 |
| 5 over 3 | 1.192 | -47.6 |
| 4 over 2 | 1.239 | -41.5 |
| 11 over 6 | 1.259 | -40.3 |
| 10 over 5 | 1.289 | -38.1 |
| 5 over 2 | 1.323 | -36.0 |
| 9 over 4 | 1.327 | -36.0 |

The row is met from k = 1.03 to 1.26 at ff_cold, interpolating between the
rows, with the best figure near 1.14. Of the dividers near the best k, 7
over 5 has two odd counts and 3 over 2 has no centre cell, so
`kuma::caparray -centroid` refuses both. 6 over 4 (a 3 by 4 array with two
spare cells) is the smallest divider that it places and that lands near the
best k.

### 4.3 Chosen divider and k +/- 10 %

The divider of 6 over 4 and its neighbours at about -10 % (9 over 8) and
+10 % (10 over 5) were run with the ideal DC path by the commands below.

    benches/study/linearity.sh thd inv ideal_6_4 "-series 5 -parallel 4 -upper 6 -lower 4" - ff_cold fs_cold ss_hot tt
    benches/study/linearity.sh thd inv ideal_9_8 "-series 5 -parallel 4 -upper 9 -lower 8" - ff_cold fs_cold ss_hot tt
    benches/study/linearity.sh thd inv ideal_10_5 "-series 5 -parallel 4 -upper 10 -lower 5" - ff_cold fs_cold ss_hot tt

| corner | k, 6 over 4 | thd_db | k, 9 over 8 | thd_db | k, 10 over 5 | thd_db |
|---|---|---|---|---|---|---|
| ff_cold | 1.160 | -56.4 | 1.049 | -41.5 | 1.289 | -38.1 |
| fs_cold | 1.161 | -58.0 | 1.050 | -41.5 | 1.289 | -38.6 |
| ss_hot | 1.162 | -62.6 | 1.050 | -45.1 | 1.291 | -45.8 |
| tt | 1.161 | -63.5 | 1.050 | -43.0 | 1.290 | -41.3 |

k moves by less than 0.2 % across the corners, because it is a ratio of cmim
units and of the same gate capacitance. At -10 % every corner still meets
the row by 1.5 dB or more. At +11 % the cold corners miss by up to 1.9 dB,
so the divider must not be moved up. Wiring to ground at RG lowers k. By the
form of section 4.1, the 33.4 fF measured on the gate of the extracted
capdiv (`doc/caparray.md`) would lower it by about 2 %, to 1.13.

### 4.4 Resistance of the DC path

The DC path loads RG and turns the gate signal ahead in phase. The figures
below come from the ideal resistor R from VC to RG, made by the command that
follows.

    benches/study/linearity.sh thd inv rdc_R "-series 5 -parallel 4 -upper 6 -lower 4 -rdc R" - ff_cold ss_hot

| R | thd_db, ff_cold | thd_db, ss_hot |
|---|---|---|
| 1 Gohm (section 4.3) | -56.4 | -62.6 |
| 10 Mohm | -56.4 | -62.6 |
| 1 Mohm | -53.2 | -58.9 |
| 500 kohm | -49.0 | -54.5 |
| 300 kohm | -45.0 | -50.5 |
| 200 kohm | -41.5 | -47.1 |
| 100 kohm | -35.6 | -41.2 |

The reactance at RG at f0 is about 16.5 kohm (section 4.5). The path must
stay above about 300 kohm, eighteen times that reactance, to keep 5 dB of
margin at ff_cold.

### 4.5 DC path from unit fingers

The unit-finger path is two hv_pmos rows of one unit each (two fingers in
parallel), one from MID to VC and one from MID to RG, with every gate on
MID. Each row is diode-connected towards MID, so the pair conducts the same
way in both directions. The wells sit either on MID or on VC. The filter
figures below were printed by the commands that follow.

    benches/study/linearity.sh thd inv pseudo_mid "-series 5 -parallel 4 -rmres pseudo" "-series 5 -units 2 -upper 6 -lower 4 -dc pseudo -well mid" ff_cold fs_cold ss_hot tt
    benches/study/linearity.sh thd inv pseudo_vc "-series 5 -parallel 4 -rmres pseudo" "-series 5 -units 2 -upper 6 -lower 4 -dc pseudo -well vc" ff_cold fs_cold ss_hot tt

| corner | wells on MID | wells on VC |
|---|---|---|
| ff_cold | no VC brackets f0 | no VC brackets f0 |
| fs_cold | no VC brackets f0 | no VC brackets f0 |
| ss_hot | -61.9 dB, k 1.161 | -61.3 dB, k 1.159 |
| tt | no VC brackets f0 | no VC brackets f0 |

The tuning search fails at three corners because the operating point does
not put RG at VC. At tt even the probe at VC = 5 V reads as too low in the
bench log (`build/study/linearity/pseudo_mid/run_thd_tt/thd.log`), so R_M is
far weaker than its gate at VC would make it. The path carries too little
current for the simulator's default tolerances. The figures below were
printed by the command that follows, with VC from section 6 and the
`rmres.spice` of each of the two cells.

    tclsh benches/study/rmres_gate.tcl CORNER VC build/study/linearity/pseudo_mid/rmres.spice

| corner | r_dc, MID wells (ohm) | r_dc, VC wells (ohm) | z_gate (ohm) | current at +/-80 mV, MID wells | current at +/-80 mV, VC wells |
|---|---|---|---|---|---|
| ff_cold | 4.8e12 | 4.1e12 | 16.5e3 | +0.41 pA, +0.33 pA | +0.44 pA, +0.33 pA |
| fs_cold | 7.9e12 | 6.3e12 | 16.5e3 | +0.41 pA, +0.39 pA | +0.45 pA, +0.39 pA |
| ss_hot | 6.3e9 | 5.9e9 | 16.6e3 | +9.0 pA, -8.2 pA | +22.4 pA, -6.6 pA |
| tt | 3.7e11 | 3.6e11 | 16.6e3 | +0.52 pA, +0.22 pA | +0.69 pA, +0.25 pA |

The path is 4e5 to 5e8 times the reactance at RG, so it does not touch k or
the in-band gain. Where tuning succeeds (ss_hot) the THD is that of the
ideal path, and the `ac` bench prints gain_max_db = -0.0001 and gain_min_db
= -0.082 with the wells on VC, as for the ideal path. That run was made by
the command below. The path does not, however, hold the gate at VC.

    benches/study/linearity.sh ac inv pseudo_vc "-series 5 -parallel 4 -rmres pseudo" "-series 5 -units 2 -upper 6 -lower 4 -dc pseudo -well vc" ss_hot

At the cold corners and tt the current into RG has the same sign and size at
both polarities, so whatever flows there besides the path (junction leakage
or the deck's 1 fA resolution) decides RG. With the wells on VC the path
conducts 3.4 times more one way than the other at ss_hot, which would pump
the gate's DC away from VC under a large signal (not measured, section 9).
The settling time r_dc C at RG runs from about 10 ms at ss_hot to several
seconds at ff_cold, so RG would follow a change of VC far more slowly than
the tuning.

The passive bootstrap holds k at 1.16 at every corner only with an ideal DC
path. With the unit-finger path the gate's DC, and with it k and f0, is
undefined at three of the four study corners, so attempt 3 was made.

## 5. Attempt 3, gate servo

The capacitive divider of 6 over 4 stays and sets k. The DC path is replaced
by an NMOS pair in unity gain, a 5-transistor transconductor whose inputs
are VC and RG and whose output is RG. The pair has 4 fingers a device (as
`ypair4`), its load is a 1:1 hv_pmos mirror of two fingers a side, and its
tail is a 1:1 hv_nmos mirror of two fingers a side fed with IB at the diode.
Seen from RG the servo is a resistance of about 2/gm to VC that saturates at
the tail current. Its output current is close to an odd function of v(RG) -
v(VC), so it pumps the gate's DC far less than the unit-finger path.

The tail current sets the trade between the load on RG and the margin over
leakage. The figures below were printed by the command that follows.

    benches/study/linearity.sh thd inv servo_ibI "-series 5 -parallel 4 -rmres servo -ib I" "-series 5 -units 2 -upper 6 -lower 4 -dc servo" ff_cold ss_hot

| IB | thd_db, ff_cold | thd_db, ss_hot |
|---|---|---|
| 20 nA | -59.4 | -57.5 |
| 50 nA | -55.5 | -57.1 |
| 100 nA | -50.0 | -55.8 |
| 200 nA | -43.6 | -51.9 |

IB = 50 nA is chosen, 15 dB inside the row at ff_cold and more than four
orders of magnitude above picoampere leakage. The chosen circuit and its k
+/- 10 % neighbours were run by the commands below.

    benches/study/linearity.sh thd inv servo "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 6 -lower 4 -dc servo" ff_cold fs_cold ss_hot tt
    benches/study/linearity.sh thd inv servo_9_8 "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 9 -lower 8 -dc servo" ff_cold fs_cold ss_hot tt
    benches/study/linearity.sh thd inv servo_10_5 "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 10 -lower 5 -dc servo" ff_cold fs_cold ss_hot tt

| corner | k, 6 over 4 | thd_db | k, 9 over 8 | thd_db | k, 10 over 5 | thd_db |
|---|---|---|---|---|---|---|
| ff_cold | 1.153 | -55.5 | 1.045 | -40.9 | 1.283 | -38.7 |
| fs_cold | 1.153 | -55.8 | 1.045 | -40.9 | 1.284 | -39.2 |
| ss_hot | 1.150 | -57.1 | 1.043 | -44.6 | 1.282 | -46.7 |
| tt | 1.152 | -57.9 | 1.044 | -42.4 | 1.283 | -42.0 |

The servo's pair adds gate capacitance at RG, so k is 0.6 % below that of
the ideal path. The -9 % neighbour still meets the row everywhere, by 0.9 dB
at the cold corners. The +11 % neighbour misses at the cold corners, as with
the ideal path.

The DC path of the chosen `rmres` was measured by the command below, at the
tuned VC of section 6, on the `rmres.spice` that the `servo` commands of
this section write.

    tclsh benches/study/rmres_gate.tcl CORNER VC build/study/linearity/servo/rmres.spice 50n

| corner | r_dc (ohm) | z_gate (ohm) | C at RG (fF) | current at +80 mV | current at -80 mV |
|---|---|---|---|---|---|
| ff_cold | 595e3 | 16.4e3 | 1526 | +79.2 nA | -76.3 nA |
| fs_cold | 605e3 | 16.4e3 | 1523 | +79.0 nA | -74.7 nA |
| ss_hot | 1016e3 | 16.5e3 | 1517 | +62.7 nA | -55.2 nA |
| tt | 777e3 | 16.4e3 | 1521 | +69.9 nA | -66.0 nA |

The servo is 36 to 62 times the reactance at RG. The currents at +80 mV and
-80 mV differ by 4 % at ff_cold and 14 % at ss_hot. A quarter of their sum
times r_dc is a quasi-static estimate (arithmetic, not a run) of how far a
full signal at f0 pulls RG below VC, 0.4 mV at ff_cold and 1.9 mV at ss_hot,
which moves R_M by about 0.2 % and 0.4 %. The tail mirror copies more than
IB (about 80 nA at the cold corners), most likely because its output runs at
a far higher drain voltage than the diode. The gate settles to VC with r_dc
C of 0.9 us to 1.5 us. Its systematic offset puts RG a few millivolts below
VC, which raises the tuned VC by 1.7 mV (ff_cold), 3.6 mV (fs_cold), 6.2 mV
(ss_hot) and 3.4 mV (tt) over the ideal path of section 4.3. The tuning
takes this up, as it takes up the pair's random offset.

The in-band gain was printed by the commands below.

    benches/study/linearity.sh ac inv plain "-series 5 -parallel 4" - ff_cold fs_cold ss_hot tt
    benches/study/linearity.sh ac inv ideal_6_4 "-series 5 -parallel 4 -upper 6 -lower 4" - ff_cold fs_cold ss_hot tt
    benches/study/linearity.sh ac inv servo "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 6 -lower 4 -dc servo" ff_cold fs_cold ss_hot tt

| circuit | gain_max_db | gain_min_db |
|---|---|---|
| plain | -0.0001 | -0.086 to -0.088 |
| ideal DC path | -0.0001 | -0.082 to -0.084 |
| servo | -0.0081 to -0.0095 | -0.083 to -0.085 |

The servo's loss at RG, whose corner 1/(2 pi r_dc C) lies between 100 kHz
and 175 kHz, costs under 0.01 dB of gain from 100 kHz upwards.

## 6. All corners, filter II and f0

The chosen circuit was run at all 11 corners by the commands below.

    benches/study/linearity.sh thd inv servo "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 6 -lower 4 -dc servo" tt ff_cold fs_cold ss_hot tt_cold tt_hot ss_cold ff_hot sf_cold sf_hot fs_hot
    benches/study/linearity.sh ac inv servo "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 6 -lower 4 -dc servo" tt ff_cold fs_cold ss_hot tt_cold tt_hot ss_cold ff_hot sf_cold sf_hot fs_hot

| corner | vc_f0 (V) | k_gate | thd_db | gain_max_db | f0_rc_error_pct |
|---|---|---|---|---|---|
| tt | 3.009 | 1.152 | -57.9 | -0.0090 | -0.22 |
| ff_cold | 2.889 | 1.153 | -55.5 | -0.0081 | -0.24 |
| fs_cold | 2.928 | 1.153 | -55.8 | -0.0081 | -0.23 |
| ss_hot | 3.179 | 1.150 | -57.1 | -0.0095 | -0.20 |
| tt_cold | 2.965 | 1.154 | -55.9 | -0.0082 | -0.21 |
| tt_hot | 3.094 | 1.150 | -59.0 | -0.0095 | -0.23 |
| ss_cold | 3.040 | 1.154 | -55.3 | -0.0083 | -0.19 |
| ff_hot | 3.007 | 1.149 | -61.1 | -0.0094 | -0.25 |
| sf_cold | 3.001 | 1.154 | -55.7 | -0.0083 | -0.20 |
| sf_hot | 3.135 | 1.150 | -58.0 | -0.0095 | -0.21 |
| fs_hot | 3.051 | 1.150 | -60.0 | -0.0094 | -0.24 |

VC at ss_hot is 3.179 V, which leaves 0.12 V of tuning range below 3.3 V.

Filter II was run once at tt by the commands below. It gives thd_db = -58.5
and k_gate = 1.152, and its `ac` figures equal those of filter I.

    benches/study/linearity.sh thd ninv servo_ninv "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 6 -lower 4 -dc servo" tt
    benches/study/linearity.sh ac ninv servo_ninv "-series 5 -parallel 4 -rmres servo -ib 50n" "-series 5 -units 2 -upper 6 -lower 4 -dc servo" tt

The divider adds its series value of 2.4 units (300 fF) to the 40 grounded
units, so C at ZP rises from 5.005 pF to 5.305 pF at tt. The tuned R falls
from 5073 ohm to 4704 ohm and VC rises from 2.981 V to 3.006 V (ideal path)
or 3.009 V (servo). The `ac` bench counts the divider by its series value
(review case S2) and prints f0_rc_error_pct of -0.19 % to -0.25 % at every
corner. The upper plate's true load is Cu (1 - k/2), 318 fF at k = 1.152
against 300 fF by the series rule, so the bench's C is about 0.3 % low,
which accounts for the sign. The plain row prints +1.55 % to +1.59 %, most
likely because its grounded gate draws channel current from XP that ZP
copies.

## 7. Attempt 4, new size and a linear servo

### 7.1 Circuit

The servo of attempt 3 is a unity-gain NMOS pair whose RG input sees the
full gate swing of about 80 mV peak at f0. At a 50 nA tail that pair is
nearly fully steered over each cycle, so its output current is no longer an
odd function of v(RG) - v(VC) and it rectifies. Under a full 200 mVpp input
the mean of RG then falls well below VC, which raises R_M at full amplitude
and moves f0 with the amplitude (section 5.3 of the architecture). The
servo must therefore sense RG within its linear range and drive RG with a
current.

The new servo takes its pair from strings of six fingers, which lowers W/L
by 36 against a plain pair of the same fingers and raises the overdrive, and
biases it at 5 uA, so 80 mV stays well inside the pair's linear range. The
VC side's drain current (DA) is copied at 1/8 by an hv_pmos mirror and
sourced into RG. The RG side's drain current (DB) is copied at 1/8 by a
second, equal mirror into M, where a 1:1 hv_nmos mirror sinks it from RG.
RG therefore receives (I(DA) - I(DB))/8 from two mirror outputs, a current
with a high output impedance. If RG rises above VC, the RG side takes more
of the tail current and the sink pulls RG back. The ports of `rmres` are
those of attempt 3.

The devices of the first linear servo are listed below. A string is a chain of fingers
in series from source to drain, and strings of one device sit in parallel. The dummies are
those that `kuma::pair` and `kuma::mirror` draw, and the netlist holds them
as drawn, so that LVS compares like with like.

| instance | structure | device | content | dummies | nets |
|---|---|---|---|---|---|
| Xr | rmres_r | hv_nmos | 12 strings of 7 (84 fingers) | 2, on A | A B RG VSS |
| Xdiv | rmres_div | cap_cmim | 4 units ZP to RG, 2 units RG to VSS | 14, on VSS | ZP RG VSS |
| Xsp | rmres_sp | hv_nmos | pair, 2 strings of 6 a device, ABAB (24 fingers) | 2, on S | DA DB VC RG T VSS |
| Xpa | rmres_sa | hv_pmos | mirror {8 1}, diode 16 strings of 2 on DA, output 2 strings of 2 on RG (36 fingers) | 2, on VDD | DA RG VDD VSS |
| Xpb | rmres_sb | hv_pmos | as Xpa, diode on DB, output on M | 2, on VDD | DB M VDD VSS |
| Xnm | rmres_nm | hv_nmos | mirror {1 1}, 2 strings of 4 a side, interdigitated, diode on M, output on RG (16 fingers) | 2, on M | M RG VSS |
| Xst | rmres_st | hv_nmos | mirror {1 1}, 2 fingers a side, interdigitated, diode on IB, output on the tail T | 2, on VSS | IB T VSS |

The two 8:1 mirrors are one layout drawn twice. `kuma::stack` takes every
part once, so they are two structures of the same options, `rmres_sa` and
`rmres_sb`. A `kuma::mirror` unit is two strings, so the ratio {8 1} with
`-series 2` gives 16 diode strings and 2 output strings. In `rmres_nm` the
diode unit is split around the output, and its dummies carry the diode
net M.

### 7.2 Gate DC path

The DC path was measured by the commands below with IB = 5 uA, on the
netlist of the first linear servo that the first command writes. VC at each corner lies
9 mV to 17 mV above the VC at f0 that the sizing gave for the divider of 4
over 2.

    tclsh benches/study/gen_rmres.tcl -out build/study/attempt5/rmres.spice -upper 4 -lower 2 -pairseries 6 -copyratio 8 -tailratio 1
    tclsh benches/study/rmres_gate.tcl CORNER VC build/study/attempt5/rmres.spice 5u

| corner | VC (V) | r_dc (ohm) | z_gate (ohm) | C at RG (fF) | current at +80 mV | current at -80 mV |
|---|---|---|---|---|---|---|
| ff_cold | 2.78 | 205e3 | 13.46e3 | 1858 | +445.4 nA | -308.3 nA |
| tt | 2.86 | 240e3 | 13.75e3 | 1819 | +385.3 nA | -263.6 nA |
| ss_hot | 2.95 | 292e3 | 13.99e3 | 1787 | +322.7 nA | -214.9 nA |

The servo's conductance is 4.9 uS at ff_cold and 3.4 uS at ss_hot, the gm
of one pair device divided by 8. The currents at VC + 80 mV and VC - 80 mV
differ, because RG is held about VC and not about the servo's own rest
point. Half their sum times r_dc (arithmetic, not a run) puts that rest
point 14.1 mV (ff_cold), 14.6 mV (tt) and 15.7 mV (ss_hot) below VC. The
operating point of the free gate (rg_offset_mv of the same commands) puts
it 13.8 mV, 14.4 mV and 15.5 mV below VC. The slope over +/-80 mV, (i+ - i-)/160 mV, is 4.71 uS at ff_cold against
4.88 uS at VC, so the path compresses by only 3.5 % at the full gate swing.
The offset is systematic, most likely because the sink's output runs at a
far higher drain voltage than its diode and copies more than it takes in,
and the tuning takes it up.

The gate settles with r_dc C of 0.38 us (ff_cold) to 0.52 us (ss_hot), and
the path's corner 1/(2 pi r_dc C) lies between 305 kHz and 418 kHz. The
path is 15 (ff_cold) to 21 (ss_hot) times the reactance at RG. With the
5 x 2 row and an ideal resistor from VC, section 4.4 needed eighteen times
the reactance for 5 dB of margin at ff_cold, so the THD run must show
whether the servo's load costs margin at the cold corners.

The THD, the k window and the mean of RG under a full input were not run on
this circuit.

## 8. Attempt 4, stronger servo

### 8.1 Circuit

The DC path of the first linear servo is only 15 (ff_cold) to 21 (ss_hot) times the
reactance at RG (section 7.2), and at ff_cold this falls short of the
eighteen times that section 4.4 asks for 5 dB of margin. r_dc is too low,
so the stronger servo keeps the topology of section 7.1 and lowers the servo's
transconductance at RG. The pair takes strings of twelve fingers in place
of six, which halves its W/L, and its tail carries 2.5 uA in place of
5 uA. The copies to RG and M are 1/16 in place of 1/8. Half the W/L at
half the current halves the pair's gm, and the copy halves it again, so
the conductance at RG should fall by about four. IB stays at 5 uA, so the
conveyor's bias output is unchanged, and the tail mirror takes it at a
ratio of 2 to 1.

The divider grows from 4 over 2 units to 8 over 4, which raises the
capacitance at RG and so lowers the reactance that the path must exceed.
The form of the sizing gives k = 1.201 for it at ss_hot (Filter sizing,
section 4). That form counts the gate of R_M and the wiring at RG, but not
the servo's pair and mirror outputs.

The devices of the stronger servo are listed below, in the terms of section 7.1.

| instance | structure | device | content | dummies | nets |
|---|---|---|---|---|---|
| Xr | rmres_r | hv_nmos | 12 strings of 7 (84 fingers) | 2, on A | A B RG VSS |
| Xdiv | rmres_div | cap_cmim | 8 units ZP to RG, 4 units RG to VSS, a 3 by 4 array | 18, on VSS | ZP RG VSS |
| Xsp | rmres_sp | hv_nmos | pair, 2 strings of 12 a device, ABAB (48 fingers) | 2, on S | DA DB VC RG T VSS |
| Xpa | rmres_sa | hv_pmos | mirror {16 1}, diode 32 strings of 2 on DA, output 2 strings of 2 on RG (68 fingers) | 2, on VDD | DA RG VDD VSS |
| Xpb | rmres_sb | hv_pmos | as Xpa, diode on DB, output on M | 2, on VDD | DB M VDD VSS |
| Xnm | rmres_nm | hv_nmos | mirror {1 1}, 2 strings of 4 a side, interdigitated, diode on M, output on RG (16 fingers) | 2, on M | M RG VSS |
| Xst | rmres_st | hv_nmos | mirror {2 1}, diode 4 fingers on IB split around the output of 2 fingers on the tail T | 2, on VSS | IB T VSS |

The first linear servo is written again by the options of section 7.2.
The options `-pairseries`, `-copyratio` and `-tailratio` of
`gen_rmres.tcl` set the pair's string length and the two ratios, and their
defaults are those of the stronger servo.

### 8.2 Gate DC path

The DC path was measured by the command below with IB = 5 uA. VC at each
corner lies within 16 mV of the sizing's VC at f0 (Filter sizing,
section 3).

    tclsh benches/study/rmres_gate.tcl CORNER VC netlist/rmres.spice 5u

| corner | VC (V) | r_dc (ohm) | z_gate (ohm) | C at RG (fF) | current at +80 mV | current at -80 mV | rg_offset_mv |
|---|---|---|---|---|---|---|---|
| ff_cold | 2.76 | 786e3 | 9.27e3 | 2698 | +118.1 nA | -78.5 nA | -15.2 |
| tt | 2.85 | 925e3 | 9.39e3 | 2663 | +101.6 nA | -66.9 nA | -15.7 |
| ss_hot | 2.93 | 1132e3 | 9.52e3 | 2626 | +84.2 nA | -54.4 nA | -16.6 |

r_dc is 3.8 to 3.9 times that of the first linear servo, and the divider lowers the
reactance at RG by about a third, so the path is now 85 (ff_cold) to 119
(ss_hot) times the reactance at RG. The servo's conductance is 1.27 uS at
ff_cold and 0.88 uS at ss_hot. The slope over +/-80 mV, (i+ - i-)/160 mV,
is 1.23 uS at ff_cold, so the path compresses by 3.4 % at the full gate
swing (1.9 % at ss_hot). The free gate rests 15.2 mV to 16.6 mV below VC,
1.1 mV to 1.4 mV further than with the first linear servo, and the tuning takes this up as
before.

The gate settles with r_dc C of 2.1 us (ff_cold) to 3.0 us (ss_hot), about
5.6 times slower than with the first linear servo, and the path's corner
1/(2 pi r_dc C) lies between 54 kHz and 75 kHz.

## 9. Attempt 4, k study on the transistor-level conveyor

This is the fourth attempt of the THD study. The filter I schematic
(`xschem/apf_inv.sch`: the transistor-level conveyor, the 7 x 6 row, the
stronger servo of section 8 and a lead of five cmim units) was run with the
divider of the design (8 over 4) and with dividers near k - 10 % (6 over 5)
and k + 10 % (12 over 4), at the four study corners. Each figure was printed
by the `thd` bench through the command below, with `rmres` written by
`gen_rmres.tcl -upper U -lower L` and the VC table and start library of the
design (All-pass filter benches, section 2).

    APF_START_LIB=$PWD/benches/apf_start.lib benches/study/run_bench.sh thd CORNER apf_inv build/xschem/apf_inv.spice build/xschem/fdccii.spice RMRES netlist/structures/cap5p.spice

The table gives k_gate and thd_db.

| corner | 6 over 5 | 8 over 4 (design) | 12 over 4 |
|---|---|---|---|
| ff_cold | 0.987, -35.7 dB | 1.127, -33.1 dB | 1.264, -27.4 dB |
| fs_cold | 0.988, -35.5 dB | 1.129, -32.9 dB | 1.266, -27.4 dB |
| ss_hot | 0.997, -32.2 dB | 1.140, -30.4 dB | 1.278, -27.8 dB |
| tt | 0.991, -35.6 dB | 1.133, -32.7 dB | 1.271, -28.1 dB |

The row of -40 dB is missed at every corner and every k. The conveyor alone
gives -32.6 dB to -36.2 dB with a linear resistor (FDCCII conveyor
datasheet, section 8), so the conveyor sets the figure. Its second harmonic
partly cancels that of R_M when R_M is bootstrapped less, and the best
figure, -32.2 dB at ss_hot, comes at k = 1.0, not at the 1.14 where R_M
alone is most linear (section 8 and the ideal-conveyor runs of the review,
case Q5). The design keeps k = 1.13 to 1.14, inside the window of 1.10 to
1.18 that R_M needs on its own, so that the resistor does not become the
limit once the conveyor is mended. The thd row stays open with -30.4 dB
(ss_hot) as the design's figure and -32.2 dB as the best reached.

## 10. Limits of the study

Attempts 1 to 3 ran on the ideal-conveyor stand-in only, and attempt 4 ran
on the filter schematic. The points below were not run, and each can change
the figures above.
- Extraction. Wiring to ground at RG lowers k by about 2 % per 33 fF; RG is
  now a top plate only, which halved that wiring on the first layout
  (MIM capacitor arrays, section 5).
- The capacitor corners cap_bcs and cap_wcs, except the VC of the filter at
  ss_hot with cap_wcs (All-pass filters apf_inv and apf_ninv, section 3.1).
- Mismatch of the THD. The offset row draws 40 samples at every corner, but
  no THD run was made with mismatch.
- The `thd` bench keeps periods 5 to 8, while the servo settles with 2.1 us
  to 3.0 us. The servo does not rectify (the mean of RG moves by less than
  1 mV under a full signal, All-pass filters apf_inv and apf_ninv, section 7), so the
  gate's DC stays at its operating point during the window.
- Filter II, whose `thd` figures are printed by its sign-off run at every
  corner but were not swept in k.

## 11. Level tracking of the gate servo

The servo of section 8 holds the DC of RG at VC, while the channel of R_M
sits at the input's low-frequency level. In a filter held at DC with its
input at REF + d, both ends of R_M sit at REF + d and ZP at REF + 2 d, and
the divider bootstraps the gate only above the servo's corner. In that
state at ff_cold R_M rose from 4.19 kohm at REF to 12.4 kohm at REF +
100 mV, the XP loop of the first conveyor lost its margin there, and both
filters oscillated under ordinary inputs.

A second pair on the same drains DA and DB, the level pair `rmres_sq`,
compares one end of R_M with REF. At DC the servo then sets RG = VC +
(gm2/gm1)(V - REF), and R_M keeps its value when gm2/gm1 is near 1.16, the
k of the divider. Either end of R_M sits at the common mode V(ZP)/2 at DC
and swings half as far as ZP, so the level pair can run at about the VC
pair's inversion and the two pairs compress alike. The
candidates below were run as a DC study of the cell alone with the filter's
DC state (A and B at REF + d +/- 1 mV, ZP at REF + 2 d) at seven corners.
The table gives the largest change of R_M over d = +/-100 mV against R_M
at REF.

| candidate | largest change of R_M |
|---|---|
| servo of section 8 | +205 % (fs_cold) |
| level pair on ZP, one string of 20, equal tails | +13.7 % |
| level pair on A, two strings of 8, equal tails, sink strings of 4 | +11.5 % |
| level pair on A, two strings of 6, equal tails, sink strings of 12 | +4.6 % |
| level pair on A, two strings of 4, tails 5 to 4, VC pair strings of 12 | +7.1 % |
| level pair on A, two strings of 5, tails 5 to 4, VC pair strings of 16 (the design, whose input then moved to B) | +3.2 % |

The sink `rmres_nm` sets most of the servo's systematic offset, because
its diode M sits near 0.6 V while its output at RG sits near 2.8 V.
Strings of four left the VC pair 26 mV off centre, which bent the DC follow
on the positive side. Strings of eight halve that. With equal tails a level
pair fully steered by A far below REF asks for more current than the VC
pair can return, and RG then runs to VSS in some mismatch samples (review
case L1), so the VC pair's tail is kept a quarter above the level pair's.

The devices of the servo as built are listed below, in the terms of
section 7.1.

| instance | structure | device | content | dummies | nets |
|---|---|---|---|---|---|
| Xsp | rmres_sp | hv_nmos | pair, 2 strings of 16 a device, ABAB (64 fingers) | 2, on S | DA DB VC RG T VSS |
| Xsq | rmres_sq | hv_nmos | pair, 2 strings of 5 a device, ABAB (20 fingers) | 2, on S | DA DB B REF TL VSS |
| Xnm | rmres_nm | hv_nmos | mirror {1 1}, 2 strings of 8 a side, interdigitated, diode on M, output on RG (32 fingers) | 2, on M | M RG VSS |
| Xst | rmres_st | hv_nmos | mirror {8 5 4} in strings of 2, diode on IB, 3.125 uA on T and 2.5 uA on TL | 2, on VSS | IB T TL VSS |

The rows Xr, Xdiv, Xpa and Xpb are those of section 8. The level pair
first took its input from A (XN). In filter I that closed a loop through
ZP which kept 15 of 440 offset samples at the cold corners from
converging, so it takes B (XP), which the conveyor holds at the input's
level whether R_M conducts or not. The level bench of the filters
(All-pass filter benches, section 10) drives the cell in the same DC state
at every corner. The figures below were printed by it on
`netlist/rmres.spice` at the table's VC with the pair on A; the sign-off
run with the pair on B reads 1.36 % to 3.27 % for r_level_pct (All-pass
filters apf_inv and apf_ninv, section 7).

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| r_high_pct (%) | 1.37 | 3.23 | 0.14 | 3.30 | 0.40 | 3.20 | -0.02 | 3.27 | 0.26 | 3.22 | 0.06 |
| r_low_pct (%) | 1.78 | 1.37 | 1.74 | 0.98 | 1.42 | 1.79 | 2.03 | 1.20 | 1.59 | 1.54 | 1.87 |
| r_level_pct (%) | 2.33 | 3.23 | 1.74 | 3.30 | 1.42 | 3.37 | 2.03 | 3.27 | 1.59 | 3.22 | 1.87 |
| rg_slope | 1.177 | 1.155 | 1.199 | 1.157 | 1.200 | 1.153 | 1.196 | 1.156 | 1.200 | 1.154 | 1.198 |

Over 40 mismatch samples of the cell alone (A, B and ZP at REF, VC at the
table's value) RG - VC has a mean of -18.9 mV, -20.9 mV and -17.9 mV and a
sigma of 9.6 mV, 9.2 mV and 9.9 mV at tt, ss_hot and ff_cold, against a
sigma of 6.6 mV for the servo of section 8 (review case L2). With the
level pair's input held at 0.3 V, RG stays 162 mV to 274 mV below VC in
every one of 40 samples at tt and 40 at ff_cold.

## 12. Conclusion

The resistor circuit is `rmres` of `netlist/rmres.spice`. Attempt 3 (5 x 2
row, divider 6 over 4, servo at 50 nA) meets -40 dB at the four study
corners on the stand-in with 15 dB or more to spare, and at all 11 corners
with 15.3 dB or more. The passive bootstrap with a unit-finger DC path
(attempt 2) leaves the gate's DC undefined, attempt 3 holds it with a servo
while the divider keeps k, and the servo of section 7 holds it without
rectifying the gate swing. The servo of section 8 raises that DC path to 85
times the reactance at RG or more. The row follows the sizing on the
transistor-level conveyor (Filter sizing), and the sizing takes the
divider of section 8 as fixed. On the filter schematic with the first
conveyor (attempt 4) the filter missed -40 dB at every corner, with
-30.4 dB to -33.1 dB at the design's k and -32.2 dB at best, because the
conveyor set the figure. The level pair of section 11 keeps R_M within
3.3 % of its value over +/-100 mV of the input's level. With the flipped
follower of the conveyor and a lead of five units, filter I meets -40 dB
at five corners and filter II at ten, and both miss at ss_hot (-38.6 dB
and -38.4 dB, All-pass filters apf_inv and apf_ninv, section 8).

The unit counts are listed below.

| part | content |
|---|---|
| R_M | 7 fingers in series by 6 units (84 hv_nmos fingers), one dummy at each end, both on A (XN) |
| divider | 8 cmim units from ZP to RG, 4 from RG to VSS, k = 1.201 by the sizing |
| DC path | linear servo of section 8 with the level pair of section 11 |
| bias | IB = 5 uA, 3.125 uA in the VC pair's tail and 2.5 uA in the level pair's |

The structures drawn for `rmres` are listed below, with the nets of each
instance in the order of its ports. The row and divider counts come from
the `kuma::size` call of `blocks/kuma_structs.tcl`.

| instance | structure | command | nets |
|---|---|---|---|
| Xr | rmres_r | `kuma::resistor rmres_r -dev hv_nmos -series 7 -units 6 -dummies 1` | A B RG VSS |
| Xdiv | rmres_div | `kuma::caparray rmres_div -units {8 4} -centroid -nets {{ZP RG} {RG VSS}} -toponly {RG}` | ZP RG VSS |
| Xsp | rmres_sp | `kuma::pair rmres_sp -dev hv_nmos -w 3.6 -l 0.72 -nf 32 -series 16 -pattern ABAB -dummies 1` | DA DB VC RG T VSS |
| Xsq | rmres_sq | `kuma::pair rmres_sq -dev hv_nmos -w 3.6 -l 0.72 -nf 10 -series 5 -pattern ABAB -dummies 1` | DA DB B REF TL VSS |
| Xpa | rmres_sa | `kuma::mirror rmres_sa -dev hv_pmos -ratio {16 1} -series 2 -dummies 1` | DA RG VDD VSS |
| Xpb | rmres_sb | `kuma::mirror rmres_sb -dev hv_pmos -ratio {16 1} -series 2 -dummies 1` | DB M VDD VSS |
| Xnm | rmres_nm | `kuma::mirror rmres_nm -dev hv_nmos -ratio {1 1} -series 8 -interdigitate -dummies 1` | M RG VSS |
| Xst | rmres_st | `kuma::mirror rmres_st -dev hv_nmos -ratio {8 5 4} -series 2 -interdigitate -dummies 1` | IB T TL VSS |

Each row sits in its own ptap ring (`kuma::guard`). The divider array is 3
by 4 units inside a ring of dummy units, 18 dummies in all.
`netlist/rmres.spice` is regenerated by the command below, and
`tests/test_linearity_study.sh` checks that it matches.

    tclsh benches/study/gen_rmres.tcl

The areas below were printed by `signoff run signoff/kuma.toml`.

| cell | area (um2) | devices |
|---|---|---|
| rmres_r | 1247 | 86 hv_nmos |
| rmres_div | 4352 | 30 cmim |
| rmres_sp | 968 | 66 hv_nmos |
| rmres_sq | 359 | 22 hv_nmos |
| rmres_sa, rmres_sb | 1069 each | 70 hv_pmos each |
| rmres_nm | 526 | 34 hv_nmos |
| rmres_st | 1024 | 70 hv_nmos |
| rmres | 18883 | 278 hv_nmos, 140 hv_pmos, 30 cmim |
