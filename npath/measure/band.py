# ----------------------------------------------------------------------
# band.py
# Bandwidth and rejection from one multi-tone run
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

from npath.measure import MeasureError, center, fourier, waveform

# ----------------------------------------------------------------------
# Stimulus of the band benches
# ----------------------------------------------------------------------
FLO        = 100e6
REJECT_MHZ = 40
AMPLITUDE  = 10e-3


@dataclass(frozen=True)
class Plan:
    """Tone grid, run lengths and files of one band bench."""
    upper: tuple          # offsets above fLO in MHz
    lower: tuple          # offsets below fLO in MHz
    settle: float
    window: float
    quiet_settle: float
    quiet_window: float
    loads: tuple          # (load, tone run, run without tones), load "" for one
    lo: bool              # each run keeps one gate phase after v(rfout) and v(rfin)


# benches/core_band.sp, switch_core driven by bench phases: a 1 MHz grid
CORE = Plan(upper=(1, 3, 5, 7, 9, 11), lower=(2, 4, 6, 8, 10, 12),
            settle=400e-9, window=1e-6, quiet_settle=200e-9, quiet_window=100e-9,
            loads=(("", "core_band_tones.txt", "core_band_quiet.txt"),), lo=False)

# benches/band.sp, the top from power-up, rfout unloaded and at 100 fF.
# The hold capacitors start empty, and the run without tones is measured
# over the tone run's own window, so its start transient cancels.
TOP = Plan(upper=CORE.upper, lower=CORE.lower,
           settle=400e-9, window=1e-6, quiet_settle=400e-9, quiet_window=1e-6,
           loads=(("unloaded", "band_unloaded_tones.txt", "band_unloaded_quiet.txt"),
                  ("loaded", "band_loaded_tones.txt", "band_loaded_quiet.txt")),
           lo=True)

UPPER_MHZ    = CORE.upper
LOWER_MHZ    = CORE.lower
SETTLE       = CORE.settle
WINDOW       = CORE.window
QUIET_WINDOW = CORE.quiet_window
QUIET_SETTLE = CORE.quiet_settle
FILES        = CORE.loads[0][1:]

DROP_DB = 3.0

# Largest fLO component at rfin accepted in the run without tones
QUIET_SLACK = 0.01


def offsets(plan=CORE):
    """Signed offsets from fLO in MHz of every tone, fLO first."""
    return [0] + list(plan.upper) + [-offset for offset in plan.lower] + [REJECT_MHZ]


# ----------------------------------------------------------------------
# Gains
# ----------------------------------------------------------------------
def gains(tones, quiet, plan=CORE):
    """Complex gain of every tone keyed by its signed offset in MHz, and the leakage phasor."""
    frequencies = [FLO + offset * 1e6 for offset in offsets(plan)]
    start, stop = waveform.window(tones, plan.window, plan.settle)
    rfin = fourier.components(tones.time, tones.rfin, frequencies, start, stop)
    rfout = fourier.components(tones.time, tones.rfout, frequencies, start, stop)
    for offset, value in zip(offsets(plan), rfin):
        if abs(abs(value) / AMPLITUDE - 1) > center.AMPLITUDE_SLACK:
            raise MeasureError(
                f"{tones.path}: the tone at fLO {offset:+g} MHz reads {abs(value) * 1e3:.4g} mV "
                f"at rfin, the bench applies {AMPLITUDE * 1e3:.4g} mV")

    quiet_start, quiet_stop = waveform.window(quiet, plan.quiet_window, plan.quiet_settle)
    quiet_in = fourier.components(quiet.time, quiet.rfin, [FLO], quiet_start, quiet_stop)[0]
    if abs(quiet_in) > QUIET_SLACK * AMPLITUDE:
        raise MeasureError(
            f"{quiet.path}: the run without tones has {abs(quiet_in) * 1e3:.4g} mV at fLO on rfin")
    leakage = fourier.components(quiet.time, quiet.rfout, [FLO], quiet_start, quiet_stop)[0]

    # Both runs start the clock alike, so the leakage phasor is the same in each
    if plan.lo:
        center.same_lo([(tones, start, stop), (quiet, quiet_start, quiet_stop)])
    rfout[0] -= leakage
    return dict(zip(offsets(plan), rfout / rfin)), leakage


# ----------------------------------------------------------------------
# -3 dB points
# ----------------------------------------------------------------------
@dataclass
class Edge:
    offset: float        # MHz from fLO, or the outermost tone when not bracketed
    bracketed: bool


def edge(points):
    """The -3 dB point on one side from (offset, gain in dB re the fLO tone) pairs.

    Walks outwards from fLO and stops at the first tone at or below -3 dB.
    1/|H|^2 is interpolated linearly in offset^2, which is exact for one pole.
    """
    points = sorted(points)
    if not points or points[0][0] <= 0:
        raise MeasureError("a side needs tones at positive offsets")
    level = 10 ** (DROP_DB / 10)
    inner_offset, inner_power = 0.0, 1.0
    for offset, gain_db in points:
        power = 10 ** (-gain_db / 10)
        if power >= level:
            fraction = (level - inner_power) / (power - inner_power)
            square = inner_offset**2 + fraction * (offset**2 - inner_offset**2)
            return Edge(math.sqrt(square), True)
        inner_offset, inner_power = offset, power
    return Edge(points[-1][0], False)


def bandwidth(upper, lower):
    """Bandwidth in MHz, or the bound the tones prove, with a note for each open side."""
    notes = []
    for name, side, sign in (("upper", upper, "+"), ("lower", lower, "-")):
        if not side.bracketed:
            notes.append(
                f"note: the {name} -3 dB point lies beyond the outermost tone at fLO {sign} "
                f"{side.offset:g} MHz, so bandwidth_mhz is a lower bound")
    return upper.offset + lower.offset, notes


def describe(name, sign, side):
    if side.bracketed:
        return f"{name} -3 dB point at fLO {sign} {side.offset:.4f} MHz"
    return f"{name} -3 dB point beyond fLO {sign} {side.offset:g} MHz"


@dataclass
class Result:
    bandwidth_mhz: float
    rejection_db: float
    upper: Edge
    lower: Edge
    reference: complex      # gain of the fLO tone, leakage removed
    leakage: complex        # rfout at fLO without tones, in V
    notes: list


def figures(tones, quiet, plan=CORE):
    response, leakage = gains(tones, quiet, plan)
    if response[0] == 0 or response[REJECT_MHZ] == 0:
        raise MeasureError("a tone at fLO or fLO + 40 MHz has no output")
    reference = abs(response[0])
    relative = {offset: 20 * math.log10(abs(value) / reference) if value != 0 else -math.inf
                for offset, value in response.items()}

    upper = edge([(offset, relative[offset]) for offset in plan.upper])
    lower = edge([(offset, relative[-offset]) for offset in plan.lower])
    width, notes = bandwidth(upper, lower)
    return Result(width, -relative[REJECT_MHZ], upper, lower, response[0], leakage, notes)


def main(argv=None, plan=CORE):
    folder = argv[0] if argv else None
    try:
        results = []
        for load, *names in plan.loads:
            tones, quiet = [waveform.read_run(name, folder, plan.lo) for name in names]
            results.append((load, figures(tones, quiet, plan)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # One bandwidth_mhz and rejection_db a load, each judged by the sign-off command
    for load, result in results:
        if load:
            print(f"rfout {load}")
        print(describe("upper", "+", result.upper))
        print(describe("lower", "-", result.lower))
        print(f"LO leakage at fLO {abs(result.leakage) * 1e3:.4g} mV, subtracted from the fLO tone")
        for note in result.notes:
            print(note)
        print(f"bandwidth_mhz = {result.bandwidth_mhz:.4f}")
        print(f"rejection_db = {result.rejection_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
