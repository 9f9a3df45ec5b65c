"""Directed Icarus cases for the column logic and the sequencer's row timing."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "rtl" / "sequencer.sv",
    ROOT / "rtl" / "column_logic.sv",
    ROOT / "tests" / "logic" / "column_logic_tb.sv",
]

# Expected signal results, worked by hand from the comparator events in the testbench.
# Codes: F = 64 N - Y_F, C = 64 N - Y_C + 32, N = hold decision - 1, D = signal - reset of one path.
EXPECTED = {
    # reset N 1, Y_F 18 (code 46); signal N 9, Y_F 37 (539): D = 493
    0: dict(n=9, yf=37, yc=69, reset_n=1, reset_yf=18, reset_yc=50,
            f_valid=1, c_used=0, overrange=0, reset_miss=0, code=493),
    # F low at decision 11, the first after the guard; C: 5 * 64 - 40 + 32 = 312, reset 47
    1: dict(n=5, yf=0, yc=40, reset_n=1, reset_yf=17, reset_yc=49,
            f_valid=0, c_used=1, overrange=0, reset_miss=0, code=265),
    # no hold in the signal conversion
    2: dict(n=31, yf=0, yc=0, reset_n=1, reset_yf=16, reset_yc=48,
            f_valid=0, c_used=0, overrange=1, reset_miss=0, code=1023),
    # reset F fell inside the guard, so the signal's F path has no reset code
    3: dict(n=4, yf=45, yc=0, reset_n=1, reset_yf=0, reset_yc=30,
            f_valid=1, c_used=0, overrange=0, reset_miss=1, code=0),
    # 64 - 25 = 39 against 64 - 20 = 44: D = -5, clipped
    4: dict(n=1, yf=25, yc=57, reset_n=1, reset_yf=20, reset_yc=52,
            f_valid=1, c_used=0, overrange=0, reset_miss=0, code=0),
    # 17 * 64 - 24 = 1064 against 0 - 30 = -30: D = 1094, clipped
    5: dict(n=17, yf=24, yc=56, reset_n=0, reset_yf=30, reset_yc=62,
            f_valid=1, c_used=0, overrange=0, reset_miss=0, code=1023),
    # 2 * 64 - 76 = 52 against 48: D = 4
    6: dict(n=2, yf=76, yc=0, reset_n=1, reset_yf=16, reset_yc=48,
            f_valid=1, c_used=0, overrange=0, reset_miss=0, code=4),
    # F falls at decision 77, after the window, and C never: no code
    7: dict(n=2, yf=0, yc=0, reset_n=1, reset_yf=16, reset_yc=48,
            f_valid=0, c_used=0, overrange=0, reset_miss=0, code=0),
    # both fall at decision 9, the first after the guard: C = 192 - 9 + 32 = 215, reset 48
    8: dict(n=3, yf=0, yc=9, reset_n=1, reset_yf=16, reset_yc=48,
            f_valid=0, c_used=1, overrange=0, reset_miss=0, code=167),
    # F still high at decision 9, low at 10: 192 - 10 = 182, reset 48
    9: dict(n=3, yf=10, yc=42, reset_n=1, reset_yf=16, reset_yc=48,
            f_valid=1, c_used=0, overrange=0, reset_miss=0, code=134),
    # hold at decision 19 is after the coarse phase
    10: dict(n=31, yf=0, yc=0, reset_n=1, reset_yf=16, reset_yc=48,
             f_valid=0, c_used=0, overrange=1, reset_miss=0, code=1023),
    # C at decision 76: 17 * 64 - 76 + 32 = 1044 against 64 - 48 + 32 = 48
    11: dict(n=17, yf=0, yc=76, reset_n=1, reset_yf=16, reset_yc=48,
             f_valid=0, c_used=1, overrange=0, reset_miss=0, code=996),
    # C at decision 77 is after the window, and F fell in the guard: no code
    12: dict(n=17, yf=0, yc=0, reset_n=1, reset_yf=16, reset_yc=48,
             f_valid=0, c_used=0, overrange=0, reset_miss=0, code=0),
}

LINE = re.compile(r"^(case|controls|reset|unknown_outputs)\b(.*)$")
FIELD = re.compile(r"(\w+)=(-?[\d.]+)")


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"

    work = tmp_path_factory.mktemp("logic")
    image = work / "column_logic_tb.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "column_logic_tb", "-o", str(image)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    assert "error" not in build.stderr.lower(), build.stderr

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                         cwd=work, timeout=120)
    assert run.returncode == 0, run.stderr

    records = {"case": [], "controls": [], "reset": [], "unknown_outputs": []}
    for line in run.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            fields = {key: float(value) for key, value in FIELD.findall(line)}
            records[match.group(1)].append(fields)
    return records


def test_no_unknown_outputs(simulation):
    assert len(simulation["unknown_outputs"]) == 1
    assert simulation["unknown_outputs"][0]["unknown_outputs"] == 0


def test_every_case_reported_once(simulation):
    cases = sorted(int(record["case"]) for record in simulation["case"])
    assert cases == sorted(EXPECTED)


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case(simulation, case):
    record = next(r for r in simulation["case"] if int(r["case"]) == case)
    for field, value in EXPECTED[case].items():
        assert int(record[field]) == value, f"case {case}: {field}"


def row_start_ns(simulation):
    release = next(r for r in simulation["reset"] if r["rst_n"] == 1)
    # The first falling edge after reset starts row 1.
    first_fall = (int(release["t_ns"]) // 10 + 1) * 10
    return first_fall - 10


def changes(simulation, signal):
    previous = None
    for record in simulation["controls"]:
        if previous is not None and record[signal] != previous:
            yield record["t_ns"], int(record[signal])
        previous = record[signal]


SIGNAL_START = 141
WINDOW = 76


def test_row_timing(simulation):
    row0 = row_start_ns(simulation)

    def rows(signal, value):
        return [round((t - row0) / 10) for t, v in changes(simulation, signal) if v == value]

    assert rows("az", 0)[:1] == [20]
    assert rows("sample", 0)[:2] == [22, 138]
    assert rows("sample", 1)[:2] == [104, 219]
    assert rows("run", 1)[:3] == [26, SIGNAL_START, 219 + 26]
    assert rows("run", 0)[:2] == [26 + WINDOW, SIGNAL_START + WINDOW]
    assert rows("coarse", 1)[:2] == [26, SIGNAL_START]
    assert rows("coarse", 0)[:2] == [26 + 18, SIGNAL_START + 18]
    assert rows("release", 0)[:2] == [26, SIGNAL_START]


def test_staircase(simulation):
    row0 = row_start_ns(simulation)
    levels = {round((t - row0) / 10): v for t, v in changes(simulation, "level")}
    # the tap while the pixel is sampled, level 0 from the end of sampling to the conversion
    assert levels[104] == 31
    assert levels[138] == 0
    for count in range(1, 18):
        assert levels[SIGNAL_START + count] == count
    assert max(r for r in levels if SIGNAL_START <= r < SIGNAL_START + WINDOW) == SIGNAL_START + 17
    assert levels[SIGNAL_START + WINDOW] == 0
    assert not any(SIGNAL_START < r < SIGNAL_START + WINDOW and v == 31 for r, v in levels.items())


def test_staircase_buses(simulation):
    # At every change the bus of the level's parity carries the level, and the idle bus holds
    # the level that follows on it: the next level of the row sequence of its own parity.
    records = simulation["controls"]
    sequence = [r["level"] for r in records]
    checked = 0
    for index, record in enumerate(records):
        level = record["level"]
        active, idle = ("even", "odd") if level % 2 == 0 else ("odd", "even")
        assert record[active] == level, record
        later = [v for v in sequence[index + 1:] if v % 2 != level % 2]
        if later:
            assert record[idle] == later[0], (record, later[0])
            checked += 1
    assert checked >= 2 * 17
    # the tap is prepared on the odd bus in the two counts after the window
    row0 = row_start_ns(simulation)
    after = [r for r in records if round((r["t_ns"] - row0) / 10) == SIGNAL_START + WINDOW]
    assert after and after[0]["level"] == 0 and after[0]["odd"] == 31


def test_outputs_on_falling_edge(simulation):
    row0 = row_start_ns(simulation)
    for record in simulation["controls"][1:]:
        assert (record["t_ns"] - row0) % 10 == 0, record


def test_code_ready_by_cycle_79(simulation):
    start = row_start_ns(simulation) + 10 * SIGNAL_START
    for record in simulation["case"]:
        # after the window's last decision, and within 0.79 us of the start
        assert 10 * WINDOW < record["ready_ns"] - start <= 790
