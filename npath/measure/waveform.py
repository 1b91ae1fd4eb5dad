# ----------------------------------------------------------------------
# waveform.py
# Waveform files written by the benches
# ----------------------------------------------------------------------

import math
import os
from dataclasses import dataclass

import numpy as np

from npath.measure import MeasureError


@dataclass
class Waveform:
    path: str
    time: np.ndarray
    rfout: np.ndarray
    rfin: np.ndarray
    lo: np.ndarray = None    # one phase at the switch gates, where the bench keeps it


def run_folder():
    return os.environ.get("SIGNOFF_DIR") or "."


def read_table(path, names, error=MeasureError):
    """Time and one column a name, as ngspice wrdata writes them.

    wrdata repeats the time column before every vector, and each copy must
    agree with the first.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise error(f"{path}:{number}: {len(fields)} columns, expected {columns} "
                        f"(time and value of {', '.join(names)})")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: non-finite value in {line.strip()!r}")
        if any(value != values[0] for value in values[0::2]):
            raise error(f"{path}:{number}: the time columns differ")
        rows.append(values)

    if len(rows) < 2:
        raise error(f"{path}: {len(rows)} data rows, the file is empty or truncated")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        index = int(np.argmax(np.diff(time) < 0)) + 2
        raise error(f"{path}: time runs backwards at data row {index}")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read(path, lo=False):
    """Read time, v(rfout), v(rfin) and, with lo, one gate phase as written by ngspice wrdata."""
    names = ("rfout", "rfin", "lo") if lo else ("rfout", "rfin")
    time, vectors = read_table(path, names)
    return Waveform(path, time, vectors["rfout"], vectors["rfin"], vectors.get("lo"))


def read_run(name, folder=None, lo=False):
    return read(os.path.join(folder or run_folder(), name), lo)


def window(wave, length, settle):
    """The last length seconds of a run, which must start after settle."""
    stop = wave.time[-1]
    start = stop - length
    if start < settle * (1 - 1e-9):
        raise MeasureError(
            f"{wave.path}: the run ends at {stop * 1e9:.6g} ns, too short for a "
            f"{length * 1e9:.6g} ns window after {settle * 1e9:.6g} ns of settling")
    return start, stop
