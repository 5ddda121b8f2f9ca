"""The demo's reading of a loop bench log and of what signoff simulated (scripts/demo.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import demo  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_reads_codes_and_figures():
    codes, figures = demo.parse_log((CASES / "loop_log_good.txt").read_text())
    assert codes == [65, 66, 67, 68, 69, 70, 69, 70]
    assert figures["lock_code"] == 69.5
    assert figures["settle_updates"] == 5
    assert figures["target"] == 70


@pytest.mark.parametrize("name", ["loop_log_garbled.txt", "loop_log_gap.txt", "loop_log_nolock.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(ValueError):
        demo.parse_log((CASES / name).read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError):
        demo.parse_log("")


CELLS = ["rx", "bias", "dcdl", "pd"]
# signoff sim's closing line for davit.toml, whose delay line is its extracted layout
SIM_OUT = "row settle, met ...\nNot a sign-off. Schematic of rx, bias, pd; runs in build/x/spec\n"


def test_views_known_answer():
    extracted, schematic = demo.views(SIM_OUT, CELLS)
    assert (extracted, schematic) == (["dcdl"], ["rx", "bias", "pd"])
    assert demo.title(extracted, schematic) == (
        "davit-delay loop at tt (dcdl extracted layout; rx, bias, pd schematic)")


def test_views_every_block_schematic():
    out = SIM_OUT.replace("rx, bias, pd", "rx, bias, dcdl, pd")
    extracted, schematic = demo.views(out, CELLS)
    assert extracted == [] and demo.title(extracted, schematic).endswith("(rx, bias, dcdl, pd schematic)")


@pytest.mark.parametrize("out", ["", SIM_OUT.replace("Schematic of", "Layout of"),
                                 SIM_OUT.replace("rx, bias, pd", "rx, bias, lna"),
                                 SIM_OUT + SIM_OUT])
def test_views_missing_or_garbled_fails(out):
    with pytest.raises(ValueError):
        demo.views(out, CELLS)
