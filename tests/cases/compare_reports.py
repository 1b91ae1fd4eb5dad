# ----------------------------------------------------------------------
# compare_reports.py
# Synthetic sign-off run folders for the comparison tests
# ----------------------------------------------------------------------

import csv
import json
from pathlib import Path

BANDWIDTH     = "core_bandwidth_min"
LOSS          = "core_loss"
TOP_BANDWIDTH = "bandwidth_min"
TOP_LOSS      = "loss"
GAP_MIN       = "gap_min"
GAP_MAX       = "gap_max"
UNITS         = {BANDWIDTH: "MHz", LOSS: "dB", TOP_BANDWIDTH: "MHz", TOP_LOSS: "dB",
                 GAP_MIN: "ps", GAP_MAX: "ps"}
WORST         = {BANDWIDTH: min, LOSS: max, TOP_BANDWIDTH: min, TOP_LOSS: max}
HEADER        = ["row", "where", "value", "unit", "netlist"]


def rows_of(places):
    """values.csv rows for {where: (bandwidth, loss)}, every bandwidth ahead of every loss."""
    rows = []
    for row, index in ((BANDWIDTH, 0), (LOSS, 1)):
        for where, figures in places.items():
            rows.append([row, where, repr(float(figures[index])), UNITS[row], "layout"])
    return rows


def top_rows(places, gaps):
    """values.csv rows of the top.

    places is {corner: ((bandwidth, loss) unloaded, (bandwidth, loss) at 100 fF)} and gaps is
    {corner: (gap_min, gap_max)} in ps. A mismatch row at a top corner goes last, which the
    comparison must pass over.
    """
    rows = []
    for row, index in ((TOP_BANDWIDTH, 0), (TOP_LOSS, 1)):
        for corner, loads in places.items():
            for figures in loads:
                rows.append([row, corner, repr(float(figures[index])), UNITS[row], "layout"])
    for row, index in ((GAP_MIN, 0), (GAP_MAX, 1)):
        for corner, gap in gaps.items():
            rows.append([row, corner, repr(float(gap[index])), UNITS[row], "layout"])
    corner = next(iter(gaps))
    rows.append(["gap_min_mismatch", corner, "-12.0", "ps", "layout"])
    return rows


def write_values(folder, rows, header=HEADER):
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return path


def write_report(folder, figures, spec_rows=(BANDWIDTH, LOSS)):
    """report.json holding the spec check's rows and the figures {row: value}."""
    items = [{"name": row, "status": "pass", "text": ""} for row in spec_rows]
    report = {"name":    "npath_filter_sky130",
              "verdict": "OPEN",
              "figures": {f"spec.{row}": value for row, value in figures.items()},
              "checks":  {"spec": {"status": "pass", "items": items, "figures": {},
                                   "notes": []}}}
    path = Path(folder) / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))
    return path


def worst(rows, row, pick):
    return pick(float(entry[2]) for entry in rows if entry[0] == row)


def write_run(folder, rows, bandwidth=None, loss=None, top_bandwidth=None, top_loss=None):
    """A run folder whose report.json gives the worst figures of its rows unless told otherwise.

    The top rows enter report.json only when the rows hold them or a top figure is given.
    """
    given = {BANDWIDTH: bandwidth, LOSS: loss, TOP_BANDWIDTH: top_bandwidth, TOP_LOSS: top_loss}
    figures = {}
    for row, pick in WORST.items():
        if given[row] is not None:
            figures[row] = given[row]
        elif row in (BANDWIDTH, LOSS) or any(entry[0] == row for entry in rows):
            figures[row] = worst(rows, row, pick)
    write_values(folder, rows)
    write_report(folder, figures, spec_rows=tuple(figures))
    return Path(folder)


# ----------------------------------------------------------------------
# Edits of a written folder
# ----------------------------------------------------------------------
def read_rows(folder):
    with open(Path(folder) / "spec" / "values.csv", newline="") as handle:
        header, *rows = list(csv.reader(handle))
    return header, rows


def edit_rows(folder, change):
    """Rewrite values.csv with change(header, rows) -> (header, rows)."""
    header, rows = change(*read_rows(folder))
    write_values(folder, rows, header)


def edit_report(folder, change):
    """Rewrite report.json with change(report), which edits the report in place."""
    path = Path(folder) / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report, indent=1))
