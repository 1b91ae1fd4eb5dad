# ----------------------------------------------------------------------
# test_filter.py
# 4-path model against an ideal-switch transient
# ----------------------------------------------------------------------

import cmath
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import ngspice_run  # noqa: E402
import tone_points  # noqa: E402
from npath import filter as model  # noqa: E402
from npath.measure import MeasureError, fourier, waveform  # noqa: E402

# ----------------------------------------------------------------------
# Circuit and stimulus
# ----------------------------------------------------------------------
RS           = 1000.0
RON          = 40.0
C            = 16e-12
CP           = 100e-15
FLO          = 100e6
PERIOD       = 1 / FLO
GAP          = 40e-12
UNEQUAL_GAPS = (0.0, 40e-12, 80e-12, 20e-12)

CASES = {
    "loaded":  dict(rs=RS, ron=RON, c=C, f_lo=FLO, gap=GAP, cp=CP),
    "bare":    dict(rs=RS, ron=RON, c=C, f_lo=FLO, gap=GAP, cp=0.0),
    "unequal": dict(rs=RS, ron=RON, c=C, f_lo=FLO, gap=UNEQUAL_GAPS, cp=CP),
}

AMPLITUDE   = 1.0
REJECTION   = FLO + model.REJECTION_OFFSET
EDGE_SPREAD = 0.1       # edge tones sit this far inside and outside each -3 dB point

# ----------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------
STEP      = 10e-12      # max step
EDGE      = 0.2e-12     # rise and fall of the switch controls
SETTLE    = 1e-6
WINDOW    = 100e-9      # runs of the fLO tone
SHIFT     = 100e-9      # earlier window of the settling check
PROCESSES = 2


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------
# ngspice changes a switch at a time point inside its 0.2 ps control edge, so
# every closing and opening lies within 0.1 ps of the model's. By the model's
# own sensitivities, summed over the four phases, that moves a gain by less
# than 0.006 dB and 0.05 degrees (the 140 MHz tone with cp = 0, the most
# sensitive) and H1 by less than 6e-5. Halving STEP moves every figure by less
# than 0.001 dB, and the settling check holds the start-up transient below a
# tenth of each tolerance. The worst case is near 0.01 dB, while ron doubled
# moves the loss by 0.09 dB.
GAIN_TOLERANCE_DB       = 0.02
PHASE_TOLERANCE_DEGREES = 0.1
H1_TOLERANCE            = 1e-4

# Gain errors within the budget above move an edge by less than 0.2 %, and the
# interpolation between tones 10 % either side of an edge is exact to 0.1 % on
# the model's own points. C doubled halves the bandwidth.
BANDWIDTH_TOLERANCE   = 0.01
INTERPOLATION_SLACK   = 1e-3

# The transient decays by a factor of 4.7 over SHIFT (envelope time constant
# near 65 ns), so a change between the two windows below these limits bounds
# the residual in the last window to under a third of them.
SETTLED_GAIN = 0.1 * (10 ** (GAIN_TOLERANCE_DB / 20) - 1)
SETTLED_H1   = 0.1 * H1_TOLERANCE
TONE_SLACK   = 1e-3     # relative, tone read at rfin against the source


# ----------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------
@dataclass
class Run:
    name:   str
    case:   str
    tones:  list        # (frequency, phase in degrees)
    window: float


def corners(index, gap, stop):
    """Corners of control lo<index>, crossing 0.5 V at the model's switch times."""
    points = [(0.0, 0)]
    for period in range(1, math.ceil(stop / PERIOD) + 1):
        close = (period + index / 4) * PERIOD
        open_ = close + PERIOD / 4 - gap
        points += [(close - EDGE / 2, 0), (close + EDGE / 2, 1),
                   (open_ - EDGE / 2, 1), (open_ + EDGE / 2, 0)]
    return points


def deck(path, run):
    circuit = CASES[run.case]
    gaps = [float(gap) for gap in np.broadcast_to(circuit["gap"], (4,))]
    stop = SETTLE + run.window
    lines = ["4-path filter with ideal switches",
             f".model sw sw(vt=0.5 vh=0 ron={RON!r} roff=1e12)"]

    # Tones in series
    nodes = ["rfin"] + [f"tone{index}" for index in range(1, len(run.tones))] + ["0"]
    for index, (frequency, phase) in enumerate(run.tones):
        lines.append(f"vtone{index} {nodes[index]} {nodes[index + 1]} "
                     f"sin(0 {AMPLITUDE!r} {frequency!r} 0 0 {phase!r})")
    lines.append(f"rs rfin rfout {RS!r}")
    if circuit["cp"] > 0:
        lines.append(f"cp rfout 0 {circuit['cp']!r}")

    # Paths
    # The controls are PWL with every corner listed. A PULSE source sometimes
    # set no breakpoint at the end of its 0.2 ps edge near 1 us and stepped 1 ps
    # past it, which moved the 140 MHz gain by 3e-4. Every control starts one
    # period late, so lo0 needs no corner before time zero.
    for index, gap in enumerate(gaps):
        lines.append(f"vlo{index} lo{index} 0 pwl(")
        lines += [f"+ {time!r} {level}" for time, level in corners(index, gap, stop)]
        lines += ["+ )", f"s{index} rfout hold{index} lo{index} 0 sw",
                  f"chold{index} hold{index} 0 {C!r}"]

    lines += [".control", "set num_threads=1", "set numdgt=15",
              f"tran {STEP!r} {stop!r} 0 {STEP!r}",
              "wrdata run.txt v(rfout) v(rfin)", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def simulate(run, folder):
    """Run one deck in its own folder; fail with the log on any error."""
    folder.mkdir(parents=True)
    deck(folder / "run.sp", run)
    ngspice_run.run("run.sp", folder)
    try:
        wave = waveform.read(folder / "run.txt")
    except MeasureError as error:
        pytest.fail(f"{run.name}: {error}")
    stop = SETTLE + run.window
    if abs(wave.time[-1] - stop) > 1e-3 * STEP:
        pytest.fail(f"{run.name} ends at {wave.time[-1] * 1e9:.6g} ns, not {stop * 1e9:.6g} ns")

    # A time point on every corner keeps each switch change inside its edge
    gaps = np.broadcast_to(CASES[run.case]["gap"], (4,))
    times = np.array(sorted(time for index, gap in enumerate(gaps)
                            for time, _ in corners(index, gap, stop)[1:] if time < stop))
    after = np.clip(np.searchsorted(wave.time, times), 1, wave.time.size - 1)
    miss = np.minimum(wave.time[after] - times, times - wave.time[after - 1])
    if np.max(np.abs(miss)) > 1e-3 * EDGE:
        late = times[np.argmax(np.abs(miss))]
        pytest.fail(f"{run.name}: no time point within {np.max(np.abs(miss)) * 1e12:.3g} ps "
                    f"of the control corner at {late * 1e9:.7f} ns")
    return wave


def edge_tones():
    """Tones fLO +- fLO/n near each model edge, each with its window of n fLO periods."""
    lower, upper = model.edges(**CASES["loaded"])
    tones = []
    for side, edge in ((-1, lower), (1, upper)):
        for scale in (1 - EDGE_SPREAD, 1 + EDGE_SPREAD):
            count = round(FLO / (scale * edge))
            tones.append((FLO + side * FLO / count, count * PERIOD))
    return tones


def runs():
    result = []
    for case in CASES:
        extra = [] if case == "unequal" else [(REJECTION, 0.0)]
        for phase in (0, 90):
            result.append(Run(f"{case}_{phase}", case, [(FLO, float(phase))] + extra, WINDOW))
    for index, (frequency, window) in enumerate(edge_tones()):
        result.append(Run(f"edge_{index}", "loaded", [(frequency, 0.0)], window))
    return result


# ----------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------
@dataclass
class Tone:
    gain:   complex     # rfout over rfin, last window
    early:  complex     # the same, window SHIFT earlier
    phasor: complex     # at rfin, last window


def tone(wave, frequency, window, name):
    found = []
    for stop in (wave.time[-1], wave.time[-1] - SHIFT):
        try:
            rfin = fourier.components(wave.time, wave.rfin, [frequency], stop - window, stop)[0]
            rfout = fourier.components(wave.time, wave.rfout, [frequency], stop - window, stop)[0]
        except MeasureError as error:
            pytest.fail(f"{name}: {error}")
        found.append((rfout / rfin, rfin))
    (gain, phasor), (early, _) = found

    if abs(abs(phasor) / AMPLITUDE - 1) > TONE_SLACK:
        pytest.fail(f"{name}: the {frequency / 1e6:.6g} MHz tone reads {abs(phasor):.6g} V at rfin")
    if abs(gain / early - 1) > SETTLED_GAIN:
        pytest.fail(f"{name}: the {frequency / 1e6:.6g} MHz gain moves by "
                    f"{abs(gain / early - 1):.2e} over the last {SHIFT * 1e9:g} ns, not settled")
    return Tone(gain, early, phasor)


def decompose(first, second):
    """H0 and H1 from two gains of the fLO tone, with Y = H0 a + H1 conj(a)."""
    (gain_0, tone_0), (gain_1, tone_1) = first, second
    turn_0, turn_1 = np.conj(tone_0) / tone_0, np.conj(tone_1) / tone_1
    h1 = (gain_0 - gain_1) / (turn_0 - turn_1)
    return gain_0 - h1 * turn_0, h1


def crossing(points):
    found = tone_points.crossing(points, model.DROP_DB)
    if found is None:
        pytest.fail(f"no pair of tones brackets -3 dB: {points}")
    return found


def bandwidth_from(gains, reference):
    sides = {1: [], -1: []}
    for frequency, gain in gains.items():
        if frequency != REJECTION:
            offset = frequency - FLO
            sides[int(np.sign(offset))].append((abs(offset), abs(gain) / reference))
    return crossing(sides[1]) + crossing(sides[-1])


@dataclass
class Figures:
    h0:           complex
    h1:           complex
    loss_db:      float
    gains:        dict              # frequency: complex gain, away from fLO
    rejection_db: float = None
    bandwidth:    float = None


def measure(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("the transient check needs ngspice on PATH")
    plan = runs()
    with ThreadPoolExecutor(PROCESSES) as pool:
        waves = list(pool.map(lambda run: simulate(run, folder / run.name), plan))
    read = {run.name: {frequency: tone(wave, frequency, run.window, run.name)
                       for frequency, _ in run.tones}
            for run, wave in zip(plan, waves)}

    result = {}
    for case in CASES:
        pair = [read[f"{case}_{phase}"] for phase in (0, 90)]
        h0, h1 = decompose(*[(tones[FLO].gain, tones[FLO].phasor) for tones in pair])
        _, early_h1 = decompose(*[(tones[FLO].early, tones[FLO].phasor) for tones in pair])
        if abs(h1 - early_h1) > SETTLED_H1:
            pytest.fail(f"{case}: H1 moves by {abs(h1 - early_h1):.2e} over the last "
                        f"{SHIFT * 1e9:g} ns, not settled")

        figures = Figures(h0, h1, -20 * math.log10(abs(h0) - abs(h1)), {})
        if REJECTION in pair[0]:
            gain = np.mean([tones[REJECTION].gain for tones in pair])
            figures.gains[REJECTION] = gain
            figures.rejection_db = 20 * math.log10(abs(h0) / abs(gain))
        result[case] = figures

    loaded = result["loaded"]
    for run in plan:
        if run.name.startswith("edge_"):
            frequency = run.tones[0][0]
            loaded.gains[frequency] = read[run.name][frequency].gain
    loaded.bandwidth = bandwidth_from(loaded.gains, abs(loaded.h0))
    return result


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return measure(tmp_path_factory.mktemp("filter"))


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def predicted(circuit, found):
    """The model's figures at the tones the transient read."""
    h0, h1 = model.image_gain(**circuit)
    frequencies = sorted(found.gains)
    gains = dict(zip(frequencies, model.response(frequencies, **circuit)))
    rejection = None if found.rejection_db is None else model.rejection_db(**circuit)
    width = None if found.bandwidth is None else model.bandwidth(**circuit)
    return Figures(h0, h1, model.loss_db(**circuit), gains, rejection, width)


def gain_misfit(found, expected):
    ratio = found / expected
    return max(abs(20 * math.log10(abs(ratio))) / GAIN_TOLERANCE_DB,
               abs(math.degrees(cmath.phase(ratio))) / PHASE_TOLERANCE_DEGREES)


def label(frequency):
    return f"gain at fLO {(frequency - FLO) / 1e6:+.4f} MHz"


def misfits(found, expected):
    """Distance of every figure from the model, in units of its tolerance."""
    result = {"loss": abs(found.loss_db - expected.loss_db) / GAIN_TOLERANCE_DB,
              "H0":   gain_misfit(found.h0, expected.h0),
              "|H1|": abs(abs(found.h1) - abs(expected.h1)) / H1_TOLERANCE,
              "H1":   abs(found.h1 - expected.h1) / H1_TOLERANCE}
    for frequency, gain in sorted(found.gains.items()):
        result[label(frequency)] = gain_misfit(gain, expected.gains[frequency])
    if found.rejection_db is not None:
        result["rejection"] = abs(found.rejection_db - expected.rejection_db) / GAIN_TOLERANCE_DB
    if found.bandwidth is not None:
        result["bandwidth"] = abs(found.bandwidth / expected.bandwidth - 1) / BANDWIDTH_TOLERANCE
    return result


def describe(figures):
    def gain(value):
        return f"{abs(value):.6f} at {math.degrees(cmath.phase(value)):+.4f} deg"

    text = {"loss": f"{figures.loss_db:.4f} dB", "H0": gain(figures.h0),
            "|H1|": f"{abs(figures.h1):.4e}",
            "H1":   f"{abs(figures.h1):.4e} at {math.degrees(cmath.phase(figures.h1)):+.2f} deg"}
    for frequency, value in sorted(figures.gains.items()):
        text[label(frequency)] = gain(value)
    if figures.rejection_db is not None:
        text["rejection"] = f"{figures.rejection_db:.4f} dB"
    if figures.bandwidth is not None:
        text["bandwidth"] = f"{figures.bandwidth / 1e6:.4f} MHz"
    return text


def table(found, expected, misfit):
    model_text, spice_text = describe(expected), describe(found)
    rows = [f"{'figure':30} {'model':>28} {'ngspice':>28} {'misfit':>8}"]
    for name, value in misfit.items():
        rows.append(f"{name:30} {model_text[name]:>28} {spice_text[name]:>28} {value:8.3f}")
    return "\n".join(rows)


def gap_first(circuit):
    """The model's intervals with every gap moved ahead of its phase."""
    intervals = iter(model.intervals(**circuit))
    order = []
    for gap in circuit["gap"]:
        phase = next(intervals)
        order += [next(intervals), phase] if gap > 0 else [phase]
    return order


# ----------------------------------------------------------------------
# Model against the transient
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case", CASES)
def test_transient_agrees_with_model(measured, case):
    found = measured[case]
    expected = predicted(CASES[case], found)
    misfit = misfits(found, expected)
    summary = f"{case}, misfit in units of the tolerance\n" + table(found, expected, misfit)
    print(summary)
    assert max(misfit.values()) <= 1, summary


def test_edge_interpolation_is_exact_on_model_points():
    circuit = CASES["loaded"]
    frequencies = [frequency for frequency, _ in edge_tones()]
    gains = dict(zip(frequencies, model.response(frequencies, **circuit)))
    width = bandwidth_from(gains, abs(model.response(FLO, **circuit)))
    assert abs(width / model.bandwidth(**circuit) - 1) < INTERPOLATION_SLACK


# ----------------------------------------------------------------------
# Model errors the transient catches
# ----------------------------------------------------------------------
# C doubled moves the loss by only 0.007 dB, and ron doubled the bandwidth by
# 3 %, so each is caught on other figures. With equal gaps, moving every gap
# ahead of its phase shifts the clock in time and leaves H0 alone, so it is
# tried with unequal gaps, where it turns H1 by 64 degrees with |H1| nearly
# unchanged. Reversing the order in which the phases close, each keeping its
# own gap, puts H1 within 6e-5 of the true one (exactly on it with cp = 0), so
# the gap sequence is reversed in time instead. An image term taken from +fLO
# to -fLO is the conjugate of H1 and has the same magnitude.
VARIANTS = {
    "C doubled":             ("loaded",  ("bandwidth", "rejection"), dict(c=2 * C)),
    "C halved":              ("loaded",  ("bandwidth", "rejection"), dict(c=C / 2)),
    "ron doubled":           ("loaded",  ("loss", "H0", "rejection"), dict(ron=2 * RON)),
    "gap before its phase":  ("unequal", ("H1",), "gap first"),
    "gap sequence reversed": ("unequal", ("H1",), dict(gap=UNEQUAL_GAPS[::-1])),
    "image from +fLO":       ("unequal", ("H1",), "conjugate"),
}


@pytest.mark.parametrize("name", VARIANTS)
def test_model_error_is_caught(measured, name):
    case, visible, change = VARIANTS[name]
    circuit = CASES[case]
    found = measured[case]
    expected = predicted(circuit, found)
    if change == "gap first":
        phases = gap_first(circuit)
        expected = replace(expected, h0=model._component(FLO, 0, phases, FLO),
                           h1=model._component(-FLO, 2, phases, FLO))
    elif change == "conjugate":
        expected = replace(expected, h1=np.conj(expected.h1))
    else:
        expected = predicted(dict(circuit, **change), found)

    misfit = misfits(found, expected)
    summary = f"{name}, misfit in units of the tolerance\n" + table(found, expected, misfit)
    print(summary)
    for figure in visible:
        assert misfit[figure] > 1, summary


# ----------------------------------------------------------------------
# Model alone
# ----------------------------------------------------------------------
# The passband is not mirror-symmetric about fLO even with cp = 0 and no gap
# (fLO - 2.24 MHz and fLO + 2.54 MHz at -3 dB). rfout also carries the charge
# each path takes during its own phase, which is not band-limited and adds to
# the held term at a phase that turns with the offset. The asymmetry scales as
# 1/C and the transient above reads it back at the loaded edges, so no symmetry
# is asserted.
@pytest.mark.parametrize("cp", [0.0, CP])
def test_equal_gaps_leave_no_image(cp):
    _, h1 = model.image_gain(RS, RON, C, FLO, gap=GAP, cp=cp)
    assert abs(h1) < 1e-9


@pytest.mark.parametrize("cp", [0.0, CP])
@pytest.mark.parametrize("gap", [0.0, GAP])
def test_dc_passes_unchanged(cp, gap):
    # No path to ground carries DC, so no current flows in rs
    assert abs(model.response(0.0, RS, RON, C, FLO, gap=gap, cp=cp) - 1) < 1e-9


@pytest.mark.parametrize("cp", [0.0, CP])
@pytest.mark.parametrize("gap", [0.0, GAP])
def test_far_off_gain_is_the_memoryless_average(cp, gap):
    # Far above fLO the hold capacitors are shorts, so rfout follows rfin
    # through a divider set by the switch state alone
    f = 200.5 * FLO
    shunt = 1j * 2 * math.pi * f * cp
    closed = 1 / (1 / RON + shunt)
    divider_closed = closed / (RS + closed)
    divider_open = 1 / (1 + RS * shunt)
    duty = 1 - 4 * gap / PERIOD
    average = duty * divider_closed + (1 - duty) * divider_open
    found = model.response(f, RS, RON, C, FLO, gap=gap, cp=cp)
    assert abs(found) == pytest.approx(abs(average), rel=0.01)


@pytest.mark.parametrize("cp", [0.0, CP])
def test_gain_is_small_between_passbands(cp):
    # A one-pole skirt with edges 2.5 MHz out falls to 0.05 of its peak 50 MHz
    # away, and the ron feedthrough adds 0.04
    center = abs(model.response(FLO, RS, RON, C, FLO, gap=GAP, cp=cp))
    away = np.abs(model.response([0.5 * FLO, 1.5 * FLO], RS, RON, C, FLO, gap=GAP, cp=cp))
    assert np.all(away < 0.1 * center)


def test_bandwidth_halves_when_c_doubles():
    ratio = model.bandwidth(RS, RON, 2 * C, FLO, gap=GAP, cp=CP) / model.bandwidth(
        RS, RON, C, FLO, gap=GAP, cp=CP)
    assert ratio == pytest.approx(0.5, rel=0.1)


def test_scalar_and_array_frequencies_match():
    grid = FLO + np.array([[-3e6, -1e6], [1e6, 3e6]])
    gains = model.response(grid, RS, RON, C, FLO, gap=GAP, cp=CP)
    assert gains.shape == grid.shape
    assert model.response(grid[0, 0], RS, RON, C, FLO, gap=GAP, cp=CP).shape == ()
    assert model.response(list(grid[1]), RS, RON, C, FLO, gap=GAP, cp=CP).shape == (2,)
    for index in np.ndindex(grid.shape):
        single = model.response(grid[index], RS, RON, C, FLO, gap=GAP, cp=CP)
        assert single == pytest.approx(gains[index], rel=1e-12)


@pytest.mark.parametrize("change", [
    dict(gap=PERIOD / 4), dict(gap=0.3 * PERIOD), dict(gap=(0.0, 0.0, PERIOD / 4, 0.0)),
    dict(gap=-1e-12), dict(gap=(0.0, -1e-12, 0.0, 0.0)),
    dict(rs=-RS), dict(ron=-RON), dict(c=-C), dict(f_lo=-FLO), dict(cp=-CP),
    dict(rs=0.0), dict(ron=0.0), dict(c=0.0), dict(f_lo=0.0),
])
def test_bad_inputs_raise(change):
    with pytest.raises(ValueError):
        model.response(FLO, **dict(CASES["loaded"], **change))


@pytest.mark.parametrize("gaps", [(GAP,) * 3, (GAP,) * 5, (GAP, GAP)])
def test_gap_sequence_of_wrong_length_raises(gaps):
    with pytest.raises(ValueError):
        model.response(FLO, **dict(CASES["loaded"], gap=gaps))
