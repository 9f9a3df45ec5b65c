"""The channel bench's figures from a log with known answers."""

import pytest

from measure import convert, logic_log

LSB = 0.8 / 1024


def record(col, conv, n, yf, yc, flags, code, start=0.0):
    code_f = 64 * n - yf if flags & 2 else 0
    code_c = 64 * n - yc + 32 if flags & 1 else 0
    return (f"larquant col={col} conv={conv} start_ns={start:.1f} ready_ns={start + 750:.1f} n={n} yf={yf} yc={yc} "
            f"flags={flags} overrange=0 reset_miss=0 code={code} code_f={code_f} code_c={code_c}")


def row_lines(index, codes, inputs):
    """One row: resets at N = 1, Y_F = 16, Y_C = 48 (codes 48); signals on the F path."""
    lines = []
    for col in range(8):
        lines.append(record(col, "reset", 1, 16, 48, 3, 48, 310 + 2130 * index))
    for col, code in enumerate(codes):
        total = code + 48
        n = total // 64 + 1
        yf = 64 * n - total
        lines.append(record(col, "signal", n, yf, yf + 32, 2, code, 1410 + 2130 * index))
    for col, vin in enumerate(inputs):
        lines.append(f"reset_r{index}_c{col}           =  1.500000e+00")
        lines.append(f"signal_r{index}_c{col}          =  {1.5 - vin:.9e}")
    return lines


def log(rows):
    lines = ["Circuit: synthetic channel log"]
    for index, (codes, inputs) in enumerate(rows):
        lines += row_lines(index, codes, inputs)
    lines += ["ivdda0_avg = 2.9e-05", "iload0_avg = 5e-06", "vdda_avg = 1.8", "vpix_avg = 2.8",
              "ivddr_avg = 0.018", "vddr_avg = 3.3"]
    return "\n".join(lines)


INPUTS = [0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75]
LINE = [round(x / LSB) for x in INPUTS]


def test_straight_codes_give_zero_error_and_known_power():
    figures = convert.figures(log([(LINE, INPUTS)]), ["quiet"], list(range(8)))
    assert figures["error_max_lsb"] < 0.5
    assert figures["order_errors"] == 0
    assert figures["conversion_max_us"] == pytest.approx(0.75)
    assert figures["column_power_uw"] == pytest.approx(66.2)
    assert figures["ramp_power_mw"] == pytest.approx(59.4)
    assert figures["reset_yf_min"] == 16 and figures["reset_yc_max"] == 48


def test_one_code_off_by_two_and_out_of_order():
    bent = LINE[:]
    bent[3] = LINE[2] - 1
    figures = convert.figures(log([(bent, INPUTS)]), ["quiet"], list(range(8)))
    assert figures["order_errors"] == 1
    assert figures["error_max_lsb"] > 100


def test_ripple_shift_against_the_quiet_row():
    shifted = LINE[:]
    shifted[5] += 2
    figures = convert.figures(log([(LINE, INPUTS), (shifted, INPUTS), (LINE, INPUTS)]), ["quiet", "1mhz", "10mhz"], list(range(8)))
    assert figures["shift_1mhz_lsb"] == 2
    assert figures["shift_10mhz_lsb"] == 0


def test_crosstalk_from_the_other_columns():
    full = LINE[:]
    full[0] = 1015
    moved = full[:]
    moved[4] += 1
    figures = convert.figures(log([(LINE, INPUTS), (moved, INPUTS)]), ["quiet", "full0"], list(range(8)))
    assert "crosstalk_lsb" not in figures
    figures = convert.figures(log([(LINE, INPUTS), (LINE, INPUTS), (moved, INPUTS)]), ["quiet", "dark0", "full0"], list(range(8)))
    assert figures["crosstalk_lsb"] == 1


def test_missing_input_measure_fails():
    text = "\n".join(line for line in log([(LINE, INPUTS)]).split("\n") if not line.startswith("signal_r0_c3"))
    with pytest.raises(logic_log.LogError):
        convert.figures(text, ["quiet"], list(range(8)))


def test_fewer_rows_than_asked_fails():
    with pytest.raises(logic_log.LogError):
        convert.figures(log([(LINE, INPUTS)]), ["quiet", "1mhz"], list(range(8)))
