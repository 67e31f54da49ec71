#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pelgrom.py  Monte Carlo mismatch sigma against the hand figure
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys

USAGE = "usage: pelgrom.py [--unit mV|%] VALUES_CSV ROW HAND [TOLERANCE]"
DEFAULT_TOLERANCE = 0.30
SUFFIXES = {"mV": "mv", "%": "pct"}


class InputError(Exception):
    pass


def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise InputError(f"{what} is not finite: {text!r}")
    return value


def read_row(path, row_name, unit):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except (csv.Error, UnicodeDecodeError) as error:
        raise InputError(f"{path} is not CSV: {error}")

    # header and row
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0].keys()):
        raise InputError(f"{path} lacks the columns {sorted(needed)}")
    picked = [row for row in rows if row["row"] == row_name]
    if len(picked) != 2:
        raise InputError(f"{path} holds {len(picked)} values of {row_name}, not 2")
    if any(None in row.values() or None in row for row in picked):
        raise InputError(f"{path} has a short or long line in {row_name}")

    # both values from one 3sigma statistic
    wheres = {row["where"] for row in picked}
    netlists = {row["netlist"] for row in picked}
    units = {row["unit"] for row in picked}
    if len(wheres) != 1 or len(netlists) != 1:
        raise InputError(f"the two values of {row_name} come from different runs")
    if units != {unit}:
        raise InputError(f"{row_name} is in {sorted(units)}, not {unit}")
    where = wheres.pop()
    match = re.search(r"3sigma of (\d+) samples", where)
    if not match:
        raise InputError(f"{row_name} is not a 3sigma row: {where!r}")

    values = [parse_number(row["value"], row_name) for row in picked]
    return min(values), max(values), int(match.group(1)), netlists.pop()


def main(argv):
    unit = "mV"
    if len(argv) > 1 and argv[1] == "--unit":
        if len(argv) < 3 or argv[2] not in SUFFIXES:
            print(USAGE, file=sys.stderr)
            return 2
        unit = argv[2]
        argv = argv[:1] + argv[3:]
    if len(argv) not in (4, 5):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        hand = parse_number(argv[3], "HAND")
        tolerance = parse_number(argv[4], "TOLERANCE") if len(argv) == 5 else DEFAULT_TOLERANCE
        if hand <= 0 or not 0 < tolerance < 1:
            raise InputError("HAND must be positive and TOLERANCE between 0 and 1")
        low, high, samples, netlist = read_row(argv[1], argv[2], unit)
    except InputError as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 2

    # signoff prints a 3sigma row as mean - 3 s and mean + 3 s
    sigma = (high - low) / 6
    mean = (high + low) / 2
    ratio = sigma / hand
    suffix = SUFFIXES[unit]
    lines = [("netlist", netlist), ("samples", samples),
             (f"mean_{suffix}", f"{mean:.4f}"), (f"sigma_{suffix}", f"{sigma:.4f}"),
             (f"hand_{suffix}", f"{hand:.4f}"), ("ratio", f"{ratio:.4f}")]
    width = max(len(name) for name, _ in lines)
    for name, value in lines:
        print(f"{name:<{width}} = {value}")

    # exit 1 outside the band, 2 for unreadable input
    if abs(ratio - 1) > tolerance:
        print(f"pelgrom: sigma is {ratio:.3f} of the hand figure, "
              f"outside 1 +/- {tolerance:.2f}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # a crash must not read as exit 1, which means outside the band
    try:
        sys.exit(main(sys.argv))
    except Exception as error:
        print(f"pelgrom: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
