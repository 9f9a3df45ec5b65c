"""Known answers for the project's measurements."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import codes, linearity, logic_log, noise, power, ripple, timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def records(name):
    return logic_log.read((CASES / name).read_text())


# logic log and code assembly

def test_row_codes_known_answer():
    (row,) = logic_log.rows(records("row_two_columns.log"), [0, 1])
    assert codes.checked_code(*row[0]) == 491
    assert codes.checked_code(*row[1]) == 265


def test_swapped_flag_bit_is_caught():
    reset, signal = logic_log.rows(records("row_two_columns.log"), [0, 1])[0][1]
    swapped = logic_log.Conversion(**{**signal.__dict__, "flags": 2})
    with pytest.raises(codes.CodeError):
        codes.checked_code(reset, swapped)


def test_flag_bits_read_in_their_places():
    signal = records("row_two_columns.log")[3]
    assert (signal.f_valid, signal.c_used) == (False, True)
    assert (records("row_two_columns.log")[2].f_valid, records("row_two_columns.log")[2].c_used) == (True, False)


def test_coarse_step_is_64_counts():
    assert codes.path_code(10, 20, "F") - codes.path_code(9, 20, "F") == 64
    assert codes.path_code(3, 40, "C") - codes.path_code(3, 40, "F") == 32


def test_overrange_reads_full_scale():
    reset = logic_log.parse_line("larquant col=0 conv=reset start_ns=0 ready_ns=750 n=1 yf=16 yc=48 flags=3 overrange=0 reset_miss=0 code=48 code_f=48 code_c=48")
    signal = logic_log.parse_line("larquant col=0 conv=signal start_ns=0 ready_ns=750 n=-1 yf=-1 yc=-1 flags=0 overrange=1 reset_miss=0 code=1023 code_f=0 code_c=0")
    assert codes.checked_code(reset, signal) == 1023


def test_garbled_log_fails():
    with pytest.raises(logic_log.LogError):
        records("row_garbled.log")


def test_row_cut_short_fails():
    with pytest.raises(logic_log.LogError):
        logic_log.rows(records("row_cut_short.log"), [0, 1])


def test_empty_log_fails():
    with pytest.raises(logic_log.LogError):
        logic_log.read("ngspice ran, and the logic printed nothing\n")


def run_convert(folder, *arguments, range_b=0):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_RANGE_B": str(range_b)}
    return subprocess.run([sys.executable, "-m", "measure.convert", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_run_folder_without_log_fails(tmp_path):
    done = run_convert(tmp_path, "--rows", "quiet")
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_garbled_log_fails_the_entry_point(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "row_garbled.log").read_text())
    done = run_convert(tmp_path, "--rows", "quiet", "--columns", "1")
    assert done.returncode != 0
    assert " = " not in done.stdout


RANGE_B_ARGUMENTS = ["--rows", "quiet,1mhz,10mhz", "--rows-range-b", "quiet", "--overrange-range-b", "4"]


def range_b_figures(tmp_path, case):
    """convert8's post on range B over a case log: the finished run and its printed figures."""
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    done = run_convert(tmp_path, *RANGE_B_ARGUMENTS, range_b=1)
    assert done.returncode == 0, done.stderr
    return done, dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_entry_point_reads_range_b_rows_and_over_range(tmp_path):
    done, figures = range_b_figures(tmp_path, "convert8_range_b.log")
    assert figures["overrange_ok"] == "1"
    assert float(figures["error_max_lsb"]) < 0.5
    assert float(figures["conversion_max_us"]) == pytest.approx(0.775)
    assert "codes (quiet): 975 976 902 535 1023 553 983 1001" in done.stdout
    # the same log holds one row, where range A asks for three
    assert run_convert(tmp_path, *RANGE_B_ARGUMENTS, range_b=0).returncode != 0


# straight line and order

def test_fit_known_line():
    inputs = [0.1, 0.2, 0.3, 0.4]
    assert linearity.fit_line(inputs, [2 * x * 1280 + 5 for x in inputs]) == pytest.approx((2560, 5))


def test_error_max_sees_one_bent_code():
    inputs = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
    line = [1280 * x for x in inputs]
    bent = line[:]
    bent[4] += 2.0
    error = linearity.error_max_lsb(inputs, bent)
    assert 1.5 < error < 2.0
    assert linearity.error_max_lsb(inputs, line) == pytest.approx(0, abs=1e-9)


def test_error_max_picks_the_worst_in_both_orders():
    inputs = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
    line = [1280 * x for x in inputs]
    for small, large in ((2, 6), (6, 2)):
        bent = line[:]
        bent[small] += 1.0
        bent[large] -= 3.0
        assert 2.5 < linearity.error_max_lsb(inputs, bent) < 3.5


def test_order_errors_both_orders():
    assert linearity.order_errors([0.1, 0.2, 0.3], [10, 30, 20]) == 1
    assert linearity.order_errors([0.3, 0.2, 0.1], [20, 30, 10]) == 1
    assert linearity.order_errors([0.1, 0.2, 0.3], [10, 20, 30]) == 0


def test_fit_refuses_too_few_or_nan():
    with pytest.raises(linearity.FitError):
        linearity.fit_line([0.1, 0.2], [1, 2])
    with pytest.raises(linearity.FitError):
        linearity.fit_line([0.1, 0.2, 0.3], [1, math.nan, 3])


# time, power, ripple, noise

def test_conversion_time_picks_longest_and_catches_swapped_edges():
    rows = records("row_two_columns.log")
    assert timing.conversion_max_us(rows) == pytest.approx(0.75)
    late = logic_log.Conversion(**{**rows[0].__dict__, "ready_ns": 1100.0})
    assert timing.conversion_max_us([late, rows[1]]) == pytest.approx(0.84)
    assert timing.conversion_max_us([rows[1], late]) == pytest.approx(0.84)
    swapped = logic_log.Conversion(**{**rows[0].__dict__, "start_ns": 1010.0, "ready_ns": 260.0})
    with pytest.raises(ValueError):
        timing.conversion_max_us([swapped])


def test_conversion_time_of_nothing_fails():
    with pytest.raises(ValueError):
        timing.conversion_max_us([])


def test_column_power_known_answer_and_sign():
    assert power.column_power_uw(1.8, 29e-6, 2.8, 5e-6) == pytest.approx(66.2)
    with pytest.raises(ValueError):
        power.column_power_uw(1.8, -29e-6, 2.8, 5e-6)
    with pytest.raises(ValueError):
        power.column_power_uw(1.8, 29e-6, 2.8, -5e-6)
    assert power.ramp_power_mw(3.3, 18e-3) == pytest.approx(59.4)
    with pytest.raises(ValueError):
        power.ramp_power_mw(3.3, -18e-3)


def test_power_of_a_missing_average_fails():
    with pytest.raises(ValueError):
        power.column_power_uw(1.8, math.nan, 2.8, 5e-6)
    with pytest.raises(ValueError):
        power.ramp_power_mw(math.nan, 18e-3)


def test_ripple_shift_both_orders():
    assert ripple.shift_max_lsb([10, 20, 30], [10, 22, 29]) == 2
    assert ripple.shift_max_lsb([10, 22, 29], [10, 20, 30]) == 2
    assert ripple.shift_max_lsb([10, 20, 30], [12, 20, 31]) == 2
    assert ripple.shift_max_lsb([10, 20, 30], [11, 20, 32]) == 2
    with pytest.raises(ValueError):
        ripple.shift_max_lsb([10, 20], [10])
    with pytest.raises(ValueError):
        ripple.shift_max_lsb([], [])
    assert ripple.worst_phase_shift(0.6, 0.8) == pytest.approx(1.0)


def test_noise_sum_known_answer():
    assert noise.one_conversion_uv({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    assert noise.cds_uv({"a": 3.0, "b": 4.0}) == pytest.approx(5.0 * math.sqrt(2))
    assert noise.ktc_uv(200e-15, 358.15) == pytest.approx(157.2, rel=0.01)
    with pytest.raises(ValueError):
        noise.one_conversion_uv({"a": -1.0})


def test_noise_of_nothing_or_garbage_fails():
    with pytest.raises(ValueError):
        noise.one_conversion_uv({})
    with pytest.raises(ValueError):
        noise.one_conversion_uv({"a": math.nan})
    with pytest.raises(ValueError):
        noise.ktc_uv(-200e-15, 358.15)


def test_records_of_the_logic_deck_assemble_to_its_codes():
    (row,) = logic_log.rows(records("logic_cosim_tt.log"), list(range(8)))
    assert [codes.checked_code(*row[col]) for col in range(8)] == [493, 265, 1023, 0, 1023, 1023, 1023, 1023]


def test_signal_without_a_trip_reads_zero_with_no_flag():
    reset = logic_log.parse_line("larquant col=0 conv=reset start_ns=0 ready_ns=750 n=1 yf=25 yc=56 flags=3 overrange=0 reset_miss=0 code=39 code_f=39 code_c=40")
    signal = logic_log.parse_line("larquant col=0 conv=signal start_ns=0 ready_ns=750 n=5 yf=-1 yc=-1 flags=0 overrange=0 reset_miss=0 code=0 code_f=0 code_c=0")
    assert codes.checked_code(reset, signal) == 0
    flagged = logic_log.Conversion(**{**signal.__dict__, "reset_miss": 1})
    with pytest.raises(codes.CodeError):
        codes.checked_code(reset, flagged)


def test_lost_resets_leave_no_linearity(tmp_path):
    _, figures = range_b_figures(tmp_path, "convert8_lost_resets.log")
    assert "error_max_lsb" not in figures and "order_errors" not in figures
    assert figures["reset_misses"] == "8"
    assert figures["overrange_ok"] == "1"
