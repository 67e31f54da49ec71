#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py  Synthetic layouts and lists for the ring check
# ----------------------------------------------------------------------------
import math
import os
import random
import shutil
import sys

import klayout.db as db

from layers import (ACTIV, GATPOLY, NSD, PSD, CONT, METAL1, METAL1_TEXT,
                    VIA1, METAL2, METAL2_TEXT, VIA2, METAL3, METAL3_PIN,
                    NWELL, THICK_OX, RES, MIM, VIA3, METAL4, METAL5,
                    TOP_METAL1, POLYRES)

SEGMENT      = 0.34
RING_WIDTH   = 0.60
RING_GAP     = 1.00
CONTACT_SIZE = 0.16
FINGER_W     = 1.40
FINGER_H     = 3.60
FINGER_STEP  = 2.00


# ----------------------------------------------------------------------------
# Layout builder
# ----------------------------------------------------------------------------
class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.lines = []
        self.parts = {}
        self.tap = self.make_tap("tap_unit", SEGMENT, RING_WIDTH)
        self.corner = self.make_tap("tap_corner", RING_WIDTH, RING_WIDTH)
        self.nmos = self.make_finger("hvn_unit", NSD)
        self.pmos = self.make_finger("hvp_unit", PSD)

    def shape(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def text(self, layer, string, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(string, x, y))

    def place(self, cell, x, y, rotation=db.DTrans.R0, parent=None):
        transform = db.DTrans(db.DVector(x, y)) * rotation
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(),
                                                      transform))

    # Every row is a cell of its own, placed once, as kuma builds them
    def part(self, name):
        cell = self.layout.create_cell(name)
        self.place(cell, 0, 0)
        self.parts[name] = cell
        return cell

    def cut(self, layer, box):
        shapes = self.top.shapes(self.layout.layer(*layer))
        region = db.Region(shapes) - db.Region(box.to_itype(self.layout.dbu))
        shapes.clear()
        shapes.insert(region)

    def list_line(self, name, kind, box):
        self.lines.append(f"{self.name} {name} {kind} {box.left:.3f} "
                          f"{box.bottom:.3f} {box.right:.3f} {box.top:.3f}")

    # Leaf cells
    def make_tap(self, name, length, width):
        cell = self.layout.create_cell(name)
        self.shape(ACTIV, 0, 0, length, width, cell)
        self.shape(PSD, -0.03, -0.03, length + 0.03, width + 0.03, cell)
        self.shape(THICK_OX, -0.27, -0.27, length + 0.27, width + 0.27, cell)
        x, y = length / 2, width / 2
        self.shape(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08, cell)
        return cell

    def make_finger(self, name, implant):
        cell = self.layout.create_cell(name)
        self.shape(ACTIV, 0, 0, FINGER_W, FINGER_H, cell)
        self.shape(GATPOLY, 0.34, -0.18, 1.06, 4.05, cell)
        self.shape(implant, -0.13, -0.13, FINGER_W + 0.13, FINGER_H + 0.13,
                   cell)
        self.shape(THICK_OX, -0.27, -0.27, FINGER_W + 0.27, FINGER_H + 0.27,
                   cell)
        for x in (0.07, 1.17):
            for y in (0.4, 1.4, 2.4, 3.2):
                self.shape(CONT, x, y, x + 0.16, y + 0.16, cell)
        self.shape(METAL1, 0.02, 0.02, 0.28, 4.60, cell)
        self.shape(METAL1, 1.12, 0.02, 1.38, 4.60, cell)
        self.shape(VIA1, 1.17, 4.37, 1.33, 4.53, cell)
        return cell

    # Device rows
    def nmos_row(self, name, x, y, fingers=4, kind="pair", listed=True):
        cell = self.part(name)
        for index in range(fingers):
            self.place(self.nmos, x + index * FINGER_STEP, y, parent=cell)
        right = x + (fingers - 1) * FINGER_STEP + FINGER_W
        self.tie_strip(x, y - 1.0, right, y - 0.6, PSD, cell)
        self.shape(METAL2, x, 4.30 + y, right, 4.60 + y, cell)
        box = db.DBox(x - 0.3, y - 1.2, right + 0.3, y + 4.8)
        if listed:
            self.list_line(name, kind, box)
        return box

    def pmos_row(self, name, x, y, fingers=4, kind="mirror"):
        cell = self.part(name)
        for index in range(fingers):
            self.place(self.pmos, x + index * FINGER_STEP, y, parent=cell)
        right = x + (fingers - 1) * FINGER_STEP + FINGER_W
        self.tie_strip(x, y - 1.0, right, y - 0.6, NSD, cell)
        self.shape(METAL2, x, 4.30 + y, right, 4.60 + y, cell)
        self.shape(NWELL, x - 0.62, y - 1.62, right + 0.62, y + 4.3, cell)
        box = db.DBox(x - 0.7, y - 1.7, right + 0.7, y + 4.8)
        self.list_line(name, kind, box)
        return box

    def tie_strip(self, x0, y0, x1, y1, implant, cell=None):
        self.shape(ACTIV, x0, y0, x1, y1, cell)
        self.shape(implant, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03, cell)
        self.shape(METAL1, x0, y0 + 0.05, x1, y1 - 0.05, cell)
        x = x0 + 0.12
        while x + 0.16 < x1:
            self.shape(CONT, x, y0 + 0.12, x + 0.16, y0 + 0.28, cell)
            x += 0.36
        return db.DBox(x0, y0, x1, y1)

    # Ring of tap segments, returns the centre line of its Metal1. A left
    # side given as (width, contacts) is drawn as one strip against the hole.
    def ring(self, box, gap=RING_GAP, skip=None, label=METAL1_TEXT, left=None):
        columns = math.ceil(round((box.width() + 2 * gap) / SEGMENT, 6))
        rows = math.ceil(round((box.height() + 2 * gap) / SEGMENT, 6))
        x0, y0 = box.left - gap, box.bottom - gap
        x1, y1 = x0 + columns * SEGMENT, y0 + rows * SEGMENT

        # Bottom, top, left and right strips, then corners
        pieces = []
        for index in range(columns):
            x = x0 + index * SEGMENT
            pieces.append((("bottom", index), self.tap, x, y0 - RING_WIDTH,
                           db.DTrans.R0))
            pieces.append((("top", index), self.tap, x, y1, db.DTrans.R0))
        for index in range(rows):
            y = y0 + index * SEGMENT
            pieces.append((("left", index), self.tap, x0, y, db.DTrans.R90))
            pieces.append((("right", index), self.tap, x1 + RING_WIDTH, y,
                           db.DTrans.R90))
        corners = [(x0 - RING_WIDTH, y0 - RING_WIDTH), (x1, y0 - RING_WIDTH),
                   (x1, y1), (x0 - RING_WIDTH, y1)]
        for index, (x, y) in enumerate(corners):
            pieces.append((("corner", index), self.corner, x, y, db.DTrans.R0))
        for key, cell, x, y, rotation in pieces:
            if key == skip or (left and key[0] == "left"):
                continue
            self.place(cell, x, y, rotation)
        if left:
            self.left_strip(x0, y0, y1, *left)

        # Metal1 along the strip centre
        middle = db.DBox(x0 - RING_WIDTH / 2, y0 - RING_WIDTH / 2,
                         x1 + RING_WIDTH / 2, y1 + RING_WIDTH / 2)
        half = 0.15
        self.shape(METAL1, middle.left - half, middle.bottom - half,
                   middle.right + half, middle.bottom + half)
        self.shape(METAL1, middle.left - half, middle.top - half,
                   middle.right + half, middle.top + half)
        self.shape(METAL1, middle.left - half, middle.bottom - half,
                   middle.left + half, middle.top + half)
        self.shape(METAL1, middle.right - half, middle.bottom - half,
                   middle.right + half, middle.top + half)
        if label:
            self.text(label, "VSS", middle.center().x, middle.bottom)
        return middle

    def left_strip(self, x1, y0, y1, width, contacts):
        self.shape(ACTIV, x1 - width, y0, x1, y1)
        self.shape(PSD, x1 - width - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        x = x1 - RING_WIDTH / 2
        step = (y1 - y0) / (contacts + 1)
        for index in range(1, contacts + 1):
            y = y0 + index * step
            self.shape(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def write(self, folder, gds=True):
        case_folder = os.path.join(folder, self.name)
        os.makedirs(os.path.join(case_folder, "gds"), exist_ok=True)
        if gds:
            self.layout.write(os.path.join(case_folder, "gds",
                                           self.name + ".gds"))
        if self.lines is not None:
            with open(os.path.join(case_folder, "structures.txt"), "w") as out:
                out.write("# cell structure kind x0 y0 x1 y1\n")
                out.write("\n".join(self.lines) + "\n")
        return case_folder


def around(*boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


# ----------------------------------------------------------------------------
# Cases with layout
# ----------------------------------------------------------------------------
def intact(case):
    case.ring(case.nmos_row("pair_a", 0, 0))


def outer_ring_deleted(case):
    pair_a = case.nmos_row("pair_a", 0, 0)
    pair_b = case.nmos_row("pair_b", 14, 0)
    inner_b = case.ring(pair_b)
    outer = around(pair_a.enlarged(RING_GAP + RING_WIDTH),
                   inner_b.enlarged(RING_WIDTH))
    case.ring(outer)


def outer_ring_device(case):
    pair_a = case.nmos_row("pair_a", 0, 0)
    spare = case.nmos_row("spare", 12, 0, fingers=2, listed=False)
    case.ring(around(pair_a, spare))


def tap_removed(case):
    case.ring(case.nmos_row("pair_a", 0, 0), skip=("left", 3))


def corner_removed(case):
    case.ring(case.nmos_row("pair_a", 0, 0), skip=("corner", 1))


def untied_no_label(case):
    case.ring(case.nmos_row("pair_a", 0, 0), label=None)


def untied_isolated(case):
    box = case.nmos_row("pair_a", 0, 0)
    case.ring(box, label=None)
    case.text(METAL1_TEXT, "VSS", 1.0, -0.8)
    case.shape(METAL1, box.right + 5, 0, box.right + 6, 1)
    case.text(METAL1_TEXT, "VSS", box.right + 5.5, 0.5)


def leaf_label_only(case):
    case.ring(case.nmos_row("pair_a", 0, 0), label=None)
    index = case.layout.layer(*METAL1_TEXT)
    case.tap.shapes(index).insert(db.DText("VSS", SEGMENT / 2, RING_WIDTH / 2))


def tied_metal3(case):
    box = case.nmos_row("pair_a", 0, 0)
    middle = case.ring(box, label=None)
    x, y = middle.left, middle.bottom
    case.shape(VIA1, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    case.shape(METAL2, x - 4.0, y - 0.15, x + 0.15, y + 0.15)
    case.shape(VIA2, x - 3.9, y - 0.08, x - 3.74, y + 0.08)
    case.shape(METAL3, x - 4.0, y - 3.0, x - 3.0, y + 0.15)
    case.text(METAL3_PIN, "VSS", x - 3.5, y - 2.5)


def label_on_metal2_pin(case):
    box = case.nmos_row("pair_a", 0, 0)
    middle = case.ring(box, label=None)
    x, y = middle.right, middle.top
    case.shape(VIA1, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    case.shape(METAL2, x - 0.15, y - 0.15, x + 2.0, y + 0.15)
    case.text((10, 2), "VSS", x + 1.5, y)


def shared_ring(case):
    pair_a = case.nmos_row("pair_a", 0, 0)
    pair_b = case.nmos_row("pair_b", 10, 0)
    case.ring(around(pair_a, pair_b))


def foreign_in_hole(case):
    pair_a = case.nmos_row("pair_a", 0, 0)
    cap = db.DBox(pair_a.right + 0.5, 0, pair_a.right + 3.5, 3)
    case.shape(MIM, cap.left, cap.bottom, cap.right, cap.top)
    case.shape(METAL5, cap.left - 0.2, cap.bottom - 0.2, cap.right + 0.2,
               cap.top + 0.2)
    case.list_line("cap_c", "caparray", cap)
    case.ring(around(pair_a, cap))


def unchecked_kinds(case):
    case.ring(case.nmos_row("pair_a", 0, 0))
    cap = db.DBox(20, 0, 23, 3)
    case.shape(MIM, cap.left, cap.bottom, cap.right, cap.top)
    case.list_line("cap_c", "caparray", cap)
    case.nmos_row("stack_d", 30, 0, fingers=1, kind="stack")


def no_checked_kind(case):
    cap = db.DBox(0, 0, 3, 3)
    case.shape(MIM, cap.left, cap.bottom, cap.right, cap.top)
    case.list_line("cap_c", "caparray", cap)


def pmos_ring(case):
    case.ring(case.pmos_row("mirror_p", 0, 0))


def pmos_ring_in_well(case):
    box = case.pmos_row("mirror_p", 0, 0)
    case.ring(box)
    well = box.enlarged(RING_GAP + RING_WIDTH + 0.5)
    case.shape(NWELL, well.left, well.bottom, well.right, well.top)


def two_rings(order, faulty):
    def build(case):
        boxes = {}
        for name in order:
            x = 0 if name == "pair_a" else 14
            boxes[name] = case.nmos_row(name, x, 0)
        for name in ("pair_a", "pair_b"):
            skip = ("top", 2) if name == faulty else None
            case.ring(boxes[name], skip=skip)
    return build


def tolerance(excess):
    def build(case):
        box = case.nmos_row("pair_a", 0, 0, listed=False)
        case.ring(box)
        activ = db.DBox(0, -1.0, 3 * FINGER_STEP + FINGER_W, FINGER_H)
        case.list_line("pair_a", "pair",
                       db.DBox(activ.left, activ.bottom,
                               activ.right - excess, activ.top))
    return build


def absent_structure(case):
    case.ring(case.nmos_row("pair_a", 0, 0))
    case.list_line("pair_b", "pair", db.DBox(30, 0, 38, 5))


def top_cell_missing(case):
    case.ring(case.nmos_row("pair_a", 0, 0))
    case.top.name = "other_top"


def duplicate_line(case):
    case.ring(case.nmos_row("pair_a", 0, 0))
    case.lines.append(case.lines[0])


def device_outside_ring(case):
    case.ring(case.nmos_row("pair_a", 0, 0))
    case.place(case.nmos, 0, -9.0, parent=case.parts["pair_a"])


def device_in_neighbour_ring(case):
    pair_a = case.nmos_row("pair_a", 0, 0)
    pair_b = case.nmos_row("pair_b", 14, 0)
    case.ring(pair_a)
    case.ring(around(pair_b, pair_b.moved(db.DVector(4.0, 0))))
    case.place(case.nmos, pair_b.right + 1.0, 0, parent=case.parts["pair_a"])


def cell_missing(case):
    case.ring(case.nmos_row("pair_x", 0, 0, listed=False))
    case.list_line("pair_a", "pair", db.DBox(-0.3, -1.2, 7.7, 4.8))


def left_side(width, contacts):
    def build(case):
        case.ring(case.nmos_row("pair_a", 0, 0), left=(width, contacts))
    return build


# A single cut leaves the Metal1 loop in one piece, so every contact still
# reaches VSS through metal the long way round
def metal_cut_once(case):
    middle = case.ring(case.nmos_row("pair_a", 0, 0))
    y = middle.center().y
    case.cut(METAL1, db.DBox(middle.left - 0.3, y - 0.15, middle.left + 0.3,
                             y + 0.15))


def top_cut_off(tied_over_metal2):
    def build(case):
        middle = case.ring(case.nmos_row("pair_a", 0, 0))
        for x in (middle.left + 0.6, middle.right - 0.9):
            case.cut(METAL1, db.DBox(x, middle.top - 0.3, x + 0.3,
                                     middle.top + 0.3))
        if tied_over_metal2:
            x = middle.center().x
            case.shape(VIA1, x - 0.08, middle.top - 0.08, x + 0.08,
                       middle.top + 0.08)
            case.shape(VIA1, x - 0.08, middle.bottom - 0.08, x + 0.08,
                       middle.bottom + 0.08)
            case.shape(METAL2, x - 0.15, middle.bottom - 0.15, x + 0.15,
                       middle.top + 0.15)
    return build


# The outer ring is tied and the inner one is not, so only the inner one
# picked gives the untied failure
def nested_rings(order, inner_tied):
    def build(case):
        box = case.nmos_row("pair_a", 0, 0)
        rings = {"inner": (RING_GAP, METAL1_TEXT if inner_tied else None),
                 "outer": (RING_GAP + 2.0, METAL1_TEXT)}
        for name in order:
            gap, label = rings[name]
            case.ring(box, gap=gap, label=label)
    return build


# The left strip of the Metal1 loop is cut from the hole's bottom edge to
# its top edge, except for a stub left at one end. The stub reaches the
# given distance past the near edge of the end contact.
def left_metal(stub_end=None, reach=0.0):
    def build(case):
        middle = case.ring(case.nmos_row("pair_a", 0, 0))
        hole_bottom = middle.bottom + RING_WIDTH / 2
        hole_top = middle.top - RING_WIDTH / 2
        first_contact = hole_bottom + (SEGMENT - CONTACT_SIZE) / 2
        rows = round((hole_top - hole_bottom) / SEGMENT)
        last_contact = first_contact + (rows - 1) * SEGMENT + CONTACT_SIZE
        bottom, top = hole_bottom, hole_top
        if stub_end == "bottom":
            bottom = first_contact + reach
        elif stub_end == "top":
            top = last_contact - reach
        case.cut(METAL1, db.DBox(middle.left - 0.3, bottom, middle.left + 0.3,
                                 top))
    return build


def mim_plate(case, box):
    case.shape(MIM, box.left, box.bottom, box.right, box.top)
    case.shape(TOP_METAL1, box.left - 0.2, box.bottom - 0.2, box.right + 0.2,
               box.top + 0.2)


# A MIM of no listed structure placed right of the row, its left edge at
# the given distance into the hole from the right side of the ring
def mim_near_right_side(depth):
    def build(case):
        pair_a = case.nmos_row("pair_a", 0, 0)
        middle = case.ring(pair_a)
        hole_right = middle.right - RING_WIDTH / 2
        mim_plate(case, db.DBox(hole_right - depth, 0, hole_right + 0.5, 2))
    return build


def mim_in_hole(case):
    pair_a = case.nmos_row("pair_a", 0, 0)
    case.ring(pair_a)
    mim_plate(case, db.DBox(pair_a.left + 1, pair_a.top + 0.3,
                            pair_a.left + 3, pair_a.top + 0.7))


# An rsil body drawn as kuma would never draw it, in a cell of its own or
# in the pair's own cell
def poly_resistor(owner):
    def build(case):
        pair_a = case.nmos_row("pair_a", 0, 0)
        case.ring(pair_a)
        cell = case.parts["pair_a"] if owner == "own" else case.part("rsil")
        body = db.DBox(pair_a.left + 1, pair_a.top + 0.3, pair_a.left + 4,
                       pair_a.top + 0.8)
        case.shape(GATPOLY, body.left - 0.4, body.bottom, body.right + 0.4,
                   body.top, cell)
        case.shape(RES, body.left, body.bottom - 0.1, body.right,
                   body.top + 0.1, cell)
        case.shape(POLYRES, body.left, body.bottom - 0.1, body.right,
                   body.top + 0.1, cell)
    return build


# A GatPoly strip of no listed structure right of the row, its left edge
# at the given distance into the hole
def gatpoly_near_right_side(depth):
    def build(case):
        pair_a = case.nmos_row("pair_a", 0, 0)
        middle = case.ring(pair_a)
        hole_right = middle.right - RING_WIDTH / 2
        case.shape(GATPOLY, hole_right - depth, 0, hole_right + 0.3, 0.5)
    return build


# Metal2 to Metal4 of another net cross the hole and the ring
def routing_over_hole(case):
    pair_a = case.nmos_row("pair_a", 0, 0)
    middle = case.ring(pair_a)
    y = pair_a.center().y
    x0, x1 = middle.left - 2, middle.right + 2
    case.shape(METAL3, x0, y - 0.2, x1, y + 0.2)
    case.shape(METAL4, x0, y - 0.2, x1, y + 0.2)
    for x in (x0 + 0.3, x1 - 0.5):
        case.shape(VIA3, x, y - 0.1, x + 0.2, y + 0.1)
    case.shape(METAL2, pair_a.left, y + 1.0, pair_a.left + 0.3, middle.top + 1)
    case.text(METAL2_TEXT, "VDD", pair_a.left + 0.15, middle.top + 0.8)


LAYOUT_CASES = {
    "intact":                intact,
    "outer_ring_deleted":    outer_ring_deleted,
    "outer_ring_device":     outer_ring_device,
    "tap_removed":           tap_removed,
    "corner_removed":        corner_removed,
    "untied_no_label":       untied_no_label,
    "untied_isolated":       untied_isolated,
    "leaf_label_only":       leaf_label_only,
    "tied_metal3":           tied_metal3,
    "label_on_metal2_pin":   label_on_metal2_pin,
    "shared_ring":           shared_ring,
    "foreign_in_hole":       foreign_in_hole,
    "unchecked_kinds":       unchecked_kinds,
    "no_checked_kind":       no_checked_kind,
    "pmos_ring":             pmos_ring,
    "pmos_ring_in_well":     pmos_ring_in_well,
    "two_rings_ab":          two_rings(("pair_a", "pair_b"), None),
    "two_rings_ba":          two_rings(("pair_b", "pair_a"), None),
    "two_rings_fault_ab":    two_rings(("pair_a", "pair_b"), "pair_b"),
    "two_rings_fault_ba":    two_rings(("pair_b", "pair_a"), "pair_b"),
    "tolerance_at_limit":    tolerance(0.005),
    "tolerance_past_limit":  tolerance(0.006),
    "absent_structure":      absent_structure,
    "top_cell_missing":      top_cell_missing,
    "duplicate_line":        duplicate_line,
    "device_outside_ring":   device_outside_ring,
    "device_in_neighbour":   device_in_neighbour_ring,
    "cell_missing":          cell_missing,
    "side_width_at_limit":   left_side(0.600, 4),
    "side_width_past_limit": left_side(0.599, 4),
    "side_narrow_no_contact": left_side(0.14, 0),
    "side_one_contact":      left_side(RING_WIDTH, 1),
    "side_no_contact":       left_side(RING_WIDTH, 0),
    "metal_cut_once":        metal_cut_once,
    "top_cut_off":           top_cut_off(False),
    "top_cut_off_metal2":    top_cut_off(True),
    "nested_inner_first":    nested_rings(("inner", "outer"), True),
    "nested_outer_first":    nested_rings(("outer", "inner"), True),
    "nested_untied_inner_first": nested_rings(("inner", "outer"), False),
    "nested_untied_outer_first": nested_rings(("outer", "inner"), False),
    "left_metal_removed":    left_metal(),
    "left_metal_first_contact": left_metal("bottom", CONTACT_SIZE),
    "left_metal_last_contact": left_metal("top", CONTACT_SIZE),
    "left_metal_to_contact_edge": left_metal("bottom", 0.0),
    "left_metal_into_contact": left_metal("bottom", 0.001),
    "left_metal_to_last_contact_edge": left_metal("top", 0.0),
    "left_metal_into_last_contact": left_metal("top", 0.001),
    "mim_in_hole":           mim_in_hole,
    "mim_at_hole_edge":      mim_near_right_side(0.0),
    "mim_into_hole":         mim_near_right_side(0.001),
    "poly_resistor_in_hole": poly_resistor("other"),
    "poly_resistor_own_cell": poly_resistor("own"),
    "gatpoly_at_hole_edge":  gatpoly_near_right_side(0.0),
    "gatpoly_into_hole":     gatpoly_near_right_side(0.001),
    "routing_over_hole":     routing_over_hole,
}


# ----------------------------------------------------------------------------
# Cases with broken inputs
# ----------------------------------------------------------------------------
BROKEN_CASES = ["list_missing", "list_field_count", "list_bad_number",
                "list_bad_kind", "list_empty", "gds_missing", "gds_garbled",
                "gds_truncated"]


def write_broken_inputs(folder):
    def intact_case(name):
        case = Case(name)
        intact(case)
        return case

    case = intact_case("list_missing")
    case.lines = None
    case.write(folder)

    case = intact_case("list_field_count")
    case.lines[0] = " ".join(case.lines[0].split()[:6])
    case.write(folder)

    case = intact_case("list_bad_number")
    fields = case.lines[0].split()
    fields[5] = "4.4.0"
    case.lines[0] = " ".join(fields)
    case.write(folder)

    case = intact_case("list_bad_kind")
    fields = case.lines[0].split()
    fields[2] = "diffpair"
    case.lines[0] = " ".join(fields)
    case.write(folder)

    case = intact_case("list_empty")
    case.lines = ["# no structure in this block", ""]
    case.write(folder)

    case = intact_case("gds_missing")
    case.write(folder, gds=False)

    # Seeded so the garbled stream is the same on every run
    case = intact_case("gds_garbled")
    path = os.path.join(case.write(folder, gds=False), "gds",
                        "gds_garbled.gds")
    with open(path, "wb") as out:
        out.write(bytes(random.Random(10).getrandbits(8) for _ in range(4096)))

    case = intact_case("gds_truncated")
    path = os.path.join(case.write(folder), "gds", "gds_truncated.gds")
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as out:
        out.write(data[: len(data) // 2])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    if len(sys.argv) != 2:
        print("usage: make_cases.py OUTPUT_FOLDER")
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    names = list(LAYOUT_CASES) + BROKEN_CASES
    for name in names:
        shutil.rmtree(os.path.join(folder, name), ignore_errors=True)

    for name, build in LAYOUT_CASES.items():
        case = Case(name)
        build(case)
        case.write(folder)
    write_broken_inputs(folder)
    print(f"{len(names)} ring cases written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
