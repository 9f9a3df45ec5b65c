"""Coarse-boundary step error from the analog trip times of two columns, one either side of a boundary.

Run after benches/step.sp in the run's folder (signoff sets SIGNOFF_DIR and SIGNOFF_VDD):

    python3 -m measure.step --dvc 0.05
"""

import argparse
import math
import os
import sys
from pathlib import Path

PERIOD = 10e-9
GUARD = 4
WINDOW_END = 76
RESET_START, SIGNAL_START = 260e-9, 1410e-9
RESET_SAMPLE, SIGNAL_SAMPLE = 215e-9, 1375e-9
SIDES = ("low", "high")
TRACES = ("x_low", "x_high", "hold_low", "hold_high", "col_low", "col_high")


class StepError(ValueError):
    """A trace is missing or garbled, or a column did not convert."""


def read_traces(text):
    """The deck's wrdata file: for each trace a time column and a value column, in TRACES order."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(TRACES):
            raise StepError(f"line {number} has {len(words)} numbers, not {2 * len(TRACES)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StepError(f"line {number} is not numbers: {line.strip()!r}") from None
    if len(rows) < 2:
        raise StepError("the trace file holds no waveform")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StepError("the trace's times do not rise")
    return times, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(TRACES)}


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise StepError(f"{when:.4g} s lies outside the trace")
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, start, stop, rising):
    """First time in [start, stop] where the trace crosses level in the given direction, or None."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            when = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= when <= stop:
                return when
    return None


def convert(times, traces, side, start, vdd, trip_f, trip_c):
    """N, path and fractional fine count of one conversion of one column."""
    hold = crossing(times, traces[f"hold_{side}"], vdd / 2, start, start + 19 * PERIOD, rising=True)
    if hold is None:
        raise StepError(f"column {side}: no hold in the coarse phase of the conversion at {start:.4g} s")
    n = math.floor((hold - start) / PERIOD - 0.5)
    guard_end, window_end = start + (n + GUARD + 1) * PERIOD, start + (WINDOW_END + 0.5) * PERIOD
    counts = {}
    for path, level in (("F", trip_f), ("C", trip_c)):
        if value_at(times, traces[f"x_{side}"], guard_end) > level:
            when = crossing(times, traces[f"x_{side}"], level, guard_end, window_end, rising=False)
            if when is not None:
                counts[path] = (when - start) / PERIOD
    return n, counts


def code(n, count, path):
    return 64 * n - count + (32 if path == "C" else 0)


def step_error(times, traces, vdd, dvc):
    """Both columns' CDS codes, on the path that each signal took, against their input difference."""
    lsb = dvc / 64
    trip_f, trip_c = vdd / 2, vdd / 2 - dvc / 4
    codes, inputs = {}, {}
    for side in SIDES:
        n_reset, reset = convert(times, traces, side, RESET_START, vdd, trip_f, trip_c)
        n_signal, signal = convert(times, traces, side, SIGNAL_START, vdd, trip_f, trip_c)
        path = "F" if "F" in signal else "C" if "C" in signal else None
        if path is None:
            raise StepError(f"column {side}: the signal conversion tripped neither path in the window")
        if path not in reset:
            raise StepError(f"column {side}: the reset conversion has no {path} trip in the window")
        codes[side] = code(n_signal, signal[path], path) - code(n_reset, reset[path], path)
        column = traces[f"col_{side}"]
        inputs[side] = value_at(times, column, RESET_SAMPLE) - value_at(times, column, SIGNAL_SAMPLE)
    return (codes["high"] - codes["low"]) - (inputs["high"] - inputs["low"]) / lsb, codes, inputs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dvc", type=float, required=True, help="coarse step in volts")
    parser.add_argument("--traces", help="the deck's wrdata file (default $SIGNOFF_DIR/step_traces.txt)")
    args = parser.parse_args(argv)
    path = Path(args.traces) if args.traces else Path(os.environ["SIGNOFF_DIR"]) / "step_traces.txt"
    times, traces = read_traces(path.read_text())
    vdd = float(os.environ["SIGNOFF_VDD"])
    error, codes, inputs = step_error(times, traces, vdd, args.dvc)
    for side in SIDES:
        print(f"code_{side} = {codes[side]:.4f}")
        print(f"input_{side}_lsb = {inputs[side] / (args.dvc / 64):.4f}")
    print(f"step_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
