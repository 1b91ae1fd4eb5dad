# ----------------------------------------------------------------------
# tone_points.py
# -3 dB point from single-tone gains
# ----------------------------------------------------------------------

import math


def crossing(points, drop_db):
    """Offset where (offset, gain re the fLO gain) pairs taken close together fall by drop_db.

    The power is interpolated linearly in the square of the offset, as a
    single pole falls. None where no pair brackets the level.
    """
    level = 10 ** (drop_db / 10)
    points = sorted(points)
    for (inner, inner_gain), (outer, outer_gain) in zip(points, points[1:]):
        inner_power, outer_power = inner_gain**-2, outer_gain**-2
        if inner_power < level <= outer_power:
            fraction = (level - inner_power) / (outer_power - inner_power)
            return math.sqrt(inner**2 + fraction * (outer**2 - inner**2))
    return None
