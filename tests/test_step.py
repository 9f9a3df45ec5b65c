"""Known answers for the step error from analog trip times."""

import pytest

from measure import step

VDD, DVC = 1.8, 0.05
LSB = DVC / 64
STEP = 0.5e-9


def conversion_x(t, start, n, fall_f):
    """X of one conversion: rises through VX at the hold, then falls through VX at count fall_f."""
    count = (t - start) / step.PERIOD
    if count < 0:
        return VDD / 2 - 0.05
    if count < n + 1:
        return VDD / 2 - 0.01
    # 0.39 mV per count at X, through VX at fall_f and through the C level 32 counts later
    return VDD / 2 + (fall_f - count) * (DVC / 4) / 32


def traces(low, high):
    """low and high: (n_reset, fall_reset, n_signal, fall_signal, input in LSB)."""
    times, values = [], {name: [] for name in step.TRACES}
    t = 0.0
    while t <= 2200e-9:
        times.append(t)
        for side, (n_r, f_r, n_s, f_s, vin) in (("low", low), ("high", high)):
            in_signal = t >= step.SIGNAL_START - 20e-9
            start, n, fall = (step.SIGNAL_START, n_s, f_s) if in_signal else (step.RESET_START, n_r, f_r)
            values[f"x_{side}"].append(conversion_x(t, start, n, fall))
            held = start + (n + 1) * step.PERIOD + 1.3e-9 <= t < start + (step.WINDOW_END + 0.5) * step.PERIOD
            values[f"hold_{side}"].append(VDD if held else 0.0)
            values[f"col_{side}"].append(1.5 if t < 900e-9 else 1.5 - vin * LSB)
        t += STEP
    return times, values


def text(times, values):
    return "\n".join(" ".join(f"{t:.6e} {values[name][i]:.9e}" for name in step.TRACES) for i, t in enumerate(times))


def test_exact_boundary_gives_zero_step():
    # low: N 16 on the C path (F inside the guard); high: N 17 on the F path; resets N 1, F at 16
    times, values = step.read_traces(text(*traces((1, 16.0, 16, 6.0, 970), (1, 16.0, 17, 58.0, 982))))
    error, codes, _ = step.step_error(times, values, VDD, DVC)
    assert codes["low"] == pytest.approx(970, abs=0.05)
    assert codes["high"] == pytest.approx(982, abs=0.05)
    assert error == pytest.approx(0, abs=0.05)


def test_short_fine_count_shows_as_step_with_its_sign():
    times, values = step.read_traces(text(*traces((1, 16.0, 16, 6.0, 970), (1, 16.0, 17, 59.0, 982))))
    error, _, _ = step.step_error(times, values, VDD, DVC)
    assert error == pytest.approx(-1, abs=0.05)
    times, values = step.read_traces(text(*traces((1, 16.0, 16, 7.0, 970), (1, 16.0, 17, 58.0, 982))))
    error, _, _ = step.step_error(times, values, VDD, DVC)
    assert error == pytest.approx(1, abs=0.05)


def test_coarse_step_counts_64():
    times, values = step.read_traces(text(*traces((1, 16.0, 15, 6.0, 970), (1, 16.0, 17, 58.0, 982))))
    error, _, _ = step.step_error(times, values, VDD, DVC)
    assert error == pytest.approx(64, abs=0.05)


def test_reset_without_the_path_fails():
    # the high column's reset F falls inside the guard, and its signal takes the F path
    times, values = step.read_traces(text(*traces((1, 16.0, 16, 6.0, 970), (1, 3.0, 17, 58.0, 982))))
    with pytest.raises(step.StepError):
        step.step_error(times, values, VDD, DVC)


def test_garbled_and_missing_traces_fail(tmp_path):
    with pytest.raises(step.StepError):
        step.read_traces("1e-9 0.9 1e-9 0.9\n")
    with pytest.raises(step.StepError):
        step.read_traces("")
    with pytest.raises(step.StepError):
        step.read_traces(" ".join(["x"] * 12))
    with pytest.raises(FileNotFoundError):
        step.main(["--dvc", "0.05", "--traces", str(tmp_path / "none.txt")])
