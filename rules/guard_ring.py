#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# guard_ring.py  Ptap ring check for pairs, mirrors and resistors
# ----------------------------------------------------------------------------
import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("ERROR klayout.db cannot be imported, run this under $PYTHON_EXE")
    sys.exit(2)

# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
CONT    = (6, 0)
RES     = (24, 0)
MIM     = (36, 0)
POLYRES = (128, 0)
METALS  = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS    = [(19, 0), (29, 0), (49, 0), (66, 0)]

# Magic writes label text on datatype 25 and port pins on datatype 2
LABEL_DATATYPES = (25, 2)

CHECKED_KINDS   = ("pair", "mirror", "resistor")
KNOWN_KINDS     = CHECKED_KINDS + ("caparray", "ring", "stack")
TOLERANCE_UM    = 0.005
SIDE_WIDTH_UM   = 0.60
GROUND_LABEL    = "VSS"
GDS_HEADER      = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


class Structure:
    def __init__(self, line_number, cell, name, kind, box):
        self.line_number = line_number
        self.cell = cell
        self.name = name
        self.kind = kind
        self.box = box

    @property
    def title(self):
        return f"{self.cell}/{self.name}"


# ----------------------------------------------------------------------------
# Structure list
# ----------------------------------------------------------------------------
def read_list(path):
    if not os.path.isfile(path):
        raise InputError(f"structure list {path} is missing")
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"structure list {path} cannot be read: {error}")

    structures = []
    seen = set()
    for number, text in enumerate(lines, start=1):
        fields = text.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 7:
            raise InputError(f"{where} has {len(fields)} fields, 7 expected")
        cell, name, kind = fields[:3]
        if kind not in KNOWN_KINDS:
            raise InputError(f"{where} has unknown kind {kind}")
        try:
            x0, y0, x1, y1 = (float(value) for value in fields[3:])
        except ValueError:
            raise InputError(f"{where} has a box that is not four numbers")
        if not all(abs(value) < 1e6 for value in (x0, y0, x1, y1)):
            raise InputError(f"{where} has a box coordinate out of range")
        if x1 <= x0 or y1 <= y0:
            raise InputError(f"{where} has an empty box")
        if (cell, name) in seen:
            raise InputError(f"{where} lists {cell}/{name} a second time")
        seen.add((cell, name))
        structures.append(Structure(number, cell, name, kind,
                                    db.DBox(x0, y0, x1, y1)))

    if not structures:
        raise InputError(f"structure list {path} holds no structure")
    return structures


# ----------------------------------------------------------------------------
# Flattened layers of one top cell
# ----------------------------------------------------------------------------
class CellLayers:
    def __init__(self, gds_dir, cell_name):
        path = os.path.join(gds_dir, cell_name + ".gds")
        if not os.path.isfile(path):
            raise InputError(f"{path} is missing")
        with open(path, "rb") as handle:
            if handle.read(4) != GDS_HEADER:
                raise InputError(f"{path} is not a GDS stream")

        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise InputError(f"{path} cannot be read: {error}")
        self.top = self.layout.cell(cell_name)
        if self.top is None:
            raise InputError(f"{path} holds no cell {cell_name}")
        self.dbu = self.layout.dbu

        self.activ = self.region(ACTIV)
        nwell = self.region(NWELL)

        # Segments that meet only at a corner must not close a ring
        ptap = (self.activ & self.region(PSD)) - nwell
        self.ptap = ptap.merged(True, 0)

        self.cont = self.region(CONT)
        self.gatpoly = self.region(GATPOLY)
        self.mim = self.region(MIM)
        self.resistor_markers = self.region(RES) + self.region(POLYRES)
        self.metals = [self.region(layer).merged() for layer in METALS]
        self.vias = [self.region(layer) for layer in VIAS]
        self.ground_texts = [self.ground_labels(layer) for layer in METALS]
        self.grounded = None
        self.parts = {}

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    # Only the top cell's own labels count. Every tap leaf carries a VSS
    # label of its own, which would tie any ring built from it.
    def ground_labels(self, metal):
        texts = db.Texts()
        for datatype in LABEL_DATATYPES:
            index = self.layout.find_layer(metal[0], datatype)
            if index is not None:
                shapes = self.top.begin_shapes_rec(index)
                shapes.max_depth = 0
                texts += db.Texts(shapes)
        return texts.with_text(GROUND_LABEL, False)

    def to_box(self, box):
        return box.to_itype(self.dbu)

    def to_um(self, region):
        extent = region.bbox().to_dtype(self.dbu)
        return (f"({extent.left:.3f} {extent.bottom:.3f} "
                f"{extent.right:.3f} {extent.top:.3f})")

    # Metal reached from the VSS labels
    def ground_metal(self):
        if self.grounded is not None:
            return self.grounded
        reached = [metal.interacting(texts)
                   for metal, texts in zip(self.metals, self.ground_texts)]
        changed = True
        while changed:
            changed = False
            for level, vias in enumerate(self.vias):
                up = self.metals[level + 1].interacting(
                    vias.interacting(reached[level]))
                down = self.metals[level].interacting(
                    vias.interacting(reached[level + 1]))
                if not (up - reached[level + 1]).is_empty():
                    reached[level + 1] = (reached[level + 1] + up).merged()
                    changed = True
                if not (down - reached[level]).is_empty():
                    reached[level] = (reached[level] + down).merged()
                    changed = True
        self.grounded = reached
        return reached

    # All Activ, device Activ and GatPoly of a placed structure cell, or None
    def part(self, name):
        if name in self.parts:
            return self.parts[name]
        cell = self.layout.cell(name)
        placements = []
        if cell is not None and cell.cell_index() == self.top.cell_index():
            placements.append(db.ICplxTrans())
        elif cell is not None:
            instances = self.top.begin_instances_rec()
            instances.targets = [cell.cell_index()]
            while not instances.at_end():
                placements.append(instances.trans() * instances.inst_trans())
                instances.next()
        if not placements:
            self.parts[name] = None
            return None

        activ, devices, gates = self.cell_activ(cell)
        placed_activ = db.Region()
        placed_devices = db.Region()
        placed_gates = db.Region()
        for transform in placements:
            placed_activ += activ.transformed(transform)
            placed_devices += devices.transformed(transform)
            placed_gates += gates.transformed(transform)
        self.parts[name] = (placed_activ.merged(), placed_devices.merged(),
                            placed_gates.merged())
        return self.parts[name]

    # A device leaf draws GatPoly and places no cell. All of its Activ is
    # device Activ, body tie included, and GatPoly drawn elsewhere adds the
    # Activ it crosses.
    def cell_activ(self, cell):
        activ = db.Region()
        devices = db.Region()
        activ_index = self.layout.find_layer(*ACTIV)
        gate_index = self.layout.find_layer(*GATPOLY)
        gates = db.Region()
        if activ_index is None:
            return activ, devices, gates

        leaves = set()
        if gate_index is not None:
            for index in cell.called_cells() + [cell.cell_index()]:
                candidate = self.layout.cell(index)
                if (not candidate.shapes(gate_index).is_empty()
                        and candidate.child_instances() == 0):
                    leaves.add(index)
            gates = db.Region(cell.begin_shapes_rec(gate_index))

        shapes = cell.begin_shapes_rec(activ_index)
        while not shapes.at_end():
            polygon = shapes.shape().polygon
            if polygon is not None:
                polygon = polygon.transformed(shapes.trans())
                activ.insert(polygon)
                if shapes.cell_index() in leaves:
                    devices.insert(polygon)
            shapes.next()
        devices += activ.interacting(gates)
        return activ, devices, gates


# ----------------------------------------------------------------------------
# Ring rules
# ----------------------------------------------------------------------------
def innermost_ring(layers, box):
    """Smallest ptap hole that contains the box, as (polygon, hole region)."""
    target = db.Region(box)
    best = None
    for polygon in layers.ptap.each():
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            if not box.inside(hole.bbox()):
                continue
            hole_region = db.Region(hole)
            if not (target - hole_region).is_empty():
                continue
            if best is None or hole.area() < best[1].area():
                best = (polygon, hole, hole_region)
    if best is None:
        return None
    return best[0], best[2]


def hole_intruders(layers, structure, neighbours, hole_region, part):
    box = layers.to_box(structure.box)
    names = []
    claimed = db.Region()
    for other in neighbours:
        other_box = db.Region(layers.to_box(other.box))
        other_part = layers.part(other.name)
        other_activ = other_part[0] if other_part else db.Region()
        if (not (other_box & hole_region).is_empty()
                or not (other_activ & hole_region).is_empty()):
            names.append(other.name)
            claimed += other_box + other_activ

    # Activ of a named neighbour is already reported through its name
    own, _, own_gates = part
    tolerance = int(round(TOLERANCE_UM / layers.dbu))
    inside_box = db.Region(box.enlarged(tolerance, tolerance))
    in_hole = (layers.activ & hole_region) - claimed
    stray = in_hole - inside_box
    if not stray.is_empty():
        names.append(f"Activ outside its box within {layers.to_um(stray)}")
    foreign = (in_hole & inside_box) - own
    if not foreign.is_empty():
        names.append(f"Activ of no listed structure within "
                     f"{layers.to_um(foreign)}")
    return names + device_intruders(layers, hole_region, claimed, own_gates)


# Pairs, mirrors and resistors are rows of MOS fingers, so a MIM or a poly
# resistor body in the hole is never their own and fails even when the
# structure is the top cell. Any other GatPoly fails unless the structure's
# own cell draws it. Metal and vias of other nets may cross the hole.
def device_intruders(layers, hole_region, claimed, own_gates):
    names = []
    mim = (layers.mim & hole_region) - claimed
    if not mim.is_empty():
        names.append(f"MIM within {layers.to_um(mim)}")

    poly = ((layers.gatpoly & hole_region) - claimed).merged()
    bodies = (poly - layers.activ) & layers.resistor_markers
    if not bodies.is_empty():
        names.append(f"poly resistor body within {layers.to_um(bodies)}")
    stray_poly = (poly - own_gates).not_interacting(bodies)
    if not stray_poly.is_empty():
        names.append(f"GatPoly not of its own cell within "
                     f"{layers.to_um(stray_poly)}")
    return names


# Sides lie between the hole's extent and the ring's outer extent, so the
# corner squares belong to no side.
def ring_sides(ring_polygon, hole_region):
    hole = hole_region.bbox()
    outer = ring_polygon.bbox()
    sides = {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top":    db.Box(hole.left, hole.top, hole.right, outer.top),
        "left":   db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right":  db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    ring = db.Region(ring_polygon)
    return {name: ring & db.Region(box) for name, box in sides.items()}


def side_faults(layers, ring_polygon, sides):
    faults = []
    width = int(round(SIDE_WIDTH_UM / layers.dbu))
    narrow = db.Region(ring_polygon).width_check(width)
    if not narrow.is_empty():
        faults.append(f"ring ptap narrower than {SIDE_WIDTH_UM:.2f} um within "
                      f"{layers.to_um(narrow.polygons())}")
    for name, side in sides.items():
        if side.is_empty():
            faults.append(f"ring has no {name} side")
        elif layers.cont.interacting(side).is_empty():
            faults.append(f"ring {name} side has no contact")
    return faults


# A Metal1 piece on the ring's contacts that reaches VSS only through the
# ptap counts as cut off. Every side also needs at least one contact under
# Metal1 that reaches VSS through metal. One tied contact a side is enough,
# because a contact left bare by a short Metal1 cut still ties the ptap
# through its neighbours.
def ground_faults(layers, ring_polygon, sides):
    contacts = layers.cont.interacting(db.Region(ring_polygon))
    pieces = layers.metals[0].interacting(contacts)
    grounded = layers.ground_metal()[0]
    loose = pieces.not_interacting(grounded)
    if pieces.is_empty() or loose.count() == pieces.count():
        return [f"ring not tied to {GROUND_LABEL} through metal"]

    faults = []
    if not loose.is_empty():
        faults.append(f"ring Metal1 cut off from {GROUND_LABEL} within "
                      f"{layers.to_um(loose)}")
    for name, side in sides.items():
        side_contacts = layers.cont.interacting(side)
        if side_contacts.is_empty():
            continue
        if side_contacts.overlapping(grounded).is_empty():
            faults.append(f"ring {name} side has no contact under Metal1 "
                          f"tied to {GROUND_LABEL}")
    return faults


def check_structure(layers, structure, neighbours):
    box = layers.to_box(structure.box)
    tag = structure.title

    part = layers.part(structure.name)
    if part is None or part[1].is_empty():
        return [f"FAIL {tag}: no cell {structure.name} with devices in the "
                f"GDS, structure absent"]
    devices = part[1]
    if (layers.activ & db.Region(box)).is_empty():
        return [f"FAIL {tag}: box holds no Activ, structure absent"]

    ring = innermost_ring(layers, box)
    if ring is None:
        return [f"FAIL {tag}: no closed ptap ring around it"]
    ring_polygon, hole_region = ring

    failures = []
    outside = devices - hole_region
    if not outside.is_empty():
        failures.append(f"FAIL {tag}: device outside its ring within "
                        f"{layers.to_um(outside)}")
    intruders = hole_intruders(layers, structure, neighbours, hole_region,
                               part)
    if intruders:
        failures.append(f"FAIL {tag}: ring hole holds {', '.join(intruders)}")
    sides = ring_sides(ring_polygon, hole_region)
    for fault in side_faults(layers, ring_polygon, sides):
        failures.append(f"FAIL {tag}: {fault}")
    for fault in ground_faults(layers, ring_polygon, sides):
        failures.append(f"FAIL {tag}: {fault}")
    return failures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(
        description="Check the ptap ring of every listed pair, mirror and resistor.")
    parser.add_argument("--list", default="build/layout/structures.txt")
    parser.add_argument("--gds-dir", default="build/gds")
    arguments = parser.parse_args()

    # Inputs
    errors = []
    layers_by_cell = {}
    try:
        structures = read_list(arguments.list)
    except InputError as error:
        errors.append(str(error))
        structures = []
    for structure in structures:
        if structure.cell in layers_by_cell:
            continue
        try:
            layers_by_cell[structure.cell] = CellLayers(arguments.gds_dir,
                                                        structure.cell)
        except InputError as error:
            layers_by_cell[structure.cell] = None
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"ERROR {error}")
        print("ring check: input error, nothing checked")
        return 2

    # Rules
    checked = 0
    failed = 0
    for structure in structures:
        if structure.kind not in CHECKED_KINDS:
            continue
        neighbours = [other for other in structures
                      if other.cell == structure.cell and other is not structure]
        failures = check_structure(layers_by_cell[structure.cell], structure,
                                   neighbours)
        checked += 1
        if failures:
            failed += 1
            print("\n".join(failures))
        else:
            print(f"PASS {structure.title}: devices inside a closed ptap "
                  f"ring of its own, sides {SIDE_WIDTH_UM:.2f} um or wider "
                  f"with contacts, Metal1 of every side tied to "
                  f"{GROUND_LABEL}")

    if not checked:
        print("ERROR the list holds no pair, mirror or resistor, so nothing was checked")
        return 2
    print(f"ring check: {checked} structures, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SystemExit:
        raise
    except BaseException as error:
        # A crash must never read as a pass or as a plain rule failure
        print(f"ERROR check crashed: {type(error).__name__}: {error}")
        sys.exit(2)
