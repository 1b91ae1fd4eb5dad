# ----------------------------------------------------------------------
# test_compare.py
# Measured core figures against the analysis module
# ----------------------------------------------------------------------

import contextlib
import io
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import compare_reports  # noqa: E402
from compare_reports import BANDWIDTH, LOSS  # noqa: E402
from npath import compare, sizing  # noqa: E402

FIXTURE   = Path(__file__).parent / "fixtures" / "signoff_sky130"
PROCESSES = 2

# Hand-made characterisation, near the sky130 figures
TABLE = {
    "tt":   (sizing.Condition("tt",   "tt", 1.80,  27.0, "typical", "typical", 0.3),
             sizing.Devices(990.0,  16.0e-12, 34.0, 12.4e-15, 28.2)),
    "slow": (sizing.Condition("slow", "ss", 1.62, 125.0, "high",    "high",    0.3),
             sizing.Devices(1170.0, 18.0e-12, 58.0, 13.4e-15, 28.2)),
    "fast": (sizing.Condition("fast", "ff", 1.98, -40.0, "low",     "low",     0.3),
             sizing.Devices(835.0,  14.1e-12, 18.7, 11.7e-15, 28.2)),
}
DESIGN = sizing.Design(990.0, 16.0e-12, 28.2)

PLACES = {"slow cload=100e-15": ("slow", 100e-15),
          "fast cload=1e-18":   ("fast", 1e-18)}
GOOD   = {"slow cload=100e-15": (3.70, 2.35),
          "fast cload=1e-18":   (6.22, 1.83)}

LINE = re.compile(r"(\w+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([-+][\d.]+)%"
                  r"\s+([\d.]+)\s+([\d.]+)\s+([-+][\d.]+)(  outside tolerance)?")


def synthetic(names, work):
    return {name: TABLE for name in names}


def two_at_once(workers):
    return ThreadPoolExecutor(min(workers, PROCESSES))


def printed_lines(output):
    """Table lines of main's output by corner; every line after the heading must parse."""
    lines = output.splitlines()
    assert lines[0].startswith("core figures of"), output
    assert lines[1].split()[:3] == ["corner", "load", "ron"], output
    found = {}
    for line in lines[3:]:
        match = LINE.fullmatch(line)
        assert match, f"cannot read {line!r}"
        found[(match.group(1), int(match.group(2)))] = match
    return found


@pytest.fixture(scope="module")
def predicted():
    return {where: sizing.predict(TABLE, DESIGN, corner, load)[0]
            for where, (corner, load) in PLACES.items()}


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------
OFFSETS = [("bandwidth", +0.099, True), ("bandwidth", -0.099, True),
           ("bandwidth", +0.101, False), ("bandwidth", -0.101, False),
           ("loss",      +0.49,  True), ("loss",      -0.49,  True),
           ("loss",      +0.51,  False), ("loss",      -0.51,  False)]


@pytest.mark.parametrize("figure, offset, within", OFFSETS)
def test_place_just_inside_and_past_each_tolerance(tmp_path, monkeypatch, capsys,
                                                   predicted, figure, offset,
                                                   within):
    places = {where: (figures.bandwidth_mhz, figures.loss_db)
              for where, figures in predicted.items()}
    bandwidth, loss = places["slow cload=100e-15"]
    if figure == "bandwidth":
        places["slow cload=100e-15"] = (bandwidth * (1 + offset), loss)
    else:
        places["slow cload=100e-15"] = (bandwidth, loss + offset)
    folder = compare_reports.write_run(tmp_path / "run", compare_reports.rows_of(places))

    # Through compare
    lines = {line.corner: line for line in
             compare.compare(compare.measured_figures(folder), TABLE, DESIGN)}
    assert set(lines) == {"slow", "fast"}
    error = lines["slow"].bandwidth_error if figure == "bandwidth" else lines["slow"].loss_error
    assert error == pytest.approx(offset, rel=1e-9)
    assert lines["slow"].within == within
    assert lines["fast"].within
    assert lines["slow"].ron == pytest.approx(58.0)

    # Through main
    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    code = compare.main([str(folder), "--work", str(tmp_path / "work")])
    output, errors = capsys.readouterr()
    print(output, errors)
    assert code == (0 if within else 1)
    found = printed_lines(output)
    assert set(found) == {("slow", 100), ("fast", 0)}
    assert (found[("slow", 100)].group(10) is None) == within
    assert found[("fast", 0)].group(10) is None
    column = 6 if figure == "bandwidth" else 9
    printed = float(found[("slow", 100)].group(column))
    assert printed == pytest.approx(100 * offset if figure == "bandwidth" else offset, abs=1e-9)
    assert ("1 of 2 places outside" in errors) != within


# ----------------------------------------------------------------------
# Worst figures of values.csv against report.json
# ----------------------------------------------------------------------
UNEQUAL = {"tt cload=1e-18":     (4.7, 2.2),
           "slow cload=100e-15": (3.6, 1.9),
           "fast cload=1e-18":   (6.2, 2.4)}
REPORTED = [pytest.param(3.6, 2.4, True,  id="true worst"),
            pytest.param(6.2, 2.4, False, id="greatest bandwidth"),
            pytest.param(3.6, 1.9, False, id="least loss")]


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("bandwidth, loss, agrees", REPORTED)
def test_worst_figures_are_picked_in_either_row_order(tmp_path, order, bandwidth, loss, agrees):
    places = UNEQUAL if order == "forward" else dict(reversed(list(UNEQUAL.items())))
    folder = compare_reports.write_run(tmp_path, compare_reports.rows_of(places),
                                       bandwidth=bandwidth, loss=loss)
    if not agrees:
        with pytest.raises(compare.CompareError, match="not from one run"):
            compare.measured_figures(folder)
        return
    found = compare.measured_figures(folder)
    assert found == {("tt", 1e-18):    {BANDWIDTH: 4.7, LOSS: 2.2},
                     ("slow", 100e-15): {BANDWIDTH: 3.6, LOSS: 1.9},
                     ("fast", 1e-18):   {BANDWIDTH: 6.2, LOSS: 2.4}}


@pytest.mark.parametrize("where, corner, load", [("slow cload=100e-15", "slow", 100e-15),
                                                 ("tt cload=1e-18",     "tt",   1e-18),
                                                 ("fast",               "fast", 0.0)])
def test_place_names_corner_and_load(where, corner, load):
    assert compare.parse_where(where) == (corner, load)


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------
def set_cell(index, column, value):
    def change(header, rows):
        rows[index][header.index(column)] = value
        return header, rows
    return lambda folder: compare_reports.edit_rows(folder, change)


def change_rows(change):
    return lambda folder: compare_reports.edit_rows(folder, change)


def change_report(change):
    return lambda folder: compare_reports.edit_report(folder, change)


def without_column(column):
    def change(header, rows):
        index = header.index(column)
        return ([name for name in header if name != column],
                [row[:index] + row[index + 1:] for row in rows])
    return change_rows(change)


def drop_item(row):
    def change(report):
        items = report["checks"]["spec"]["items"]
        items[:] = [item for item in items if item["name"] != row]
    return change_report(change)


def lengthened(header, rows):
    rows[1].append("x")
    return header, rows


def spelled_twice(header, rows):
    return header, rows + [rows[0][:1] + ["slow cload=1e-13"] + rows[0][2:]]


def unknown_corner(header, rows):
    for row in rows:
        if row[1] == "fast cload=1e-18":
            row[1] = "warm cload=1e-18"
    return header, rows


# values.csv rows: bandwidth at slow, bandwidth at fast, loss at slow, loss at fast
SPOILED = {
    "no folder":             lambda folder: shutil.rmtree(folder),
    "no report.json":        lambda folder: (folder / "report.json").unlink(),
    "report.json empty":     lambda folder: (folder / "report.json").write_text(""),
    "report.json not JSON":  lambda folder: (folder / "report.json").write_text('{"figures": {'),
    "report.json a list":    lambda folder: (folder / "report.json").write_text("[]"),
    "no spec check":         change_report(lambda report: report["checks"].pop("spec")),
    "no bandwidth row":      drop_item(BANDWIDTH),
    "no loss row":           drop_item(LOSS),
    "no loss figure":        change_report(lambda report: report["figures"].pop("spec.core_loss")),
    "figure a string":       change_report(lambda report: report["figures"].update(
                                 {"spec.core_bandwidth_min": "3.7"})),
    "figures not a table":   change_report(lambda report: report.update(figures=[])),
    "no values.csv":         lambda folder: (folder / "spec" / "values.csv").unlink(),
    "values.csv empty":      lambda folder: (folder / "spec" / "values.csv").write_text(""),
    "value not a number":    set_cell(0, "value", "abc"),
    "value empty":           set_cell(2, "value", ""),
    "value nan":             set_cell(3, "value", "nan"),
    "no unit column":        without_column("unit"),
    "no value column":       without_column("value"),
    "short row":             change_rows(lambda header, rows: (header, [rows[0][:3]] + rows[1:])),
    "long row":              change_rows(lengthened),
    "bandwidth in kHz":      set_cell(1, "unit", "kHz"),
    "loss in dBV":           set_cell(2, "unit", "dBV"),
    "cload not a number":    set_cell(0, "where", "slow cload=abc"),
    "load not cload":        set_cell(0, "where", "slow load=1p"),
    "cload with a suffix":   set_cell(0, "where", "slow cload=100f"),
    "cload negative":        set_cell(2, "where", "slow cload=-1e-15"),
    "no corner":             set_cell(3, "where", ""),
    "bandwidth but no loss": change_rows(lambda header, rows: (header, rows[:3])),
    "loss but no bandwidth": change_rows(lambda header, rows: (header, rows[:1] + rows[2:])),
    "no loss at all":        change_rows(lambda header, rows: (header, rows[:2])),
    "a place twice":         change_rows(lambda header, rows: (header, rows + rows[:1])),
    "a place spelled twice": change_rows(spelled_twice),
    "an unknown corner":     change_rows(unknown_corner),
}


def test_good_run_passes(tmp_path, monkeypatch, capsys):
    folder = compare_reports.write_run(tmp_path / "run", compare_reports.rows_of(GOOD))
    lines = compare.compare(compare.measured_figures(folder), TABLE, DESIGN)
    assert [(line.corner, line.load) for line in lines] == [("fast", 1e-18), ("slow", 100e-15)]

    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    assert compare.main([str(folder), "--work", str(tmp_path / "work")]) == 0
    assert set(printed_lines(capsys.readouterr().out)) == {("slow", 100), ("fast", 0)}


@pytest.mark.parametrize("spoil", SPOILED.values(), ids=SPOILED)
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, spoil):
    folder = compare_reports.write_run(tmp_path / "run", compare_reports.rows_of(GOOD))
    spoil(folder)
    with pytest.raises(compare.CompareError) as caught:
        compare.compare(compare.measured_figures(folder), TABLE, DESIGN)
    print(caught.value)

    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    assert compare.main([str(folder), "--work", str(tmp_path / "work")]) == 1
    assert "comparison failed" in capsys.readouterr().err


def test_main_prints_its_table_to_the_current_stdout(tmp_path, monkeypatch):
    folder = compare_reports.write_run(tmp_path / "run", compare_reports.rows_of(GOOD))
    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = compare.main([str(folder), "--work", str(tmp_path / "work")])
    assert code == 0
    assert set(printed_lines(buffer.getvalue())) == {("slow", 100), ("fast", 0)}


def test_unknown_kit_is_refused(tmp_path):
    folder = compare_reports.write_run(tmp_path / "run", compare_reports.rows_of(GOOD))
    with pytest.raises(SystemExit) as caught:
        compare.main([str(folder), "--kit", "nokit", "--work", str(tmp_path / "work")])
    assert caught.value.code == 2


# ----------------------------------------------------------------------
# A real sign-off run
# ----------------------------------------------------------------------
def test_real_signoff_run_agrees_with_the_model(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the sky130 characterisation needs ngspice on PATH and PDK_ROOT set")
    monkeypatch.setattr(sizing, "ThreadPoolExecutor", two_at_once)
    code = compare.main([str(FIXTURE), "--work", str(tmp_path)])
    output, errors = capsys.readouterr()
    print(output, errors)
    assert code == 0, errors
    found = printed_lines(output)
    assert set(found) == {(corner, load) for corner in ("tt", "slow", "fast") for load in (0, 100)}
    assert all(match.group(10) is None for match in found.values())
