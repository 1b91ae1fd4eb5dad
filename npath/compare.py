# ----------------------------------------------------------------------
# compare.py
# Measured core and top figures against the analysis module
# ----------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from npath import sizing

# The model has ideal switch edges and no wiring, junction or gate
# capacitance beyond the open switches' drains, so the tolerances hold
# these out of the difference.
BANDWIDTH_TOLERANCE = 0.10    # relative
LOSS_TOLERANCE_DB   = 0.5

# Core rows, one value for each corner and cload
BANDWIDTH_ROW = "core_bandwidth_min"
LOSS_ROW      = "core_loss"
ROWS          = {BANDWIDTH_ROW: min, LOSS_ROW: max}    # row and how its worst is picked
UNITS         = {BANDWIDTH_ROW: "MHz", LOSS_ROW: "dB"}

# Top rows, placed by the bare corner name
TOP_BANDWIDTH_ROW = "bandwidth_min"
TOP_LOSS_ROW      = "loss"
TOP_ROWS          = {TOP_BANDWIDTH_ROW: min, TOP_LOSS_ROW: max}
TOP_UNITS         = {TOP_BANDWIDTH_ROW: "MHz", TOP_LOSS_ROW: "dB"}
GAP_UNITS         = {"gap_min": "ps", "gap_max": "ps"}

# The top benches print one value for each load, in this order. They hold
# rfout at 1e-18 F when unloaded, which the model takes as no load at all.
TOP_LOADS = (0.0, 100e-15)    # F


class CompareError(Exception):
    pass


@dataclass
class Measured:
    corner: str
    load:   float
    value:  float
    where:  str


def parse_where(where):
    """Corner and rfout load from a values.csv place such as 'slow cload=100e-15'."""
    fields = where.split()
    if not fields:
        raise CompareError("a row of values.csv names no corner")
    load = 0.0
    for field in fields[1:]:
        match = re.fullmatch(r"cload=(\S+)", field)
        if not match:
            raise CompareError(f"cannot read {field!r} in {where!r}")
        try:
            load = float(match.group(1))
        except ValueError:
            raise CompareError(f"cload {match.group(1)!r} in {where!r} is not a number") from None
        if not (math.isfinite(load) and load >= 0):
            raise CompareError(f"cload {load!r} in {where!r} is not a capacitance")
    return fields[0], load


def bare_corner(where):
    """Corner of a top row's place, which must hold nothing after the corner name."""
    fields = where.split()
    if not fields:
        raise CompareError("a row of values.csv names no corner")
    if len(fields) > 1:
        raise CompareError(f"the place {where!r} of a top row holds more than a corner name")
    return fields[0]


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------
def read_report(folder, rows=ROWS):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        figures = report["figures"]
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        if not isinstance(figures, dict):
            raise TypeError(f"figures is {type(figures).__name__}")
    except OSError as error:
        raise CompareError(f"{path}: cannot be read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: not a sign-off report ({error!r})") from None
    for row in rows:
        if row not in items:
            raise CompareError(f"{path}: the spec check holds no row {row}")
        if not isinstance(figures.get(f"spec.{row}"), (int, float)):
            raise CompareError(f"{path}: no figure spec.{row}")
    return report


def read_values(folder, units):
    """(where, value) of every row named in units, in the order of values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: cannot be read ({error.strerror})") from None
    values = {row: [] for row in units}
    for number, record in enumerate(records, start=2):
        if None in record or None in record.values():
            raise CompareError(f"{path}:{number}: wrong number of fields")
        try:
            row, where, value, unit = (record["row"], record["where"], record["value"],
                                       record["unit"])
        except KeyError as error:
            raise CompareError(f"{path}: no column {error}") from None
        if row not in units:
            continue
        if unit != units[row]:
            raise CompareError(f"{path}:{number}: {row} in {unit!r}, expected {units[row]}")
        try:
            number_value = float(value)
        except ValueError:
            raise CompareError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise CompareError(f"{path}:{number}: {value!r} is not a finite number")
        values[row].append((where, number_value))
    for row, entries in values.items():
        if not entries:
            raise CompareError(f"{path}: no value of {row}")
    return values


def core_values(folder):
    return {row: [Measured(*parse_where(where), value, where) for where, value in entries]
            for row, entries in read_values(folder, UNITS).items()}


def top_values(folder):
    """Top values, each given the load of its position among its corner's values."""
    values = {}
    for row, entries in read_values(folder, TOP_UNITS).items():
        corners = {}
        for where, value in entries:
            corners.setdefault(bare_corner(where), []).append((where, value))
        values[row] = []
        for corner, found in corners.items():
            if len(found) != len(TOP_LOADS):
                count = f"{len(found)} value" + ("" if len(found) == 1 else "s")
                raise CompareError(f"{folder}: {row} at {corner} holds {count}, where the "
                                   f"bench prints one for each of {len(TOP_LOADS)} loads")
            values[row] += [Measured(corner, load, value, where)
                            for load, (where, value) in zip(TOP_LOADS, found)]
    return values


def measured_gaps(folder):
    """Mean of gap_min and gap_max at every corner, in seconds."""
    found = {}
    for row, entries in read_values(folder, GAP_UNITS).items():
        for where, value in entries:
            corner = bare_corner(where)
            if row in found.setdefault(corner, {}):
                raise CompareError(f"{folder}: {row} twice at {corner}")
            found[corner][row] = value

    gaps = {}
    for corner, rows in found.items():
        missing = [row for row in GAP_UNITS if row not in rows]
        if missing:
            raise CompareError(f"{folder}: no {', '.join(missing)} at {corner}")
        gap = sum(rows.values()) / len(rows) * 1e-12
        if gap < 0:
            raise CompareError(f"{folder}: the mean gap at {corner} is {gap * 1e12:g} ps, "
                               "which the model cannot take")
        gaps[corner] = gap
    return gaps


# ----------------------------------------------------------------------
# Measured figures
# ----------------------------------------------------------------------
def check_worst(folder, report, values, rows):
    for row, pick in rows.items():
        worst = pick(entry.value for entry in values[row])
        reported = report["figures"][f"spec.{row}"]
        if not math.isclose(worst, reported, rel_tol=1e-6, abs_tol=1e-9):
            raise CompareError(f"{folder}: the worst {row} of values.csv is {worst:g} and "
                               f"report.json gives {reported:g}, so they are not from one run")


def places_of(folder, values, rows):
    """{(corner, load): {row: value}}, with every row at every place."""
    places = {}
    for row in rows:
        for entry in values[row]:
            key = (entry.corner, entry.load)
            if row in places.setdefault(key, {}):
                raise CompareError(f"{folder}: {row} twice at {entry.where!r}")
            places[key][row] = entry.value
    for key, found in places.items():
        missing = [row for row in rows if row not in found]
        if missing:
            raise CompareError(f"{folder}: no {', '.join(missing)} at {key[0]} "
                               f"cload={key[1]:g}")
    return places


def measured_figures(folder):
    """Core figures per place, checked against the worst figures of report.json."""
    report = read_report(folder, ROWS)
    values = core_values(folder)
    check_worst(folder, report, values, ROWS)
    return places_of(folder, values, ROWS)


def top_figures(folder):
    """Top figures per place and the gap at each of their corners."""
    report = read_report(folder, TOP_ROWS)
    values = top_values(folder)
    check_worst(folder, report, values, TOP_ROWS)
    places = places_of(folder, values, TOP_ROWS)

    gaps = measured_gaps(folder)
    corners = sorted({corner for corner, _ in places})
    missing = [corner for corner in corners if corner not in gaps]
    if missing:
        raise CompareError(f"{folder}: no gap_min or gap_max at {', '.join(missing)}")
    return places, {corner: gaps[corner] for corner in corners}


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
@dataclass
class Line:
    corner:              str
    load:                float
    ron:                 float
    measured_bandwidth:  float
    predicted_bandwidth: float
    measured_loss:       float
    predicted_loss:      float
    gap:                 float = sizing.BENCH_GAP

    @property
    def bandwidth_error(self):
        return self.measured_bandwidth / self.predicted_bandwidth - 1

    @property
    def loss_error(self):
        return self.measured_loss - self.predicted_loss

    @property
    def within(self):
        return (abs(self.bandwidth_error) <= BANDWIDTH_TOLERANCE
                and abs(self.loss_error) <= LOSS_TOLERANCE_DB)


def compare(places, table, design, rows=(BANDWIDTH_ROW, LOSS_ROW), gaps=None):
    bandwidth_row, loss_row = rows
    lines = []
    for (corner, load), found in sorted(places.items()):
        if corner not in table:
            raise CompareError(f"the report holds corner {corner!r}, which the sizing does "
                               f"not characterise ({', '.join(table)})")
        gap = sizing.BENCH_GAP if gaps is None else gaps[corner]
        figures, values = sizing.predict(table, design, corner, load, gap)
        lines.append(Line(corner, load, values.ron, found[bandwidth_row],
                          figures.bandwidth_mhz, found[loss_row], figures.loss_db, gap))
    return lines


def compare_top(places, gaps, table, design):
    return compare(places, table, design, (TOP_BANDWIDTH_ROW, TOP_LOSS_ROW), gaps)


def print_lines(lines, out=None, gaps=False):
    out = out or sys.stdout
    gap_title, gap_unit = (f"{'gap':>6}", f"{'ps':>6}") if gaps else ("", "")
    print(f"{'corner':<8}{'load':>6}{gap_title}{'ron':>7}{'bandwidth MHz':>28}"
          f"{'loss dB':>26}", file=out)
    print(f"{'':<8}{'fF':>6}{gap_unit}{'ohm':>7}{'measured':>10}{'model':>8}{'diff':>10}"
          f"{'measured':>10}{'model':>8}{'diff':>8}", file=out)
    for line in lines:
        gap = f"{line.gap * 1e12:6.1f}" if gaps else ""
        mark = "" if line.within else "  outside tolerance"
        print(f"{line.corner:<8}{line.load * 1e15:6.0f}{gap}{line.ron:7.1f}"
              f"{line.measured_bandwidth:10.3f}{line.predicted_bandwidth:8.3f}"
              f"{line.bandwidth_error:+9.1%} {line.measured_loss:10.3f}"
              f"{line.predicted_loss:8.3f}{line.loss_error:+8.3f}{mark}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="measured core and top figures against "
                                                 "the model")
    parser.add_argument("folder", help="sign-off run folder holding report.json")
    parser.add_argument("--kit", default="sky130", choices=sorted(sizing.LIMITS))
    parser.add_argument("--work", default="build/sizing", help="folder of the ngspice runs")
    parser.add_argument("--top", action="store_true",
                        help="compare the top cell's rows too, at the measured gaps")
    args = parser.parse_args(argv)
    try:
        places = measured_figures(args.folder)
        top = top_figures(args.folder) if args.top else None
        table = sizing.characterise_all([args.kit], args.work)[args.kit]
        design = sizing.drawn_design(args.kit, table)
        lines = compare(places, table, design)
        top_lines = compare_top(*top, table, design) if args.top else []
    except (CompareError, sizing.SizingError, ValueError) as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        return 1

    print(f"core figures of {args.folder} against the model, switch resistance of the "
          f"{args.kit} model at vcm", file=sys.stdout)
    print_lines(lines)
    if args.top:
        print(file=sys.stdout)
        print(f"top figures of {args.folder} against the model, at the mean of gap_min "
              f"and gap_max of each corner", file=sys.stdout)
        print_lines(top_lines, gaps=True)

    every = lines + top_lines
    outside = [line for line in every if not line.within]
    if outside:
        print(f"{len(outside)} of {len(every)} places outside the tolerance of "
              f"{BANDWIDTH_TOLERANCE:.0%} in bandwidth or {LOSS_TOLERANCE_DB} dB in loss",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
