# ----------------------------------------------------------------------
# filter.py
# Periodic steady state of the 4-path filter at rfout
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

FLO              = 100e6
REJECTION_OFFSET = 40e6
DROP_DB          = 3.0

# Search for the -3 dB points
SEARCH_FIRST  = 100e3     # Hz from fLO
SEARCH_GROWTH = 1.5
SEARCH_LAST   = 0.45      # of fLO


# ----------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------
def _gaps(gap, paths):
    gaps = np.broadcast_to(np.asarray(gap, dtype=float), (paths,)).copy()
    if np.any(gaps < 0):
        raise ValueError(f"a gap is negative: {gaps}")
    return gaps


def intervals(rs, ron, c, f_lo, paths=4, gap=0.0, cp=0.0):
    """State-space matrices (A, b, C, d, length) of each switch phase and gap.

    The states are the hold capacitor voltages, then rfout where cp > 0.
    The input is rfin, and the output is rfout. Phase k closes switch k from
    k T / paths for T / paths - gap[k], and every switch is open for gap[k]
    after it.
    """
    if min(rs, ron, c, f_lo) <= 0 or cp < 0:
        raise ValueError("rs, ron, c and f_lo must be positive and cp not negative")
    gaps = _gaps(gap, paths)
    slot = 1 / (f_lo * paths)
    if np.any(gaps >= slot):
        raise ValueError(f"a gap of {gaps.max() * 1e12:.1f} ps leaves no time in a "
                         f"{slot * 1e12:.1f} ps phase")

    states = paths + (1 if cp > 0 else 0)
    result = []
    for k in range(paths):
        a = np.zeros((states, states))
        b = np.zeros(states)
        out = np.zeros(states)
        if cp > 0:
            node = paths
            a[node, node] = -(1 / rs + 1 / ron) / cp
            a[node, k] = 1 / (ron * cp)
            a[k, node] = 1 / (ron * c)
            a[k, k] = -1 / (ron * c)
            b[node] = 1 / (rs * cp)
            out[node] = 1.0
            direct = 0.0
        else:
            a[k, k] = -1 / ((rs + ron) * c)
            b[k] = 1 / ((rs + ron) * c)
            out[k] = rs / (rs + ron)
            direct = ron / (rs + ron)
        result.append((a, b, out, direct, slot - gaps[k]))

        if gaps[k] > 0:
            a = np.zeros((states, states))
            b = np.zeros(states)
            out = np.zeros(states)
            if cp > 0:
                a[paths, paths] = -1 / (rs * cp)
                b[paths] = 1 / (rs * cp)
                out[paths] = 1.0
                direct = 0.0
            else:
                direct = 1.0
            result.append((a, b, out, direct, gaps[k]))
    return result


# ----------------------------------------------------------------------
# Periodic steady state
# ----------------------------------------------------------------------
def _component(frequency, harmonic, phases, f_lo):
    """Component of rfout at frequency + harmonic f_lo for rfin = exp(j w t).

    Each phase is solved in a frame that turns at the output frequency, so
    the states are periodic in T. Three blocks are carried: the rotated
    states, the input term exp(-j harmonic w_lo t) and the running integral
    of the rotated output.
    """
    states = phases[0][0].shape[0]
    size = states + 2
    turn = 2j * math.pi * (frequency + harmonic * f_lo)
    shift = -2j * math.pi * harmonic * f_lo

    total = np.eye(size, dtype=complex)
    for a, b, out, direct, length in phases:
        block = np.zeros((size, size), dtype=complex)
        block[:states, :states] = a - turn * np.eye(states)
        block[:states, states] = b
        block[states, states] = shift
        block[states + 1, :states] = out
        block[states + 1, states] = direct
        total = expm(block * length) @ total

    start = np.linalg.solve(np.eye(states) - total[:states, :states], total[:states, states])
    integral = total[states + 1, :states] @ start + total[states + 1, states]
    return integral * f_lo


def conversion(f, harmonic, rs, ron, c, f_lo, paths=4, gap=0.0, cp=0.0):
    """Complex gain from rfin at f to rfout at f + harmonic f_lo."""
    phases = intervals(rs, ron, c, f_lo, paths, gap, cp)
    frequencies = np.asarray(f, dtype=float)
    gains = [_component(value, harmonic, phases, f_lo) for value in frequencies.ravel()]
    return np.asarray(gains, dtype=complex).reshape(frequencies.shape)


def response(f, rs, ron, c, f_lo, paths=4, gap=0.0, cp=0.0):
    """Complex gain at rfout at the input's own frequency."""
    return conversion(f, 0, rs, ron, c, f_lo, paths, gap, cp)


def image_gain(rs, ron, c, f_lo, paths=4, gap=0.0, cp=0.0):
    """H0 and H1 at fLO, so that a tone a gives Y = H0 a + H1 conj(a) at rfout."""
    h0 = conversion(f_lo, 0, rs, ron, c, f_lo, paths, gap, cp)
    h1 = conversion(-f_lo, 2, rs, ron, c, f_lo, paths, gap, cp)
    return complex(h0), complex(h1)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def loss_db(rs, ron, c, f_lo=FLO, paths=4, gap=0.0, cp=0.0):
    """Worst-phase loss at fLO, -20 log10(abs(H0) - abs(H1))."""
    h0, h1 = image_gain(rs, ron, c, f_lo, paths, gap, cp)
    worst = abs(h0) - abs(h1)
    if worst <= 0:
        raise ValueError("no tone phase gives a positive gain at fLO")
    return -20 * math.log10(worst)


def rejection_db(rs, ron, c, f_lo=FLO, paths=4, gap=0.0, cp=0.0, offset=REJECTION_OFFSET):
    """Gain at fLO over gain at fLO + offset, in dB."""
    gains = np.abs(response([f_lo, f_lo + offset], rs, ron, c, f_lo, paths, gap, cp))
    return 20 * math.log10(gains[0] / gains[1])


def edges(rs, ron, c, f_lo=FLO, paths=4, gap=0.0, cp=0.0, drop_db=DROP_DB):
    """Offsets below and above fLO, in Hz, where the gain is drop_db under the fLO gain."""
    phases = intervals(rs, ron, c, f_lo, paths, gap, cp)
    reference = abs(_component(f_lo, 0, phases, f_lo))
    level = reference * 10 ** (-drop_db / 20)

    def excess(offset, side):
        return abs(_component(f_lo + side * offset, 0, phases, f_lo)) - level

    found = []
    for side in (-1, 1):
        inner, outer = 0.0, SEARCH_FIRST
        while excess(outer, side) > 0:
            inner, outer = outer, outer * SEARCH_GROWTH
            if outer > SEARCH_LAST * f_lo:
                raise ValueError(f"no -{drop_db:g} dB point within {SEARCH_LAST:.0%} of fLO "
                                 f"on the {'upper' if side > 0 else 'lower'} side")
        found.append(brentq(excess, inner, outer, args=(side,), xtol=1.0, rtol=1e-9))
    return found[0], found[1]


def bandwidth(rs, ron, c, f_lo=FLO, paths=4, gap=0.0, cp=0.0):
    """-3 dB width of the passband around fLO, in Hz."""
    lower, upper = edges(rs, ron, c, f_lo, paths, gap, cp)
    return lower + upper


@dataclass
class Figures:
    bandwidth_mhz: float
    loss_db:       float
    rejection_db:  float


def figures(rs, ron, c, f_lo=FLO, paths=4, gap=0.0, cp=0.0):
    """The bench figures of the core rows, predicted."""
    return Figures(bandwidth(rs, ron, c, f_lo, paths, gap, cp) / 1e6,
                   loss_db(rs, ron, c, f_lo, paths, gap, cp),
                   rejection_db(rs, ron, c, f_lo, paths, gap, cp))
