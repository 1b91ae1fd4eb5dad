# ----------------------------------------------------------------------
# center.py
# Worst-phase loss at fLO from two quadrature runs
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

import numpy as np

from npath.measure import MeasureError, fourier, waveform

# ----------------------------------------------------------------------
# Stimulus of the center benches
# ----------------------------------------------------------------------
FLO       = 100e6
AMPLITUDE = 50e-3


@dataclass(frozen=True)
class Plan:
    """Run lengths and files of one center bench."""
    settle: float
    window: float
    loads: tuple     # (load, run at 0 degrees, run at 90 degrees), load "" for one
    lo: bool         # each run keeps one gate phase after v(rfout) and v(rfin)


# benches/core_center.sp, switch_core driven by bench phases
CORE = Plan(settle=400e-9, window=100e-9,
            loads=(("", "core_center_0.txt", "core_center_90.txt"),), lo=False)

# benches/center.sp, the top from power-up, rfout unloaded and at 100 fF
TOP = Plan(settle=600e-9, window=100e-9,
           loads=(("unloaded", "center_unloaded_0.txt", "center_unloaded_90.txt"),
                  ("loaded", "center_loaded_0.txt", "center_loaded_90.txt")),
           lo=True)

SETTLE = CORE.settle
WINDOW = CORE.window
FILES  = CORE.loads[0][1:]

# Accepted spread of the tone as read back at rfin
AMPLITUDE_SLACK  = 0.02
QUADRATURE_SLACK = 1.0    # degrees

# Figure printed when no phase gives a positive gain
LOSS_BOUND_DB = 120.0

# Runs of one bench whose gate phase differs by more than this at fLO
# did not start the LO alike, so their readings cannot be combined.
LO_SLACK = 5.0      # degrees
LO_FLOOR = 1e-3     # V, least fLO component of the kept gate phase


def tone(wave, frequency, amplitude, start, stop):
    """Complex tone amplitudes at rfin and rfout."""
    rfin = fourier.components(wave.time, wave.rfin, [frequency], start, stop)[0]
    rfout = fourier.components(wave.time, wave.rfout, [frequency], start, stop)[0]
    if abs(abs(rfin) / amplitude - 1) > AMPLITUDE_SLACK:
        raise MeasureError(
            f"{wave.path}: the {frequency / 1e6:.6g} MHz tone reads {abs(rfin) * 1e3:.4g} mV "
            f"at rfin, the bench applies {amplitude * 1e3:.4g} mV")
    return rfin, rfout


def decompose(reading_0, reading_90):
    """H0 and H1 from two readings of a tone at fLO taken 90 degrees apart."""
    return (reading_0 + reading_90) / 2, (reading_0 - reading_90) / 2


def worst_gain(h0, h1):
    return abs(h0) - abs(h1)


@dataclass
class Result:
    loss_db: float
    h0: complex
    h1: complex
    notes: list


def lo_phase(wave, start, stop):
    """Phase in degrees of the kept gate phase at fLO, against time zero."""
    if wave.lo is None:
        raise MeasureError(f"{wave.path}: the run keeps no gate phase")
    component = fourier.components(wave.time, wave.lo, [FLO], start, stop)[0]
    if abs(component) < LO_FLOOR:
        raise MeasureError(
            f"{wave.path}: the kept gate phase has {abs(component) * 1e3:.4g} mV at fLO, "
            f"so the LO is not running")
    return math.degrees(np.angle(component))


def same_lo(readings):
    """Fail unless every (wave, start, stop) reading shows the LO at one phase."""
    phases = [(wave.path, lo_phase(wave, start, stop)) for wave, start, stop in readings]
    first_path, first = phases[0]
    for path, phase in phases[1:]:
        turn = (phase - first + 180) % 360 - 180
        if abs(turn) > LO_SLACK:
            raise MeasureError(
                f"the LO is at {first:.3f} degrees in {first_path} and {phase:.3f} degrees "
                f"in {path}, so the runs did not start alike")


def figures(wave_0, wave_90, plan=CORE):
    readings = []
    tones = []
    windows = []
    for wave in (wave_0, wave_90):
        start, stop = waveform.window(wave, plan.window, plan.settle)
        windows.append((wave, start, stop))
        rfin, rfout = tone(wave, FLO, AMPLITUDE, start, stop)
        tones.append(rfin)
        readings.append(rfout / rfin)

    # The decomposition holds only for two tones in quadrature
    turn = math.degrees(np.angle(tones[1] / tones[0]))
    if abs(abs(turn) - 90) > QUADRATURE_SLACK:
        raise MeasureError(
            f"the two center runs are {turn:.3f} degrees apart at rfin, not 90")

    if plan.lo:
        same_lo(windows)

    h0, h1 = decompose(*readings)
    worst = worst_gain(h0, h1)
    notes = []
    if worst > 10 ** (-LOSS_BOUND_DB / 20):
        loss = -20 * math.log10(worst)
    else:
        loss = LOSS_BOUND_DB
        notes.append(f"note: abs(H1) {abs(h1):.6g} is not below abs(H0) {abs(h0):.6g}, so the "
                     f"worst-phase gain is not positive and {LOSS_BOUND_DB:g} dB is printed")
    return Result(loss, h0, h1, notes)


def main(argv=None, plan=CORE):
    folder = argv[0] if argv else None
    try:
        results = []
        for load, *names in plan.loads:
            waves = [waveform.read_run(name, folder, plan.lo) for name in names]
            results.append((load, figures(*waves, plan=plan)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # One loss_db a load, each judged by the sign-off command
    for load, result in results:
        if load:
            print(f"rfout {load}")
        for note in result.notes:
            print(note)
        print(f"loss_db = {result.loss_db:.4f}")
        print(f"h0_abs = {abs(result.h0):.6f}")
        print(f"h1_abs = {abs(result.h1):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
