"""Generated netlists and decks match their generators."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_staircase_dac_is_its_generators_output(tmp_path):
    written = tmp_path / "staircase_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "cells" / "staircase_dac.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "cells" / "staircase_dac.spice").read_text()


def test_channel_decks_are_their_generators_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_decks.py"), str(tmp_path)], check=True)
    for name in ("convert16.sp", "convert8.sp", "crosstalk.sp", "late_band.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def bank_column(deck):
    (line,) = [line for line in deck.splitlines() if line.startswith("xbank ")]
    return int(line.split()[1].removeprefix("hold"))


def test_bank_follows_the_brightest_converting_column():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_decks

    decks = make_decks.decks()
    for range_b in (0, 1):
        inputs = make_decks.convert8_inputs(range_b)
        converting = [col for col in range(8) if inputs[col] < make_decks.TOP_BOUNDARY]
        assert bank_column(decks["convert8.sp"]) == max(converting, key=lambda col: inputs[col])
    assert bank_column(decks["convert16.sp"]) == 7
    assert bank_column(decks["crosstalk.sp"]) == 0
    assert bank_column(decks["late_band.sp"]) == 0
    assert make_decks.convert8_inputs(1)[make_decks.OVER_RANGE_COLUMN] > make_decks.TOP_BOUNDARY


def test_ramp_deck_is_its_generators_output(tmp_path):
    written = tmp_path / "ramp.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_ramp_deck.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "benches" / "ramp.sp").read_text()
