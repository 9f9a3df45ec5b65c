"""The channel bench's figures from a log with known answers."""

import pytest

from measure import codes, convert, logic_log

LSB = 0.8 / 1024


def record(col, conv, n, yf, yc, flags, code, start=0.0):
    code_f = 64 * n - yf if flags & 2 else 0
    code_c = 64 * n - yc + 32 if flags & 1 else 0
    return (f"larquant col={col} conv={conv} start_ns={start:.1f} ready_ns={start + 775:.1f} n={n} yf={yf} yc={yc} "
            f"flags={flags} overrange=0 reset_miss=0 code={code} code_f={code_f} code_c={code_c}")


def over_range(col, start):
    return (f"larquant col={col} conv=signal start_ns={start:.1f} ready_ns={start + 775:.1f} n=-1 yf=-1 yc=-1 "
            f"flags=0 overrange=1 reset_miss=0 code=1023 code_f=0 code_c=0")


def row_lines(index, row_codes, inputs):
    """One row: resets at N = 1, Y_F = 16, Y_C = 48 (codes 48); signals on the F path, None for over range."""
    lines = []
    for col in range(8):
        lines.append(record(col, "reset", 1, 16, 48, 3, 48, 310 + 2190 * index))
    for col, code in enumerate(row_codes):
        if code is None:
            lines.append(over_range(col, 1460 + 2190 * index))
            continue
        total = code + 48
        n = total // 64 + 1
        yf = 64 * n - total
        lines.append(record(col, "signal", n, yf, yf + 32, 2, code, 1460 + 2190 * index))
    for col, vin in enumerate(inputs):
        lines.append(f"reset_r{index}_c{col}           =  1.500000e+00")
        lines.append(f"signal_r{index}_c{col}          =  {1.5 - vin:.9e}")
    return lines


def log(rows):
    lines = ["Circuit: synthetic channel log"]
    for index, (row_codes, inputs) in enumerate(rows):
        lines += row_lines(index, row_codes, inputs)
    lines += ["ivdda0_avg = 2.9e-05", "iload0_avg = 5e-06", "vdda_avg = 1.8", "vpix_avg = 2.8",
              "ivddr_avg = 0.018", "vddr_avg = 3.3"]
    return "\n".join(lines)


INPUTS = [0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75]
LINE = [round(x / LSB) for x in INPUTS]


def test_straight_codes_give_zero_error_and_known_power():
    figures = convert.figures(log([(LINE, INPUTS)]), ["quiet"], list(range(8)))
    assert figures["error_max_lsb"] < 0.5
    assert figures["order_errors"] == 0
    assert figures["conversion_max_us"] == pytest.approx(0.775)
    assert figures["column_power_uw"] == pytest.approx(66.2)
    assert figures["ramp_power_mw"] == pytest.approx(59.4)
    assert figures["reset_yf_min"] == 16 and figures["reset_yc_max"] == 48
    assert figures["reset_misses"] == 0
    assert "overrange_ok" not in figures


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


def line_of(conversion):
    return "larquant " + " ".join(f"{name}={getattr(conversion, name)}" for name in logic_log.FIELDS)


def first_records(lines, col):
    """Line numbers of column col's first reset and signal records."""
    return {conv: next(i for i, line in enumerate(lines) if line.startswith(f"larquant col={col} conv={conv}"))
            for conv in ("reset", "signal")}


def with_reset(text, col, yf, yc):
    """The log with column col's first reset given other counts, and its signal's code to match."""
    lines = text.split("\n")
    at = first_records(lines, col)
    flags = 2 * (yf > 0) + (yc > 0)
    reset = logic_log.Conversion(**{**logic_log.parse_line(lines[at["reset"]]).__dict__, "yf": yf, "yc": yc, "flags": flags,
                                    "code_f": 64 - yf if yf > 0 else 0, "code_c": 96 - yc if yc > 0 else 0})
    signal = logic_log.parse_line(lines[at["signal"]])
    code, flags, overrange, reset_miss = codes.assemble(reset, signal)
    signal = logic_log.Conversion(**{**signal.__dict__, "code": code, "reset_miss": reset_miss})
    lines[at["reset"]], lines[at["signal"]] = line_of(reset), line_of(signal)
    return "\n".join(lines)


def test_reset_extremes_in_both_orders():
    text = log([(LINE, INPUTS)])
    for first, last in ((1, 6), (6, 1)):
        moved = with_reset(with_reset(text, first, 12, 44), last, 20, 55)
        figures = convert.figures(moved, ["quiet"], list(range(8)))
        assert figures["reset_yf_min"] == 12
        assert figures["reset_yc_max"] == 55


def test_reset_without_c_trip_is_counted():
    figures = convert.figures(with_reset(log([(LINE, INPUTS)]), 3, 16, -1), ["quiet"], list(range(8)))
    assert figures["reset_misses"] == 1
    assert figures["reset_yc_max"] == 48


def test_over_range_column_reads_full_scale_and_leaves_the_fit():
    row = LINE[:]
    row[4] = None
    figures = convert.figures(log([(row, INPUTS)]), ["quiet"], list(range(8)), overrange=[4])
    assert figures["overrange_ok"] == 1
    assert figures["error_max_lsb"] < 0.5
    assert figures["lost_codes"] == 0
    assert figures["codes"] == [LINE[:4] + [1023] + LINE[5:]]


def test_over_range_column_with_a_code_fails_the_flag():
    figures = convert.figures(log([(LINE, INPUTS)]), ["quiet"], list(range(8)), overrange=[4])
    assert figures["overrange_ok"] == 0


def test_unlisted_over_range_column_spoils_the_fit():
    row = LINE[:]
    row[4] = None
    figures = convert.figures(log([(row, INPUTS)]), ["quiet"], list(range(8)))
    assert figures["error_max_lsb"] > 100


def test_over_range_flag_without_full_scale_is_caught():
    row = LINE[:]
    row[4] = None
    text = log([(row, INPUTS)]).replace("overrange=1 reset_miss=0 code=1023", "overrange=1 reset_miss=0 code=1022")
    with pytest.raises(ValueError):
        convert.figures(text, ["quiet"], list(range(8)), overrange=[4])


def test_crosstalk_leaves_column_0_out_in_both_orders():
    dark, full = LINE[:], LINE[:]
    full[0] = 1015
    for moved_column, step in ((2, 1), (6, -1)):
        moved = full[:]
        moved[moved_column] += step
        figures = convert.figures(log([(dark, INPUTS), (moved, INPUTS)]), ["dark0", "full0"], list(range(8)))
        assert figures["crosstalk_lsb"] == 1
        figures = convert.figures(log([(moved, INPUTS), (dark, INPUTS)]), ["full0", "dark0"], list(range(8)))
        assert figures["crosstalk_lsb"] == 1
    figures = convert.figures(log([(dark, INPUTS), (full, INPUTS)]), ["dark0", "full0"], list(range(8)))
    assert figures["crosstalk_lsb"] == 0


def with_signal(text, col, flags, yf, yc):
    """The log with column col's first signal taking other flags and counts, and the code to match."""
    lines = text.split("\n")
    at = first_records(lines, col)
    reset = logic_log.parse_line(lines[at["reset"]])
    signal = logic_log.parse_line(lines[at["signal"]])
    signal = logic_log.Conversion(**{**signal.__dict__, "flags": flags, "yf": yf, "yc": yc})
    code, flags, overrange, reset_miss = codes.assemble(reset, signal)
    signal = logic_log.Conversion(**{**signal.__dict__, "code": code, "reset_miss": reset_miss})
    lines[at["signal"]] = line_of(signal)
    return "\n".join(lines)


def test_signal_without_a_trip_is_a_lost_code():
    text = log([(LINE, INPUTS), (LINE, INPUTS)])
    assert convert.figures(text, ["quiet", "quiet"], list(range(8)))["lost_codes"] == 0
    lost = with_signal(text, 5, 0, 0, 0)
    figures = convert.figures(lost, ["quiet", "quiet"], list(range(8)))
    assert figures["lost_codes"] == 1
    assert figures["error_max_lsb"] > 100


def test_c_path_signal_is_not_lost():
    # one flag bit alone still names a path: C used (bit 0), or F valid (bit 1)
    text = log([(LINE, INPUTS)])
    signal = logic_log.parse_line(next(line for line in text.split("\n") if line.startswith("larquant col=2 conv=signal")))
    on_c = with_signal(text, 2, 1, 0, signal.yf + 32)
    assert convert.figures(on_c, ["quiet"], list(range(8)))["lost_codes"] == 0
    on_f = with_signal(text, 2, 2, signal.yf, 0)
    assert convert.figures(on_f, ["quiet"], list(range(8)))["lost_codes"] == 0


def test_reset_miss_of_the_signals_path_is_a_lost_code():
    moved = with_reset(log([(LINE, INPUTS)]), 3, -1, 48)
    figures = convert.figures(moved, ["quiet"], list(range(8)))
    assert figures["lost_codes"] == 1
    assert figures["reset_misses"] == 1
