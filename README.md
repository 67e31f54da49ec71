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

`make signoff CELL=NAME` signs off another configuration in `signoff/`, and
`make ringcheck` runs the guard-ring check alone on the last build.

## 4. Structures

The structures built by `blocks/kuma_structs.tcl` are listed below. Each sits
in its own ptap ring.

| cell | device | fingers a device | pattern | dummies at each end |
|---|---|---|---|---|
| ypair | hv_nmos | 16 | ABBA | 1 |
| ypair4 | hv_nmos | 4 | ABBA | 1 |
| npair_abab | hv_nmos | 4 | ABAB | 2 |
| ppair | hv_pmos | 4 | ABBA | 1 |

## 5. Open items

Every specification row, cell and fault that is not yet built or met is a row
of `signoff/pending`, which CI prints. No release is cut while it holds a row.
