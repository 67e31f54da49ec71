# Leaf cells

## 1. Design

Four cells in `leaf/` are the only drawn layout of KUMA. Every structure is
tiled from them, so a device ratio is a unit count and matching comes from
placement. Each leaf passes the kit's DRC deck on its own in
`signoff run signoff/kuma.toml`.

The cells are listed below with their drawn extent (Magic units of 10 nm in
the files, um here).

| cell | content | extent (um) | pins |
|---|---|---|---|
| hvn_unit | one sg13_hv_nmos finger, W 3.6, L 0.72, with a substrate tie strip below it | 1.40 x 8.60 | S, G, D, B |
| hvp_unit | one sg13_hv_pmos finger, W 3.6, L 0.72, in its own NWell slice with a well tie strip below it | 2.64 x 9.22 | S, G, D, B |
| tap_unit | ptap strip segment (thick-oxide substrate diffusion), one contact | 0.34 x 0.60 | VSS |
| cmim_unit | cap_cmim, 9.08 um square, with the Metal5 bottom plate 0.6 um around it | 10.28 x 10.28 | PLUS, MINUS |

## 2. Finger cells

The source column sits at x = 0.15 um and the drain column at x = 1.25 um.
A second finger mirrored about the drain column shares it, which gives the
two-finger placement unit (source, drain, source). Units then abut on source
columns at a pitch of 2.20 um. Source, gate and drain reach Metal1 columns
0.26 um wide that run up through six strap tracks at y = 4.40 um to 7.40 um
(0.60 um pitch), where a generator drops a Via1 onto the Metal2 strap of the
net.

Each finger carries a short tie strip 0.80 um below its diffusion: ptap for
the NMOS finger, ntap inside the well for the PMOS finger. Tiled fingers join
these into a continuous tie along the row. The ties are part of the leaf
because the kit's latch-up rules (LU.a, LU.b) need a tie within 20 um of every
diffusion, and a leaf must pass the deck on its own.

## 3. Tap segment

The segment is 0.34 um long, one contact pitch (0.16 um contact, 0.18 um
space), and 0.60 um wide, which gives the pSD area of 0.25 um2 that the deck
asks of a lone segment. `kuma::guard` tiles it into closed rings, turned by
90 degrees on the sides.

## 4. MIM unit

The unit is 9.08 um square. With the kit's 1.5 fF/um2 and 0.04 fF/um of
perimeter it gives 125.1 fF, and `make study-cmim_unit` (ngspice, cap_typ, AC
at 1 MHz) prints 125.122 fF. The size is chosen so that the filter capacitor
and the bootstrap divider are whole unit counts, as the table shows.

| use | units | value |
|---|---|---|
| filter capacitor, 5 pF | 40 | 5.005 pF |
| divider of 0.575, upper and lower | 23 and 17 | exactly 0.575 |
| smaller divider near 0.575, upper and lower | 4 and 3 | 0.571 (k = 1.14) |

The divider ratio is the share of the upper capacitor in the pair, before the
gate load of the resistor is counted. The 23 and 17 split has two odd counts,
so `kuma::caparray` cannot place it in a common centroid. `kuma::size` counts
the gate load and picks the divider (`doc/sizing.md`).

## 5. Reading the leaves

The leaves are read from Magic's cell search path, so a build script runs
`addpath leaf` before the first command. Each command that places a leaf
reads it once into a scratch cell before it draws, and then checks the file
it was read from. Magic reads a file of another technology with a warning
only and skips a layer section whose name it does not know, so a leaf that
reads without error can still lack its device layer. The file must name the
technology that Magic has loaded (`tech name`), and every layer section must
name exactly one layer of it, alias or long name (`tech layers`). The
sections `labels`, `elements`, `properties`, `end`, `checkpaint` and
`error_*` carry no paint layer and pass as they are. Comment lines are
passed over, as Magic passes over them.

A leaf that fails stops the command with an error that names the leaf and
the reason:

    kuma::pair ypair: leaf cell hvn_unit cannot be read (not found on the search path)

The reasons are listed below, first match first (FILE is the full path).

| reason | cause |
|---|---|
| not found on the search path | no file or directory of the leaf's name on the path |
| FILE is a directory | the first entry of that name on the path is a directory |
| FILE cannot be opened | the file is not readable |
| FILE is not a Magic layout | the first line is not `magic` |
| FILE names no technology | no `tech` line follows the first line |
| FILE names technology nokit, not ihp-sg13g2 | the `tech` line names another technology |
| FILE: layer hv_nmos is not a layer of ihp-sg13g2 | a layer section whose name is not exactly one layer |
| FILE holds no layout | the cell read has no extent |
| FILE holds a format error | Magic stopped reading the file |

A refused command leaves no cell and no structure record. Magic keeps a
cell of the leaf's name after a failed or partial read and does not read the
file again while that cell exists, so that cell is deleted as well, and the
command can be run again once the path is fixed. `kuma::guard` reads
`tap_unit` before it touches the structure, and a failure while the ring is
drawn deletes the partial ring, so the structure is left as it was.
`kuma::stack`, `kuma::lef` and `kuma::write` refuse a structure whose cell is
no longer in the session. The cases are in `tests/test_missing_leaf.sh`.
