# MIM capacitor arrays

## 1. Design

`kuma::caparray NAME -units N|{N1 N2 ...} [-centroid] [-nets {{TOP BOTTOM} ...}] [-toponly {NET ...}]`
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

The top plate is the MIM's TopMetal1 side (PLUS of `cmim_unit`) and the
bottom plate its Metal5 (MINUS). The bottom plate reaches 0.6 um past the
MIM and borders its neighbours, so a net on it carries far more wiring
capacitance. `-toponly` names nets that may only ever be a top plate, such
as a bootstrap tap. Every capacitor touching such a net gets it on its top
plate, whichever way its pair is written in `-nets`, and the ports keep the
order given. The divider `-nets {{ZP RG} {RG VSS}} -toponly {RG}` thus has
its upper units with RG on top and ZP below, and its lower units with RG on
top and VSS below. A capacitor between two top-only nets, VSS as a top-only
net (the bottom plate of every dummy) and a top-only net on no capacitor
are refused.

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

A top-only net is routed inside the array. Its units are joined to their
neighbours of the same net by TopMetal1 bridges 1.66 um wide, across the
column gap at mid-height and across the tap channel at the net's track,
where the upper unit has no tab. Each group of units so joined keeps only
the top tap of its lowest unit (the leftmost of the lowest row), and the
net's strap ends 0.3 um past the last of these tracks instead of running the
full width. The divider of `rmres` is one group, so RG leaves the array
through a single tap and a strap of 16.3 um.

The option limits are listed below. A refused call draws nothing, and a
failure while drawing deletes the half-built cell. A `cmim_unit` that cannot
be read refuses the call before anything is drawn.

| option | limit |
|---|---|
| -units | whole numbers of at least 1, at most 400 units in all |
| -nets | one {TOP BOTTOM} pair a capacitor, two different nets |
| -toponly | nets of `-nets` other than VSS, each once, never both plates of one capacitor |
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

## 5. Bootstrap tap of rmres

In the first layout of `rmres` the gate RG was the Metal5 bottom plate of
the six upper divider units, its strap ran the full width of the array and
its spine track ran from the servo pair to the top of the block. The
extracted block then had k = 2 v(RG)/v(ZP) of 1.096 at ff_cold against
1.153 on the schematic (review case P3 of the design review, section 3,
which quotes 1.097).
`rmres_div` is now built with `-toponly {RG}` and routed as section 3
describes, and every spine track of `kuma::stack` runs from its first strap
to its last, a pin carrying it on to the nearer edge of the block. RG, a pin
of `rmres`, now runs from the bottom edge to the divider's strap.

The figures were taken on the layout of commit 12198af (before) and of this
change (after). Each layout was built and extracted by the commands below,
and each capacitance is the C card between the two nets in the extracted
netlist. The substrate of `rmres` is tied to VSS by the guard rings, so its
C(RG, VSS) holds the substrate share, which `rmres_div` alone lists apart.

    make layout
    signoff extract signoff/kuma.toml rmres
    signoff extract signoff/kuma.toml rmres_div

k and THD were printed by the `thd` bench of the linearity study on filter
I with the ideal conveyor, the extracted `rmres` taking the place of the
schematic one. The schematic column runs the same commands on
`netlist/rmres.spice`.

    mkdir -p build/study/extracted
    tclsh benches/study/gen_apf_ideal.tcl -out build/study/extracted -filters inv -rmres servo
    benches/study/run_bench.sh thd CORNER apf_inv benches/study/fdccii_ideal.spice \
        build/extracted/rmres.spice build/study/extracted/apf_inv_ideal.spice

The capacitances at RG are listed below.

| figure | before | after |
|---|---|---|
| C(RG, VSS) in `rmres` | 58.8 fF | 35.5 fF |
| C(RG, ZP) in `rmres` | 19.9 fF | 8.9 fF |
| C(RG, VSS) in `rmres_div` alone | 30.9 fF | 14.7 fF |
| C(RG, substrate) in `rmres_div` alone | 12.5 fF | 4.4 fF |

The bench figures are listed below.

| corner | k, schematic | k, before | k, after | thd_db, schematic | thd_db, before | thd_db, after |
|---|---|---|---|---|---|---|
| ff_cold | 1.153 | 1.096 | 1.118 | -55.5 | -46.3 | -49.7 |
| fs_cold | 1.153 | 1.096 | 1.118 | -55.8 | -46.1 | -49.3 |
| ss_hot | 1.150 | 1.098 | 1.117 | -57.1 | -48.9 | -51.0 |
| tt | 1.152 | 1.097 | 1.117 | -57.9 | -47.3 | -50.2 |

k on the extracted block now lies inside the window of 1.14 +/- 0.04 (review
case Q5) at the four corners, but it is still 3 % below the schematic. The
divider alone keeps 19.1 fF from RG to VSS and the substrate. Part of it is
the lower capacitor's own edge, from the top plate of each lower unit to
its VSS bottom plate border (about 2.4 fF a unit in cap5p, section 4). The
rest of C(RG, VSS) in `rmres`, and the couplings of RG to A, B and the inner
nodes of the triode row, come from the triode row and the servo, which this
change leaves as they were. The runs use the ideal conveyor at cap_typ.
The transistor-level conveyor, the capacitor corners and the other seven
corners were not run.
