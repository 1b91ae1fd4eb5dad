# ----------------------------------------------------------------------
# test_sfg.py
# Signal flow graph against its limits and ngspice
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import ngspice_run  # noqa: E402
from npath import sfg  # noqa: E402
from npath.measure import MeasureError, fourier, waveform  # noqa: E402

# Worked example of The FET-R-C circuit: a signal flow graph analysis, section 4
R  = 1250.0
C  = 180e-12
FS = 340e3

# Path as simulated
RON       = 1.0
ROFF      = 1e12
EDGE      = 1e-9      # rise and fall of the switch drive
STEP      = 2e-9      # max step of every run
AMPLITUDE = 1.0

# Tones at f = line fs / RECORD, read over RECORD held samples
RECORD  = 40
LINES   = list(range(1, 20)) + [36, 44, 70]
SETTLED = 1e-6        # post-filter memory left when the record starts

TOLERANCE_DB      = 0.5
TOLERANCE_DEGREES = 3.0
DROOP             = 1e-6    # relative to the amplitude, over one hold
INPUT_SLACK       = 1e-3    # relative, sampled input against the source phasor


def decay(r, c, tau):
    return math.exp(-sfg.ratio(r, c, tau))


# ----------------------------------------------------------------------
# Limits and shapes
# ----------------------------------------------------------------------
def test_long_track_reduces_to_sample_and_hold():
    tau = 10 * R * C
    f = np.linspace(0, 3 * FS, 601)
    exact = sfg.sampled_response(f, R, C, FS, tau)
    simple = sfg.sample_and_hold(f, R, C)

    # Pre- and post-filter together stay within 2a/(1 - a) of unity
    a = decay(R, C, tau)
    assert np.max(np.abs(exact / simple - 1)) < 2 * a / (1 - a)


def test_narrow_window_reduces_to_passive_mixer():
    fs = 100e6
    duty = 0.25
    tau = duty / fs
    r = 50.0
    c = tau / (0.02 * r)
    bandwidth = duty / (2 * np.pi * r * c)
    f_out = np.linspace(-3, 3, 25) * bandwidth

    # Conditions of section 3.1.2: tau << RC, f_in >> 1/(2 pi RC), f_out << fs
    assert sfg.ratio(r, c, tau) <= 0.02
    assert np.max(np.abs(f_out)) <= 0.01 * fs
    for order in (1, 2, 3):
        f_in = order * fs + f_out
        assert np.min(f_in) >= 50 / (2 * np.pi * r * c)
        exact = sfg.sampled_response(f_in, r, c, fs, tau)
        assert np.max(np.abs(sfg.passive_mixer(f_in, f_out, r, c, fs, tau) / exact - 1)) < 0.1

        # A doubled duty or a reversed delay must fall outside the same slack
        doubled = sfg.passive_mixer(f_in, f_out, r, c, 2 * fs, tau)
        reversed_delay = (sfg.passive_mixer(f_in, f_out, r, c, fs, tau)
                          * np.exp(2j * np.pi * f_in * tau))
        assert np.max(np.abs(doubled / exact - 1)) > 0.1
        assert np.max(np.abs(reversed_delay / exact - 1)) > 0.1


@pytest.mark.parametrize("tau_rc", [0.5, 1.8, 4.9])
def test_post_filter_extremes(tau_rc):
    tau = tau_rc * R * C
    a = decay(R, C, tau)
    multiples = np.arange(4)
    peaks = np.abs(sfg.post_filter(multiples * FS, R, C, FS, tau))
    troughs = np.abs(sfg.post_filter((multiples + 0.5) * FS, R, C, FS, tau))
    np.testing.assert_allclose(peaks, 1 / (1 - a), rtol=1e-12)
    np.testing.assert_allclose(troughs, 1 / (1 + a), rtol=1e-12)

    gain = np.abs(sfg.post_filter(np.linspace(0, 3 * FS, 3001), R, C, FS, tau))
    assert gain.max() <= (1 + 1e-12) / (1 - a)
    assert gain.min() >= (1 - 1e-12) / (1 + a)


@pytest.mark.parametrize("tau_rc", [0.5, 1.8, 4.9])
def test_ripple_matches_both_filters(tau_rc):
    tau = tau_rc * R * C
    pre = np.abs(sfg.pre_filter(np.linspace(0, 2 / tau, 4001), R, C, tau))
    post = np.abs(sfg.post_filter(np.linspace(0, 2 * FS, 4001), R, C, FS, tau))
    for gain in (pre, post):
        assert 10 * np.log10(gain.max() / gain.min()) == pytest.approx(sfg.ripple(tau_rc),
                                                                       rel=1e-6)


def test_every_call_keeps_the_shape_of_f():
    tau = 400e-9
    calls = [
        lambda f: sfg.rc_lowpass(f, R, C),
        lambda f: sfg.pre_filter(f, R, C, tau),
        lambda f: sfg.post_filter(f, R, C, FS, tau),
        lambda f: sfg.sampled_response(f, R, C, FS, tau),
        lambda f: sfg.sample_and_hold(f, R, C),
        lambda f: sfg.passive_mixer(f, 1e3, R, C, FS, tau),
    ]
    for call in calls:
        for f in (1e5, [1e5], np.linspace(0, FS, 6).reshape(2, 3)):
            result = call(f)
            assert isinstance(result, np.ndarray)
            assert result.dtype == complex
            assert result.shape == np.shape(f)
    grid = sfg.passive_mixer(np.ones((3, 1)) * FS, np.arange(4) * 1e3, R, C, FS, tau)
    assert grid.shape == (3, 4)


def test_mode_on_either_side_of_the_boundary():
    assert sfg.ratio(R, C, 2 * R * C) == pytest.approx(2.0)
    level = 10 ** (sfg.MODE_RIPPLE_DB / 10)
    boundary = -math.log((level - 1) / (level + 1))
    assert sfg.ripple(boundary) == pytest.approx(sfg.MODE_RIPPLE_DB, rel=1e-9)
    assert sfg.mode(R, C, 1.01 * boundary * R * C) == "sample_and_hold"
    assert sfg.mode(R, C, 0.99 * boundary * R * C) == "passive_mixer"

    # Fig. 9 of the paper, one example of each mode
    assert sfg.mode(R, C, 4.0 * R * C) == "sample_and_hold"
    assert sfg.mode(R, C, 0.5 * R * C) == "passive_mixer"


# ----------------------------------------------------------------------
# ngspice path
# ----------------------------------------------------------------------
def path_deck(folder, tau, step, runs):
    """One deck for one tau, a transient per run of (file, frequency, phase in degrees, stop).

    The drive crosses 0.5 V at k Ts - tau and at k Ts, so the switch opens at k Ts.
    """
    period = 1 / FS
    delay = period - tau - EDGE / 2
    width = tau - EDGE
    lines = [
        f"* switch-resistor-capacitor path, tau = {tau * 1e9:g} ns",
        ".param frequency = 1k",
        ".param phase     = 90",
        f"vin in 0 sin(0 {AMPLITUDE!r} {{frequency}} 0 0 {{phase}})",
        f"rpath in mid {R - RON!r}",
        "s1 mid out drive 0 path",
        f".model path sw(vt=0.5 vh=0 ron={RON!r} roff={ROFF!r})",
        f"vdrive drive 0 pulse(0 1 {delay!r} {EDGE!r} {EDGE!r} {width!r} {period!r})",
        f"chold out 0 {C!r}",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
    ]
    for name, frequency, phase, stop in runs:
        lines += [f"alterparam frequency={frequency!r}", f"alterparam phase={phase!r}", "reset",
                  f"tran {step!r} {stop!r} 0 {step!r}", f"wrdata {name} v(out) v(in)"]
    lines += [".endc", ".end"]
    deck = folder / "path.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def held_samples(path, tau, count):
    """Held voltages after the first count openings, and the input at each opening."""
    try:
        wave = waveform.read(path)
    except MeasureError as error:
        pytest.fail(str(error))
    period = 1 / FS
    openings = np.arange(1, count + 1) * period
    last = openings[-1] + period - tau - EDGE
    if wave.time[-1] < last:
        pytest.fail(f"{path}: the run ends at {wave.time[-1]:.6g} s, before {last:.6g} s")

    # The held voltage must stay put from just after the opening to just before the next closing
    early = np.interp(openings + EDGE, wave.time, wave.rfout)
    late = np.interp(openings + period - tau - EDGE, wave.time, wave.rfout)
    droop = np.max(np.abs(late - early)) / AMPLITUDE
    assert droop < DROOP, f"{path}: the held voltage moves by {droop:.3g} of the amplitude"

    held = np.interp(openings + (period - tau) / 2, wave.time, wave.rfout)
    sampled = np.interp(openings, wave.time, wave.rfin)
    return wave, held, sampled


def source_phasor(wave, frequency, first):
    """Complex amplitude of v(in) over the record, time taken absolute."""
    start, stop = first / FS, (first + RECORD) / FS
    try:
        return fourier.components(wave.time, wave.rfin, [frequency], start, stop)[0]
    except MeasureError as error:
        pytest.fail(f"{wave.path}: {error}")


def settle_count(tau):
    return math.ceil(math.log(SETTLED) / math.log(decay(R, C, tau)))


def measure(folder, tau, step=STEP):
    """Complex gain of the held samples at every line and at fs/2."""
    first = settle_count(tau)
    count = first + RECORD
    stop = (count + 1) / FS
    runs = [(f"line_{line}.txt", line * FS / RECORD, 90.0, stop) for line in LINES]
    runs += [("nyquist_cos.txt", FS / 2, 90.0, stop), ("nyquist_sin.txt", FS / 2, 0.0, stop)]
    ngspice_run.run(path_deck(folder, tau, step, runs).name, folder)

    frequencies = np.array([line * FS / RECORD for line in LINES])
    gains = []
    k = np.arange(1, count + 1)[first:]
    for line, frequency in zip(LINES, frequencies):
        wave, held, sampled = held_samples(folder / f"line_{line}.txt", tau, count)
        rotor = np.exp(-2j * np.pi * line * k / RECORD)
        output = np.sum(held[first:] * rotor)
        reference = np.sum(sampled[first:] * rotor)
        phasor = source_phasor(wave, frequency, first)
        assert abs(2 * reference / RECORD / phasor - 1) < INPUT_SLACK, (
            f"line {line}: the input at the openings does not follow the source")
        gains.append(output / reference)

    # fs/2 from two runs in quadrature: held_k = Re(H U) (-1)^k for a source phasor U
    readings, phasors = [], []
    for name in ("nyquist_cos.txt", "nyquist_sin.txt"):
        wave, held, _ = held_samples(folder / name, tau, count)
        readings.append(np.mean(held[first:] * (-1.0) ** k))
        phasors.append(source_phasor(wave, FS / 2, first))
    turn = phasors[1] / phasors[0]
    assert abs(turn + 1j) < INPUT_SLACK, (
        f"the sine run leads the cosine run by {np.angle(turn, deg=True):.3f} degrees, not -90")
    system = np.array([[phasor.real, -phasor.imag] for phasor in phasors])
    real, imaginary = np.linalg.solve(system, readings)
    return frequencies, np.array(gains), complex(real, imaginary)


def worst(measured, model):
    ratio = measured / model
    return (np.max(np.abs(20 * np.log10(np.abs(ratio)))),
            np.max(np.abs(np.degrees(np.angle(ratio)))))


def swapped_feedback(f, tau):
    a = decay(R, C, tau)
    return (sfg.rc_lowpass(f, R, C) * sfg.pre_filter(f, R, C, tau)
            / (1 + a * np.exp(-2j * np.pi * f / FS)))


@pytest.mark.parametrize("tau, expected", [(1.1e-6, 4.9), (400e-9, 1.8)])
def test_worked_example_against_ngspice(tmp_path, capsys, record_property, tau, expected):
    tau_rc = sfg.ratio(R, C, tau)
    with capsys.disabled():
        print(f"\ntau {tau * 1e9:g} ns: tau/RC {tau_rc:.3f} (paper {expected})")
    assert tau_rc == pytest.approx(expected, abs=0.05)

    frequencies, gains, nyquist = measure(tmp_path, tau)
    model = sfg.sampled_response(frequencies, R, C, FS, tau)
    line_db, line_degrees = worst(gains, model)
    half_db, half_degrees = worst(nyquist, sfg.sampled_response(FS / 2, R, C, FS, tau))

    # Wrong models the comparison must reject
    doubled_db, _ = worst(gains, sfg.sampled_response(frequencies, R, 2 * C, FS, tau))
    swapped_db, _ = worst(gains, swapped_feedback(frequencies, tau))
    _, conjugate_degrees = worst(gains, np.conj(model))

    summary = (f"tau {tau * 1e9:g} ns, tau/RC {tau_rc:.3f}: {len(LINES)} lines "
               f"{frequencies[0] / 1e3:.1f} to {frequencies[-1] / 1e3:.1f} kHz worst "
               f"{line_db:.4f} dB {line_degrees:.3f} deg; fs/2 {half_db:.4f} dB "
               f"{half_degrees:.3f} deg; rejected: 2C {doubled_db:.3f} dB, swapped feedback "
               f"{swapped_db:.3f} dB, conjugate {conjugate_degrees:.2f} deg")
    record_property("summary", summary)
    with capsys.disabled():
        print(summary)

    assert line_db < TOLERANCE_DB and line_degrees < TOLERANCE_DEGREES, summary
    assert half_db < TOLERANCE_DB and half_degrees < TOLERANCE_DEGREES, summary
    assert doubled_db > TOLERANCE_DB, summary
    assert conjugate_degrees > TOLERANCE_DEGREES, summary

    # The feedback sign matters only where exp(-tau/RC) is not negligible
    if sfg.mode(R, C, tau) == "passive_mixer":
        assert swapped_db > TOLERANCE_DB, summary
