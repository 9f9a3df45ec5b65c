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
    for name in ("convert16.sp", "convert8.sp", "crosstalk.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name
