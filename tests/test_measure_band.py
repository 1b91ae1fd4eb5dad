# ----------------------------------------------------------------------
# test_measure_band.py
# Bandwidth and rejection of the band bench
# ----------------------------------------------------------------------

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import core_waveforms  # noqa: E402
from npath.measure import MeasureError, band, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

BANDWIDTH_MIN = 3.0
BANDWIDTH_MAX = 8.0
REJECTION_MIN = 15.0


def measure(tmp_path, response, **options):
    core_waveforms.band_runs(tmp_path, response, **options)
    code, output, errors, figures = core_waveforms.run_post("core_band.py", tmp_path)
    assert code == 0, errors
    notes = [line for line in output.splitlines() if line.startswith("note:")]
    return figures, notes


def read(tmp_path):
    return [waveform.read(tmp_path / name) for name in band.FILES]


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
@pytest.mark.parametrize("width", [2.9, 3.1, 7.9, 8.1])
@pytest.mark.parametrize("upper_share", [0.56, 0.44])
def test_bandwidth_just_past_each_limit(tmp_path, width, upper_share):
    upper, lower = width * upper_share, width * (1 - upper_share)
    figures, notes = measure(tmp_path, core_waveforms.one_pole(upper, lower, 20))
    assert notes == []
    assert figures["bandwidth_mhz"] == pytest.approx(width, abs=0.01)
    inside = BANDWIDTH_MIN <= width <= BANDWIDTH_MAX
    assert (BANDWIDTH_MIN <= figures["bandwidth_mhz"] <= BANDWIDTH_MAX) == inside


@pytest.mark.parametrize("rejection", [14.9, 15.1])
def test_rejection_just_past_its_limit(tmp_path, rejection):
    figures, _ = measure(tmp_path, core_waveforms.one_pole(2.5, 2.2, rejection))
    assert figures["rejection_db"] == pytest.approx(rejection, abs=0.01)
    assert (figures["rejection_db"] >= REJECTION_MIN) == (rejection >= REJECTION_MIN)


@pytest.mark.parametrize("upper, lower", [(2.9, 1.7), (1.7, 2.9)])
def test_sides_are_not_swapped(tmp_path, upper, lower):
    core_waveforms.band_runs(tmp_path, core_waveforms.one_pole(upper, lower, 20))
    result = band.figures(*read(tmp_path))
    assert result.upper.offset == pytest.approx(upper, abs=0.005)
    assert result.lower.offset == pytest.approx(lower, abs=0.005)
    assert result.upper.bracketed and result.lower.bracketed


# ----------------------------------------------------------------------
# Points beyond the outermost tones
# ----------------------------------------------------------------------
def test_half_capacitance_at_fast_is_bracketed(tmp_path):
    # 7 pF hold capacitors at the fast corner put the points near +8.6 and -6.0 MHz
    figures, notes = measure(tmp_path, core_waveforms.one_pole(8.6, 6.0, 12))
    assert notes == []
    assert figures["bandwidth_mhz"] == pytest.approx(14.6, abs=0.02)
    assert figures["bandwidth_mhz"] > BANDWIDTH_MAX


def test_quarter_capacitance_prints_the_proven_bound(tmp_path):
    # 3.5 pF about doubles the band again, beyond the outermost tone on both sides
    figures, notes = measure(tmp_path, core_waveforms.one_pole(17.5, 12.5, 8))
    assert figures["bandwidth_mhz"] == pytest.approx(max(band.UPPER_MHZ) + max(band.LOWER_MHZ))
    assert figures["bandwidth_mhz"] < 17.5 + 12.5
    assert len(notes) == 2
    assert "upper" in notes[0] and "lower" in notes[1]


@pytest.mark.parametrize("upper, lower, side", [(14.0, 2.0, "upper"), (2.0, 14.0, "lower")])
def test_one_open_side_bounds_the_bandwidth(tmp_path, upper, lower, side):
    figures, notes = measure(tmp_path, core_waveforms.one_pole(upper, lower, 10))
    outermost = max(band.UPPER_MHZ) if side == "upper" else max(band.LOWER_MHZ)
    assert figures["bandwidth_mhz"] == pytest.approx(outermost + 2.0, abs=0.005)
    assert len(notes) == 1 and side in notes[0]


def test_edge_takes_the_first_crossing_outwards():
    points = [(1, -1.0), (3, -4.0), (5, -2.0), (7, -6.0)]
    found = band.edge(points)
    assert found.bracketed
    assert 1 < found.offset < 3
    assert band.edge(list(reversed(points))).offset == found.offset


def test_edge_uses_the_flo_tone_as_inner_bracket():
    # A single pole with its -3 dB point at 0.6 MHz, inside the innermost tone
    excess = 10 ** 0.3 - 1
    points = [(offset, -10 * np.log10(1 + excess * (offset / 0.6) ** 2)) for offset in (1, 3, 5)]
    found = band.edge(points)
    assert found.bracketed
    assert found.offset == pytest.approx(0.6)


def test_edge_on_a_tone_exactly():
    found = band.edge([(1, -1.0), (3, -3.0), (5, -6.0)])
    assert found.bracketed and found.offset == pytest.approx(3.0)


def test_edge_not_bracketed():
    found = band.edge([(1, -0.5), (3, -1.0), (5, -2.9)])
    assert not found.bracketed and found.offset == 5


# ----------------------------------------------------------------------
# LO leakage
# ----------------------------------------------------------------------
def test_leakage_is_subtracted(tmp_path):
    response = core_waveforms.one_pole(2.5, 2.2, 20)
    leakage = 3e-3 * np.exp(1.1j)
    core_waveforms.band_runs(tmp_path, response, leakage=leakage)
    result = band.figures(*read(tmp_path))
    assert result.leakage == pytest.approx(leakage, abs=1e-6)
    assert result.reference == pytest.approx(response[0], rel=1e-4)
    assert result.bandwidth_mhz == pytest.approx(4.7, abs=0.005)
    assert result.rejection_db == pytest.approx(20, abs=0.005)

    # Without the run without tones the same leakage moves both figures
    core_waveforms.band_runs(tmp_path, response, leakage=leakage, quiet_leakage=0.0)
    spoiled = band.figures(*read(tmp_path))
    assert abs(spoiled.rejection_db - 20) > 1
    assert abs(spoiled.bandwidth_mhz - 4.7) > 0.1


def test_tone_at_flo_with_h1_sets_the_reference(tmp_path):
    response = core_waveforms.one_pole(2.5, 2.2, 20)
    core_waveforms.band_runs(tmp_path, response, h1=0.0)
    plain = band.figures(*read(tmp_path))
    core_waveforms.band_runs(tmp_path, response, h1=0.05)
    mirrored = band.figures(*read(tmp_path))
    assert abs(mirrored.reference) != pytest.approx(abs(plain.reference), rel=1e-3)
    assert mirrored.rejection_db - plain.rejection_db == pytest.approx(
        20 * np.log10(abs(mirrored.reference) / abs(plain.reference)), abs=1e-3)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", band.FILES)
@pytest.mark.parametrize("how", ["missing", "empty", "garbled", "nan"])
def test_spoiled_file_fails_without_figures(tmp_path, name, how):
    core_waveforms.band_runs(tmp_path, core_waveforms.one_pole(2.5, 2.2, 20))
    core_waveforms.spoil(tmp_path / name, how, column=3)
    code, _, errors, figures = core_waveforms.run_post("core_band.py", tmp_path)
    assert code != 0
    assert errors.startswith("error:")
    assert figures == {}


def test_run_too_short_for_its_window_fails(tmp_path):
    core_waveforms.band_runs(tmp_path, core_waveforms.one_pole(2.5, 2.2, 20),
                             stop=band.SETTLE + 0.95 * band.WINDOW)
    code, _, errors, figures = core_waveforms.run_post("core_band.py", tmp_path)
    assert code != 0
    assert "too short" in errors
    assert figures == {}


def test_tones_in_the_quiet_run_fail(tmp_path):
    core_waveforms.band_runs(tmp_path, core_waveforms.one_pole(2.5, 2.2, 20), quiet_tones=True)
    code, _, errors, figures = core_waveforms.run_post("core_band.py", tmp_path)
    assert code != 0
    assert "without tones" in errors
    assert figures == {}


def test_window_without_whole_periods_fails(tmp_path):
    core_waveforms.band_runs(tmp_path, core_waveforms.one_pole(2.5, 2.2, 20))
    plan = dataclasses.replace(band.CORE, window=0.9e-6)
    with pytest.raises(MeasureError, match="whole number"):
        band.figures(*read(tmp_path), plan=plan)


# ----------------------------------------------------------------------
# Tone plan
# ----------------------------------------------------------------------
PLANS = {"core": band.CORE, "top": band.TOP}


@pytest.mark.parametrize("plan", PLANS.values(), ids=PLANS.keys())
def test_plan_is_mirror_free_and_small(plan):
    upper = set(plan.upper) | {band.REJECT_MHZ}
    assert not upper & set(plan.lower)
    assert len(band.offsets(plan)) * band.AMPLITUDE < 0.2


@pytest.mark.parametrize("plan", PLANS.values(), ids=PLANS.keys())
def test_plan_window_holds_whole_periods(plan):
    for offset in band.offsets(plan):
        for window in (plan.window, plan.quiet_window):
            cycles = (band.FLO + offset * 1e6) * window
            if window == plan.window or offset == 0:
                assert cycles == pytest.approx(round(cycles), abs=1e-6)


@pytest.mark.parametrize("plan", PLANS.values(), ids=PLANS.keys())
@pytest.mark.parametrize("width", np.arange(2.0, 18.01, 0.5))
@pytest.mark.parametrize("upper_share", [0.5, 8.6 / 14.6, 6.0 / 14.6])
def test_plan_brackets_every_bandwidth_from_2_to_18_mhz(plan, width, upper_share):
    excess = 10 ** 0.3 - 1
    for tones, point in ((plan.upper, width * upper_share),
                         (plan.lower, width * (1 - upper_share))):
        points = [(offset, -10 * np.log10(1 + excess * (offset / point) ** 2)) for offset in tones]
        found = band.edge(points)
        assert found.bracketed
        assert found.offset == pytest.approx(point)


def test_deck_carries_the_plan():
    deck = (ROOT / "benches" / "core_band.sp").read_text()
    tones = re.findall(r"^v\w+\s+\w+\s+\w+\s+sin\(0 \{amp\*tones\} (\d+)meg\)", deck, re.MULTILINE)
    assert sorted(int(tone) for tone in tones) == sorted(100 + offset for offset in band.offsets())
    assert re.search(r"^\.param amp\s*=\s*10m$", deck, re.MULTILINE)
    stops = re.findall(r"^tran \S+ (\S+) 0 \S+$", deck, re.MULTILINE)
    assert stops == ["300n", "1.4u"]
    assert band.QUIET_SETTLE + band.QUIET_WINDOW == pytest.approx(300e-9)
    assert band.SETTLE + band.WINDOW == pytest.approx(1.4e-6)
    assert re.search(r"^wrdata core_band_quiet\.txt v\(rfout\) v\(rfin\)$", deck, re.MULTILINE)
    assert re.search(r"^wrdata core_band_tones\.txt v\(rfout\) v\(rfin\)$", deck, re.MULTILINE)


# ----------------------------------------------------------------------
# Top bench, two loads
# ----------------------------------------------------------------------
def top_figures(tmp_path, loads, **options):
    core_waveforms.top_band_runs(tmp_path, loads, **options)
    code, output, errors, _ = core_waveforms.run_post("band.py", tmp_path)
    widths = [float(value) for value in re.findall(r"^bandwidth_mhz = (\S+)$", output, re.MULTILINE)]
    rejections = [float(value) for value in re.findall(r"^rejection_db = (\S+)$", output, re.MULTILINE)]
    return code, errors, widths, rejections


@pytest.mark.parametrize("widths", [(7.9, 8.1), (8.1, 7.9)])
def test_top_prints_each_load_in_order(tmp_path, widths):
    loads = {"unloaded": core_waveforms.one_pole(widths[0] / 2, widths[0] / 2, 15.1),
             "loaded": core_waveforms.one_pole(widths[1] / 2, widths[1] / 2, 14.9)}
    code, errors, found, rejections = top_figures(tmp_path, loads)
    assert code == 0, errors
    assert found == pytest.approx(list(widths), abs=0.005)
    assert rejections == pytest.approx([15.1, 14.9], abs=0.005)


@pytest.mark.parametrize("late, fails", [(125e-12, False), (150e-12, True)])
def test_top_lo_out_of_step_between_runs(tmp_path, late, fails):
    # 5 degrees at fLO is 139 ps
    response = core_waveforms.one_pole(2.5, 2.2, 20)
    code, errors, found, _ = top_figures(
        tmp_path, {"unloaded": response, "loaded": response},
        lo_delays={"loaded": (1.25e-9, 1.25e-9 + late)})
    if fails:
        assert code != 0
        assert "did not start alike" in errors
        assert found == []
    else:
        assert code == 0, errors
        assert found == pytest.approx([4.7, 4.7], abs=0.005)


@pytest.mark.parametrize("name", [name for load in band.TOP.loads for name in load[1:]])
@pytest.mark.parametrize("how", ["missing", "garbled", "no gate phase", "flat gate phase"])
def test_top_spoiled_file_fails_without_figures(tmp_path, name, how):
    response = core_waveforms.one_pole(2.5, 2.2, 20)
    core_waveforms.top_band_runs(tmp_path, {"unloaded": response, "loaded": response})
    path = tmp_path / name
    core_waveforms.spoil(path, how, column=3)
    code, _, errors, figures = core_waveforms.run_post("band.py", tmp_path)
    assert code != 0
    assert errors.startswith("error:")
    assert figures == {}


def test_top_deck_carries_the_plan():
    deck = (ROOT / "benches" / "band.sp").read_text()
    tones = re.findall(r"^v\w+\s+\w+\s+\w+\s+sin\(0 \{amp\*tones\} (\d+)meg\)", deck, re.MULTILINE)
    assert sorted(int(tone) for tone in tones) == sorted(100 + offset for offset in band.offsets(band.TOP))
    assert re.search(r"^\.param amp\s*=\s*10m$", deck, re.MULTILINE)
    params = {name: value for name, value in
              re.findall(r"^\.param (\w+)\s*=\s*(\S+)$", deck, re.MULTILINE)}
    assert params["settle"] == "400n" and band.TOP.settle == pytest.approx(400e-9)
    assert params["window"] == "1u" and band.TOP.window == pytest.approx(1e-6)
    assert (band.TOP.quiet_settle, band.TOP.quiet_window) == (band.TOP.settle, band.TOP.window)
    assert params["cload"] == "1e-18"
    assert re.search(r"^\.csparam run_stop\s*=\s*\{settle\+window\}$", deck, re.MULTILINE)
    stops = re.findall(r"^tran \S+ (\S+) 0 \S+$", deck, re.MULTILINE)
    assert stops == ["$&run_stop"] * 4
    loads = re.findall(r"^alterparam cload=(\S+)$", deck, re.MULTILINE)
    assert loads == ["1e-18", "100f"]
    written = re.findall(r"^wrdata (\S+) v\(rfout\) v\(rfin\) v\(xdut\.lo2\)$", deck, re.MULTILINE)
    expected = [name for _, tones_file, quiet_file in band.TOP.loads for name in (quiet_file, tones_file)]
    assert written == expected
