# ----------------------------------------------------------------------
# test_compare.py
# Measured core and top figures against the analysis module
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
from compare_reports import (BANDWIDTH, GAP_MAX, GAP_MIN, LOSS, TOP_BANDWIDTH,  # noqa: E402
                             TOP_LOSS)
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
# Top rows
# ----------------------------------------------------------------------
TOP_GAPS = {"tt":   (35.0, 41.0),    # gap_min and gap_max, ps
            "slow": (38.0, 46.0),
            "fast": (30.0, 35.0)}
TOP_GAP  = {corner: (low + high) / 2 * 1e-12 for corner, (low, high) in TOP_GAPS.items()}
TOP_KEYS = {(corner, load) for corner in ("slow", "fast") for load in compare.TOP_LOADS}
LOADED   = ("slow", 100e-15)

TOP_LINE = re.compile(r"(\w+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)"
                      r"\s+([-+][\d.]+)%\s+([\d.]+)\s+([\d.]+)\s+([-+][\d.]+)"
                      r"(  outside tolerance)?")

# The top tests predict the same few places many times, so each prediction
# is kept for the module. It holds only for TABLE and DESIGN.
PREDICT   = sizing.predict
PREDICTED = {}


def remembered(table, design, corner, load=0.0, gap=sizing.BENCH_GAP):
    assert table is TABLE and design == DESIGN
    key = (corner, load, gap)
    if key not in PREDICTED:
        PREDICTED[key] = PREDICT(table, design, corner, load, gap)
    return PREDICTED[key]


@pytest.fixture
def quick(monkeypatch):
    monkeypatch.setattr(sizing, "predict", remembered)


@pytest.fixture(scope="module")
def top_predicted():
    return {(corner, load): remembered(TABLE, DESIGN, corner, load, TOP_GAP[corner])[0]
            for corner, load in TOP_KEYS}


def exact_top(predicted):
    """{corner: (unloaded, loaded)} of (bandwidth, loss) as the model gives them."""
    return {corner: tuple((predicted[(corner, load)].bandwidth_mhz,
                           predicted[(corner, load)].loss_db) for load in compare.TOP_LOADS)
            for corner in ("slow", "fast")}


def write_top_run(folder, places, gaps=TOP_GAPS, **figures):
    rows = compare_reports.rows_of(GOOD) + compare_reports.top_rows(places, gaps)
    return compare_reports.write_run(folder, rows, **figures)


def top_lines_of(folder):
    return {(line.corner, line.load): line
            for line in compare.compare_top(*compare.top_figures(folder), TABLE, DESIGN)}


def printed_tables(output):
    """Core and top table lines of main's output with --top."""
    core, top = output.split("\n\n")
    lines = top.splitlines()
    assert lines[0].startswith("top figures of"), output
    assert lines[1].split()[:4] == ["corner", "load", "gap", "ron"], output
    found = {}
    for line in lines[3:]:
        match = TOP_LINE.fullmatch(line)
        assert match, f"cannot read {line!r}"
        found[(match.group(1), int(match.group(2)))] = match
    return printed_lines(core), found


@pytest.mark.parametrize("figure, offset, within", OFFSETS)
def test_top_place_just_inside_and_past_each_tolerance(tmp_path, monkeypatch, capsys, quick,
                                                       top_predicted, figure, offset, within):
    places = exact_top(top_predicted)
    unloaded, (bandwidth, loss) = places["slow"]
    if figure == "bandwidth":
        places["slow"] = (unloaded, (bandwidth * (1 + offset), loss))
    else:
        places["slow"] = (unloaded, (bandwidth, loss + offset))
    folder = write_top_run(tmp_path / "run", places)

    # Through compare
    lines = top_lines_of(folder)
    assert set(lines) == TOP_KEYS
    line = lines[LOADED]
    error = line.bandwidth_error if figure == "bandwidth" else line.loss_error
    assert error == pytest.approx(offset, rel=1e-9)
    assert line.within == within
    assert all(other.within for key, other in lines.items() if key != LOADED)
    assert line.gap == pytest.approx(42e-12)
    assert line.ron == pytest.approx(58.0)

    # Through main
    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    code = compare.main([str(folder), "--work", str(tmp_path / "work"), "--top"])
    output, errors = capsys.readouterr()
    print(output, errors)
    assert code == (0 if within else 1)
    core, top = printed_tables(output)
    assert set(core) == {("slow", 100), ("fast", 0)}
    assert all(match.group(10) is None for match in core.values())
    assert set(top) == {(corner, round(load * 1e15)) for corner, load in TOP_KEYS}
    assert (top[("slow", 100)].group(11) is None) == within
    assert all(match.group(11) is None for key, match in top.items() if key != ("slow", 100))
    assert float(top[("slow", 100)].group(3)) == pytest.approx(42.0)
    assert float(top[("fast", 0)].group(3)) == pytest.approx(32.5)
    column = 7 if figure == "bandwidth" else 10
    printed = float(top[("slow", 100)].group(column))
    assert printed == pytest.approx(100 * offset if figure == "bandwidth" else offset, abs=1e-9)
    assert ("1 of 6 places outside" in errors) != within


# Least bandwidth first at its corner, greatest loss second
TOP_UNEQUAL  = {"tt":   ((4.8, 2.0), (4.9, 2.2)),
                "slow": ((3.5, 2.0), (3.6, 2.5)),
                "fast": ((7.1, 2.1), (7.6, 2.6))}
TOP_REPORTED = [pytest.param(3.5, 2.6, True,  id="true worst"),
                pytest.param(7.6, 2.6, False, id="greatest bandwidth"),
                pytest.param(3.6, 2.6, False, id="least loaded bandwidth"),
                pytest.param(3.5, 2.0, False, id="least loss"),
                pytest.param(3.5, 2.5, False, id="greatest loss of another corner")]


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("bandwidth, loss, agrees", TOP_REPORTED)
def test_top_worst_figures_are_picked_in_either_corner_order(tmp_path, order, bandwidth, loss,
                                                             agrees):
    places = TOP_UNEQUAL if order == "forward" else dict(reversed(list(TOP_UNEQUAL.items())))
    folder = write_top_run(tmp_path, places, top_bandwidth=bandwidth, top_loss=loss)
    if not agrees:
        with pytest.raises(compare.CompareError, match="not from one run"):
            compare.top_figures(folder)
        return
    found, gaps = compare.top_figures(folder)
    assert found == {(corner, load): {TOP_BANDWIDTH: figures[0], TOP_LOSS: figures[1]}
                     for corner, loads in TOP_UNEQUAL.items()
                     for load, figures in zip(compare.TOP_LOADS, loads)}
    assert gaps == pytest.approx(TOP_GAP)


def test_top_load_is_taken_from_the_print_order(tmp_path, quick, top_predicted):
    places = exact_top(top_predicted)
    unloaded, loaded = places["slow"]
    places["slow"] = (loaded, unloaded)
    folder = write_top_run(tmp_path, places)

    found, _ = compare.top_figures(folder)
    assert found[("slow", 0.0)] == {TOP_BANDWIDTH: loaded[0], TOP_LOSS: loaded[1]}
    assert found[LOADED] == {TOP_BANDWIDTH: unloaded[0], TOP_LOSS: unloaded[1]}

    # The swap shows as the load's own change in the slow lines only
    lines = top_lines_of(folder)
    assert lines[("slow", 0.0)].bandwidth_error == pytest.approx(loaded[0] / unloaded[0] - 1)
    assert lines[("slow", 0.0)].loss_error == pytest.approx(loaded[1] - unloaded[1])
    assert lines[LOADED].loss_error == pytest.approx(unloaded[1] - loaded[1])
    assert lines[("slow", 0.0)].loss_error > 0.1
    for load in compare.TOP_LOADS:
        assert lines[("fast", load)].bandwidth_error == pytest.approx(0, abs=1e-12)
        assert lines[("fast", load)].loss_error == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("where, corner", [("tt", "tt"), (" slow ", "slow")])
def test_top_place_is_a_bare_corner(where, corner):
    assert compare.bare_corner(where) == corner


@pytest.mark.parametrize("where", ["", "tt step=25p", "slow cload=100e-15"])
def test_top_place_with_more_than_a_corner_is_refused(where):
    with pytest.raises(compare.CompareError):
        compare.bare_corner(where)


def matching(rows, row, where):
    return [entry for entry in rows if entry[0] == row and entry[1] == where]


def set_top_cell(row, where, column, value):
    def change(header, rows):
        matching(rows, row, where)[0][header.index(column)] = value
        return header, rows
    return change_rows(change)


def drop_top_rows(names, where=None):
    def change(header, rows):
        return header, [entry for entry in rows
                        if not (entry[0] in names and where in (None, entry[1]))]
    return change_rows(change)


def drop_last(row, where):
    def change(header, rows):
        rows.remove(matching(rows, row, where)[-1])
        return header, rows
    return change_rows(change)


def repeated(row, where):
    def change(header, rows):
        return header, rows + [list(matching(rows, row, where)[0])]
    return change_rows(change)


def top_corner_renamed(header, rows):
    for entry in rows:
        if entry[0] in (TOP_BANDWIDTH, TOP_LOSS, GAP_MIN, GAP_MAX) and entry[1] == "fast":
            entry[1] = "warm"
    return header, rows


def negative_gap(folder):
    set_top_cell(GAP_MIN, "slow", "value", "-60.0")(folder)
    set_top_cell(GAP_MAX, "slow", "value", "10.0")(folder)


TOP_SPOILED = {
    "no gap rows at a corner":  drop_top_rows({GAP_MIN, GAP_MAX}, "slow"),
    "no gap_max at a corner":   drop_top_rows({GAP_MAX}, "slow"),
    "no gap rows at all":       drop_top_rows({GAP_MIN, GAP_MAX}),
    "gap_min twice":            repeated(GAP_MIN, "slow"),
    "gap at a loaded place":    set_top_cell(GAP_MIN, "slow", "where", "slow cload=1e-18"),
    "gap not a number":         set_top_cell(GAP_MAX, "slow", "value", "abc"),
    "gap in ns":                set_top_cell(GAP_MIN, "fast", "unit", "ns"),
    "mean gap negative":        negative_gap,
    "third bandwidth":          repeated(TOP_BANDWIDTH, "slow"),
    "third loss":               repeated(TOP_LOSS, "fast"),
    "one bandwidth":            drop_last(TOP_BANDWIDTH, "slow"),
    "one loss":                 drop_last(TOP_LOSS, "fast"),
    "loss but no bandwidth":    drop_top_rows({TOP_BANDWIDTH}, "fast"),
    "no top rows":              drop_top_rows({TOP_BANDWIDTH, TOP_LOSS}),
    "place with a load":        set_top_cell(TOP_BANDWIDTH, "slow", "where", "slow cload=0"),
    "place with a step":        set_top_cell(TOP_LOSS, "slow", "where", "slow step=25p"),
    "place empty":              set_top_cell(TOP_LOSS, "fast", "where", ""),
    "bandwidth not a number":   set_top_cell(TOP_BANDWIDTH, "slow", "value", "abc"),
    "loss nan":                 set_top_cell(TOP_LOSS, "slow", "value", "nan"),
    "bandwidth in kHz":         set_top_cell(TOP_BANDWIDTH, "fast", "unit", "kHz"),
    "no bandwidth_min item":    drop_item(TOP_BANDWIDTH),
    "no loss item":             drop_item(TOP_LOSS),
    "no bandwidth_min figure":  change_report(lambda report: report["figures"].pop(
                                    "spec.bandwidth_min")),
    "bandwidth figure too low": change_report(lambda report: report["figures"].update(
                                    {"spec.bandwidth_min": report["figures"]
                                     ["spec.bandwidth_min"] - 0.01})),
    "loss figure too high":     change_report(lambda report: report["figures"].update(
                                    {"spec.loss": report["figures"]["spec.loss"] + 0.01})),
    "an unknown top corner":    change_rows(top_corner_renamed),
}


@pytest.mark.parametrize("spoil", TOP_SPOILED.values(), ids=TOP_SPOILED)
def test_missing_or_garbled_top_input_fails(tmp_path, monkeypatch, capsys, quick,
                                            top_predicted, spoil):
    folder = write_top_run(tmp_path / "run", exact_top(top_predicted))
    spoil(folder)
    with pytest.raises(compare.CompareError) as caught:
        top_lines_of(folder)
    print(caught.value)
    capsys.readouterr()

    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    assert compare.main([str(folder), "--work", str(tmp_path / "work"), "--top"]) == 1
    output, errors = capsys.readouterr()
    assert "comparison failed" in errors
    assert output == ""


@pytest.mark.parametrize("spoil", TOP_SPOILED.values(), ids=TOP_SPOILED)
def test_without_top_the_top_rows_are_not_read(tmp_path, monkeypatch, capsys, quick,
                                               top_predicted, spoil):
    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    arguments = [str(tmp_path / "run"), "--work", str(tmp_path / "work")]
    compare_reports.write_run(tmp_path / "run", compare_reports.rows_of(GOOD))
    assert compare.main(arguments) == 0
    core_only = capsys.readouterr()

    shutil.rmtree(tmp_path / "run")
    spoil(write_top_run(tmp_path / "run", exact_top(top_predicted)))
    assert compare.main(arguments) == 0
    assert capsys.readouterr() == core_only


def test_good_top_run_passes(tmp_path, monkeypatch, capsys, quick, top_predicted):
    folder = write_top_run(tmp_path / "run", exact_top(top_predicted))
    monkeypatch.setattr(sizing, "characterise_all", synthetic)
    assert compare.main([str(folder), "--work", str(tmp_path / "work"), "--top"]) == 0
    output, errors = capsys.readouterr()
    print(output)
    assert errors == ""
    core, top = printed_tables(output)
    assert set(core) == {("slow", 100), ("fast", 0)}
    assert [key for key in top] == [("fast", 0), ("fast", 100), ("slow", 0), ("slow", 100)]
    assert all(match.group(11) is None for match in top.values())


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
