"""Column power from the supply currents that a bench averages."""

import math


def column_power_uw(vdda, ivdda_avg, vpix, iload_avg):
    """Analog power of one column in uW: its VDDA current and the column load's current from the pixel supply.

    Currents are the averages drawn from each supply in A, positive when drawn."""
    finite(vdda=vdda, ivdda_avg=ivdda_avg, vpix=vpix, iload_avg=iload_avg)
    for name, value in (("ivdda_avg", ivdda_avg), ("iload_avg", iload_avg)):
        if value < 0:
            raise ValueError(f"{name} is {value} A: a supply that delivers current is measured with the wrong sign")
    return (vdda * ivdda_avg + vpix * iload_avg) * 1e6


def ramp_power_mw(vddr, ivddr_avg):
    finite(vddr=vddr, ivddr_avg=ivddr_avg)
    if ivddr_avg < 0:
        raise ValueError(f"ivddr_avg is {ivddr_avg} A: the sign is wrong")
    return vddr * ivddr_avg * 1e3


def finite(**values):
    if bad := [name for name, value in values.items() if not math.isfinite(value)]:
        raise ValueError(f"{', '.join(bad)} is not a finite number")
