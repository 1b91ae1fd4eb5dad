# ----------------------------------------------------------------------
# phases.py
# LO gaps and supply power of the phases bench
# ----------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass

import numpy as np

from npath.measure import MeasureError, waveform

# ----------------------------------------------------------------------
# Stimulus of benches/pg_phases.sp and benches/phases.sp
# ----------------------------------------------------------------------
FLO     = 100e6
STOP    = 45e-9
FILE    = "pg_phases.txt"
PHASES  = 4
VECTORS = ("vddd", "lo0", "lo1", "lo2", "lo3", "supply")

# Acceptance of a run
LEAST_PERIODS = 3
SUPPLY_FLOOR  = 1.0     # V
SUPPLY_SLACK  = 0.01    # settled vddd, relative to its last value
PERIOD_SLACK  = 0.01    # one rise of a lo to the next, relative to 1/FLO
RISE_LOW      = 0.1     # rise time from this fraction of vddd
RISE_HIGH     = 0.9     # to this one
STOP_SLACK    = 1e-3    # end of the run, relative to STOP


@dataclass
class Run:
    path: str
    time: np.ndarray
    vddd: np.ndarray
    lo: np.ndarray       # one row per phase
    supply: np.ndarray   # current out of the vddd source


@dataclass(frozen=True)
class Edge:
    time: float
    phase: int
    rising: bool

    def describe(self):
        return f"lo{self.phase} {'rises' if self.rising else 'falls'} at {self.time * 1e9:.4f} ns"


@dataclass(frozen=True)
class Gap:
    phase: int      # from lo[phase] falling to lo[phase + 1] rising
    fall: float
    rise: float

    @property
    def seconds(self):
        return self.rise - self.fall


@dataclass(frozen=True)
class Rise:
    phase: int
    time: float     # vddd/2 crossing
    seconds: float  # 10 to 90 % of vddd


@dataclass
class Result:
    gap_min_ps: float
    gap_max_ps: float
    power_mw: float
    rise_max_ps: float
    gaps: list
    rises: list
    one_hot: Edge
    start: float
    stop: float
    periods: int
    current: float
    vddd: float


# ----------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------
def read(path):
    """Read time and the six vectors of the bench as written by ngspice wrdata."""
    time, vectors = waveform.read_table(path, VECTORS)
    if time[-1] < STOP * (1 - STOP_SLACK):
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e9:.4g} ns, the bench runs to "
                           f"{STOP * 1e9:.4g} ns, so the file is truncated")
    lo = np.array([vectors[f"lo{phase}"] for phase in range(PHASES)])
    return Run(str(path), time, vectors["vddd"], lo, vectors["supply"])


def read_run(folder=None, name=FILE):
    return read(os.path.join(folder or waveform.run_folder(), name))


# ----------------------------------------------------------------------
# Supply and edges
# ----------------------------------------------------------------------
def settling(run):
    """The time from which vddd stays within SUPPLY_SLACK of its last value."""
    final = run.vddd[-1]
    if final < SUPPLY_FLOOR:
        raise MeasureError(f"{run.path}: vddd ends at {final:.4g} V, under {SUPPLY_FLOOR:g} V, "
                           f"so the supply never comes up")
    away = np.nonzero(np.abs(run.vddd - final) > SUPPLY_SLACK * final)[0]
    settled = run.time[away[-1] + 1] if len(away) else run.time[0]
    if settled > run.time[-1] - LEAST_PERIODS / FLO:
        raise MeasureError(f"{run.path}: vddd settles within {SUPPLY_SLACK:.0%} of "
                           f"{final:.4g} V only at {settled * 1e9:.4g} ns, which leaves fewer "
                           f"than {LEAST_PERIODS} LO periods")
    return settled


def edges(run, after):
    """Crossings of every lo through vddd/2 after the given time, in time order."""
    found = []
    for phase in range(PHASES):
        level = run.lo[phase] - run.vddd / 2
        above = level > 0
        index = np.nonzero(above[1:] != above[:-1])[0]
        index = index[run.time[index] >= after]
        if not (np.any(above[index + 1]) and np.any(~above[index + 1])):
            state = "high" if above[-1] else "low"
            raise MeasureError(
                f"{run.path}: lo{phase} does not both rise and fall through vddd/2 after "
                f"{after * 1e9:.4g} ns (it ends {state}, at {run.lo[phase][-1]:.4g} V)")
        before, after_point = run.time[index], run.time[index + 1]
        low, high = level[index], level[index + 1]
        crossing = before - low * (after_point - before) / (high - low)
        found += [Edge(float(time), phase, bool(rising))
                  for time, rising in zip(crossing, above[index + 1])]
    return sorted(found, key=lambda edge: edge.time)


# ----------------------------------------------------------------------
# Phase pattern
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Break:
    edge: Edge
    phase: int              # the lo due to fall
    due: frozenset          # (phase, rising) of the edges still due
    period: float = None    # set where a rise came at the wrong time

    def __str__(self):
        edge = self.edge
        if self.period is not None:
            return (f"{edge.describe()}, {self.period * 1e9:.4g} ns after its previous rise, "
                    f"where one LO period is {1e9 / FLO:.4g} ns")
        if (self.phase, False) in self.due and edge.phase != self.phase:
            return (f"{edge.describe()} before lo{self.phase} falls, so the overlap breaks the "
                    f"phase pattern")
        wanted = " and ".join(f"lo{number} {'rising' if rising else 'falling'}"
                              for number, rising in sorted(self.due))
        verb = "was" if len(self.due) == 1 else "were"
        return f"{edge.describe()} out of turn, where {wanted} {verb} due"


def out_of_turn(sequence, start):
    """The first break of the pattern after sequence[start], or None.

    After lo[k] rises, the next two edges are lo[k] falling and lo[k+1]
    rising, in either order, so an overlap reads as a negative gap. Each
    lo rises one LO period after its previous rise, which leaves out a
    pulse that a lo holds from power-up until the first clock.
    """
    phase = sequence[start].phase
    rises = {phase: sequence[start].time}
    index = start + 1
    while index < len(sequence):
        due = {(phase, False), ((phase + 1) % PHASES, True)}
        for edge in sequence[index:index + 2]:
            if (edge.phase, edge.rising) not in due:
                return Break(edge, phase, frozenset(due))
            if edge.rising:
                previous = rises.get(edge.phase)
                if previous is not None and abs((edge.time - previous) * FLO - 1) > PERIOD_SLACK:
                    return Break(edge, phase, frozenset(due), edge.time - previous)
                rises[edge.phase] = edge.time
            due.remove((edge.phase, edge.rising))
        phase = (phase + 1) % PHASES
        index += 2
    return None


def one_hot_start(sequence):
    """The first rising edge from which the pattern holds to the end, and the latest break."""
    broken = None
    for index, edge in enumerate(sequence):
        if not edge.rising:
            continue
        found = out_of_turn(sequence, index)
        if found is None:
            return index, broken
        if broken is None or found.edge.time > broken.edge.time:
            broken = found
    raise MeasureError(f"the phases never keep their pattern to the end of the run: {broken}")


def pulses(sequence, start):
    """[phase, rise, fall] of each lo pulse from the start edge on; fall is None at the end."""
    found = []
    for edge in sequence[start:]:
        if edge.rising:
            found.append([edge.phase, edge.time, None])
        else:
            pulse = next(pulse for pulse in reversed(found) if pulse[0] == edge.phase)
            pulse[2] = edge.time
    return found


# ----------------------------------------------------------------------
# Rise times
# ----------------------------------------------------------------------
def _crossing(time, values, index, level):
    """Time where values passes level between samples index and index + 1."""
    low, high = values[index], values[index + 1]
    return time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)


def rise_time(run, phase, mid, vdd):
    """10 to 90 % rise time of lo[phase] about its vddd/2 crossing at mid.

    Each level is looked for within a quarter of an LO period of mid, so a
    pulse that stops short of 90 % is an error and not the next pulse's edge.
    """
    time, values = run.time, run.lo[phase]
    low, high = RISE_LOW * vdd, RISE_HIGH * vdd
    reach = 1 / (PHASES * FLO)
    centre = int(np.searchsorted(time, mid))
    window = (time >= mid - reach) & (time <= mid + reach)
    below = np.nonzero((values[:centre] <= low) & window[:centre])[0]
    above = np.nonzero((values[centre:] >= high) & window[centre:])[0]
    if not len(below) or not len(above) or below[-1] + 1 >= len(time) or centre + above[0] < 1:
        raise MeasureError(f"{run.path}: lo{phase} rising through vddd/2 at {mid * 1e9:.4f} ns "
                           f"does not swing from {RISE_LOW:.0%} to {RISE_HIGH:.0%} of "
                           f"{vdd:.4g} V within {reach * 1e9:.4g} ns")
    start = _crossing(time, values, below[-1], low)
    end = _crossing(time, values, centre + above[0] - 1, high)
    return end - start


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return np.trapezoid(samples, points) / (stop - start)


def figures(run):
    settled = settling(run)
    sequence = edges(run, settled)
    try:
        start, broken = one_hot_start(sequence)
    except MeasureError as error:
        raise MeasureError(f"{run.path}: {error}") from None
    one_hot = sequence[start]
    train = pulses(sequence, start)

    # Whole LO periods from the one-hot point. A slow corner can bring it
    # late enough that three periods from the next lo0 rise outrun the run.
    first = 0
    periods = 0
    while (first + PHASES * (periods + 1) < len(train)
           and train[first + PHASES * (periods + 1) - 1][2] is not None):
        periods += 1
    if periods < LEAST_PERIODS:
        reason = f", after the last break: {broken}" if broken else ""
        raise MeasureError(
            f"{run.path}: {periods} whole LO periods follow the one-hot point "
            f"({one_hot.describe()}), {LEAST_PERIODS} are needed{reason}")

    rises = [train[first + PHASES * period][1] for period in range(periods + 1)]
    gaps = [Gap(train[index][0], train[index][2], train[index + 1][1])
            for index in range(first, first + PHASES * periods)]
    values = [gap.seconds for gap in gaps]

    start_time, stop_time = rises[0], rises[-1]
    current = mean(run.time, run.supply, start_time, stop_time)
    vddd = mean(run.time, run.vddd, start_time, stop_time)
    # Rise times of the rises inside the window; the rise that closes it may
    # end after the run does
    rises = [Rise((gap.phase + 1) % PHASES, gap.rise,
                  rise_time(run, (gap.phase + 1) % PHASES, gap.rise, vddd))
             for gap in gaps if gap.rise < stop_time]
    return Result(gap_min_ps=min(values) * 1e12, gap_max_ps=max(values) * 1e12,
                  power_mw=current * vddd * 1e3,
                  rise_max_ps=max(rise.seconds for rise in rises) * 1e12,
                  gaps=gaps, rises=rises, one_hot=one_hot,
                  start=start_time, stop=stop_time, periods=periods, current=current, vddd=vddd)


def report(result):
    """Informative lines, kept out of the form name = number."""
    lines = [f"one-hot from {result.one_hot.time * 1e9:.4f} ns (lo{result.one_hot.phase} rising)",
             f"window {result.start * 1e9:.4f} ns to {result.stop * 1e9:.4f} ns, "
             f"{result.periods} LO periods"]
    for phase in range(PHASES):
        values = [gap.seconds * 1e12 for gap in result.gaps if gap.phase == phase]
        lines.append(f"gap {phase} to {(phase + 1) % PHASES}: {np.mean(values):.2f} ps mean, "
                     f"{min(values):.2f} to {max(values):.2f} ps")
    for phase in range(PHASES):
        values = [rise.seconds * 1e12 for rise in result.rises if rise.phase == phase]
        lines.append(f"rise of lo{phase}: {min(values):.2f} to {max(values):.2f} ps "
                     f"({RISE_LOW:.0%} to {RISE_HIGH:.0%})")
    lines.append(f"supply current {result.current * 1e6:.2f} uA at vddd {result.vddd:.4f} V")
    return lines


def main(argv=None, name=FILE):
    folder = argv[0] if argv else None
    try:
        result = figures(read_run(folder, name))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in report(result):
        print(line)
    print(f"gap_min_ps = {result.gap_min_ps:.3f}")
    print(f"gap_max_ps = {result.gap_max_ps:.3f}")
    print(f"power_mw = {result.power_mw:.5f}")
    print(f"rise_max_ps = {result.rise_max_ps:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
