# ----------------------------------------------------------------------
# test_measure_tone.py
# Tone swing of the rate study bench
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import core_waveforms  # noqa: E402
from npath.measure import MeasureError, tone, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STOP = 200e-9
FLO  = 100e6


def write_run(path, swing, rfin=tone.AMPLITUDE, stop=STOP, leakage=0.0, seed=5):
    """rfout and rfin of a run, with an optional LO component at rfout."""
    time = core_waveforms.time_grid(stop, seed, mean_step=20e-12)
    rfout = core_waveforms.VCM + core_waveforms.tone(time, swing * np.exp(0.7j), tone.TONE)
    rfout += core_waveforms.tone(time, leakage, FLO)
    source = core_waveforms.VCM + core_waveforms.tone(time, rfin, tone.TONE)
    core_waveforms.write(path, time, rfout, source)
    return path


def measure(tmp_path, *arguments, **options):
    return tone.figures(waveform.read(write_run(tmp_path / tone.FILE, *arguments, **options)))


def test_swing_reads_back(tmp_path):
    rfin, rfout = measure(tmp_path, 31.7e-3)
    assert rfin == pytest.approx(50e-3, rel=1e-4)
    assert rfout == pytest.approx(31.7e-3, rel=1e-4)


@pytest.mark.parametrize("swing", [5e-3, 45e-3])
def test_swing_is_a_peak_amplitude(tmp_path, swing):
    # a factor of 2 between peak and peak-to-peak would show here
    time = np.linspace(0, STOP, 20001)
    wave = core_waveforms.tone(time, swing, tone.TONE)
    assert (wave.max() - wave.min()) / 2 == pytest.approx(swing, rel=1e-3)
    _, rfout = measure(tmp_path, swing)
    assert rfout == pytest.approx(swing, rel=1e-4)


def test_small_lo_component_moves_the_swing_little(tmp_path):
    # The window holds ten periods of the tone and 9.9 of fLO, so fLO leaks
    # in by a little over a tenth of its amplitude.
    _, rfout = measure(tmp_path, 30e-3, leakage=1e-3)
    assert abs(rfout - 30e-3) < 0.2e-3


@pytest.mark.parametrize("rfin, passes", [(0.9799 * tone.AMPLITUDE, False),
                                          (0.9801 * tone.AMPLITUDE, True),
                                          (1.0199 * tone.AMPLITUDE, True),
                                          (1.0201 * tone.AMPLITUDE, False)])
def test_input_tone_at_the_slack(tmp_path, rfin, passes):
    if passes:
        measure(tmp_path, 30e-3, rfin=rfin)
    else:
        with pytest.raises(MeasureError, match="at rfin"):
            measure(tmp_path, 30e-3, rfin=rfin)


def test_run_shorter_than_the_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="too short"):
        measure(tmp_path, 30e-3, stop=0.9 * tone.PERIODS / tone.TONE)


@pytest.mark.parametrize("how", ["missing", "empty", "garbled", "nan"])
def test_spoiled_file_fails_without_figures(tmp_path, how):
    path = write_run(tmp_path / tone.FILE, 30e-3)
    core_waveforms.spoil(path, how)
    code, _, errors, figures = core_waveforms.run_post("tone.py", tmp_path)
    assert code != 0
    assert errors.startswith("error:")
    assert figures == {}


def test_post_script_prints_both_amplitudes(tmp_path):
    write_run(tmp_path / tone.FILE, 31.7e-3)
    code, _, errors, figures = core_waveforms.run_post("tone.py", tmp_path)
    assert code == 0, errors
    assert figures == {"rfin_mv": pytest.approx(50, abs=5e-3), "swing_mv": pytest.approx(31.7, abs=5e-3)}


def test_deck_matches_the_post_script():
    deck = re.sub(r"[ \t]+", " ", (ROOT / "benches" / "tone.sp").read_text())
    assert re.search(r"^\.param amp = 50m$", deck, re.MULTILINE)
    assert re.search(r"^\.param tone = 101meg$", deck, re.MULTILINE)
    assert tone.AMPLITUDE == pytest.approx(50e-3) and tone.TONE == pytest.approx(101e6)
    assert re.search(r"^tran \$&maximum_step 200n 0 \$&maximum_step$", deck, re.MULTILINE)
    assert re.search(rf"^wrdata {tone.FILE} v\(rfout\) v\(rfin\)$", deck, re.MULTILINE)
    assert re.search(r"^set num_threads=1$", deck, re.MULTILINE)
