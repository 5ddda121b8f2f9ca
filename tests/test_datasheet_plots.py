"""Tests of the datasheet plot script's readers (scripts/datasheet_plots.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as dp  # noqa: E402

WHERE = Path("run.log")


def test_figure_known_answer():
    assert dp.figure("x\nlsb_ps = 18.5\nlsb_ps_2 = 3\n", "lsb_ps", WHERE) == 18.5


@pytest.mark.parametrize("text", ["", "lsb_ps = 1\nlsb_ps = 2\n", "lsb_ps = abc\n"])
def test_figure_missing_twice_or_garbled_fails(text):
    with pytest.raises(dp.DataError):
        dp.figure(text, "lsb_ps", WHERE)


def test_updates_known_answer():
    text = "noise\nupdate 1: code 65\nupdate 2: code 66\nupdate 3: code 65\n"
    assert dp.updates(text, WHERE) == [65, 66, 65]


@pytest.mark.parametrize("text", ["", "update 1: code 65\nupdate 3: code 66\n",
                                  "update 2: code 65\nupdate 1: code 66\n"])
def test_updates_gap_or_swap_fails(text):
    with pytest.raises(dp.DataError):
        dp.updates(text, WHERE)


def test_missing_run_fails(tmp_path):
    assert dp.main(["x", str(tmp_path / "none"), "label"]) == 1
