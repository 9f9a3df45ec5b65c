"""Input-referred noise of a CDS result from its terms."""

import math


def one_conversion_uv(terms):
    """Root sum of squares of the terms (uV rms, input-referred) of one conversion."""
    if not terms:
        raise ValueError("no noise term")
    if any(value < 0 or not math.isfinite(value) for value in terms.values()):
        raise ValueError(f"a noise term is negative or not finite: {terms}")
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def cds_uv(terms):
    """Both CDS samples: uncorrelated, so the single-conversion noise grows by the square root of 2."""
    return math.sqrt(2) * one_conversion_uv(terms)


def ktc_uv(capacitance, kelvin):
    """kT/C noise in uV rms."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(1.380649e-23 * kelvin / capacitance) * 1e6
