#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_guard_ring.py  Ring check against its synthetic cases
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

# The system python often lacks klayout, so rerun once under $PYTHON_EXE
try:
    import klayout.db  # noqa: F401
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
FOLDER = os.path.join("build", "tests", "ring")
TIMEOUT_S = 300


class Expect:
    def __init__(self, status, fails=None, passes=(), error=None):
        self.status = status
        self.fails = fails or {}
        self.passes = set(passes)
        self.error = error


# ----------------------------------------------------------------------------
# Expected results
# ----------------------------------------------------------------------------
NO_RING   = "no closed ptap ring around it"
UNTIED    = "ring not tied to VSS through metal"
STRAY     = "ring hole holds Activ outside its box"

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
}

RESULT_LINE = re.compile(r"^(PASS|FAIL) (\S+)/(\S+): (.*)$")
SUMMARY_LINE = re.compile(r"^ring check: (\d+) structures, (\d+) failed$")


# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------
def judge(name, expect):
    folder = os.path.join(FOLDER, name)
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
        verdict, cell, structure, text = match.groups()
        if cell != name:
            return f"line names cell {cell}: {line}"
        if verdict == "FAIL":
            failed.setdefault(structure, []).append(text)
        else:
            passed.add(structure)
    if set(failed) != set(expect.fails):
        return (f"failed {sorted(failed)}, expected failed "
                f"{sorted(expect.fails)}")
    if passed != expect.passes:
        return f"passed {sorted(passed)}, expected passed {sorted(expect.passes)}"
    for structure, phrase in expect.fails.items():
        if not any(phrase in text for text in failed[structure]):
            return f"{structure} failed without '{phrase}'"
    summaries = [SUMMARY_LINE.match(line) for line in lines]
    summaries = [match.groups() for match in summaries if match]
    count = (str(len(expect.fails) + len(expect.passes)), str(len(expect.fails)))
    if summaries != [count]:
        return f"summary {summaries}, expected {count}"
    return None


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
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
        reason = judge(name, expect)
        if reason:
            failures += 1
            print(f"not ok ring_{name} {reason}")
        else:
            print(f"ok ring_{name}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
