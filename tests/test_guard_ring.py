#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_guard_ring.py  Ring check against synthetic and built cases
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

# The system python often lacks klayout, so rerun once under $PYTHON_EXE
try:
    import klayout.db as db
except ImportError:
    python = os.environ.get("PYTHON_EXE")
    if python and not os.environ.get("KUMA_RING_REEXEC"):
        os.environ["KUMA_RING_REEXEC"] = "1"
        os.execv(python, [python] + sys.argv)
    print("not ok ring_setup klayout.db cannot be imported, set PYTHON_EXE")
    sys.exit(1)

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CHECK = os.path.join("rules", "guard_ring.py")
MAKE_CASES = os.path.join("tests", "cases", "ring", "make_cases.py")
MUTATE_BUILT = os.path.join("tests", "cases", "ring", "mutate_built.py")
FOLDER = os.path.join("build", "tests", "ring")
BUILT_FOLDER = os.path.join("build", "tests", "ring_built")
TIMEOUT_S = 300


# A failure is given as one phrase or a tuple of phrases, all required
class Expect:
    def __init__(self, status, fails=None, passes=(), error=None, absent=()):
        self.status = status
        self.fails = {name: (phrase,) if isinstance(phrase, str) else phrase
                      for name, phrase in (fails or {}).items()}
        self.passes = set(passes)
        self.error = error
        self.absent = absent


# ----------------------------------------------------------------------------
# Expected results
# ----------------------------------------------------------------------------
NO_RING   = "no closed ptap ring around it"
UNTIED    = "ring not tied to VSS through metal"
STRAY     = "ring hole holds Activ outside its box"
OUTSIDE   = "device outside its ring"
NARROW    = "ring ptap narrower than 0.60 um"
CUT_OFF   = "ring Metal1 cut off from VSS"
MIM       = "ring hole holds MIM within"
RESISTOR  = "ring hole holds poly resistor body within"
POLY      = "ring hole holds GatPoly not of its own cell within"


def side_untied(side):
    return f"ring {side} side has no contact under Metal1 tied to VSS"


CASES = {
    "intact":               Expect(0, passes=["pair_a"]),
    "outer_ring_deleted":   Expect(1, {"pair_a": "ring hole holds pair_b"},
                                   ["pair_b"]),
    "outer_ring_device":    Expect(1, {"pair_a": STRAY}),
    "tap_removed":          Expect(1, {"pair_a": NO_RING}),
    "corner_removed":       Expect(1, {"pair_a": NO_RING}),
    "untied_no_label":      Expect(1, {"pair_a": UNTIED}),
    "untied_isolated":      Expect(1, {"pair_a": UNTIED}),
    "leaf_label_only":      Expect(1, {"pair_a": UNTIED}),
    "tied_metal3":          Expect(0, passes=["pair_a"]),
    "label_on_metal2_pin":  Expect(0, passes=["pair_a"]),
    "shared_ring":          Expect(1, {"pair_a": "ring hole holds pair_b",
                                       "pair_b": "ring hole holds pair_a"}),
    "foreign_in_hole":      Expect(1, {"pair_a": "ring hole holds cap_c"}),
    "unchecked_kinds":      Expect(0, passes=["pair_a"]),
    "no_checked_kind":      Expect(2, error="holds no pair, mirror or resistor"),
    "pmos_ring":            Expect(0, passes=["mirror_p"]),
    "pmos_ring_in_well":    Expect(1, {"mirror_p": NO_RING}),
    "two_rings_ab":         Expect(0, passes=["pair_a", "pair_b"]),
    "two_rings_ba":         Expect(0, passes=["pair_a", "pair_b"]),
    "two_rings_fault_ab":   Expect(1, {"pair_b": NO_RING}, ["pair_a"]),
    "two_rings_fault_ba":   Expect(1, {"pair_b": NO_RING}, ["pair_a"]),
    "tolerance_at_limit":   Expect(0, passes=["pair_a"]),
    "tolerance_past_limit": Expect(1, {"pair_a": STRAY}),
    "absent_structure":     Expect(1, {"pair_b": "structure absent"},
                                   ["pair_a"]),
    "list_missing":         Expect(2, error="structures.txt is missing"),
    "list_field_count":     Expect(2, error="has 6 fields, 7 expected"),
    "list_bad_number":      Expect(2, error="box that is not four numbers"),
    "list_bad_kind":        Expect(2, error="unknown kind diffpair"),
    "list_empty":           Expect(2, error="holds no structure"),
    "duplicate_line":       Expect(2, error="a second time"),
    "gds_missing":          Expect(2, error="gds_missing.gds is missing"),
    "gds_garbled":          Expect(2, error="is not a GDS stream"),
    "gds_truncated":        Expect(2, error="cannot be read"),
    "top_cell_missing":     Expect(2, error="holds no cell top_cell_missing"),
    "device_outside_ring":  Expect(1, {"pair_a": OUTSIDE}),
    "device_in_neighbour":  Expect(1, {"pair_a": OUTSIDE,
                                       "pair_b": "ring hole holds pair_a"}),
    "cell_missing":         Expect(1, {"pair_a": "structure absent"}),
    "side_width_at_limit":  Expect(0, passes=["pair_a"]),
    "side_width_past_limit": Expect(1, {"pair_a": NARROW}),
    "side_narrow_no_contact": Expect(1, {"pair_a": (
        NARROW, "ring left side has no contact")}),
    "side_one_contact":     Expect(0, passes=["pair_a"]),
    "side_no_contact":      Expect(1, {"pair_a": "ring left side has no contact"}),
    # One cut leaves the loop in one piece, tied the long way round
    "metal_cut_once":       Expect(0, passes=["pair_a"]),
    "top_cut_off":          Expect(1, {"pair_a": CUT_OFF}),
    "top_cut_off_metal2":   Expect(0, passes=["pair_a"]),
    "nested_inner_first":   Expect(0, passes=["pair_a"]),
    "nested_outer_first":   Expect(0, passes=["pair_a"]),
    "nested_untied_inner_first": Expect(1, {"pair_a": UNTIED}, absent=[STRAY]),
    "nested_untied_outer_first": Expect(1, {"pair_a": UNTIED}, absent=[STRAY]),
    "left_metal_removed":   Expect(1, {"pair_a": side_untied("left")},
                                   absent=[CUT_OFF]),
    # One tied contact a side is enough: a contact left bare by a short
    # cut still ties the ptap through its neighbours
    "left_metal_first_contact": Expect(0, passes=["pair_a"]),
    "left_metal_last_contact":  Expect(0, passes=["pair_a"]),
    "left_metal_to_contact_edge": Expect(1, {"pair_a": side_untied("left")}),
    "left_metal_into_contact": Expect(0, passes=["pair_a"]),
    "left_metal_to_last_contact_edge": Expect(1, {
        "pair_a": side_untied("left")}),
    "left_metal_into_last_contact": Expect(0, passes=["pair_a"]),
    "mim_in_hole":          Expect(1, {"pair_a": MIM}),
    "mim_at_hole_edge":     Expect(0, passes=["pair_a"]),
    "mim_into_hole":        Expect(1, {"pair_a": MIM}),
    "poly_resistor_in_hole": Expect(1, {"pair_a": RESISTOR}, absent=[POLY]),
    "poly_resistor_own_cell": Expect(1, {"pair_a": RESISTOR}),
    "gatpoly_at_hole_edge": Expect(0, passes=["pair_a"]),
    "gatpoly_into_hole":    Expect(1, {"pair_a": POLY}),
    "routing_over_hole":    Expect(0, passes=["pair_a"]),
}

# Built structures mutated in the GDS alone, the list unchanged. The zmir
# cut passes: its ptap is whole and the Metal1 loop, cut once, still takes
# every contact to VSS the long way round.
BUILT_CASES = {
    "cmir_unit_moved":         ("cmir", Expect(1, {"cmir": OUTSIDE})),
    "smir4_top_cut_both_ends": ("smir4", Expect(1, {"smir4": CUT_OFF})),
    "ypair_left_narrow":       ("ypair", Expect(1, {"ypair": (
        NARROW, "ring left side has no contact")})),
    "ypair_left_narrow_outer": ("ypair", Expect(1, {"ypair": (
        NARROW, "ring left side has no contact")})),
    "zmir_single_cut":         ("zmir", Expect(0, passes=["zmir"])),
    "ypair4_intact":           ("ypair4", Expect(0, passes=["ypair4"])),
    "ypair4_right_metal1_removed": ("ypair4", Expect(1, {
        "ypair4": side_untied("right")})),
    "ypair4_left_metal1_removed":  ("ypair4", Expect(1, {
        "ypair4": side_untied("left")})),
    "ypair4_top_metal1_removed":   ("ypair4", Expect(1, {
        "ypair4": side_untied("top")})),
    # Metal1 over one contact of the side is enough, in either end
    "ypair4_right_first_contact":  ("ypair4", Expect(0, passes=["ypair4"])),
    "ypair4_right_last_contact":   ("ypair4", Expect(0, passes=["ypair4"])),
    "ypair4_right_to_contact_edge": ("ypair4", Expect(1, {
        "ypair4": side_untied("right")})),
    "ypair4_right_into_contact":   ("ypair4", Expect(0, passes=["ypair4"])),
}
for _cell in ("cmir", "smir4", "ypair", "zmir"):
    for _variant in ("intact", "ring_widened", "extra_via1", "ring_shifted"):
        BUILT_CASES[f"{_cell}_{_variant}"] = (_cell,
                                              Expect(0, passes=[_cell]))

# Metal3 and Metal4 of the stack run over the ypair4 ring in every case
STACK_CASES = {
    "intact":              None,
    "mim_unit_in_hole":    MIM,
    "mim_drawn_in_hole":   MIM,
    "mim_at_hole_edge":    None,
    "mim_into_hole":       MIM,
    "poly_resistor_in_hole": RESISTOR,
    "gatpoly_in_hole":     POLY,
    "routing_over_hole":   None,
}
for _variant, _phrase in STACK_CASES.items():
    BUILT_CASES[f"tblock_{_variant}"] = ("tblock", Expect(
        1 if _phrase else 0, {"ypair4": _phrase} if _phrase else {},
        ["nmir12"] if _phrase else ["nmir12", "ypair4"]))

RESULT_LINE = re.compile(r"^(PASS|FAIL) (\S+)/(\S+): (.*)$")
SUMMARY_LINE = re.compile(r"^ring check: (\d+) structures, (\d+) failed$")


# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------
def judge(folder, cell, expect):
    command = [sys.executable, CHECK,
               "--list", os.path.join(folder, "structures.txt"),
               "--gds-dir", os.path.join(folder, "gds")]
    try:
        run = subprocess.run(command, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return f"no result within {TIMEOUT_S} s"
    lines = run.stdout.splitlines()
    if run.returncode != expect.status:
        last = (lines or run.stderr.splitlines() or ["no output"])[-1]
        return f"exit {run.returncode}, expected {expect.status} ({last})"

    # Input errors
    if expect.status == 2:
        errors = [line for line in lines if line.startswith("ERROR ")]
        if not any(expect.error in line for line in errors):
            return f"no ERROR line says '{expect.error}'"
        if any(RESULT_LINE.match(line) for line in lines):
            return "checked structures despite an input error"
        return None

    # Rule results
    failed = {}
    passed = set()
    for line in lines:
        match = RESULT_LINE.match(line)
        if not match:
            continue
        verdict, _, structure, text = match.groups()
        if match.group(2) != cell:
            return f"line names cell {match.group(2)}: {line}"
        if verdict == "FAIL":
            failed.setdefault(structure, []).append(text)
        else:
            passed.add(structure)
    if set(failed) != set(expect.fails):
        return (f"failed {sorted(failed)}, expected failed "
                f"{sorted(expect.fails)}")
    if passed != expect.passes:
        return f"passed {sorted(passed)}, expected passed {sorted(expect.passes)}"
    for structure, phrases in expect.fails.items():
        for phrase in phrases:
            if not any(phrase in text for text in failed[structure]):
                return f"{structure} failed without '{phrase}'"
        for phrase in expect.absent:
            if any(phrase in text for text in failed[structure]):
                return f"{structure} failed with '{phrase}'"
    summaries = [SUMMARY_LINE.match(line) for line in lines]
    summaries = [match.groups() for match in summaries if match]
    count = (str(len(expect.fails) + len(expect.passes)), str(len(expect.fails)))
    if summaries != [count]:
        return f"summary {summaries}, expected {count}"
    return None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# Innermost ring with its candidates in either order
# ----------------------------------------------------------------------------
class RingStub:
    def __init__(self, polygons):
        self.ptap = db.Region()
        for polygon in polygons:
            self.ptap.insert(polygon)


def ring_polygon(box, gap, width):
    hole = box.enlarged(gap, gap)
    outer = hole.enlarged(width, width)
    polygon = db.Polygon(outer)
    polygon.insert_hole(hole)
    return polygon


def judge_order(first, second):
    sys.path.insert(0, "rules")
    import guard_ring
    box = db.Box(0, 0, 8000, 5000)
    polygons = {"inner": ring_polygon(box, 1000, 600),
                "outer": ring_polygon(box, 3000, 600)}
    stub = RingStub([polygons[first], polygons[second]])
    if next(iter(stub.ptap.each())) != polygons[first]:
        return "region did not keep the written order"
    found = guard_ring.innermost_ring(stub, box)
    if found is None:
        return "no ring found"
    if found[0] != polygons["inner"]:
        return f"picked the ring of bbox {found[0].bbox()}"
    return None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def report(name, reason):
    if reason:
        print(f"not ok ring_{name} {reason}")
        return 1
    print(f"ok ring_{name}")
    return 0


def main():
    os.chdir(ROOT)
    build = subprocess.run([sys.executable, MAKE_CASES, FOLDER],
                           capture_output=True, text=True)
    if build.returncode != 0:
        reason = (build.stderr.strip().splitlines() or ["no output"])[-1]
        print(f"not ok ring_make_cases {reason}")
        return 1

    failures = 0
    for name, expect in CASES.items():
        failures += report(name, judge(os.path.join(FOLDER, name), name,
                                       expect))

    for first, second in (("inner", "outer"), ("outer", "inner")):
        failures += report(f"innermost_{first}_first",
                           judge_order(first, second))

    # A built case whose source is missing fails, it is never skipped
    mutate = subprocess.run([sys.executable, MUTATE_BUILT, "build",
                             BUILT_FOLDER], capture_output=True, text=True)
    output = mutate.stdout.splitlines() + mutate.stderr.splitlines()
    errors = {}
    for line in output:
        if line.startswith("ERROR "):
            name, _, reason = line[len("ERROR "):].partition(": ")
            errors[name] = reason
    for name, (cell, expect) in BUILT_CASES.items():
        folder = os.path.join(BUILT_FOLDER, name)
        if name in errors:
            reason = errors[name]
        elif not os.path.isfile(os.path.join(folder, "structures.txt")):
            reason = f"not written ({(output or ['no output'])[-1]})"
        else:
            reason = judge(folder, cell, expect)
        failures += report(f"built_{name}", reason)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
