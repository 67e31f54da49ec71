#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mutate_built.py  Ring mutations of built structures, GDS only
# ----------------------------------------------------------------------------
import os
import shutil
import sys

import klayout.db as db

from layers import (ACTIV, GATPOLY, CONT, PSD, RES, METAL1, METAL1_PIN, VIA1,
                    METAL2, METAL3, MIM, VIA3, METAL4, TOP_METAL1, POLYRES)

TAP_WIDTH    = 0.60
VIA_SIZE     = 0.19
CONTACT_SIZE = 0.16
NAME_PROPERTY = 61
RING_PREFIXES = ("RB", "RT", "RL", "RR")


class MutationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Built structure opened for editing
# ----------------------------------------------------------------------------
# In a stack the ring is drawn in the placed structure cell named by
# ring_cell, and its hole and outer edge are given in stack coordinates
class Built:
    def __init__(self, path, cell_name, ring_cell=None):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.cell(cell_name)
        if self.top is None:
            raise MutationError(f"{path} holds no cell {cell_name}")
        self.hole, self.outer = self.ring_boxes(ring_cell)

    def instances(self, prefix, cell=None):
        found = []
        for instance in (cell or self.top).each_inst():
            name = instance.property(NAME_PROPERTY)
            if name is not None and str(name).startswith(prefix):
                found.append((str(name), instance))
        return found

    def named(self, name):
        for found, instance in self.instances(name):
            if found == name:
                return instance
        raise MutationError(f"{self.top.name} has no instance {name}")

    def placed(self, cell_name):
        for instance in self.top.each_inst():
            if instance.cell.name == cell_name:
                return instance
        raise MutationError(f"{self.top.name} places no {cell_name}")

    # Hole and outer edge from the tap rows and columns kuma::guard places
    def ring_boxes(self, ring_cell=None):
        holder, placement = self.top, db.DCplxTrans()
        if ring_cell is not None:
            instance = self.placed(ring_cell)
            holder, placement = instance.cell, instance.dcplx_trans
        extents = {}
        for prefix in RING_PREFIXES:
            box = db.DBox()
            for _, instance in self.instances(prefix, holder):
                box += instance.dbbox_per_layer(self.index(ACTIV))
            if box.empty():
                raise MutationError(f"{holder.name} has no tap row {prefix}")
            extents[prefix] = box
        hole = db.DBox(extents["RL"].right, extents["RB"].top,
                       extents["RR"].left, extents["RT"].bottom)
        outer = db.DBox(extents["RL"].left, extents["RB"].bottom,
                        extents["RR"].right, extents["RT"].top)
        return hole.transformed(placement), outer.transformed(placement)

    def side_box(self, side):
        hole, outer = self.hole, self.outer
        return {
            "bottom": db.DBox(hole.left, outer.bottom, hole.right, hole.bottom),
            "top":    db.DBox(hole.left, hole.top, hole.right, outer.top),
            "left":   db.DBox(outer.left, hole.bottom, hole.left, hole.top),
            "right":  db.DBox(hole.right, hole.bottom, outer.right, hole.top),
        }[side]

    def contacts(self, box):
        region = db.Region(self.top.begin_shapes_rec(self.index(CONT)))
        inside = region.inside(db.Region(box.to_itype(self.layout.dbu)))
        found = [polygon.bbox().to_dtype(self.layout.dbu)
                 for polygon in inside.each()]
        if not found:
            raise MutationError(f"{self.top.name} has no contact in {box}")
        return found

    def index(self, layer):
        return self.layout.layer(*layer)

    def draw(self, layer, box):
        self.top.shapes(self.index(layer)).insert(box)

    def draw_ptap(self, box):
        self.draw(ACTIV, box)
        self.draw(PSD, box.enlarged(0.03, 0.03))

    # Tap leaves under the cut are flattened without their labels, so that
    # their Metal1 can be cut and no leaf label joins the top cell
    def cut_metal1(self, cut):
        for _, instance in self.instances("R"):
            if not instance.dbbox().overlaps(cut):
                continue
            for layer in self.layout.layer_indexes():
                shapes = instance.cell.begin_shapes_rec(layer)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if not shape.is_text():
                        polygon = shape.polygon.transformed(shapes.trans())
                        self.top.shapes(layer).insert(
                            polygon.transformed(instance.cplx_trans))
                    shapes.next()
            instance.delete()
        cut_region = db.Region(cut.to_itype(self.layout.dbu))
        for layer in (METAL1, METAL1_PIN):
            shapes = self.top.shapes(self.index(layer))
            region = db.Region(shapes) - cut_region
            shapes.clear()
            shapes.insert(region)

    def write(self, path):
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Mutations
# ----------------------------------------------------------------------------
def unit_moved(built):
    for name in ("F0", "F1"):
        instance = built.named(name)
        instance.dcplx_trans = db.DCplxTrans(0, -11.2) * instance.dcplx_trans


def top_cut_at_both_ends(built):
    hole, outer = built.hole, built.outer
    for x in (hole.left, hole.right - 0.3):
        built.cut_metal1(db.DBox(x, hole.top, x + 0.3, outer.top))


def left_side_narrow(keep):
    def mutate(built):
        for _, instance in built.instances("RL"):
            instance.delete()
        hole, outer = built.hole, built.outer
        x = hole.left - 0.14 if keep == "inner" else outer.left
        built.draw_ptap(db.DBox(x, hole.bottom, x + 0.14, hole.top))
    return mutate


# One 0.3 um cut leaves the Metal1 loop in one piece and the ptap whole,
# so every contact still reaches VSS through metal the long way round: a
# closed tie, and a pass
def single_cut(built):
    hole, outer = built.hole, built.outer
    y = hole.center().y
    built.cut_metal1(db.DBox(hole.right, y - 0.15, outer.right, y + 0.15))


# Metal1 of one whole ring side is removed, its contacts kept
def side_metal1_removed(side):
    def mutate(built):
        built.cut_metal1(built.side_box(side))
    return mutate


# Metal1 of the right side is removed except for a stub from one corner,
# which reaches the given distance past the near edge of the end contact
def right_metal1_stub(end, reach):
    def mutate(built):
        side = built.side_box("right")
        contacts = built.contacts(side)
        if end == "bottom":
            start = min(contact.bottom for contact in contacts) + reach
            built.cut_metal1(db.DBox(side.left, start, side.right, side.top))
        else:
            stop = max(contact.top for contact in contacts) - reach
            built.cut_metal1(db.DBox(side.left, side.bottom, side.right, stop))
    return mutate


def mim_plate(built, box):
    built.draw(MIM, box)
    built.draw(TOP_METAL1, box.enlarged(0.2, 0.2))


def mim_unit_in_hole(built):
    unit = built.layout.cell("cmim_unit")
    if unit is None:
        raise MutationError(f"{built.top.name} has no cmim_unit")
    corner = built.hole.p1 + db.DVector(0.7, 0.7)
    built.top.insert(db.DCellInstArray(unit.cell_index(),
                                       db.DTrans(db.DVector(corner))))


def mim_drawn_in_hole(built):
    centre = built.hole.center()
    mim_plate(built, db.DBox(centre.x - 1, centre.y - 1, centre.x + 1,
                             centre.y + 1))


# A MIM on the right ring side, its left edge the given distance into the
# hole
def mim_near_right_side(depth):
    def mutate(built):
        hole = built.hole
        y = hole.center().y
        mim_plate(built, db.DBox(hole.right - depth, y - 1, hole.right + 0.5,
                                 y + 1))
    return mutate


# Above the ypair4 rows, between their Metal1 and the top of the hole
def free_strip(built):
    hole = built.hole
    return db.DBox(hole.left + 2.4, hole.top - 0.86, hole.left + 5.4,
                   hole.top - 0.46)


def poly_resistor_in_hole(built):
    body = free_strip(built)
    built.draw(GATPOLY, body.enlarged(0.3, 0))
    built.draw(RES, body.enlarged(0, 0.1))
    built.draw(POLYRES, body.enlarged(0, 0.1))


def gatpoly_in_hole(built):
    built.draw(GATPOLY, free_strip(built))


# Metal3 and Metal4 of another net cross the hole and both ring sides
def routing_over_hole(built):
    outer = built.outer
    y = outer.center().y
    strip = db.DBox(outer.left - 1, y - 0.2, outer.right + 1, y + 0.2)
    built.draw(METAL3, strip)
    built.draw(METAL4, strip)
    for x in (strip.left + 0.2, strip.right - 0.4):
        built.draw(VIA3, db.DBox(x, y - 0.1, x + 0.2, y + 0.1))


def intact(built):
    pass


def ring_widened(built):
    outer = built.outer
    wide = outer.enlarged(0.3, 0.3)
    built.draw_ptap(db.DBox(wide.left, wide.bottom, wide.right, outer.bottom))
    built.draw_ptap(db.DBox(wide.left, outer.top, wide.right, wide.top))
    built.draw_ptap(db.DBox(wide.left, outer.bottom, outer.left, outer.top))
    built.draw_ptap(db.DBox(outer.right, outer.bottom, wide.right, outer.top))


def extra_via1(built):
    outer = built.outer
    x = outer.left + TAP_WIDTH / 2
    built.draw(METAL2, db.DBox(x - 0.15, outer.bottom + 0.15, x + 0.15,
                               outer.top - 0.15))
    y = outer.bottom + 1.0
    while y < outer.top - 1.0:
        built.draw(VIA1, db.DBox(x - VIA_SIZE / 2, y - VIA_SIZE / 2,
                                 x + VIA_SIZE / 2, y + VIA_SIZE / 2))
        y += 1.0


# Everything of the ring moves: its tap leaves and every top-cell shape
# that is not inside the hole
def ring_shifted(built):
    shift = db.DCplxTrans(0.005, 0)
    for _, instance in built.instances("R"):
        instance.dcplx_trans = shift * instance.dcplx_trans
    hole = built.hole
    for layer in built.layout.layer_indexes():
        for shape in list(built.top.shapes(layer).each()):
            if not shape.dbbox().inside(hole):
                shape.transform(shift)


STRUCTURES = ("cmir", "smir4", "ypair", "zmir")
RING_CELLS = {"tblock": "ypair4"}

CASES = {
    "cmir_unit_moved":         ("cmir", unit_moved),
    "smir4_top_cut_both_ends": ("smir4", top_cut_at_both_ends),
    "ypair_left_narrow":       ("ypair", left_side_narrow("inner")),
    "ypair_left_narrow_outer": ("ypair", left_side_narrow("outer")),
    "zmir_single_cut":         ("zmir", single_cut),
    "ypair4_intact":           ("ypair4", intact),
    "tblock_intact":           ("tblock", intact),
    "tblock_mim_unit_in_hole": ("tblock", mim_unit_in_hole),
    "tblock_mim_drawn_in_hole": ("tblock", mim_drawn_in_hole),
    "tblock_mim_at_hole_edge": ("tblock", mim_near_right_side(0.0)),
    "tblock_mim_into_hole":    ("tblock", mim_near_right_side(0.001)),
    "tblock_poly_resistor_in_hole": ("tblock", poly_resistor_in_hole),
    "tblock_gatpoly_in_hole":  ("tblock", gatpoly_in_hole),
    "tblock_routing_over_hole": ("tblock", routing_over_hole),
}
for _side in ("right", "left", "top"):
    CASES[f"ypair4_{_side}_metal1_removed"] = ("ypair4",
                                              side_metal1_removed(_side))

# Stub end and reach past the end contact's near edge
STUBS = {
    "first_contact":   ("bottom", CONTACT_SIZE),
    "last_contact":    ("top",    CONTACT_SIZE),
    "to_contact_edge": ("bottom", 0.0),
    "into_contact":    ("bottom", 0.001),
}
for _name, (_end, _reach) in STUBS.items():
    CASES[f"ypair4_right_{_name}"] = ("ypair4", right_metal1_stub(_end, _reach))

for _cell in STRUCTURES:
    CASES[f"{_cell}_intact"] = (_cell, intact)
    CASES[f"{_cell}_ring_widened"] = (_cell, ring_widened)
    CASES[f"{_cell}_extra_via1"] = (_cell, extra_via1)
    CASES[f"{_cell}_ring_shifted"] = (_cell, ring_shifted)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def list_lines(path, cell):
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines
            if line.split() and line.split()[0] == cell]
    if not kept:
        raise MutationError(f"{path} lists no structure of {cell}")
    return kept


def main():
    if len(sys.argv) != 3:
        print("usage: mutate_built.py BUILD_FOLDER OUTPUT_FOLDER")
        return 2
    build, folder = sys.argv[1:]
    structure_list = os.path.join(build, "layout", "structures.txt")

    failed = 0
    for name, (cell, mutate) in CASES.items():
        case_folder = os.path.join(folder, name)
        shutil.rmtree(case_folder, ignore_errors=True)
        source = os.path.join(build, "gds", cell + ".gds")
        try:
            if not os.path.isfile(source):
                raise MutationError(f"built GDS {source} is missing")
            if not os.path.isfile(structure_list):
                raise MutationError(f"built list {structure_list} is missing")
            lines = list_lines(structure_list, cell)
            built = Built(source, cell, RING_CELLS.get(cell))
            mutate(built)
        except Exception as error:
            print(f"ERROR {name}: {type(error).__name__}: {error}")
            failed += 1
            continue
        os.makedirs(os.path.join(case_folder, "gds"))
        built.write(os.path.join(case_folder, "gds", cell + ".gds"))
        with open(os.path.join(case_folder, "structures.txt"), "w") as out:
            out.write("\n".join(lines) + "\n")

    print(f"{len(CASES) - failed} of {len(CASES)} built ring cases written "
          f"to {folder}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
