# ----------------------------------------------------------------------
# test_core_sweep.py
# Bench figures of switch_core against single-tone sweeps
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import core_waveforms  # noqa: E402
import ngspice_run  # noqa: E402
import tone_points  # noqa: E402
from npath.measure import band, center, fourier, waveform  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CELLS   = ROOT / "cells" / "sky130"
NETLIST = ["poly_resistor.spice", "switch.spice", "mim_array.spice", "guard_ring.spice",
           "switch_core.spice"]

PHASES_DEGREES = np.arange(0, 180, 22.5)
SPREAD         = 0.1      # single tones reach this far either side of each bench point
WIDTH_SLACK    = 0.10     # relative
LOSS_SLACK_DB  = 0.3
PROCESSES      = 2


def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice_run.run(deck, folder)
    return folder


def in_parallel(jobs):
    with ThreadPoolExecutor(PROCESSES) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


# ----------------------------------------------------------------------
# Single-tone decks
# ----------------------------------------------------------------------
def sweep_deck(path, runs):
    """core_center.sp with its tone made free in frequency and its runs replaced.

    Each run is (name, frequency, amplitude, phase in degrees, stop time).
    """
    text = (ROOT / "benches" / "core_center.sp").read_text()
    text = text.replace("../cells/sky130/", f"{CELLS}/")
    text = text.replace("{1/period}", "{frequency}")
    text = text.replace(".param phase  = 0", ".param phase  = 0\n.param frequency = 100meg")
    control = ["set num_threads=1", "set numdgt=15"]
    for name, frequency, amplitude, phase, stop in runs:
        control += [f"alterparam frequency={frequency!r}", f"alterparam amp={amplitude!r}",
                    f"alterparam phase={phase!r}", "reset",
                    f"tran 19p {stop!r} 0 19p", f"wrdata {name} v(rfout) v(rfin)"]
    text = re.sub(r"^\.control$.*^\.endc$", ".control\n" + "\n".join(control) + "\n.endc",
                  text, flags=re.M | re.S)
    assert "{frequency}" in text and "alterparam frequency" in text
    path.write_text(text)
    return path


def reading(path, frequency, window):
    wave = waveform.read(path)
    start, stop = waveform.window(wave, window, center.SETTLE)
    rfin = fourier.components(wave.time, wave.rfin, [frequency], start, stop)[0]
    rfout = fourier.components(wave.time, wave.rfout, [frequency], start, stop)[0]
    return rfout / rfin


def offsets_around(point):
    """Offsets of the form 100/n MHz, whose window 1/offset holds whole periods of fLO too."""
    chosen = {math.ceil(100 / ((1 - SPREAD) * point)), math.floor(100 / point) + 1,
              math.floor(100 / point), math.floor(100 / ((1 + SPREAD) * point))}
    return sorted(100 / count for count in chosen if count >= 1)


# ----------------------------------------------------------------------
# The test
# ----------------------------------------------------------------------
def test_bench_figures_agree_with_single_tone_sweeps(tmp_path):
    missing = [name for name in NETLIST if not (CELLS / name).is_file()]
    if missing:
        pytest.fail(f"switch_core has no schematic netlist yet: {', '.join(missing)} missing "
                    f"from cells/sky130, so the benches cannot be compared with the sweep")
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the second simulation needs ngspice on PATH and PDK_ROOT set")

    # Benches, standalone at tt
    band_folder, center_folder = in_parallel([
        (ROOT / "benches" / "core_band.sp", tmp_path / "band"),
        (ROOT / "benches" / "core_center.sp", tmp_path / "center"),
    ])
    bench = {}
    for script, folder in (("core_band.py", band_folder), ("core_center.py", center_folder)):
        code, output, errors, figures = core_waveforms.run_post(script, folder)
        assert code == 0, errors
        bench.update(figures)
    edges = band.figures(*[waveform.read(band_folder / name) for name in band.FILES])
    assert edges.upper.bracketed and edges.lower.bracketed, edges.notes

    # Single tones: the fLO tone at each phase, and offsets around each bench point
    phase_runs = [(f"phase_{index}.txt", center.FLO, center.AMPLITUDE, float(phase),
                   center.SETTLE + center.WINDOW) for index, phase in enumerate(PHASES_DEGREES)]
    offset_runs = []
    for side, point in ((1, edges.upper.offset), (-1, edges.lower.offset)):
        for offset in offsets_around(point):
            offset_runs.append((f"offset_{len(offset_runs)}.txt", center.FLO + side * offset * 1e6,
                                band.AMPLITUDE, 0.0, center.SETTLE + 1 / (offset * 1e6)))
    phase_folder, offset_folder = in_parallel([
        (sweep_deck(tmp_path / "phases.sp", phase_runs), tmp_path / "phases"),
        (sweep_deck(tmp_path / "offsets.sp", offset_runs), tmp_path / "offsets"),
    ])

    gains = [reading(phase_folder / name, frequency, center.WINDOW)
             for name, frequency, _, _, _ in phase_runs]
    sweep_loss = -20 * math.log10(min(abs(gain) for gain in gains))
    reference = abs(gains[0])

    points = {1: [], -1: []}
    for name, frequency, _, _, stop in offset_runs:
        offset = (frequency - center.FLO) / 1e6
        gain = abs(reading(offset_folder / name, frequency, stop - center.SETTLE)) / reference
        points[int(np.sign(offset))].append((abs(offset), gain))
    upper = tone_points.crossing(points[1], band.DROP_DB)
    lower = tone_points.crossing(points[-1], band.DROP_DB)
    for name, found, near, side in (("upper", upper, edges.upper, points[1]),
                                    ("lower", lower, edges.lower, points[-1])):
        assert found is not None, (f"no single tone within {SPREAD:.0%} of the bench's {name} point "
                                   f"({near.offset:.3f} MHz) brackets -3 dB: {side}")
    sweep_width = upper + lower

    summary = (f"bench {bench['bandwidth_mhz']:.3f} MHz, {bench['loss_db']:.3f} dB; "
               f"sweep {sweep_width:.3f} MHz (+{upper:.3f}, -{lower:.3f}), {sweep_loss:.3f} dB")
    print(summary)
    assert abs(bench["bandwidth_mhz"] / sweep_width - 1) < WIDTH_SLACK, summary
    assert abs(bench["loss_db"] - sweep_loss) < LOSS_SLACK_DB, summary
