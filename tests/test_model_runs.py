"""Tests of bench model's block runs (model/blocks.py) and the driver's own arithmetic
(model/run_model.py): figure reading, the mismatch header, deck composition, ngspice runs
that fail, the sensor delay's fold and the jitter estimate."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model import run_model  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-3
.temp 25
.param vdd=1.2
"""


# ---- read_figures ----

def test_read_figures_known_answer():
    text = "noise\nab_c0_ps = -79.07\nx = 2.5e-3\nab_c1_ps = 1e2\n"
    assert blocks.read_figures(text, ["ab_c0_ps", "ab_c1_ps"]) == \
        {"ab_c0_ps": -79.07, "ab_c1_ps": 100.0}


@pytest.mark.parametrize("text", [
    "ab = 1\n",                 # missing
    "a = 1\na = 2\n",           # twice
    "a = \n",                   # empty (a failed ngspice echo)
    "a = 1.2.3\n",              # garbled
    "a = nan\n",                # not a number
    "a = 1 ps\n",               # trailing words
])
def test_read_figures_rejects(text):
    with pytest.raises(blocks.RunError):
        blocks.read_figures(text, ["a"])


# ---- mismatch header ----

def test_mismatch_header_swaps_sections_and_seed():
    out = blocks.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in out
    assert ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch" in out
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in out
    assert ".lib /kit/models/cornerCAP.lib cap_typ_mismatch" in out
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in out
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in out   # the diodes have none
    assert ".option seed=7 method=gear reltol=1e-3" in out
    assert "seed=1" not in out


@pytest.mark.parametrize("drop", [".option seed=1", ".lib /kit/models/cornerCAP.lib"])
def test_mismatch_header_incomplete_fails(drop):
    header = "\n".join(l for l in HEADER.splitlines() if not l.startswith(drop))
    with pytest.raises(blocks.RunError):
        blocks.mismatch_header(header, 2)


# ---- composition ----

def test_body_lines_and_compose(tmp_path):
    (tmp_path / "lib").mkdir()
    deck = tmp_path / "d.sp"
    deck.write_text("title line\n.include lib/x.inc\n.include /abs/y.inc\n"
                    f".include {blocks.LOGIC}\nR1 a 0 1k\n")
    body = blocks.body_lines(deck)
    assert body[0] == f".include {(tmp_path / 'lib' / 'x.inc').resolve()}"
    assert body[1] == ".include /abs/y.inc"
    text = blocks.compose("t", HEADER, "/n/cells.spice", body)
    lines = text.splitlines()
    assert lines[0] == "t"
    assert ".include /n/cells.spice" in lines
    assert lines.index(".include /n/cells.spice") > lines.index(".param vdd=1.2")
    assert f".include {blocks.LOGIC_COPY}" in lines
    assert "title line" not in text


def test_line_deck_measures_every_code_once():
    title, body, names = blocks.line_deck()
    for code in blocks.LINE_SEQUENCE:
        assert names.count(f"ab_c{code}_ps") == 1
    assert "tap_slope_v_per_ns" in names and "tap_cm_v" in names
    # each code's bit 6 level: 70, 0 .. 32 low, then 64, 63 (low), 127
    pwl6 = next(l for l in body if l.startswith("Vd6 "))
    assert pwl6.startswith("Vd6 ovr_code6 0 pwl(0n {1*vdd}")


# ---- ngspice runs ----

def test_run_deck_known_answer(tmp_path):
    text = ("divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
            "let vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    figs = blocks.run_deck(tmp_path, "div", text, ["vb"], timeout_s=60)
    assert figs["vb"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("ctl", [
    'echo "ERROR: an edge was not found"\nquit 1',    # the deck's own failure
    'echo "vb = 1"\nquit 1',                            # non-zero exit with a figure
    'let q = nosuchvector\necho "vb = 1"',              # an ngspice error
    'echo "other = 1"',                                 # the figure is missing
])
def test_run_deck_failures(tmp_path, ctl):
    text = f"bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{ctl}\n.endc\n.end\n"
    with pytest.raises(blocks.RunError):
        blocks.run_deck(tmp_path, "bad", text, ["vb"], timeout_s=60)


# ---- the driver's arithmetic ----

def test_supply_step_stays_inside_the_range():
    assert run_model.supply_step_mv(1.08) == 25.0
    assert run_model.supply_step_mv(1.2) == 25.0
    assert run_model.supply_step_mv(1.32) == -25.0


@pytest.mark.parametrize("ab_ps, want_ns", [
    (1231.77, 2.63177),        # tsense0 1.4 ns + 1.23177 ns
    (-2000.0, 5.65),           # below 0.1 ns: one period later
    (5500.0, 0.65),            # past a period + 0.1 ns: one period earlier
])
def test_sensor_delay_folds_by_a_period(ab_ps, want_ns):
    assert run_model.sensor_delay_s(ab_ps) * 1e9 == pytest.approx(want_ns, abs=1e-9)


def test_jitter_estimate_known_answer():
    # 1 mV of noise at unit gain: the reference's source slope is 2 pi 160 MHz 0.4 V
    # = 0.402 V/ns, so 2.487 ps; the sense's half of it, 4.974 ps. A stage: 1 mV over
    # 2 V/ns = 0.5 ps (the sign of the slope does not count).
    j = run_model.jitter_estimates(1e-3, 1.0, 1e-3, -2.0)
    assert j["jitter_rx_ref_est_ps"] == pytest.approx(2.4868, rel=1e-4)
    assert j["jitter_rx_sense_est_ps"] == pytest.approx(4.9736, rel=1e-4)
    assert j["jitter_stage_est_ps"] == pytest.approx(0.5, rel=1e-9)
    assert j["jitter_ref_path_est_ps"] == pytest.approx(math.sqrt(2.4868 ** 2 + 8 * 0.25),
                                                        rel=1e-4)
    assert j["jitter_sense_path_est_ps"] == pytest.approx(math.sqrt(4.9736 ** 2 + 0.25),
                                                          rel=1e-4)
    # twice the gain halves the receiver's figures
    j2 = run_model.jitter_estimates(1e-3, 2.0, 1e-3, 2.0)
    assert j2["jitter_rx_ref_est_ps"] == pytest.approx(j["jitter_rx_ref_est_ps"] / 2)


@pytest.mark.parametrize("args", [(0.0, 1.0, 1e-3, 1.0), (1e-3, float("nan"), 1e-3, 1.0),
                                  (1e-3, 1.0, -1e-3, 1.0), (1e-3, 1.0, 1e-3, 0.0)])
def test_jitter_estimate_rejects_bad_input(args):
    with pytest.raises(ValueError):
        run_model.jitter_estimates(*args)


def test_driver_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.RunError):
        run_model.main()
