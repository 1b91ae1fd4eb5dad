# ----------------------------------------------------------------------
# test_measure_phases.py
# LO gaps and power of the phases bench
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import core_waveforms  # noqa: E402
from npath.measure import MeasureError, phases  # noqa: E402

ROOT   = Path(__file__).resolve().parents[1]
VDD    = 1.8
CLOCK  = 1 / (4 * phases.FLO)
EDGE   = 100e-12     # 0 to 100 % at the switch gates
RAMP   = 1e-9        # vddd from 0 to VDD
IDLE   = 80e-6       # supply current between edges
CHARGE = 20e-15      # drawn at each lo rise


# ----------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------
def train(gaps_ps=(36, 36, 36, 36), first_phase=1, first_rise=2.5e-9, clock=CLOCK,
          stop=phases.STOP):
    """Pulses [phase, rise, fall] of a regular train, each fall set by the gap of its phase."""
    pulses = []
    rise, phase = first_rise, first_phase
    while rise < stop + 2 * clock:
        pulses.append([phase, rise, None])
        rise += clock
        phase = (phase + 1) % 4
    for pulse, following in zip(pulses, pulses[1:]):
        pulse[2] = following[1] - gaps_ps[pulse[0]] * 1e-12
    return pulses[:-1]


def shape(time, rise, fall, edge=EDGE):
    """0 to 1 trapezoid that crosses one half exactly at rise and at fall.

    The rising side takes edge from 0 to 1, so 80 % of it from 10 to 90 %.
    """
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / EDGE + 0.5, 0, 1)
    return np.minimum(up, down)


def supply_ramp(time):
    return VDD * np.clip(time / RAMP, 0, 1)


def write_run(path, pulses, supply=supply_ramp, stop=phases.STOP, seed=3, swap=None,
              surge=5e-3, edges=(EDGE,) * 4, runt=None):
    """A run as the bench's wrdata writes it, with the current of each rise as a triangle.

    edges gives each phase its rising edge (0 to 100 %), and runt = (phase,
    time, peak) cuts the pulse of that phase rising after time to peak.
    """
    time = core_waveforms.time_grid(stop, seed, mean_step=4e-12)
    vddd = supply(time)
    levels = np.zeros((4, len(time)))
    current = np.where(time < RAMP, surge, IDLE)
    cut = None
    if runt:
        cut = next(pulse for pulse in pulses if pulse[0] == runt[0] and pulse[1] > runt[1])
    for pulse in pulses:
        phase, rise, fall = pulse
        level = shape(time, rise, fall, edges[phase])
        if pulse is cut:
            level = np.minimum(level, runt[2])
        levels[phase] = np.maximum(levels[phase], level)
        current += CHARGE / EDGE * np.clip(1 - np.abs(time - rise) / EDGE, 0, None)
    lo = levels * vddd
    if swap:
        first, second = swap
        lo[[first, second]] = lo[[second, first]]
    columns = [vddd, *lo, current]
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table, fmt="% .15e", delimiter=" ")
    return path


def measure(tmp_path, pulses, **options):
    return phases.figures(phases.read(write_run(tmp_path / phases.FILE, pulses, **options)))


def expected_gaps(pulses, result):
    """Gaps of the synthetic train inside the measured window."""
    found = []
    for pulse, following in zip(pulses, pulses[1:]):
        if result.start - 1e-12 <= pulse[1] and following[1] <= result.stop + 1e-12:
            found.append((pulse[0], (following[1] - pulse[2]) * 1e12))
    return found


# ----------------------------------------------------------------------
# Gaps
# ----------------------------------------------------------------------
def test_equal_gaps_read_back(tmp_path):
    pulses = train()
    result = measure(tmp_path, pulses)
    assert result.one_hot.phase == 1 and result.one_hot.time == pytest.approx(2.5e-9, abs=1e-15)
    assert result.start == pytest.approx(2.5e-9, abs=1e-15)
    assert result.periods == 4
    assert len(result.gaps) == 16
    assert result.gap_min_ps == pytest.approx(36, abs=1e-3)
    assert result.gap_max_ps == pytest.approx(36, abs=1e-3)


@pytest.mark.parametrize("gaps_ps", [(30, 45, 38, 52), (52, 38, 45, 30), (41, 27, 63, 35),
                                     (35, 63, 27, 41)])
def test_unequal_gaps_least_and_greatest(tmp_path, gaps_ps):
    pulses = train(gaps_ps)
    result = measure(tmp_path, pulses)
    assert result.gap_min_ps == pytest.approx(min(gaps_ps), abs=1e-3)
    assert result.gap_max_ps == pytest.approx(max(gaps_ps), abs=1e-3)
    for gap in result.gaps:
        assert gap.seconds * 1e12 == pytest.approx(gaps_ps[gap.phase], abs=1e-3)
    assert sorted((gap.phase, round(gap.seconds * 1e12, 3)) for gap in result.gaps) == \
        sorted((phase, round(value, 3)) for phase, value in expected_gaps(pulses, result))


def test_one_gap_differing_in_one_period_only(tmp_path):
    pulses = train((36, 36, 36, 36))
    narrow = next(index for index, pulse in enumerate(pulses) if pulse[0] == 2 and pulse[1] > 25e-9)
    pulses[narrow][2] = pulses[narrow + 1][1] - 12e-12
    wide = next(index for index, pulse in enumerate(pulses) if pulse[0] == 3 and pulse[1] > 12e-9)
    pulses[wide][2] = pulses[wide + 1][1] - 71e-12
    result = measure(tmp_path, pulses)
    assert result.gap_min_ps == pytest.approx(12, abs=1e-3)
    assert result.gap_max_ps == pytest.approx(71, abs=1e-3)


@pytest.mark.parametrize("overlap_ps", [-20, -2400])
def test_overlap_reads_negative(tmp_path, overlap_ps):
    gaps_ps = (36, overlap_ps, 36, 36)
    result = measure(tmp_path, train(gaps_ps))
    assert result.gap_min_ps == pytest.approx(overlap_ps, abs=1e-3)
    assert result.gap_max_ps == pytest.approx(36, abs=1e-3)


def test_overlap_past_the_next_phase_fails(tmp_path):
    # lo1 falls after lo3 rises, so three phases are high at once
    with pytest.raises(MeasureError, match=r"before lo\d falls, so the overlap breaks"):
        measure(tmp_path, train((36, -2600, 36, 36)))


@pytest.mark.parametrize("swap", [(1, 2), (0, 3), (0, 2)])
def test_swapped_phases_fail(tmp_path, swap):
    with pytest.raises(MeasureError, match="out of turn"):
        measure(tmp_path, train((30, 45, 38, 52)), swap=swap)


def test_lo_that_never_toggles_fails(tmp_path):
    pulses = [pulse for pulse in train() if pulse[0] != 2]
    with pytest.raises(MeasureError, match="lo2 does not both rise and fall .* ends low"):
        measure(tmp_path, pulses)


def test_lo_stuck_high_fails(tmp_path):
    pulses = [pulse for pulse in train() if pulse[0] != 3] + [[3, 1.5e-9, 50e-9]]
    with pytest.raises(MeasureError, match="lo3 does not both rise and fall .* ends high"):
        measure(tmp_path, pulses)


# ----------------------------------------------------------------------
# One-hot point and window
# ----------------------------------------------------------------------
@pytest.mark.parametrize("last_rise, periods", [(44.98e-9, 3), (45.02e-9, None)])
def test_three_whole_periods_just_fit(tmp_path, last_rise, periods):
    # one-hot at lo1, and the window closes three periods later
    first = last_rise - 3 / phases.FLO
    pulses = train(first_phase=1, first_rise=first)
    if periods is None:
        with pytest.raises(MeasureError, match="2 whole LO periods follow the one-hot point"):
            measure(tmp_path, pulses)
        return
    result = measure(tmp_path, pulses)
    assert result.periods == periods
    assert result.stop == pytest.approx(last_rise, abs=1e-15)


def test_start_up_pulses_before_the_one_hot_point_are_left_out(tmp_path):
    # two phases high together, then a regular train from 7.5 ns
    start_up = [[0, 2.5e-9, 5.0e-9], [1, 2.52e-9, 4.98e-9], [2, 5.0e-9, 7.46e-9],
                [3, 5.02e-9, 7.44e-9]]
    pulses = train((30, 45, 38, 52), first_phase=0, first_rise=7.5e-9)
    result = measure(tmp_path, start_up + pulses)
    assert result.one_hot.phase == 0
    assert result.one_hot.time == pytest.approx(7.5e-9, abs=1e-15)
    assert result.start == pytest.approx(7.5e-9, abs=1e-15)
    assert result.gap_min_ps == pytest.approx(30, abs=1e-3)


def test_power_up_pulse_of_lo0_is_not_a_period(tmp_path):
    # lo0 high from power-up until the first clock, as the counter can start
    pulses = train(first_phase=1, first_rise=2.52e-9)
    power_up = [0, 1.08e-9, 2.48e-9]
    result = measure(tmp_path, [power_up] + pulses)
    assert result.one_hot.time == pytest.approx(2.52e-9, abs=1e-15)
    assert result.start == pytest.approx(2.52e-9, abs=1e-15)


def test_late_rise_near_the_end_fails(tmp_path):
    pulses = train()
    late = next(index for index, pulse in enumerate(pulses) if pulse[1] > 35e-9)
    pulses[late][1] += 150e-12
    message = r"after the last break: lo\d rises at .*, 10.15 ns after its previous rise"
    with pytest.raises(MeasureError, match=message + ", where one LO period is 10 ns"):
        measure(tmp_path, pulses)


@pytest.mark.parametrize("early_ps, phase, one_hot", [(99, 1, 2.401e-9), (101, 2, 5e-9)])
def test_early_first_rise_limit_of_the_pattern(tmp_path, early_ps, phase, one_hot):
    # the second rise of lo1 is late against an early first one
    pulses = train(first_phase=1, first_rise=2.5e-9)
    pulses[0][1] -= early_ps * 1e-12
    result = measure(tmp_path, pulses)
    assert result.one_hot.phase == phase
    assert result.one_hot.time == pytest.approx(one_hot, abs=1e-15)
    assert result.start == pytest.approx(one_hot, abs=1e-15)


@pytest.mark.parametrize("scale, passes", [(1.009, True), (1.011, False)])
def test_lo_period_against_the_clock(tmp_path, scale, passes):
    pulses = train(first_rise=1.5e-9, clock=CLOCK * scale)
    if passes:
        assert measure(tmp_path, pulses).periods == 4
    else:
        with pytest.raises(MeasureError, match="10.11 ns after its previous rise"):
            measure(tmp_path, pulses)


# ----------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------
@pytest.mark.parametrize("step, passes", [(0.009, True), (0.011, False)])
def test_supply_step_late_in_the_run(tmp_path, step, passes):
    def supply(time):
        return supply_ramp(time) * np.where(time < 30e-9, 1 - step, 1.0)

    if passes:
        assert measure(tmp_path, train(), supply=supply).periods == 4
    else:
        with pytest.raises(MeasureError, match="vddd settles .* only at 30"):
            measure(tmp_path, train(), supply=supply)


def test_supply_that_never_settles_fails(tmp_path):
    def supply(time):
        return VDD * time / phases.STOP

    with pytest.raises(MeasureError, match="vddd settles"):
        measure(tmp_path, train(), supply=supply)


def test_supply_that_never_comes_up_fails(tmp_path):
    with pytest.raises(MeasureError, match="never comes up"):
        measure(tmp_path, train(), supply=lambda time: 0.0 * time)


# ----------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------
def test_power_from_a_known_current(tmp_path):
    result = measure(tmp_path, train((30, 45, 38, 52)))
    expected = (IDLE + 4 * CHARGE * phases.FLO) * VDD
    assert result.power_mw == pytest.approx(expected * 1e3, rel=1e-4)
    assert result.current == pytest.approx(IDLE + 4 * CHARGE * phases.FLO, rel=1e-4)


def test_power_leaves_the_start_up_surge_out(tmp_path):
    quiet = measure(tmp_path, train(), surge=0.0)
    loud = measure(tmp_path, train(), surge=50e-3)
    assert loud.power_mw == pytest.approx(quiet.power_mw, rel=1e-9)


def test_power_follows_the_supply(tmp_path):
    result = measure(tmp_path, train(), supply=lambda time: 1.62 * np.clip(time / RAMP, 0, 1))
    assert result.vddd == pytest.approx(1.62)
    assert result.power_mw == pytest.approx((IDLE + 4 * CHARGE * phases.FLO) * 1.62e3, rel=1e-4)


# ----------------------------------------------------------------------
# Rise times
# ----------------------------------------------------------------------
def test_rise_time_reads_back(tmp_path):
    result = measure(tmp_path, train())
    assert len(result.rises) == len(result.gaps) - 1
    assert {rise.phase for rise in result.rises} == {0, 1, 2, 3}
    for rise in result.rises:
        assert rise.seconds == pytest.approx(0.8 * EDGE, abs=1e-15)
    assert result.rise_max_ps == pytest.approx(80, abs=1e-3)


@pytest.mark.parametrize("edges_ps", [(60, 190, 90, 120), (120, 90, 190, 60)])
def test_unequal_rise_times_greatest(tmp_path, edges_ps):
    edges = tuple(value * 1e-12 for value in edges_ps)
    result = measure(tmp_path, train(), edges=edges)
    assert result.rise_max_ps == pytest.approx(0.8 * max(edges_ps), abs=1e-3)
    for rise in result.rises:
        assert rise.seconds == pytest.approx(0.8 * edges[rise.phase], abs=1e-15)


def test_rise_time_follows_its_edge_not_the_pulse(tmp_path):
    edges = (EDGE, EDGE, 2 * EDGE, EDGE)
    result = measure(tmp_path, train(), edges=edges)
    slow = [rise for rise in result.rises if rise.seconds > EDGE]
    assert slow and {rise.phase for rise in slow} == {2}


def test_pulse_short_of_ninety_percent_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not swing"):
        measure(tmp_path, train(), runt=(2, 20e-9, 0.85))


def test_pulse_just_past_ninety_percent_reads(tmp_path):
    # the flat top at 91 % bends the last sample's interpolation by up to
    # about one 4 ps step
    result = measure(tmp_path, train(), runt=(2, 20e-9, 0.91))
    assert result.rise_max_ps == pytest.approx(80, abs=4)


# ----------------------------------------------------------------------
# Post script and its inputs
# ----------------------------------------------------------------------
# Post script and the file its deck writes, for the phase generator's
# bench and for the top's
POSTS = [("pg_phases.py", phases.FILE), ("phases.py", "phases.txt")]


@pytest.mark.parametrize("script, name", POSTS)
def test_post_script_prints_four_figures(tmp_path, script, name):
    write_run(tmp_path / name, train((30, 45, 38, -5)))
    code, output, errors, figures = core_waveforms.run_post(script, tmp_path)
    assert code == 0, errors
    assert set(figures) == {"gap_min_ps", "gap_max_ps", "power_mw", "rise_max_ps"}
    assert figures["rise_max_ps"] == pytest.approx(0.8 * EDGE * 1e12, abs=1e-3)
    assert figures["gap_min_ps"] == pytest.approx(-5, abs=1e-3)
    assert figures["gap_max_ps"] == pytest.approx(45, abs=1e-3)
    assert "gap 3 to 0: -5.00 ps mean" in output


@pytest.mark.parametrize("how", ["missing", "empty", "garbled", "nan", "cut_line",
                                 "cut_rows", "time_columns"])
@pytest.mark.parametrize("script, name", POSTS)
def test_spoiled_file_fails_without_figures(tmp_path, how, script, name):
    path = write_run(tmp_path / name, train())
    lines = path.read_text().splitlines(keepends=True)
    if how in ("missing", "empty", "garbled", "nan"):
        core_waveforms.spoil(path, how, column=5)
    elif how == "cut_line":
        path.write_text("".join(lines[:-1]) + lines[-1][:60])
    elif how == "cut_rows":
        path.write_text("".join(lines[: len(lines) * 9 // 10]))
    else:
        fields = lines[100].split()
        fields[6] = "1.0e-09"
        lines[100] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    code, output, errors, figures = core_waveforms.run_post(script, tmp_path)
    assert code != 0
    assert errors.startswith("error:")
    assert figures == {}
    message = {"missing": "cannot be read", "empty": "empty", "garbled": "columns",
               "nan": "non-finite", "cut_line": "columns", "cut_rows": "truncated",
               "time_columns": "time columns differ"}[how]
    assert message in errors


def test_post_script_of_the_top_ignores_the_generator_file(tmp_path):
    write_run(tmp_path / phases.FILE, train())
    code, _, errors, figures = core_waveforms.run_post("phases.py", tmp_path)
    assert code != 0 and "cannot be read" in errors
    assert figures == {}


# Deck, the file it writes and the nets it probes
DECKS = [("pg_phases.sp", phases.FILE, ("vddd", "lo0", "lo1", "lo2", "lo3")),
         ("phases.sp", "phases.txt", ("vddd", "xdut.lo0", "xdut.lo1", "xdut.lo2", "xdut.lo3"))]


@pytest.mark.parametrize("deck_name, name, nets", DECKS)
def test_deck_carries_the_plan(deck_name, name, nets):
    deck = re.sub(r"[ \t]+", " ", (ROOT / "benches" / deck_name).read_text())
    assert not deck.startswith(("*", "."))
    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert runs == [("5p", "45n", "5p")]
    assert phases.STOP == pytest.approx(45e-9)
    assert re.search(r"^set num_threads=1$", deck, re.MULTILINE)
    assert re.search(r"^\.param clock = 2\.5n$", deck, re.MULTILINE)
    assert CLOCK == pytest.approx(2.5e-9)
    assert re.search(r"^vsupply vddd 0 pwl\(0 0 1n \{vdd\}\)$", deck, re.MULTILINE)
    assert re.search(r"^let supply = -i\(vsupply\)$", deck, re.MULTILINE)
    assert len(nets) + 1 == len(phases.VECTORS)
    vectors = " ".join(f"v({net})" for net in nets) + " supply"
    assert re.search(rf"^wrdata {re.escape(name)} {re.escape(vectors)}$", deck, re.MULTILINE)


def test_top_deck_drives_only_the_ports_of_the_plan():
    deck = re.sub(r"[ \t]+", " ", (ROOT / "benches" / "phases.sp").read_text())
    assert re.findall(r"^x\S+ .*$", deck, re.MULTILINE) == \
        ["xdut rfin rfout clk4x vddd 0 0 npath_filter"]
    sources = re.findall(r"^(v\S+) (\S+) (\S+) ", deck, re.MULTILINE)
    assert sorted(node for _, node, _ in sources) == ["clk4x", "rfin", "vddd"]
    assert re.search(r"^vinput rfin 0 dc \{vcm\}$", deck, re.MULTILINE)
