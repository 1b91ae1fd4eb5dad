# ----------------------------------------------------------------------
# sfg.py
# Signal flow graph of one switch-resistor-capacitor path
# ----------------------------------------------------------------------

import numpy as np

# Half the peak-to-trough ripple of the pre- and post-filters, in dB, at
# which the path turns from sample-and-hold to passive mixer
MODE_RIPPLE_DB = 1.0


def _omega(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def _complex(value):
    return np.asarray(value, dtype=complex)


def ratio(r, c, tau):
    return tau / (r * c)


# ----------------------------------------------------------------------
# The FET-R-C circuit: a signal flow graph analysis, section 3
# ----------------------------------------------------------------------
def rc_lowpass(f, r, c):
    """H_RC, eq. 3."""
    return _complex(1 / (1 + 1j * _omega(f) * r * c))


def pre_filter(f, r, c, tau):
    """Raised comb H_pre, eq. 5 and 6."""
    return _complex(1 - np.exp(-ratio(r, c, tau)) * np.exp(-1j * _omega(f) * tau))


def post_filter(f, r, c, fs, tau):
    """Lossy integrator H*_post with z = exp(j w Ts), eq. 8."""
    return _complex(1 / (1 - np.exp(-ratio(r, c, tau)) * np.exp(-1j * _omega(f) / fs)))


def sampled_response(f, r, c, fs, tau):
    """H*, eq. 9, referred to the input at the instant the switch opens."""
    return _complex(rc_lowpass(f, r, c) * pre_filter(f, r, c, tau)
                    * post_filter(f, r, c, fs, tau))


# ----------------------------------------------------------------------
# The FET-R-C circuit: a signal flow graph analysis, section 3.1
# ----------------------------------------------------------------------
def sample_and_hold(f, r, c):
    """H*_S/H, eq. 10."""
    return rc_lowpass(f, r, c)


def passive_mixer(f_in, f_out, r, c, fs, tau):
    """H*_P-M, eq. 13, for f_in = M fs + f_out."""
    f_in = np.asarray(f_in, dtype=float)
    duty = tau * fs
    return _complex(np.sinc(f_in * tau) * np.exp(-1j * np.pi * f_in * tau)
                    / (1 + 1j * _omega(f_out) * r * c / duty))


def ripple(tau_rc):
    """Half the peak-to-trough ripple of H_pre and of H*_post, in dB.

    Both filters swing between extremes in the ratio (1 + a) / (1 - a),
    with a = exp(-tau/RC), so one figure serves for the two.
    """
    a = np.exp(-np.asarray(tau_rc, dtype=float))
    return 10 * np.log10((1 + a) / (1 - a))


def mode(r, c, tau):
    if ripple(ratio(r, c, tau)) <= MODE_RIPPLE_DB:
        return "sample_and_hold"
    return "passive_mixer"
