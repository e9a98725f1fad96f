#!/usr/bin/env python3
"""Ground wire limits from a package sweep."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

# mu must lie above 1, and the gain must be at least 12 dB, as in the package rows
MU_FLOOR = 1.0
GAIN_FLOOR_DB = 12.0

HEADER = ["row", "where", "value", "unit", "netlist"]

# longest suffix first, so that meg is not read as m
SUFFIXES = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
            ("k", 1e3), ("g", 1e9), ("t", 1e12)]


class SweepError(Exception):
    pass


@dataclass
class Record:
    row: str
    corner: str
    params: dict
    value: float
    unit: str


@dataclass
class Limit:
    condition: str
    largest: float | None
    beyond: float | None
    failures: list = field(default_factory=list)
    passes_again: list = field(default_factory=list)


def spice_value(text):
    """Number of a SPICE value such as 0.25n or 1meg."""
    lowered = text.strip().lower()
    scale = 1.0
    for suffix, factor in SUFFIXES:
        if lowered.endswith(suffix):
            lowered, scale = lowered[: -len(suffix)], factor
            break
    try:
        value = float(lowered) * scale
    except ValueError:
        raise SweepError(f"not a SPICE value: {text!r}") from None
    if not math.isfinite(value):
        raise SweepError(f"not a finite value: {text!r}")

    # round off the scaling, so that 0.3n and 3e-10 are one point
    return float(f"{value:.12g}")


def parse_where(where):
    """Corner and parameters of a where field such as 'tt lground=0.5n lsupply=1n'."""
    tokens = where.split()
    if not tokens or "=" in tokens[0]:
        raise SweepError(f"no corner in {where!r}")
    params = {}
    for token in tokens[1:]:
        name, sep, value = token.partition("=")
        if not sep or not name or not value or name in params:
            raise SweepError(f"unreadable condition {token!r} in {where!r}")
        params[name] = value
    return tokens[0], params


def read_values(path):
    """Records of a values.csv that signoff sim leaves in a run folder."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise SweepError(f"{path}: header is not {','.join(HEADER)}")
    records = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise SweepError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, _ = line
        try:
            number_value = float(value)
        except ValueError:
            raise SweepError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise SweepError(f"{path}:{number}: value {value!r} is not finite")
        try:
            corner, params = parse_where(where)
        except SweepError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
        records.append(Record(row, corner, params, number_value, unit))
    if not records:
        raise SweepError(f"{path}: no records")
    return records


def passes(row, value, mu_rows):
    if row in mu_rows:
        return value > MU_FLOOR
    return value >= GAIN_FLOOR_DB


def limits(records, sweep, mu_rows, gain_rows, corners=None, wires=None):
    """Largest swept inductance of each condition up to which every named row holds.

    corners and wires, where given, are the corners and swept inductances that must all be
    there, since a run that fails leaves no record of its own.
    """
    wanted = set(mu_rows) | set(gain_rows)
    for row in wanted:
        if not any(record.row == row for record in records):
            raise SweepError(f"no record of row {row}")

    # group by the condition without the swept parameter
    groups = {}
    for record in records:
        if record.row not in wanted:
            continue
        if sweep not in record.params:
            raise SweepError(f"row {record.row} at {record.corner} does not sweep {sweep}")
        others = " ".join(f"{name}={value}" for name, value in sorted(record.params.items())
                          if name != sweep)
        condition = f"{record.corner} {others}".strip()
        points = groups.setdefault(condition, {})
        inductance = spice_value(record.params[sweep])
        figures = points.setdefault(inductance, {})
        if record.row in figures:
            raise SweepError(f"row {record.row} twice at {condition} with {sweep} of "
                             f"{nanohenry(inductance)}")
        figures[record.row] = record

    # check that every corner and wire ran
    if corners is not None:
        found = {condition.split()[0] for condition in groups}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise SweepError(f"no records at {', '.join(missing)}")
    if wires is not None:
        expected = {spice_value(wire) for wire in wires}
        for condition, points in groups.items():
            missing = sorted(expected - set(points))
            if missing:
                listed = ", ".join(nanohenry(value) for value in missing)
                raise SweepError(f"no records at {condition} with {sweep} of {listed}")

    results = []
    for condition, points in groups.items():
        for inductance, figures in points.items():
            missing = sorted(wanted - set(figures))
            if missing:
                raise SweepError(f"no {', '.join(missing)} at {condition} with {sweep} of "
                                 f"{nanohenry(inductance)}")

        # walk up from the shortest wire to the first failure
        limit = Limit(condition, None, None)
        failed = False
        for inductance in sorted(points):
            failing = [record for row, record in sorted(points[inductance].items())
                       if not passes(row, record.value, mu_rows)]
            if failed:
                if not failing:
                    limit.passes_again.append(inductance)
            elif failing:
                limit.beyond, limit.failures, failed = inductance, failing, True
            else:
                limit.largest = inductance
        results.append(limit)
    return results


def nanohenry(value):
    return "none" if value is None else f"{value * 1e9:g} nH"


def figure(record):
    unit = f" {record.unit}" if record.unit else ""
    return f"{record.row} {record.value:g}{unit}"


def report(pin, sweep, path, results):
    print(f"ground sweep of {pin} ({sweep}), from {path}")
    print(f"{'condition':<34} {'largest passing':<16} {'next swept':<11} failing figures there")
    for limit in results:
        if limit.failures:
            figures = ", ".join(figure(record) for record in limit.failures)
        else:
            figures = "none fails"
        beyond = "none" if limit.beyond is None else nanohenry(limit.beyond)
        print(f"{limit.condition:<34} {nanohenry(limit.largest):<16} {beyond:<11} {figures}")
        if limit.passes_again:
            again = ", ".join(nanohenry(value) for value in limit.passes_again)
            print(f"{'':<34} passes again at {again}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff sim run folder")
    parser.add_argument("--pin", required=True, help="ground pin, for the printout")
    parser.add_argument("--sweep", required=True, help="swept parameter")
    parser.add_argument("--mu", action="append", help="row of a least mu, above 1 (repeatable)")
    parser.add_argument("--gain", action="append", help="row of a gain in dB, at least 12")
    parser.add_argument("--corners", help="corners that must be there, with commas between them")
    parser.add_argument("--wires", help="swept inductances that must be there, as in the at")
    args = parser.parse_args(argv)
    mu_rows = args.mu or ["package_stability"]
    gain_rows = args.gain or ["package_gain"]
    corners = args.corners.split(",") if args.corners else None
    wires = args.wires.split(",") if args.wires else None

    print(f"reading {args.values}")
    try:
        records = read_values(args.values)
        results = limits(records, args.sweep, mu_rows, gain_rows, corners, wires)
    except SweepError as error:
        print(f"ground_sweep: {error}", file=sys.stderr)
        return 1
    report(args.pin, args.sweep, args.values, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
