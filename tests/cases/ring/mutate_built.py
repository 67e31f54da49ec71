#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mutate_built.py  Ring mutations of built structures, GDS only
# ----------------------------------------------------------------------------
import os
import shutil
import sys

import klayout.db as db

ACTIV      = (1, 0)
PSD        = (14, 0)
METAL1     = (8, 0)
METAL1_PIN = (8, 2)
VIA1       = (19, 0)
METAL2     = (10, 0)

TAP_WIDTH    = 0.60
VIA_SIZE     = 0.19
NAME_PROPERTY = 61
RING_PREFIXES = ("RB", "RT", "RL", "RR")


class MutationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Built structure opened for editing
# ----------------------------------------------------------------------------
class Built:
    def __init__(self, path, cell_name):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.cell(cell_name)
        if self.top is None:
            raise MutationError(f"{path} holds no cell {cell_name}")
        self.hole, self.outer = self.ring_boxes()

    def instances(self, prefix):
        found = []
        for instance in self.top.each_inst():
            name = instance.property(NAME_PROPERTY)
            if name is not None and str(name).startswith(prefix):
                found.append((str(name), instance))
        return found

    def named(self, name):
        for found, instance in self.instances(name):
            if found == name:
                return instance
        raise MutationError(f"{self.top.name} has no instance {name}")

    # Hole and outer edge from the tap rows and columns kuma::guard places
    def ring_boxes(self):
        extents = {}
        for prefix in RING_PREFIXES:
            box = db.DBox()
            for _, instance in self.instances(prefix):
                box += instance.dbbox_per_layer(self.index(ACTIV))
            if box.empty():
                raise MutationError(f"{self.top.name} has no tap row {prefix}")
            extents[prefix] = box
        hole = db.DBox(extents["RL"].right, extents["RB"].top,
                       extents["RR"].left, extents["RT"].bottom)
        outer = db.DBox(extents["RL"].left, extents["RB"].bottom,
                        extents["RR"].right, extents["RT"].top)
        return hole, outer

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

CASES = {
    "cmir_unit_moved":         ("cmir", unit_moved),
    "smir4_top_cut_both_ends": ("smir4", top_cut_at_both_ends),
    "ypair_left_narrow":       ("ypair", left_side_narrow("inner")),
    "ypair_left_narrow_outer": ("ypair", left_side_narrow("outer")),
    "zmir_single_cut":         ("zmir", single_cut),
}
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
            built = Built(source, cell)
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
