"""Straight-line fit, distance from it, and code order."""

import math


class FitError(ValueError):
    """Too few or unusable points for a fit."""


def fit_line(inputs, codes):
    """Least-squares slope and offset of codes against inputs."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise FitError(f"a fit needs at least three pairs, got {len(inputs)} inputs and {len(codes)} codes")
    if any(not math.isfinite(value) for value in (*inputs, *codes)):
        raise FitError("an input or code is not a finite number")
    count = len(inputs)
    mean_x, mean_y = sum(inputs) / count, sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if spread == 0:
        raise FitError("every input is the same")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    return slope, mean_y - slope * mean_x


def error_max_lsb(inputs, codes):
    """Largest distance of a code from the fitted line, in codes (the channel's own LSB)."""
    slope, offset = fit_line(inputs, codes)
    return max(abs(code - (slope * x + offset)) for x, code in zip(inputs, codes))


def order_errors(inputs, codes):
    """Pairs whose codes run against their inputs: a larger input with a smaller code."""
    if len(inputs) != len(codes):
        raise FitError("inputs and codes differ in number")
    pairs = list(zip(inputs, codes))
    return sum(1 for i, (x1, c1) in enumerate(pairs) for x2, c2 in pairs[i + 1:]
               if x1 != x2 and (c2 - c1) * (x2 - x1) < 0)
