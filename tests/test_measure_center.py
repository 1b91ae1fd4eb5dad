# ----------------------------------------------------------------------
# test_measure_center.py
# Worst-phase loss of the center bench
# ----------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import core_waveforms  # noqa: E402
from npath.measure import center, waveform  # noqa: E402

LIMIT_DB = 3.0


def pair(loss_db, h1):
    """H0 and H1 whose worst-phase gain gives exactly loss_db."""
    return (10 ** (-loss_db / 20) + abs(h1)) * np.exp(0.4j), h1


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
@pytest.mark.parametrize("loss_db", [2.95, 3.05])
def test_loss_just_inside_and_outside_limit(tmp_path, loss_db):
    h0, h1 = pair(loss_db, 0.03 * np.exp(1.1j))
    core_waveforms.center_runs(tmp_path, h0, h1)
    code, output, errors, figures = core_waveforms.run_post("core_center.py", tmp_path)
    assert code == 0, errors
    assert figures["loss_db"] == pytest.approx(loss_db, abs=0.01)
    assert (figures["loss_db"] <= LIMIT_DB) == (loss_db <= LIMIT_DB)
    assert figures["h0_abs"] == pytest.approx(abs(h0), rel=1e-3)
    assert figures["h1_abs"] == pytest.approx(abs(h1), abs=1e-3)


@pytest.mark.parametrize("h1", [0.05, -0.05, 0.05j, -0.05j])
def test_h1_of_either_sign_lowers_the_worst_gain(tmp_path, h1):
    h0 = 0.8 * np.exp(-0.2j)
    core_waveforms.center_runs(tmp_path, h0, h1)
    code, _, errors, figures = core_waveforms.run_post("core_center.py", tmp_path)
    assert code == 0, errors
    assert figures["loss_db"] == pytest.approx(-20 * math.log10(0.75), abs=0.005)


@pytest.mark.parametrize("h1", [0.06 * np.exp(-1.2j), 0.06 * np.exp(2.0j)])
def test_two_runs_match_a_sweep_of_the_phase(tmp_path, h1):
    h0 = 0.8 * np.exp(0.3j)
    core_waveforms.center_runs(tmp_path, h0, h1, phase=0.35)
    waves = [waveform.read(tmp_path / name) for name in center.FILES]
    result = center.figures(*waves)

    # Brute force: one run per phase, each read as the bench reads it
    gains = []
    for step, phase in enumerate(np.radians(np.arange(0, 180, 2.5))):
        wave = core_waveforms.center_wave(h0, h1, phase, seed=100 + step)
        start, stop = waveform.window(wave, center.WINDOW, center.SETTLE)
        rfin, rfout = center.tone(wave, center.FLO, center.AMPLITUDE, start, stop)
        gains.append(abs(rfout / rfin))
    sweep_db = -20 * math.log10(min(gains))
    assert result.loss_db == pytest.approx(sweep_db, abs=0.01)
    assert result.loss_db == pytest.approx(-20 * math.log10(abs(h0) - abs(h1)), abs=0.005)

    # Both readings lie between the best and the worst phase
    assert max(gains) == pytest.approx(abs(h0) + abs(h1), rel=1e-3)


def test_decompose_recovers_h0_and_h1():
    h0, h1 = 0.7 - 0.2j, 0.03 + 0.04j
    for tone in (np.exp(0.9j), 1j, -1.0):
        readings = [(h0 * a + h1 * np.conj(a)) / a for a in (tone, tone * 1j)]
        found_h0, found_h1 = center.decompose(*readings)
        assert found_h0 == pytest.approx(h0)
        assert abs(found_h1) == pytest.approx(abs(h1))


def test_gain_vanishing_at_some_phase_prints_a_bound(tmp_path):
    core_waveforms.center_runs(tmp_path, 0.4, 0.4j)
    code, output, errors, figures = core_waveforms.run_post("core_center.py", tmp_path)
    assert code == 0, errors
    assert figures["loss_db"] == center.LOSS_BOUND_DB
    assert any(line.startswith("note:") for line in output.splitlines())


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", center.FILES)
@pytest.mark.parametrize("how", ["missing", "empty", "garbled", "nan"])
def test_spoiled_file_fails_without_figures(tmp_path, name, how):
    core_waveforms.center_runs(tmp_path, 0.8, 0.01)
    core_waveforms.spoil(tmp_path / name, how, column=1)
    code, output, errors, figures = core_waveforms.run_post("core_center.py", tmp_path)
    assert code != 0
    assert errors.startswith("error:")
    assert figures == {}


def test_run_too_short_for_its_window_fails(tmp_path):
    core_waveforms.center_runs(tmp_path, 0.8, 0.01, stop=center.SETTLE + 0.95 * center.WINDOW)
    code, _, errors, figures = core_waveforms.run_post("core_center.py", tmp_path)
    assert code != 0
    assert "too short" in errors
    assert figures == {}


def test_runs_out_of_quadrature_fail(tmp_path):
    for index, name in enumerate(center.FILES):
        core_waveforms.center_run(tmp_path / name, 0.8, 0.01, 0.6 * index, seed=index)
    code, _, errors, figures = core_waveforms.run_post("core_center.py", tmp_path)
    assert code != 0
    assert "not 90" in errors
    assert figures == {}


def test_wrong_tone_amplitude_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(center, "AMPLITUDE", 10e-3)
    core_waveforms.center_runs(tmp_path, 0.8, 0.01)
    monkeypatch.undo()
    code, _, errors, figures = core_waveforms.run_post("core_center.py", tmp_path)
    assert code != 0
    assert "the bench applies 50 mV" in errors
    assert figures == {}


def test_deck_carries_the_plan():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "core_center.sp").read_text()
    assert re.search(r"^\.param amp\s*=\s*50m$", deck, re.MULTILINE)
    source = r"^vflo rfin rfcm sin\(0 \{amp\} \{1/period\} 0 0 \{phase\}\)$"
    assert re.search(source, deck, re.MULTILINE)
    assert re.search(r"^\.param period\s*=\s*10n$", deck, re.MULTILINE)
    assert re.findall(r"^tran \S+ (\S+) 0 \S+$", deck, re.MULTILINE) == ["500n", "500n"]
    assert center.SETTLE + center.WINDOW == pytest.approx(500e-9)
    assert re.search(r"^alterparam phase=90$", deck, re.MULTILINE)
    for name in center.FILES:
        assert re.search(rf"^wrdata {re.escape(name)} v\(rfout\) v\(rfin\)$", deck, re.MULTILINE)


# ----------------------------------------------------------------------
# Top bench, two loads
# ----------------------------------------------------------------------
def top_losses(tmp_path, loads, **options):
    core_waveforms.top_center_runs(tmp_path, loads, **options)
    code, output, errors, _ = core_waveforms.run_post("center.py", tmp_path)
    return code, errors, [float(value) for value in
                          re.findall(r"^loss_db = (\S+)$", output, re.MULTILINE)]


@pytest.mark.parametrize("losses", [(2.95, 3.05), (3.05, 2.95)])
def test_top_prints_each_load_in_order(tmp_path, losses):
    loads = {"unloaded": pair(losses[0], 0.02j), "loaded": pair(losses[1], -0.01)}
    code, errors, found = top_losses(tmp_path, loads)
    assert code == 0, errors
    assert found == pytest.approx(list(losses), abs=0.002)


@pytest.mark.parametrize("late, fails", [(125e-12, False), (150e-12, True)])
def test_top_lo_out_of_step_between_quadrature_runs(tmp_path, late, fails):
    # 5 degrees at fLO is 139 ps
    loads = {"unloaded": pair(2.0, 0.01), "loaded": pair(2.2, 0.01)}
    code, errors, found = top_losses(tmp_path, loads,
                                     lo_delays={"unloaded": (1.25e-9 + late, 1.25e-9)})
    if fails:
        assert code != 0
        assert "did not start alike" in errors
        assert found == []
    else:
        assert code == 0, errors
        assert found == pytest.approx([2.0, 2.2], abs=0.002)


@pytest.mark.parametrize("name", [name for load in center.TOP.loads for name in load[1:]])
@pytest.mark.parametrize("how", ["missing", "garbled", "no gate phase", "flat gate phase"])
def test_top_spoiled_file_fails_without_figures(tmp_path, name, how):
    core_waveforms.top_center_runs(tmp_path, {"unloaded": pair(2.0, 0.01), "loaded": pair(2.2, 0.01)})
    path = tmp_path / name
    core_waveforms.spoil(path, how, column=1)
    code, _, errors, figures = core_waveforms.run_post("center.py", tmp_path)
    assert code != 0
    assert errors.startswith("error:")
    assert figures == {}


def test_top_deck_carries_the_plan():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "center.sp").read_text()
    assert re.search(r"^\.param amp\s*=\s*50m$", deck, re.MULTILINE)
    source = r"^vflo\s+rfin\s+rfcm\s+sin\(0 \{amp\} 100meg 0 0 \{phase\}\)$"
    assert re.search(source, deck, re.MULTILINE)
    params = {name: value for name, value in
              re.findall(r"^\.param (\w+)\s*=\s*(\S+)$", deck, re.MULTILINE)}
    assert params["settle"] == "600n" and center.TOP.settle == pytest.approx(600e-9)
    assert params["window"] == "100n" and center.TOP.window == pytest.approx(100e-9)
    assert params["cload"] == "1e-18"
    assert re.search(r"^\.csparam run_stop\s*=\s*\{settle\+window\}$", deck, re.MULTILINE)
    assert re.findall(r"^alterparam cload=(\S+)$", deck, re.MULTILINE) == ["1e-18", "100f"]
    assert re.findall(r"^alterparam phase=(\S+)$", deck, re.MULTILINE) == ["0", "90", "0", "90"]
    written = re.findall(r"^wrdata (\S+) v\(rfout\) v\(rfin\) v\(xdut\.lo2\)$", deck, re.MULTILINE)
    assert written == [name for load in center.TOP.loads for name in load[1:]]
