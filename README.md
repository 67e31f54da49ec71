# KUMA

## 1. Design

KUMA is a Tcl package for Magic 8.3 that tiles four hand-drawn leaf cells into
matched device structures on IHP SG13G2: pairs, mirrors, MIM capacitor arrays
and guard rings. Every device is built from one unit finger (sg13_hv, W 3.6 um,
L 0.72 um), so ratios are set by unit counts and matching comes from the
placement pattern. The package writes the layout, a LEF abstract, a structural
netlist and a structure list for each structure.

The leaf cells in `leaf/` are the only drawn layout. Everything under `build/`
is generated from source and is never committed.

Some generated sources are committed because other tools read them in place:
the structure netlists, `netlist/rmres.spice`, the xschem symbols,
`xschem/rmres.sch`, `xschem/fdccii.sch`, the filter schematics
`xschem/apf_inv.sch` and `xschem/apf_ninv.sch`, the study cells
`benches/study/apf_*_ideal.spice` and the sizing table. Each names its
generator in its first lines. `make all` rebuilds them under `build/`, and
sign-off compares every one with its committed copy.

## 2. Tools

The flow uses Magic, KLayout (with its Python module in `$PYTHON_EXE`), netgen,
ngspice and tclsh, and the ihp-sg13g2 kit under `$PDK_ROOT`. The sign-off tool
is the installed command `signoff`, which the project needs and does not
include. It runs the kit's DRC, LVS, extraction and the project's benches
against the specification. Only a run whose last line is SIGNOFF PASS is
signed off.

Magic is started with the kit's rcfile in place of `-T sg13g2`, because the
rcfile loads the technology and the kit's settings together:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc blocks/kuma_structs.tcl

## 3. Commands

Two commands serve a fresh machine. The first installs the Debian packages
that the flow uses, builds every layout and netlist from source and runs
`signoff run` on the default design (`kuma`, the structure library). The
second runs the tests.

    make signoff
    make test

`make signoff CELL=NAME` runs sign-off on another configuration in `signoff/`,
`make ringcheck` runs the guard-ring check alone on the last build, and
`make sizing` rewrites the unit-finger table that `kuma::size` reads.
`make study-NAME` runs the study deck `benches/study/NAME.sp` at its own
corner, and `make corners-NAME` runs it at every corner of
`signoff/apf_inv.limits.toml`.

## 4. Structures

The package commands are listed below.

| command | builds |
|---|---|
| `kuma::pair` | two matched devices in one row, ABBA or ABAB, with dummies, optionally built of strings of fingers in series (`-series`; `-nf` counts the fingers of each device) |
| `kuma::mirror` | a mirror whose branches hold unit counts in a ratio, optionally interdigitated, series-stacked (`-series`) or as the common-gate row of a cascode (`-cascode`) |
| `kuma::resistor` | a triode MOS resistor row, units of fingers in series (`-series`) and in parallel (`-units`) |
| `kuma::caparray` | cap_cmim units of one or more capacitors in a common-centroid array inside a ring of dummy units, with nets that may only be a top plate (`-toponly`) |
| `kuma::guard` | a closed ptap ring around one pair, mirror or resistor, tied to VSS |
| `kuma::stack` | a block of parts in a column, joined by a Metal3 spine whose tracks end at their last strap (a pin at the nearer block edge), with Metal4 supply rails |
| `kuma::lef` | a LEF abstract of a built cell |
| `kuma::size` | R_M series and parallel counts and the bootstrap divider from the all-pass target (`doc/sizing.md`) |

The structures are listed once, in `blocks/structures.tcl`, from which
`blocks/kuma_structs.tcl` builds them and `netlist/structures.tcl` and the
Makefile take their names. The table below and the cells of
`signoff/kuma.toml` are compared with that list by
`tests/test_structure_list.sh`. Every pair, mirror and resistor row sits in
its own ptap ring.

| cell | command | content |
|---|---|---|
| ypair | pair | hv_nmos, 16 fingers a device, ABBA, one dummy a side |
| ypair4 | pair | hv_nmos, 4 fingers a device, ABBA, one dummy a side |
| npair_abab | pair | hv_nmos, 4 fingers a device, ABAB, two dummies a side |
| ppair | pair | hv_pmos, 4 fingers a device, ABBA, one dummy a side |
| ypairs4 | pair | hv_nmos, 16 fingers a device in strings of four in series, ABBA, one dummy a side |
| zmir | mirror | hv_pmos, {1 1 1}, interdigitated, diode unit between the outputs |
| nmir12 | mirror | hv_nmos, {1 2}, interdigitated |
| smir4 | mirror | hv_pmos, {1 1}, four fingers in series, diode unit split around the output |
| cmir | mirror | hv_nmos, {1 1}, cascode row |
| rtest | resistor | hv_nmos, two units of two fingers in series |
| cap5p | caparray | 40 units, 5 pF |
| capdiv | caparray | divider of 4 and 3 units |
| tblock | stack | nmir12, ypair4 and cap5p, checked against `xschem/tblock.sch` |
| rmres_r | resistor | hv_nmos, the triode row of R_M, counts from `kuma::size` |
| rmres_div | caparray | the gate divider of R_M, counts from `kuma::size` |
| rmres_sp | pair | hv_nmos, 32 fingers a device in strings of sixteen in series, ABAB, the gate servo pair of R_M |
| rmres_sq | pair | hv_nmos, 10 fingers a device in strings of five in series, ABAB, the servo's level pair (B against REF) |
| rmres_sa | mirror | hv_pmos, {16 1}, two fingers in series, the servo's copy of the VC side to RG |
| rmres_sb | mirror | hv_pmos, {16 1}, two fingers in series, the servo's copy of the RG side to M |
| rmres_nm | mirror | hv_nmos, {1 1}, eight fingers in series, the servo's sink from RG |
| rmres_st | mirror | hv_nmos, {8 5 4}, two fingers in series, interdigitated, the servo tails at 5/8 and 4/8 of IB |
| rmres | stack | the bootstrapped R_M of the filters (`doc/linearity_study.md`), checked against `xschem/rmres.sch` |

## 5. Blocks

The conveyor `fdccii` is the first block at transistor level. Its
schematic `xschem/fdccii.sch` is typed out by `xschem/make_fdccii.tcl` from
the device table that the plan `doc/fdccii.md` explains, and every group of
that table is one of the structures above.

The filter schematics `xschem/apf_inv.sch` and `xschem/apf_ninv.sch` are
typed out by `xschem/make_apf.tcl` from one part list, which the filter
datasheet `doc/apf.md` lists. They hold the conveyor, `rmres`, the 5 pF
array `cap5p` and a lead of five cmim units, and
`tests/test_apf_schematic.sh` compares their netlists with that list
through `tools/apf_check.tcl`.

`signoff/apf_inv.toml` and `signoff/apf_ninv.toml` include the locked
limits of each filter and run the filter benches `ac`, `thd` and `dc`
(`benches/apf_*.tcl`) at every corner, with 40 mismatch samples at every
corner for the offset row. Both also run the rest bench
(`benches/apf_rest.tcl`), with the input held 100 mV above and below REF
and the 1 MHz square wave at tt, ss_hot and ff_cold and the 100 kHz sine at
ff_cold. `signoff/apf_inv.toml` also holds the
conveyor's benches (`benches/fdccii_*.sp`), the gate-shift bench of
`rmres` (`benches/rmres_shift.tcl`) and its level bench
(`benches/rmres_level.tcl`). Until the
layouts exist, every row is judged on the schematic netlists, and CI runs
both configurations whole and prints the wall time of each run.

The filter benches start from the committed table of tuned VC
`benches/apf_vc.tsv` and the start library `benches/apf_start.lib`, both
written by one command from the netlists that sign-off judges. After a
change to the filter, the conveyor or `rmres`, they are rewritten as below
(about 4 minutes on 8 cores, and 16 minutes when the start values no longer
fit the netlists), and the nominal `dc` run fails while the table is stale.

    make schematics
    JOBS=8 benches/gen_apf_vc.sh benches/apf_vc.tsv build/xschem/apf_inv.spice build/xschem/apf_ninv.spice build/xschem/fdccii.spice netlist/rmres.spice netlist/structures/cap5p.spice benches/study/apf_start.spice

## 6. Open items

Every specification row, cell and fault that is not yet built or met is a row
of `signoff/pending`, which CI prints. No release is cut while it holds a row.
