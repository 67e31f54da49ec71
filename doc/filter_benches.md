# All-pass filter benches

## 1. Benches

The filters `apf_inv` (filter I) and `apf_ninv` (filter II) are measured by
four command benches, `benches/apf_ac.tcl`, `benches/apf_thd.tcl`,
`benches/apf_dc.tcl` and `benches/apf_rest.tcl`. Their shared code is loaded by `benches/apf_lib.tcl`
and lies in `apf_netlist.tcl` (cell netlist), `apf_rc.tcl` (R_M and C),
`apf_measure.tcl` (figures of a sweep or waveform), `apf_table.tcl` (the
table of tuned VC) and `apf_ngspice.tcl` (tuning search, deck and ngspice
runner). The netlist is read by `tools/spice_netlist.tcl`,
the reader that `tools/netlist_compare.tcl` uses as well. Each bench
is a tclsh script that takes the cell name, reads `$SIGNOFF_NETLIST`, writes
an ngspice deck into `$SIGNOFF_DIR` that includes `$SIGNOFF_HEADER` and the
netlist, runs ngspice once and prints its figures as `name = value`. The
same scripts run under `signoff` on the schematic or the extracted netlist,
and from `benches/study/run_bench.sh` on study cells. The filter type is
taken from the cell name (`ninv` before `inv`) or from a second argument,
`inv` or `ninv`, which follows the stimulus in `rest` (section 5).

Every bench connects the cell as listed below.

| pin | bench connection |
|---|---|
| VDD | `$SIGNOFF_VDD` from an ideal source |
| VSS | 0 V |
| REF | VDD/2 |
| IBIAS | 10 uA from the VDD node, so the VDD source carries both currents |
| VIN | REF, with AC 1 (and the test sine in `thd`, the stimulus in `rest`) |
| VC | set by the tuning search of section 2 |
| VOUT | 0.5 pF to ground |

The figures are listed below. The judged figures are held to the rows of
`signoff/apf_inv.limits.toml` and `signoff/apf_ninv.limits.toml`,
and the others are printed for study.

| bench | analysis after tuning | judged figures | further figures |
|---|---|---|---|
| `ac` | AC, 100 points a decade from 100 kHz to 100 MHz | vc_f0, gain_max_db, gain_min_db, phase_swing_deg, f0_rc_error_pct | probes, f0_mhz, f0_rc_mhz, rm_ohm, c_pf, c_unit_ff |
| `thd` | transient, 200 mVpp sine at f0, 8 periods | thd_db | vc_f0, probes, fundamental_mv, k_gate |
| `dc` | operating point with VIN = REF | idd_ua, offset_mv | vc_f0, probes |
| `rest` | transient, one of four large inputs (section 5) | rest_mv (stretch rows) | vc_f0, probes, rest_vout_mv, rest_xp_mv |

The figure probes is the number of tuning probes that the run took (section
2), and shows its cost.

The gains are the largest and smallest |H| from 100 kHz to 20 MHz, with the
band edges interpolated linearly in log f. The phase swing is the difference
of the continuous phase (ngspice `cph`) at 60 MHz and at 100 kHz, so a phase
that passes -180 deg is not folded back. The offset is v(VOUT) - REF. A
bench exits 1 with a message when the netlist or the VC table is missing or
cannot be read, when ngspice reports an error or stops early, when the `ac`
bench cannot find R_M or C, or when the nominal `dc` run finds the table
stale (section 2.3). It then prints no figure. Tcl reads nan and inf as
numbers, so every value that a bench reads from ngspice, a data file, the VC
table or the start library, and every figure it prints, must also be
finite, or the bench stops in the same way.

## 2. Tuning search

### 2.1 Search

Every bench first sets VC so that f0 = 1/(2 pi 5 kohm 5 pF) = 6.3662 MHz.
The search works on the sign of Re(H) at f0, which is zero exactly at
-90 deg for filter I and +90 deg for filter II and never wraps. Each probe
is one single-frequency AC step at f0. Its operating point is kept as a plot
of its own (ngspice option `keepopinfo`), and v(xdut.zp) is read from that
plot, so a probe costs one operating-point solve. The constants are listed
below.

| quantity | value |
|---|---|
| full search range | 0 V to 5 V |
| steps after the two end probes | 24 |
| resolution | 5 V / 2^24 = 0.3 uV |
| window around the table's VC | +/- 20 mV |
| steps in the window, at most | 76 |
| Zp margin from REF | 0.2 V |
| stale table, nominal `dc` run | more than 2 mV from the row |
| vc_f0 without a bracket | 9.9 |

A probe counts as below the tuned VC when Re(H) has the sign of a weak
resistor, or when v(xdut.zp) lies more than 0.2 V from REF, because R_M is
then too weak to hold the Zp integrator at its bias. The signs are given
below.

| filter | Re(H) with VC too low | Re(H) with VC too high |
|---|---|---|
| I, `apf_inv` | negative | positive |
| II, `apf_ninv` | positive | negative |

Where the table of section 2.2 has a row for the cell and corner, the bench
first probes the row's VC minus and plus 20 mV. When the lower probe counts
as low and the upper one as high, the bracket is closed by regula falsi
(Illinois variant) on the larger of side x Re(H) and |v(Zp) - REF| - 0.2 V,
a quantity that is positive exactly when a probe counts as low. After three
steps that have not halved the bracket, the next step bisects. The search
stops when the bracket is no wider than the resolution, and VC is its
middle. On the cells of section 9 this takes 5 to 7 probes in place of 26,
and VC agrees with the full search within 0.3 uV.

Without a row, or where the window holds no sign change, the bench says so
on stderr and runs the full search. It bisects from 0 V to 5 V, and the
0 V probe must count as low and the 5 V probe as high. Otherwise the bench
prints `vc_f0 = 9.9`, prints its other judged figures as `failed` (which
signoff reads as no value) and exits 0, so each row fails with a reason
rather than passing at an arbitrary VC. A tuned VC above 3.3 V is printed
as found and fails the f0_reach row.

The cost on the transistor conveyor is shown by the study cell of
`gen_apf_ideal.tcl -conveyor transistor -rmres servo -ib 50n -series 5
-parallel 4 -lead 4`, run at ss_hot as
`run_bench.sh ac ss_hot apf_inv build/xschem/fdccii.spice netlist/rmres.spice CELL fdccii_start.spice`
on one core. Every operating point of this cell ends in gmin stepping and
takes about 2.3 s. The times are listed below.

| search | probes | analyses | wall time |
|---|---|---|---|
| full, an `op` and an AC step a probe (the bench at commit 12198af) | 26 | 55 | 115 s |
| full, one AC step a probe | 26 | 29 | 67 s |
| window, from a row of `gen_apf_vc.sh` for this cell | 8 | 11 | 26 s |

The first two give the same VC and figures to every digit. The window
search lands 0.25 uV from them, which moves f0_mhz and rm_ohm by one in
their last printed digit. The `dc` bench took 115 s at commit 12198af,
20 s for the nominal run from the table and 4.4 s for a sample
(`SEED=1`, typical models), whose offset agreed with the nominal run's
within 0.002 uV.

### 2.2 Table of tuned VC

The table `benches/apf_vc.tsv` holds one row for each cell and corner, with
tab-separated columns cell, corner and vc_f0 under a header line of those
names. Lines that start with `#` are comments. A bench reads the table named
by `APF_VC_TABLE`, or the committed one where that is unset. A missing
table, a row that does not parse, a VC outside 0 V to 5 V or a second row for
the same cell and corner stops every bench with a message, and never sends
it to the full search.

The table is written by `benches/gen_apf_vc.sh`, which takes the table's
path and the netlist files in the manner of `run_bench.sh`. It runs the `ac`
bench's full search for both filters at every corner of each filter's
limits file (`CELLS`, `CORNERS` and `JOBS` override this) and writes the
table only when every run has found a VC. The committed table was made from
the study cells on the ideal conveyor by the command below, and must be
written again from the netlist that sign-off judges. A study of other cells
under the same names points `APF_VC_TABLE` at a table without rows or at
one written for those cells, because the nominal `dc` run refuses a row
that its cell does not reach.

    benches/gen_apf_vc.sh benches/apf_vc.tsv benches/study/fdccii_ideal.spice benches/study/apf_inv_ideal.spice benches/study/apf_ninv_ideal.spice

### 2.3 Nominal run and mismatch samples

signoff runs the `dc` bench once at each corner for the nominal figures,
and once for each sample of the offset row. It sets `SIGNOFF_SEED` empty in
the nominal run, and to the sample number (1 to N, the same numbers at every
corner) in a sample run, whose header takes the `_mismatch` sections of the
kit's corner libraries with `.option seed=N`. This was read from the
environment of a command bench under `signoff sim CONFIG BENCH --samples 3`
at tt and ss_hot. `run_bench.sh` exports its `SEED` as `SIGNOFF_SEED`
(empty by default) but keeps the typical model sections. The `dc` bench
refuses an unset or non-numeric `SIGNOFF_SEED` and works in one of the
modes below.

| SIGNOFF_SEED | table row | the `dc` bench |
|---|---|---|
| empty | present | tunes from the row, and exits 1 when VC lies more than 2 mV from it |
| empty | absent | full search |
| 1 to N | present | one operating point at the row's VC, no search, prints that VC as vc_f0 and probes = 0 |
| 1 to N | absent | full search |

A sample is thus measured at the VC to which the nominal run of its corner
tunes, within 2 mV, and a stale table fails that nominal run. That the
offset of a sample at this VC lies within 0.1 mV of its offset at its own
tuned VC is the study of the All-pass filters apf_inv and apf_ninv, section 6, which
sets `APF_SAMPLE_SEARCH=1` so that every sample runs its own search from
the row.

### 2.4 Start values

The operating point of the transistor-level filter ends in about 1000
Newton iterations of dynamic gmin stepping from a cold start, at 2 s to
20 s a point, and a cold-corner search that has probed VC = 0 V can lose
it altogether (a NaN in the conveyor's bias string). Every deck therefore
carries `.option klu rshunt=1e12` and includes the section CELL_CORNER of
the start library `benches/apf_start.lib` (or of the file named by
`APF_START_LIB`), which holds a `.nodeset` line for every node of the tuned
filter at that corner. The shunt of 1 Tohm from every node to ground takes
out the singular inner nodes of the PSP fingers of R_M, whose channel
carries no DC current, and draws at most 3.3 pA a node. With both, Newton
converges in about 45 iterations, also for mismatch samples and for probes
20 mV away from the stored VC. A missing library or section only costs time,
and the bench says so on stderr. A library whose lines are not `.lib`,
`.endl` or `.nodeset` stops the bench. `run_bench.sh` names no library
unless `APF_START_LIB` is set, because the study cells share the filters'
names.

The table and the library are written together by
`benches/gen_apf_vc.sh TABLE FILE...`, in two passes. The first runs the
`dc` bench once at each cell and corner at VC = 2.9 V (`FIRST_VC`) from a
cold start and keeps its operating point (`APF_OP_DUMP`). The second runs
the `ac` bench from those start values with a window of 0.4 V
(`APF_VC_WINDOW`) around 2.9 V, so no probe goes near 0 V. The tuned VC of
each run goes into the table, and the operating point at that VC into the
library (`benches/gen_apf_start.tcl`). Both files say in their header that
they are generated and give the command.

## 3. R and C from the netlist

Devices are renumbered after extraction, so the `ac` bench finds R_M and C
by their nets. It flattens the cell from `$SIGNOFF_NETLIST` (hierarchical
schematic or flat extracted netlist alike) and applies the rules below.

| item | rule |
|---|---|
| gate net | RG, or VC where the cell has no RG net |
| output net | XN, or VOUT where the cell has no XN net |
| finger | sg13_hv_nmos with its gate on the gate net and drain and source on different nets |
| R_M | the fingers on channel paths from XP to the output net |
| inner node | a node of R_M other than XP and the output net, which may touch nothing but finger channels and parasitic capacitors |
| grounded C | cap_cmim units between ZP and VSS |
| divider | cap_cmim units from ZP to RG (upper) and from RG to VSS (lower) |
| m= | counts units of a cap_cmim; refused on an R_M finger and on an instance of a subcircuit of the netlist |

A missing XP or ZP, no finger path from XP to the output, an inner node
that reaches another device, or a cap_cmim from ZP to any other net stops
the bench. Dummy fingers (drain equal to source) and dummy units (both
plates on VSS) are passed over.

At the tuned VC the bench reads the operating-point gds of every finger
(`@n.xdut.PATH.nsg13_hv_nmos[gds]`) and solves the finger network by nodal
analysis, with XP at 1 V and the output at 0 V. R is the inverse of the
current leaving XP. One replica unit of each drawn size sits beside the cell
on its own source, and its capacitance at 1 MHz is the unit value of the
corner. C is the grounded units plus the series value of the divider,
Cu Cl/(Cu + Cl), because the upper capacitor loads ZP only through the
lower one (review case S2). The figure f0_rc_error_pct is
100 (f0/f0_rc - 1), where f0 is the frequency at which Re(H) first changes
sign in the sweep and f0_rc = 1/(2 pi R C). It is positive when the
measured f0 lies above f0_rc.

Every current that leaves XP is copied to ZP, including what the junction
and overlap capacitance on XP draws. Two dummy fingers on XP move
f0_rc_error_pct by +0.08% on the stand-in, while the same dummies on XN move
nothing.

## 4. Distortion

The `thd` bench drives VIN with REF + 100 mV sin(2 pi f0 t) and runs 8
periods with a fixed step of a 250th of a period, then linearizes v(VOUT)
onto that grid. The first 4 periods are dropped. The Zp node settles with
the time constant RC, a sixth of a period, and the bias of a transistor
conveyor may settle more slowly. The last 4 whole periods put every harmonic
on a bin, so no window is needed. The bench takes the Fourier sums of
harmonics 1 to 10 and prints thd_db = 10 log10(sum of the powers of
harmonics 2 to 10 / power of the fundamental). Where the cell has an RG
net, the bench also prints k_gate = 2 |v(RG)/v(ZP)| from an AC step at f0
at the tuned VC, the bootstrap ratio of the resistor's gate.

## 5. Rest after large inputs

### 5.1 Bench

The `rest` bench shows whether a tuned filter comes to rest under a large
input. It is started as `tclsh benches/apf_rest.tcl CELL STIMULUS
[inv|ninv]`, where STIMULUS is `sine`, `square`, `high` or `low`, so
sign-off runs the four stimuli as four benches side by side. The bench
takes VC from the corner's row of the table of tuned VC (section 2.2)
without a search, which saves about 25 s a run, runs one transient at that
VC with the stimulus on VIN, and measures VOUT and XP through a high-pass
that removes the signal and keeps any ringing above 20 MHz. Where the table
has no row for the corner, the bench tunes VC with VIN at REF (section 2). XP is probed as
v(xdut.xp), so the cell must hold a net named XP.

The stimuli are listed below, with levels given against REF. Each window of
`square` runs from 300 ns after the start of an edge of the last two
periods to the start of the next edge.

| stimulus | VIN | operating point | run | judging windows |
|---|---|---|---|---|
| `sine` | 100 mV sin(2 pi 100 kHz t), 200 mVpp | VIN at REF | 10 us, one period | 1 us to 10 us |
| `square` | from 0 V to +100 mV at 0 s, then -100 mV and +100 mV by turns every 500 ns (1 MHz), 10 ns edges | VIN at REF | 3 us, three periods | 1.3 us to 1.5 us, 1.8 us to 2.0 us, 2.3 us to 2.5 us, 2.8 us to 3.0 us |
| `high` | +100 mV, stepped to +80 mV from 50 ns to 60 ns | VIN at +100 mV | 1.5 us | 1.0 us to 1.5 us |
| `low` | -100 mV, stepped to -80 mV from 50 ns to 60 ns | VIN at -100 mV | 1.5 us | 1.0 us to 1.5 us |

The square wave starts from its mean, so the gate servo of R_M starts
where a long square wave holds it on average. A held input stands for the
DC state with the gate servo settled, so `high` and `low` take the
operating point with VIN at the held level and VC at the value tuned at
REF, and the 20 mV step toward REF is the kick. An operating point that does
not converge stops the bench (ngspice reports the failed transient).

### 5.2 High-pass and figures

Each of VOUT and XP drives an ideal buffer into a unity-gain Sallen-Key
high-pass with two 10 pF capacitors, 1125.4 ohm to the output and
2250.8 ohm to ground. This is a second-order Butterworth response with its
-3 dB point at 10 MHz, |H| = x^2 / sqrt(1 + x^4) at x = f / 10 MHz, whose
gain is listed below.

| frequency | 100 kHz | 20 MHz | 45 MHz | 50 MHz | 55 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| gain | 1.0e-4 | 0.970 | 0.9988 | 0.9992 | 0.9995 | 1.0000 |

The input's own 200 mVpp at 100 kHz thus leaves 20 uVpp, and the all-pass
response to an edge, which decays with RC = 25 ns, leaves about 2.5 uV of
its 400 mV after 300 ns. The figures are listed below.

| figure | unit | content |
|---|---|---|
| rest_vout_mv | mV | peak-to-peak of the high-passed VOUT in the judging window, the largest of the four windows of `square` |
| rest_xp_mv | mV | the same for XP |
| rest_mv | mV | the larger of rest_vout_mv and rest_xp_mv |
| vc_f0, probes | V, count | tuned VC and tuning probes (section 2) |

The rows `rest_sine`, `rest_square`, `rest_high` and `rest_low` of
`signoff/apf_inv.toml` and `signoff/apf_ninv.toml` hold rest_mv to at most
1 mV, `rest_high`, `rest_low` and `rest_square` at tt, ss_hot and ff_cold
and `rest_sine` at ff_cold, because of their run cost (section 5.4).
Section 5.5 gives the figures. A binding row
of a cell without a layout fails as not built, so the rows are stretch
rows under the open item `release:apf:stability` until the filter layouts
exist. A filter at rest prints microvolts, which signoff would read as a
figure printed without its unit's prefix, so each bench lists rest_mv under
`as_printed`.

Besides the refusals of section 1, the bench exits 1 with a message and no
figure when the cell has no net XP, when the stimulus is missing or
unknown, when the transient's operating point fails, and when the data file
of the transient is missing, does not run from 0 s to the stop time,
holds a value that is not finite, or holds a row short of a value in a
window. The data file is read
before vc_f0 is printed. Where the search finds no VC, vc_f0 = 9.9 is
printed and the three rest figures are `failed`.

### 5.3 Time step

The transient runs with a maximum step of 0.5 ns, which gives 36 to 44
points a period from 55 MHz to 45 MHz and 18 to 22 at their second
harmonics. ngspice keeps this step through the whole run (a run of 1.5 us
writes 3000 points), so the run cost grows with the stop time. The step was
compared with 0.2 ns and 1 ns on three cases of the earlier landing's
conveyor, on which the filters still rang, with the results below. In the
first two, filter I at ff_cold rang at full swing through the window. In
the third, filter II at ss_cold, the ringing started near 9 us and grew
about ninefold every 250 ns up to the end of the window.

| case | 0.2 ns | 0.5 ns | 1 ns |
|---|---|---|---|
| filter I, ff_cold, `high`, rest_mv | 1679.67 mV | 1682.40 mV | 1674.22 mV |
| filter I, ff_cold, `sine`, rest_mv | 1899.44 mV | 1888.71 mV | 1886.07 mV |
| filter II, ss_cold, `sine`, rest_mv | 0.662 mV | 0.830 mV | 3.096 mV |
| filter I, ff_cold, `high`, wall time | 152 s | 76 s | 60 s |
| filter I, ff_cold, `sine`, wall time | 667 s | 285 s | 165 s |

The verdict at 0.5 ns is that of 0.2 ns in all three cases, and the figure
of a full swing lies within 0.6 % of it. Where the ringing grows, the step
sets the level from which it starts (2.0 uV at 9 us against 1.9 uV at
0.2 ns and 6.6 uV at 1 ns) but not its growth, so 0.5 ns reads 25 % above
0.2 ns and 1 ns reads 4.7 times above it, past the limit. The runs were
made by the command below with `APF_REST_STEP` set to the step (the bench
reads it for this study only) and BENCH_ARGS, CORNER and the filter's files
set for each case, three at a time on this machine's 8 cores.

    APF_REST_STEP=2e-10 BENCH_ARGS=high APF_START_LIB=$PWD/benches/apf_start.lib benches/study/run_bench.sh rest ff_cold apf_inv build/xschem/apf_inv.spice build/xschem/fdccii.spice netlist/rmres.spice netlist/structures/cap5p.spice

### 5.4 Run cost

The cost of one run is listed below for each stimulus, from the runs of
section 5.5 on both filter schematics at the eight corners that CI leaves
out (ten for `sine`), made eight at a time on this machine's 8 cores by the
`run_bench.sh` command of section 5.3 without `APF_REST_STEP`. Since the
bench takes VC from the table, a run spends no time on the tuning search.

| stimulus | run | time points | wall time of one run |
|---|---|---|---|
| `sine` | 10 us | 20000 | 274 s to 315 s |
| `square` | 3 us | 6000 | 87 s to 111 s |
| `high` | 1.5 us | 3000 | 42 s to 60 s |
| `low` | 1.5 us | 3000 | 42 s to 62 s |

CI therefore runs `high`, `low` and `square` at tt, ss_hot and ff_cold and
`sine` at ff_cold, 20 runs of both filters and about 30 core-minutes.

### 5.5 Figures

Both filters come to rest under every stimulus at every corner. What is
left is the 20 uV that the high-pass passes of the 100 kHz sine, about
1 uV to 2.6 uV of the all-pass response to the last edge of the square
wave, and nanovolts after the held inputs. The rest_mv figures are listed
below, given here in uV. Those marked * are from the sign-off runs of this
landing (the corners of CI, section 5.2), and the others from runs of this
landing made by the `run_bench.sh` command of section 5.3 without
`APF_REST_STEP`, with BENCH_ARGS, CORNER and the filter's files set for
each run.

| filter | stimulus | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| I | `sine` | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 | 20.0* | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 |
| I | `square` | 1.8* | 2.2 | 1.2 | 2.6 | 1.9* | 2.1* | 1.0 | 2.3 | 1.3 | 2.1 | 1.2 |
| I | `high` | 0.0067* | 0.0072 | 0.0037 | 0.0069 | 0.0058* | 0.0073* | 0.0062 | 0.0080 | 0.0070 | 0.0069 | 0.0055 |
| I | `low` | 0.0028* | 0.0065 | 0.0049 | 0.0060 | 0.0049* | 0.0063* | 0.0056 | 0.0069 | 0.0042 | 0.0051 | 0.0040 |
| II | `sine` | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 | 20.0* | 20.0 | 20.0 | 20.0 | 20.0 | 20.0 |
| II | `square` | 1.9* | 2.2 | 1.2 | 2.6 | 1.9* | 2.2* | 1.1 | 2.3 | 1.3 | 2.2 | 1.2 |
| II | `high` | 0.0034* | 0.0061 | 0.0056 | 0.0076 | 0.0068* | 0.0056* | 0.0064 | 0.0057 | 0.0058 | 0.0072 | 0.0075 |
| II | `low` | 0.0055* | 0.0075 | 0.0064 | 0.0065 | 0.0090* | 0.0049* | 0.0046 | 0.0062 | 0.0059 | 0.0076 | 0.0053 |

### 5.6 VC below its tuned value

A filter whose VC sits below its tuned value has a larger R_M, the state
in which the XP loop of the earlier conveyor lost its margin (review case
F1). The bench was run with every row of the VC table lowered by 15 mV and
by 60 mV, on both filters at tt, ss_hot and ff_cold, and lowered by 200 mV
with `high` on filter I at the same corners. The lowered tables were
written and the runs made on this landing by the commands below, with
DELTA in volts and BENCH_ARGS, CORNER and the filter's files set as in
section 5.3.

    awk -v d=DELTA 'BEGIN {FS = OFS = "\t"} /^#/ || $1 == "cell" {print; next} {printf "%s\t%s\t%.4f\n", $1, $2, $3 - d}' benches/apf_vc.tsv > build/study/vc_low.tsv
    APF_VC_TABLE=$PWD/build/study/vc_low.tsv APF_START_LIB=$PWD/benches/apf_start.lib benches/study/run_bench.sh rest CORNER FILTER build/xschem/FILTER.spice build/xschem/fdccii.spice netlist/rmres.spice netlist/structures/cap5p.spice

The rest_mv figures are listed below in uV.

| filter | stimulus | 15 mV, tt | 15 mV, ss_hot | 15 mV, ff_cold | 60 mV, tt | 60 mV, ss_hot | 60 mV, ff_cold |
|---|---|---|---|---|---|---|---|
| I | `high` | 0.0064 | 0.0071 | 0.0064 | 0.0078 | 0.0089 | 0.0053 |
| II | `high` | 0.0050 | 0.0079 | 0.0068 | 0.0081 | 0.0078 | 0.0046 |
| I | `low` | 0.0028 | 0.0064 | 0.0043 | 0.0016 | 0.0069 | 0.0044 |
| II | `low` | 0.0067 | 0.0066 | 0.0072 | 0.0072 | 0.0057 | 0.0065 |
| I | `square` | 5.7 | 4.5 | 7.7 | 48.7 | 24.7 | 87.5 |
| II | `square` | 5.8 | 4.6 | 7.9 | 49.9 | 25.0 | 89.1 |

With VC 200 mV low, `high` on filter I reads 1.31 uV (tt), 0.024 uV
(ss_hot) and 3.58 uV (ff_cold). Every run comes to rest. The square wave
reads more as VC falls because the all-pass response to an edge decays
more slowly with the larger R_M. At ff_cold with VC 60 mV low, the
high-passed VOUT of filter I falls from 79 uV to 88 uV at the start of each
of the four windows to under 1 uV at its end without a change of sign,
which is a decay and not ringing, and XP moves by 0.24 uV. VC above its
tuned value was not run.

## 6. Study stand-in

The ideal conveyor `benches/study/fdccii_ideal.spice` follows the port
relations of the reference without Zn, V(XP) = V(Y1) - V(Y2) + V(Y3),
V(XN) = -V(Y1) + V(Y2) + V(Y4), and a current out of ZP equal to the current
out of XP. It is built from B, E, G and H sources and is for study benches
only. Its parameters are listed below.

| parameter | meaning | default |
|---|---|---|
| rxp, rxn | series output resistance of XP and XN | 1 ohm |
| fbp, fbn | first-order pole of the XP and XN voltage paths (0 for none) | 0 |
| fa | first-order pole of the ZP current copy (0 for none) | 0 |
| rzp | ZP output resistance, to mid-supply | 1 Gohm |

The study cells `benches/study/apf_inv_ideal.spice` and
`apf_ninv_ideal.spice` are written by `benches/study/gen_apf_ideal.tcl`.
They hold the conveyor connected as in section 5.2 of the architecture, R_M
of sg13_hv_nmos unit fingers (W 3.6 um, L 0.72 um, one instance each) in P
parallel strings of S in series, and C of cap_cmim units (9.08 um square)
from ZP to VSS. The options of the generator are listed below.

| option | default | meaning |
|---|---|---|
| -series, -parallel | 3, 2 | fingers in series and in parallel |
| -units | 40 | grounded units on ZP |
| -upper, -lower | 0, 0 | divider units, ZP to RG and RG to VSS |
| -rdc | 1e9 | ideal DC path from VC to RG when there is a divider |
| -rmres, -ib | 0, 5u | `pseudo` or `servo` takes R_M, the divider and the gate's DC path from a `rmres` subcircuit of `gen_rmres.tcl` (sections 5 and 7 of `doc/linearity_study.md`), with -ib feeding the servo on the ideal conveyor. `servo` serves both servos of `gen_rmres.tcl` (`-dc linear` and `-dc servo`) |
| -rxp -rxn -fa -fbp -fbn -rzp | as the conveyor | conveyor parameters |
| -linear | none | a linear resistor in place of the fingers |
| -outpoles | none | two equal poles after XN, outside the loop |
| -style | schematic | `extracted` writes one flat cell, renumbered and renamed |
| -conveyor | ideal | `transistor` instantiates the `fdccii` schematic with its IBIAS pin, and its IBS pin on the servo's IB (`-rmres servo`) or on VSS, and writes `fdccii_start.spice` (node sets and `.option klu`), which is given to `run_bench.sh` as the last file |
| -tunable | 0 | 1 makes R_M a linear conductance of 0.1 mS per volt of VC |
| -lead | 0 | cmim units from XP to XN, which the `ac` bench does not count in C |
| -filters, -out | inv ninv, beside the script | cells and folder |

The committed cells use the defaults, which put the tuned VC at 3.23 V at
ss_hot. A study run is started as below, with the corner named as in the
limits files.

    benches/study/run_bench.sh ac tt apf_inv benches/study/fdccii_ideal.spice benches/study/apf_inv_ideal.spice

The filter schematics of the all-pass filter datasheet run on the same
benches. Their netlist is joined from the cell, the conveyor, `rmres`, the
5 pF array and the start values `benches/study/apf_start.spice` (node sets
of the conveyor under `xdut.xcc` and `.option klu`), as below.

    make schematics
    benches/study/run_bench.sh ac tt apf_inv build/xschem/apf_inv.spice build/xschem/fdccii.spice netlist/rmres.spice netlist/structures/cap5p.spice benches/study/apf_start.spice

`run_bench.sh` stops a run after `TIMEOUT` seconds (1800 by default) and
exits 124. The script writes a header with the corner's `cornerMOShv` and `cornerCAP`
sections (`cap_typ` unless CAP is set), the temperature and vdd, joins the
files into the netlist, copies the kit's `.spiceinit` and runs the bench in
`build/study/BENCH_CELL_CORNER`. The words of `BENCH_ARGS` follow the cell
on the bench's command line and join the folder's name after BENCH, so the
four stimuli of `rest` run side by side (`BENCH_ARGS=sine` runs in
`build/study/rest_sine_CELL_CORNER`).

## 7. Figures on the stand-in

The figures of the committed cells (plain NMOS resistor, 3 in series and 2
in parallel) are listed below, each made by the `run_bench.sh` command of
section 6 with the bench and corner named in its row. Filter II gives the
same figures as filter I to all printed digits.

| corner | vc_f0 | gain_max_db | gain_min_db | phase_swing_deg | f0_rc_error_pct | thd_db | idd_ua |
|---|---|---|---|---|---|---|---|
| tt | 3.047 V | -0.0001 | -0.030 | 166.10 | +0.45 | -23.1 | 10.0 |
| ff_cold | 2.918 V | -0.0001 | -0.030 | 166.10 | +0.46 | -20.7 | 10.0 |
| fs_cold | 2.956 V | -0.0001 | -0.030 | 166.10 | +0.46 | -20.9 | 10.0 |
| ss_hot | 3.235 V | -0.0001 | -0.029 | 166.10 | +0.45 | -26.4 | 10.0 |

With a divider of 23 over 17 units and 30 grounded units
(`gen_apf_ideal.tcl -units 30 -upper 23 -lower 17`, k = 1.15), thd_db is
-55.2 at tt, -56.5 at ff_cold, -55.6 at fs_cold and -54.7 at ss_hot, and
f0_rc_error_pct is -0.04% to -0.06%.

The ngspice time of one run on the stand-in is about 0.3 s for `ac`, 0.7 s
for `thd` and 0.2 s for `dc`.

## 8. Hand checks

The hand checks are listed below. Each is a case of
`tests/test_filter_benches.sh`, which prints the figures in
`build/tests/filter_benches`.

| check | hand value | bench value |
|---|---|---|
| all-pass, linear 5 kohm, 40 units of 125.1224 fF, phase of filter I at 1, 11, 21 MHz | -17.875, -119.939, -146.308 deg | -17.871, -119.929, -146.302 deg |
| same, filter II | 162.125, 60.061, 33.692 deg | 162.129, 60.071, 33.699 deg |
| same, largest gain error | 0 dB | 0.003 dB |
| tuned VC of the linear fixture, 0.1 mS/V and 5 pF | 2.0 V | 2.0004 V |
| tuned VC with ZP pushed 0.21 V off at f0 (42 uA into ZP) | 2.1 V | 2.1009 V |
| C with 36 grounded units and a divider of 4 over 3 | 125.1224 fF x (36 + 12/7) = 4.71890 pF | 4.7189 pF |
| THD, 100 mV at XN, c2 = 0.2, c3 = 4 | -37.246 dB | -37.249 dB |
| phase swing with two 40 MHz poles after the output | 274.384 deg | 274.383 deg |
| R_M of the drawn and renamed cells, tuned with 4.71890 pF | 5 kohm x 5 pF / 4.71890 pF = 5297.8 ohm | 5295.95 ohm |
| supply current, 33 kohm and 66 kohm from VDD | 3.3 V / R + 10 uA = 110 uA, 60 uA | 110.001 uA, 60.0008 uA |
| offset, VOUT 5 mV above and below REF | +5 mV, -5 mV | +5 mV, -5 mV |
| gain with a 20 MHz pole after the output | -0.0001 dB at 100 kHz, -3.0103 dB at 20 MHz | -0.0002 dB, -3.0263 dB |
| gain with a zero at 2 MHz and a pole at 4 MHz, gain 1/2 | -6.0125 dB at 100 kHz, -0.1271 dB at 20 MHz | -6.0126 dB, -0.1424 dB |
| f0 error with 0.1, -0.1 and 0 times the XP current added into ZP | +10 %, -10 %, 0 % | +10.15 %, -9.90 %, +0.12 % |

The unit value 125.1224 fF is 1.5 fF/um^2 times 82.45 um^2 plus 0.04 fF/um
times 36.32 um of perimeter (cap_typ), and `make study-cmim_unit` prints
125.122 fF. In the linear fixture `tests/cases/filter/tunable_linear.spice`
the output stage adds c2 x^2 + c3 x^3 to x = v(XN) - REF, so a 100 mV
fundamental gives 1 mV of second and 1 mV of third harmonic on a 103 mV
fundamental. With the two output poles the search sets the all-pass pole
fp so that 2 atan(f0/fp) + 2 atan(f0/40 MHz) = 90 deg, which gives
fp = 8.776 MHz and a phase of -276 deg at 60 MHz.

The cells of `tests/cases/filter/known_cells.spice` hold R_M as two
sg13_hv_nmos fingers in parallel with the gate held at VC. Their channel charges
the AC-grounded gate, which sits the measured f0 0.12 % above f0_rc without
any copied current and takes about 0.016 dB from the all-pass at 20 MHz.
The gain cases allow 0.03 dB and the f0 cases 0.25 points for that.

## 9. Tests

`tests/test_filter_benches.sh` runs in about 20 s. Every case reads a table
without rows unless it names its own, so the committed table reaches none
but table_committed. Its cases are listed below.

| case | content | passes when |
|---|---|---|
| allpass_hand_inv, allpass_hand_ninv | linear 5 kohm on the stand-in | phase within 0.05 deg and gain within 0.005 dB of the formula |
| tune_inv_tt, tune_inv_ss_hot, tune_inv_ff_cold, tune_ninv_tt | committed cells | vc_f0 within 1% of the first sign change of a 10 mV sweep of VC |
| hand_vc_inv, hand_vc_ninv | linear fixture | vc_f0 within 0.1% of 2.0 V |
| rail_inside, rail_outside, rail_outside_ninv | 38 uA and 42 uA into ZP (0.19 V and 0.21 V off at f0), filter I and II | vc_f0 at 2.0 V and 2.1 V |
| double_c | 80 grounded units | vc_f0 above 3.3 V (3.43 V) or 9.9 |
| unreached | 320 grounded units | vc_f0 = 9.9, other figures `failed`, exit 0 |
| wrap_swing | two 40 MHz poles after the output | phase_swing_deg within 1 deg of the hand value |
| drawn_c_pf, renamed_c_pf | 36 grounded units and a divider of 4 over 3, as a hierarchical schematic and as a flat, renumbered netlist with x3_a1 style nets, dummies and a parasitic capacitor | c_pf within 0.1% of 4.71890 pF |
| drawn_rm_ohm, renamed_rm_ohm | the same cells | rm_ohm within 0.2% of 5297.8 ohm |
| renamed_vc_f0 | the same cells | equal within 0.01% |
| idd_33k, idd_66k | `supply_linear.spice` with 33 kohm and 66 kohm from VDD | idd_ua within 0.01 uA of 110 and 60 |
| offset_plus, offset_minus, offset_ninv_plus | linear fixture with VOUT shifted by +5 mV and -5 mV | offset_mv within 0.001 mV of +5 and -5 |
| gain_pole_max, gain_pole_min, gain_lead_max, gain_lead_min | `known_cells.spice` with a falling and a rising output network | within 0.03 dB of the hand values of section 8 |
| f0_copy_plus, f0_copy_minus, f0_copy_zero | `known_cells.spice` with 0.1, -0.1 and 0 times the XP current added into ZP | f0_rc_error_pct within 0.25 points of +10, -10 and 0 |
| thd_known, thd_clean | linear fixture with and without c2 and c3 | -37.246 dB within 0.05 dB, and below -80 dB |
| k_divider, k_plain | linear fixture with 4 pF over 3 pF at RG, and with RG on VC | k_gate within 0.1% of 8/7, and 0 |
| table_right, table_ninv_right | committed cells at tt, row at the full search's VC to six digits | VC within 1 uV of the full search, at most 10 probes, no fallback |
| table_off | row 0.1 V above | fallback message, 28 probes, VC of the full search |
| table_no_row | rows of other cells and corners only | "no row" message, 26 probes, VC of the full search |
| table_above_inside, table_below_inside, table_above_outside, table_below_outside | row 19 mV and 21 mV above and below | the window within 1 uV in at most 12 probes, the fallback with 28 |
| table_row_first, table_row_last | the wanted row first and last among others | as table_right |
| table_rail, table_thd, table_thd_db | row at rail_outside's VC (the Zp margin as the edge), and the `thd` bench with thd_known's row | as table_right, and thd_db as printed by thd_known |
| table_garbled_*, table_twice_up_*, table_twice_down_* | a row of another cell cut short, and two unequal rows for the cell in both orders, for each bench | non-zero exit, no figure, a message naming the table line |
| table_missing | no table file | non-zero exit, no figure |
| table_committed | `APF_VC_TABLE` unset, a cell without a row | the committed table is read, 26 probes, and names its generator |
| generator | `gen_apf_vc.sh` on both committed cells at tt and ss_hot | the rows equal the full searches' vc_f0, and the start library holds one section for each cell and corner |
| generator_unreached, generator_missing | 320 grounded units, a missing netlist file | non-zero exit, no table |
| dc_nominal | linear fixture, row at the full search's VC | as table_right |
| dc_stale_inside_plus, dc_stale_inside_minus, dc_stale_outside_plus, dc_stale_outside_minus | row 1.9 mV and 2.1 mV below and above the tuned VC | within 1 uV, and refused with the stale message |
| dc_sample | `SEED=3`, row at 2.2 V, 38 uA into ZP | vc_f0 = 2.2, probes = 0, one analysis in the log, offset_mv within 0.1% of 172.727 |
| dc_sample_no_row | `SEED=3`, no row | fallback message, 26 probes, VC of the full search |
| dc_sample_search | `SEED=3`, `APF_SAMPLE_SEARCH=1`, row at 2.01 V | a search from the row, VC within 1 uV of the full search in at most 12 probes |
| dc_seed_x, dc_seed_0, dc_seed_-1, dc_seed_unset | `SIGNOFF_SEED` not a sample number, or unset | non-zero exit, no figure, a message naming SIGNOFF_SEED |
| missing_ac, missing_thd, missing_dc | no netlist file | non-zero exit, no figure |
| garbled_ac, garbled_thd, garbled_dc | netlist cut inside a .subckt | non-zero exit, no figure |
| garbled_card_ac, garbled_card_thd, garbled_card_dc | one finger card cut short | non-zero exit, no figure |
| no_fingers | linear resistor in place of the fingers | `ac` exits non-zero, no figure |

`tests/test_rest_bench.sh` runs the `rest` bench at tt on the stand-ins of
`tests/cases/filter/rest/rest_cells.spice`, in about 8 s. They are the
linear filters of section 8 (0.1 mS per volt of VC, 5 pF, f0 at VC = 2 V)
with XP as an unloaded copy of the conveyor's port, so a sine planted on
XP or VOUT stays out of the loop. The planted sine is at 50 MHz, where the
high-pass passes 25 / sqrt(626) = 0.99920, so P mVpp after the high-pass is
planted as P / 0.99920 mVpp, and its edges are raised cosines of 40 ns. The
cases are listed below.

| case | content | passes when |
|---|---|---|
| quiet_inv_*, quiet_ninv_* | no ripple, each stimulus, filter I and II | every figure below 0.1 mV (0.020 mV for `sine`, 0.0016 mV for `square`, under 1e-9 mV held) |
| past_limit, inside_limit | 1.1 mVpp and 0.9 mVpp on VOUT, `high` | rest_mv within 2 % of 1.1 and 0.9, and on its side of 1 mV |
| vout_larger, xp_larger | 1.1 mVpp on VOUT and 0.5 mVpp on XP, and the reverse on filter II | rest_mv is the larger, each figure within 2 % of its hand value |
| window_inside_high, window_inside_square | 1.1 mVpp from 1.06 us to 1.44 us on VOUT, and from 2.8 us to 3.0 us on XP | rest_mv within 2 % of 1.1 |
| window_outside_high, window_outside_square, window_first_period_square, window_outside_sine | 1.1 mVpp from 0.2 us to 0.8 us, from 2.02 us to 2.22 us, from 0.3 us to 0.5 us, and from 0.1 us to 0.9 us | every figure below 0.1 mV |
| missing_netlist, no_xp, unknown_stimulus, no_stimulus | no netlist file, a cell without XP, stimulus `step`, no stimulus | non-zero exit, no figure, a message naming the fault |
| op_fails | a cell whose operating point has no solution with VIN 50 mV or more above REF, `high` | non-zero exit, no figure, the failed transient named |
| garbled_no_data, garbled_cut, garbled_nan, garbled_short_row, garbled_silent | an ngspice that runs the real one and then deletes the data file, cuts it to 1000 rows, puts nan in a row or drops the last column of the last row, and one that runs nothing | non-zero exit, no figure, a message naming the fault |

The planted figures come out as 1.0986 mV, 0.8989 mV and 0.4994 mV for
1.1 mV, 0.9 mV and 0.5 mV, 0.13 % low, and 1.1025 mV and 1.1026 mV with
the raised-cosine edges inside the window.

`tests/test_filter_figures.tcl` checks the arithmetic of the benches
without a simulator, in well under a second. Its cases are listed below.

| cases | content |
|---|---|
| extremes_rising, extremes_falling, peak_first, dip_first | least and greatest gain with the extremes in both orders and at both band edges |
| spike_past_edge, spike_inside_edge | a 5 dB point just past and just inside 20 MHz |
| swing_past_180, swing_filter_ii | phase swing of 250 deg (lagging) and 167 deg (leading) |
| crossing_down, crossing_up, crossing_first_of_two, crossing_none | f0 from a falling and a rising Re(H), the first of two crossings, none |
| harmonic_*, thd_second_larger, thd_third_larger | harmonics of a set waveform, the larger of the two either way |
| harmonics_part_period, thd_no_fundamental, thd_garbled | refused input |
| series_low_first, series_high_first, bridge | network conductance of unequal fingers in both orders and of an unbalanced bridge (1.4 mS) |
| dummies_left_out, merged_output, no_finger_path, inner_node_shared, no_xp | finger search |
| divider_*, units_*, unit_to_other_net, no_units_on_zp | C with the divider in both orders, unit sorting and refusals |
| units_m, units_m_zero, units_m_text, finger_m, own_subckt_m, own_subckt_plain | m= on units, fingers and own subcircuits |
| table_inv_tt, table_ninv_tt, table_inv_ss_hot, table_no_row, table_no_cell, table_row_first, table_row_last, table_ends | rows of the VC table, comments and blank lines, 0 V and 5 V |
| table_second_row_low_first, table_second_row_high_first | two unequal rows for one cell and corner, either order, refused |
| table_missing, table_empty, table_no_header, table_header_spaces, table_short_row, table_long_row, table_nan_row, table_inf_row, table_spaced_row, table_text_vc, table_vc_above, table_vc_below, table_garbled_other_row | refused tables |
| start_sections, start_section_found, start_section_missing, start_no_file | sections of the start library, a missing section and a missing library (no section, a note) |
| start_twice, start_nested, start_no_endl, start_outside, start_garbled_value, start_stray_endl | refused start libraries |
| raw_kept, raw_value, raw_count, raw_value_text, raw_value_nan, raw_no_cell, raw_missing, start_lines | nodes kept from an ascii raw file of one operating point, refused raw files, and the lines of a section |
| rest_swing_first_larger, rest_swing_last_larger, rest_swing_outside, rest_swing_edges, rest_swing_flat | swing of the `rest` bench over two windows, the larger in either, a bump outside both, rows on the window edges (inside) |
| rest_swing_nan, rest_swing_short_row, rest_swing_empty_window | refused data |
| finite_numbers, value_finite, value_nan, value_inf, value_missing, figure_nan, figure_inf, thd_nan_fundamental, columns_inf | numbers that are not finite (nan, inf, 1e400) refused as values read, as figures printed and in a data file |

The renamed netlist keeps its dummies on VSS and leaves out pre_layout=0,
because both change the circuit. The kit's pre_layout=0 of an extracted
finger shortens the overlap length, which moved R by 0.01% on the stand-in.

## 10. Level of R_M

### 10.1 Bench

The `rmres_level` bench (`benches/rmres_level.tcl CELL [FILTER]`) shows
how far R_M of `rmres` moves with the DC level of the filter input. In a
filter held at DC with its input at REF + d, both ends of R_M sit at
REF + d and ZP at REF + 2 d, and the level pair of the servo should keep
R_M where it is at REF. The bench drives the cell alone in that state and
reads R_M from one operating point at each of d = -100, -50, 0, +50 and
+100 mV, changing the three sources with `alter` between them. It runs
under signoff as `rmres_shift` does, with VC from the row of FILTER
(`apf_inv` unless given) in the table of section 2.2, and its deck carries
`.option klu rshunt=1e12` as the filter decks do. The cell must have the
ports A B ZP RG VC REF IB VDD VSS, which are connected as listed below.

| pin | bench connection |
|---|---|
| A (XN) | REF + d + 1 mV |
| B (XP) | REF + d - 1 mV |
| ZP | REF + 2 d |
| RG | open, read |
| VC | the table's row for FILTER at the corner |
| REF | VDD/2 |
| IB | 5 uA from the VDD node |
| VDD | `$SIGNOFF_VDD` |
| VSS | 0 V |

R at each level is 2 mV over the current into A. The figures are listed
below.

| figure | unit | content |
|---|---|---|
| vc | V | VC of the table's row |
| r_ref_ohm | ohm | R at d = 0 |
| r_high_pct | % | 100 (R(+100 mV) / R(0) - 1) |
| r_low_pct | % | the same at -100 mV |
| r_level_pct | % | of the four changes at +/-50 mV and +/-100 mV, the one of largest magnitude, with its sign |
| rg_slope | V/V | (RG(+100 mV) - RG(-100 mV)) / 0.2 V, the DC follow of the gate |

The stretch row `rm_level` of `signoff/apf_inv.toml` holds r_level_pct
within -5 % to +5 % at every corner. The bench exits 1 with a message and
prints no figure when the cell's ports are not those above (in any case),
the table has no row for the corner, the netlist is missing or cut short,
an operating point fails, ngspice prints no finite number for a level, or
an R is not positive.

### 10.2 Figures of the schematic

The runs of this section were made on the first build of the level pair
(on A, with equal tails). The figures of the servo as built, from the
sign-off run at every corner, are in All-pass filters apf_inv and apf_ninv,
section 7 (2.27 % at tt and 3.27 % at ff_cold).

`netlist/rmres.spice` was run at tt and ff_cold by the command below, in
a folder holding the kit's `.spiceinit` and a header written as
`run_bench.sh` writes it (section 6), with the corner and header set for
each run.

    PDK=ihp-sg13g2 SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=netlist/rmres.spice SIGNOFF_VDD=3.3 SIGNOFF_CORNER=tt tclsh benches/rmres_level.tcl rmres apf_inv

The results are listed below. The changes at +/-50 mV are read from the
deck's log. The wall time spans three runs of each corner on one core,
beside other work on the machine.

| corner | vc | r_ref_ohm | -50 mV | +50 mV | r_low_pct | r_high_pct | r_level_pct | rg_slope | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.84788 V | 4313.942 | +1.291 % | -0.436 % | +2.3143 | +1.5662 | +2.3143 | 1.18000 | 6.0 s to 7.8 s |
| ff_cold | 2.76663 V | 4329.236 | +2.177 % | -0.797 % | +3.9482 | +2.5053 | +3.9482 | 1.17302 | 4.8 s to 7.8 s |

R_M is least near +50 mV and rises to either side, most below REF, so
r_level_pct is the low side at both corners. Each of the five operating
points ends in dynamic gmin stepping, which takes nearly all of the run
time.

A separate deck of the same measurement, with an ngspice `foreach` over
the levels and no shunt, gave R = 4322.05 ohm at REF and 4428.19 ohm at
+100 mV on `rmres` at ff_cold and VC = 2.76663 V. The bench's deck without
the shunt gives 4322.05 ohm and 4428.27 ohm. The shunt loads the servo's
inner nodes and holds RG 0.28 mV lower, which puts R 0.17 % higher at REF
and 0.21 % higher at +100 mV, because R_M moves by 0.67 % per millivolt
of RG at this corner. r_high_pct and r_low_pct move by 0.05 and 0.08
points with it.

### 10.3 Tests

`tests/test_rmres_level.sh` runs the bench at tt on the stand-ins of
`tests/cases/filter/level`, B-source resistors between A and B whose value
depends on the level, in about 1 s. Its cases are listed below.

| case | content | passes when |
|---|---|---|
| hand | R = 5 kohm (1 + 0.2 x + x^2) with x = V(A) - REF, RG moved by 0.6 (V(A) - REF) + 0.1 (V(ZP) - REF) | r_high_pct and r_low_pct within 0.01 of +3.01939 and -1.01980, r_ref_ohm within 0.1 ohm of 5001.005, rg_slope 0.8 |
| inside_high, past_high, inside_low, past_low | R = 5 kohm (1 + 0.4 m +/- c m^2) with m the mean of A and B less REF | r_level_pct within 0.001 of +4.99, +5.01, -4.99 and -5.01 |
| high_larger_up, high_larger_down | +4.99 % against -3.01 %, -4 % against +2 % | r_level_pct is the +100 mV figure |
| low_larger_down, low_larger_up | -5.01 % against +2.99 %, +4 % against -2 % | r_level_pct is the -100 mV figure |
| middle | +8 % at +50 mV, +/-1 % at +/-100 mV | r_level_pct within 0.001 of 8 |
| missing, garbled, ports, no_row | no netlist file, a netlist cut inside `rmres`, `rmres` without REF, a corner without a row | non-zero exit, no figure |
| no_op, reversed, no_value, nan_value | no operating point above +75 mV, a current of the wrong sign, an ngspice that drops the value at REF or prints it as nan | non-zero exit, no figure, a message naming the fault |

The shunt on A draws 1.65 pA against 400 nA through R, so r_ref_ohm reads
5000.984 ohm on the hand stand-in, 4 ppm under the hand value.
