"""Code shift under supply ripple."""

import math


def shift_max_lsb(quiet, rippled):
    """Largest code change of any input between the quiet row and a row with ripple."""
    if len(quiet) != len(rippled) or not quiet:
        raise ValueError(f"{len(quiet)} quiet codes against {len(rippled)} with ripple")
    return max(abs(b - a) for a, b in zip(quiet, rippled))


def worst_phase_shift(shift_0, shift_90):
    """Worst shift over the ripple's starting phase, from two rows 90 degrees apart.

    Each row's shift is the ripple's error at the signal trip minus that at the reset trip. Both are
    samples of one sinusoid in the starting phase, so its amplitude is the root sum of squares."""
    return math.hypot(shift_0, shift_90)
