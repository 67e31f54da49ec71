# MIM capacitor arrays

## 1. Design

`kuma::caparray NAME -units N|{N1 N2 ...} [-centroid] [-nets {{TOP BOTTOM} ...}]`
builds one or more capacitors from `cmim_unit` cells in a rectangular array,
surrounded by a ring of dummy units. Every unit keeps the same orientation.
Dummy units have both plates on VSS, so LVS drops them as shorted devices.
Each net leaves the array on its own Metal2 strap below it, which runs over
the full width of the cell and carries the port label at its left end. The
structure is LVS clean on its own, because units of one net are joined
inside it.

A single capacitor defaults to the nets TOP and VSS. Several capacitors
default to TOP1, TOP2 and so on, each with its bottom plate on VSS. The
ports are the distinct nets in the order given, with VSS last.

## 2. Arrangement

The array holds the units of all capacitors together. Its shape is the most
square exact rectangle of the unit count that is at most twice as wide as
high. Where no such rectangle exists, the array is the smallest square-ish
grid (columns = ceil(sqrt N)) and its spare cells become dummies. The shape
does not depend on `-centroid`.

Without `-centroid` the units are filled row by row, capacitor after
capacitor. With `-centroid` every cell is paired with its mirror through the
array centre, and the pairs are handed out from the centre outward to the
capacitor with the largest share of its pairs still unplaced. Spare pairs
end up outermost. Each capacitor then has its centroid at the array centre.

A common centroid needs at most one odd unit count, and that count needs a
centre cell (odd rows and odd columns). Any other case is refused with a
clear error, as the examples below show.

| -units | array | result |
|---|---|---|
| 40 | 5 x 8 | placed |
| {4 3} | 3 x 3, 2 spare | placed, the 3 units hold the centre |
| 3 | 2 x 2 | refused, no centre cell |
| {23 17} | 5 x 8 | refused, two odd counts |

The divider of 23 and 17 units in `doc/leaf_cells.md` therefore has no
common-centroid form.

## 3. Geometry

The unit pitch follows from the kit's rules on the plates, as listed below.

| quantity | value | set by |
|---|---|---|
| pitch across | 10.90 um | TopMetal1 space 1.64 um, Metal5 space 0.6 um beside plates over 10 um |
| pitch upward | 12.80 um | tap channel below each unit |
| TopVia1 to MIM | 1.13 um | Vmim to TopVia1 spacing |
| Via4 to MIM | 0.85 um | MIM.i (0.81 um) |

Each unit has two taps in the channel below it. The top plate reaches a
Metal5 island through a TopMetal1 tab and TopVia1, and the bottom plate
continues in a short Metal5 tab. Both go down through Via4 and Via3 onto a
vertical Metal3 track of their net, which runs under the array to the net's
strap. The straps are 0.60 um wide at a pitch of 1.20 um, the first 3.3 um
below the lowest MIM. Every column has one track position for each net, so
a column holds at most 8 nets. The taps of a dummy unit share one track, with the island
joined to its own bottom plate. Metal3 and Metal4 stay inside the cell box.

The option limits are listed below. A refused call draws nothing, and a
failure while drawing deletes the half-built cell. A `cmim_unit` that cannot
be read refuses the call before anything is drawn.

| option | limit |
|---|---|
| -units | whole numbers of at least 1, at most 400 units in all |
| -nets | one {TOP BOTTOM} pair a capacitor, two different nets |
| net names | a letter, then letters, digits and _ |
| nets in all | at most 8, VSS included |

## 4. Test structures

The two structures below are built by `blocks/kuma_structs.tcl`. Sizes are
the cell boxes that `make layout` writes to `build/layout/structures.txt`.

| cell | -units | nets | array in ring | dummies | size (um) |
|---|---|---|---|---|---|
| cap5p | 40 | TOP, VSS | 7 x 10 | 30 | 108.38 x 91.58 |
| capdiv | {4 3} | ZP-G, G-VSS | 5 x 5 | 18 | 53.88 x 67.18 |

The capacitance of cap5p between TOP and VSS at 1 MHz (cap_typ) is
5142.7 fF in the netlist extracted by `signoff extract`, as printed by
`tools/cap_value.sh` in `tests/test_cap_value.sh`. The kit model gives
40 x 125.12 fF = 5004.9 fF for the drawn units. The 2.75 % above it is
wiring, mainly 96.9 fF from the edges of the top plates to the bottom plate
borders and 40.9 fF from TOP to the substrate. The test accepts 5 %.

In the extracted capdiv, G carries 24.2 fF to VSS and 9.2 fF to the
substrate besides its units, so the divider ratio v(G)/v(ZP) at 1 MHz
(cap_typ) is 0.557 against 0.571 drawn. These figures are printed by
`tclsh tools/cap_divider.tcl build/extracted/capdiv.spice capdiv ZP G` on
the netlist written by `signoff extract signoff/kuma.toml capdiv`, and
`tests/test_cap_divider.sh` holds them.
