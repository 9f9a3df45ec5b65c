"""Known answers for benches/hold_levels.sp, run by ngspice on ideal stand-in cells."""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure.convert import printed_values

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "hold_levels.sp"
# one pedestal step of the stand-in cells: 64 * 1 fF * 20 mV / (100 fF * 0.05 / 0.549 V)
UNIT = 64 * 1e-15 * 0.02 / (100e-15 * 0.05 / 0.549)


def run(tmp_path, cells, bow=0):
    """The bench with its two .include lines replaced by the stand-in cells; name -> printed value."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    includes = [line for line in lines if line.startswith(".include cells/")]
    assert includes == [".include cells/sampling_network.spice", ".include cells/hold_stage.spice"]
    body = [line for line in lines[1:] if not line.startswith(".include cells/")]
    deck = [lines[0], ".param vdd=1.8", f".include {ROOT / 'tests' / 'cases' / cells}", f".param bow={bow}"] + body
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = {name: value for name, value in printed_values(done.stdout).items() if name.startswith("hold_")}
    return values, done.stdout


def test_known_pedestal_and_flat_k(tmp_path):
    values, _ = run(tmp_path, "hold_levels_ideal_cells.spice")
    # one UNIT per level, over 17 level steps
    assert values["hold_pedestal_step_max_lsb"] == pytest.approx(UNIT, rel=0.03)
    assert values["hold_pedestal_spread_lsb"] == pytest.approx(17 * UNIT, rel=0.03)
    assert values["hold_k_spread_pct"] < 0.01
    # k = Ch / C_H with linear capacitors: the same at both ends, and below 100 / (100 + 1)
    assert values["hold_k_level1"] == pytest.approx(values["hold_k_level17"], rel=1e-4)
    assert 0.3 < values["hold_k_level1"] < 100 / 101


@pytest.mark.parametrize("bow, worst", [(0.05, 1 + 0.05 * 33), (-0.02, 1 - 0.02 * 1)])
def test_worst_step_in_either_order(tmp_path, bow, worst):
    """Steps of 1 + bow * (2n + 1) units: the worst is the last one, or the first one."""
    values, _ = run(tmp_path, "hold_levels_ideal_cells.spice", bow)
    assert values["hold_pedestal_step_max_lsb"] == pytest.approx(worst * UNIT, rel=0.03)


def test_no_fine_ramp_prints_no_figure(tmp_path):
    values, out = run(tmp_path, "hold_levels_no_plate.spice")
    assert values == {}
    assert "X did not follow the fine ramp" in out
