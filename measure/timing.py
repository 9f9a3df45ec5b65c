"""Conversion time from start to code ready."""


def conversion_max_us(records):
    """Longest conversion, reset or signal, in us."""
    if not records:
        raise ValueError("no conversion to time")
    times = [record.time_us for record in records]
    if any(time <= 0 for time in times):
        raise ValueError("a conversion is ready before it starts")
    return max(times)
