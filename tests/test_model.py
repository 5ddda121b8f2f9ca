"""Tests of model/davit_model.py on cases with known answers:
- the law on a linear line of 18 ps a code: dither alone gives the two-code cycle (sigma
  0.50 LSB), one update of latency the six-update cycle over four codes (sigma 0.957, review
  R2); late = 1 only for e > 0 (e = 0 raises the code); a positive offset lowers the lock by
  offset / LSB; the ripple alternates sign by update; both rails hold, and the eighth push
  reloads 64;
- the line's table on a nonlinear line typed in here (every eighth code and the low bits'
  weights), and its check at 63, 95 and 127, signed, with the worst in either order;
- the path difference from the receivers and the twin, the sensor's fold by a period and
  the lock's start code, with a prediction too near a rail refused;
- each budget term from inputs of known size (skew in both orders, supply 2.0 and 0.2083
  LSB from 0.15 ps/mV, rms jitter 3-4-5);
- evaluate() through the command line on tests/cases/model_tt.txt (every output known but
  code_sigma, which is bracketed), a table shifted by two codes either way, which must
  fail the agreement row, and a garbled, missing, duplicate, unknown, non-finite or
  non-numeric input, each of which must end with no figure;
- two seeds agree on code_sigma within 0.02 LSB at the loop length evaluate() uses.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import davit_model as dm  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.txt"
FIG = re.compile(r"(\w+) = (\S+)")

LSB = 18.0
LINEAR = 500.0 + LSB * np.arange(128)          # a - b grows 18 ps a code from 500 ps
WEIGHTS = [17.0, 37.0, 70.0, 146.0, 285.0, 580.0, 1151.0]   # sum 2286 = 127 * 18
D0 = -1143.0


def between(lo):
    """t_b halfway between codes lo and lo + 1 of the linear line."""
    return LINEAR[lo] + LSB / 2


# ---- the law -----------------------------------------------------------------------------

def test_dither_alone_is_two_codes_half_lsb():
    codes = dm.run_loop(LINEAR, between(64), 20000, start_code=64)
    assert list(codes[:6]) == [65, 64, 65, 64, 65, 64]
    mean, sigma = dm.locked_stats(codes, 100)
    assert mean == pytest.approx(64.5, abs=1e-9)
    assert sigma == pytest.approx(0.50, abs=0.02)


def test_one_update_of_latency_gives_r2_sigma():
    # R2: a target of 69.5 cycles over 68..71 with one update of latency.
    codes = dm.run_loop(LINEAR, between(69), 20000, start_code=69, latency=1)
    kept = codes[100:]
    assert (kept.min(), kept.max()) == (68, 71)
    mean, sigma = dm.locked_stats(codes, 100)
    assert mean == pytest.approx(69.5, abs=0.01)
    assert sigma == pytest.approx(0.96, abs=0.02)
    assert sigma == pytest.approx(math.sqrt(5.5 / 6), abs=1e-3)   # cycle 68,69,70,71,70,69


def test_late_only_when_reference_is_later():
    # e = 0 is not late: the code rises; e > 0 lowers it.
    assert dm.run_loop(LINEAR, LINEAR[64], 1, start_code=64)[0] == 65
    assert dm.run_loop(LINEAR, LINEAR[64] - 0.01, 1, start_code=64)[0] == 63
    assert dm.run_loop(LINEAR, LINEAR[64] + 0.01, 1, start_code=64)[0] == 65


@pytest.mark.parametrize("offset_lsb, want", [(3, 61.5), (-3, 67.5), (0, 64.5)])
def test_positive_offset_lowers_the_lock(offset_lsb, want):
    t_b, offset = between(64), offset_lsb * LSB
    assert dm.predicted_lock_code(LINEAR, t_b, offset) == want
    codes = dm.run_loop(LINEAR, t_b, 2000, start_code=64, offset_ps=offset)
    assert dm.locked_stats(codes, 100)[0] == pytest.approx(want, abs=1e-9)


def test_offset_with_jitter_moves_by_offset_over_lsb():
    # With 1 LSB of jitter the mean follows the offset in fractions of a code: a crossing
    # at 64.5 less 1.5 LSB reads 63.0.
    codes = dm.run_loop(LINEAR, between(64), 20000, start_code=64, offset_ps=1.5 * LSB,
                        jitter_ps=LSB, seed=3)
    assert dm.locked_stats(codes, 100)[0] == pytest.approx(63.0, abs=0.1)


def test_ripple_alternates_by_update():
    # 0.75 LSB of ripple, + at update 0: from 64 the cycle is 63/64, from 65 it is 64/65.
    # A static 0.75 LSB would give 63/64 from both.
    r = 0.75 * LSB
    for start, want in ((64, 63.5), (65, 64.5)):
        codes = dm.run_loop(LINEAR, between(64), 200, start_code=start, ripple_ps=r)
        assert dm.locked_stats(codes, 10)[0] == want
    static = dm.run_loop(LINEAR, between(64), 200, start_code=65, offset_ps=r)
    assert dm.locked_stats(static, 10)[0] == 63.5


def test_top_rail_holds_then_reloads_64():
    codes = dm.run_loop(LINEAR, LINEAR[127] + 100, 17, start_code=120)
    assert list(codes) == list(range(121, 128)) + [127] * 7 + [64, 65, 66]


def test_bottom_rail_holds_then_reloads_64():
    codes = dm.run_loop(LINEAR, LINEAR[0] - 100, 17, start_code=7)
    assert list(codes) == list(range(6, -1, -1)) + [0] * 7 + [64, 63, 62]


def test_target_outside_the_span_has_no_lock():
    with pytest.raises(ValueError, match="beyond code 127"):
        dm.predicted_lock_code(LINEAR, LINEAR[127] + 1)
    with pytest.raises(ValueError, match="below code 0"):
        dm.predicted_lock_code(LINEAR, LINEAR[0] - 1)


def test_line_that_falls_with_code_fails():
    with pytest.raises(ValueError, match="grow"):
        dm.run_loop(LINEAR[::-1], between(64), 10)
    with pytest.raises(ValueError, match="128"):
        dm.run_loop(LINEAR[:127], between(64), 10)


def test_locked_stats():
    assert dm.locked_stats([9, 9, 1, 3, 1, 3], 2) == (2.0, 1.0)
    with pytest.raises(ValueError):
        dm.locked_stats([1, 3, 5], 2)


# ---- the line ----------------------------------------------------------------------------

# A nonlinear line typed in here: every eighth code from 1000 ps, steps growing from 140 to
# 170 ps an eighth; the low bits' weights 17, 37, 72 ps from code 0.
GRID = {8 * m: 1000.0 + 140.0 * m + 2.0 * m * (m - 1) / 2 for m in range(16)}
LOW = {1: 17.0, 2: 37.0, 4: 72.0}


def measured_line(err63_ps=0.0, err95_ps=0.0, err127_ps=0.0):
    """The line at the table's codes, and at 63, 95 and 127 with their errors added."""
    by_code = dict(GRID)
    by_code.update({c: GRID[0] + w for c, w in LOW.items()})
    for code, err in ((63, err63_ps), (95, err95_ps), (127, err127_ps)):
        by_code[code] = GRID[code - 7] + sum(LOW.values()) + err
    return by_code


def test_line_table_known_answers():
    table = dm.line_table(measured_line())
    for code, value in GRID.items():
        assert table[code] == value                      # the measured codes themselves
    assert table[5] == GRID[0] + 17.0 + 72.0            # low bits 0 and 2 on code 0
    assert table[43] == GRID[40] + 17.0 + 37.0          # on the eighth below: 40 + 3
    assert table[127] == GRID[120] + 126.0
    assert table[64] - table[63] == GRID[64] - GRID[56] - 126.0   # 152 - 126 = 26 ps


@pytest.mark.parametrize("errs, want_ps", [((9.0, 0.0, -4.5), -9.0), ((4.5, -9.0, 0.0), 9.0),
                                           ((0.0, 4.5, 9.0), -9.0)])
def test_table_check_signed_worst_in_any_order(errs, want_ps):
    # table - measured: -err at each check code; the worst by magnitude, with its sign.
    by_code = measured_line(*errs)
    table = dm.line_table(by_code)
    lsb = (by_code[127] - by_code[0]) / 127
    assert dm.table_check_lsb(table, by_code) == pytest.approx(want_ps / lsb, rel=1e-12)


def test_line_table_needs_every_code():
    by_code = measured_line()
    del by_code[48]
    with pytest.raises(ValueError, match=r"\[48\]"):
        dm.line_table(by_code)


def test_line_that_falls_on_the_grid_fails():
    by_code = measured_line()
    by_code[72] = by_code[64] - 1.0      # a period slip or a broken stage reads lower
    with pytest.raises(ValueError, match="does not grow from code 64"):
        dm.line_table(by_code)


def test_path_is_reference_minus_sense():
    path = dm.path_table(LINEAR, -120.0, -100.0, 500.0)
    assert path[0] == pytest.approx(500.0 - 520.0)
    assert path[127] - path[0] == pytest.approx(127 * LSB)
    # a slower reference receiver moves a later: p grows; a slower twin moves b: p falls
    assert dm.path_table(LINEAR, -110.0, -100.0, 500.0)[0] == pytest.approx(-10.0)
    assert dm.path_table(LINEAR, -120.0, -100.0, 510.0)[0] == pytest.approx(-30.0)


@pytest.mark.parametrize("k", [-2, -1, 0, 1, 3])
def test_sensor_folds_by_whole_periods(k):
    # 500 + 18 * 30.5 = 1049 ps: the same sensor one or more periods on
    t_b = dm.fold_sensor(LINEAR, 1049.0 + k * dm.PERIOD_PS)
    assert t_b == pytest.approx(1049.0)
    assert dm.predicted_lock_code(LINEAR, t_b) == 30.5


def test_sensor_fold_refuses_a_span_past_half_a_period():
    steep = 500.0 + 26.0 * np.arange(128)          # 3.3 ns of span: past T/2 from the middle
    with pytest.raises(ValueError, match="half a period"):
        dm.fold_sensor(steep, 500.0 + 26.0 * 5)


def test_crossing_is_interpolated_inside_the_cycle():
    # e crosses zero a quarter of a step above code 30: the cycle 30/31, the crossing 30.25
    t_b = LINEAR[30] + LSB / 4
    assert dm.predicted_lock_code(LINEAR, t_b) == 30.5
    assert dm.crossing_code(LINEAR, t_b) == pytest.approx(30.25)
    assert dm.crossing_code(LINEAR, t_b, offset_ps=LSB / 2) == pytest.approx(29.75)


# ---- the budget terms --------------------------------------------------------------------

def test_quantisation():
    assert dm.quantisation_lsb() == pytest.approx(0.288675, abs=1e-6)


@pytest.mark.parametrize("rx, pd", [(27.0, 36.0), (36.0, 27.0)])
@pytest.mark.parametrize("ampm", [9.0, -9.0])
def test_skew_terms_in_both_orders(rx, pd, ampm):
    s = dm.skew_term_lsb(rx, pd, ampm, LSB)
    assert (s["rx"], s["pd"], s["ampm"]) == (rx / LSB, pd / LSB, ampm / LSB)
    assert s["total"] == pytest.approx(2.5 + 0.5, abs=1e-12)   # rms 1.5, 2.0; then linear


def test_skew_rejects_a_negative_sigma():
    with pytest.raises(ValueError, match="rx_skew_sigma_ps"):
        dm.skew_term_lsb(-1.0, 2.0, 0.0, LSB)


@pytest.mark.parametrize("slope", [0.15, -0.15])
def test_supply_terms(slope):
    s = dm.supply_terms_lsb(slope, 50.0, 240.0, LSB)
    assert s["static"] == pytest.approx(2.0, abs=1e-12)          # 0.15 * 240 / 18
    assert s["ripple"] == pytest.approx(0.208333, abs=1e-6)      # 0.15 * 25 / 18


def test_jitter_term_is_rms_of_paths():
    assert dm.jitter_term_lsb([3.0 * LSB / 5, 4.0 * LSB / 5], LSB) == pytest.approx(1.0)
    assert "estimate from .noise" in dm.jitter_term_lsb.__doc__
    with pytest.raises(ValueError):
        dm.jitter_term_lsb([], LSB)
    with pytest.raises(ValueError):
        dm.jitter_term_lsb([1.0, -2.0], LSB)


# ---- evaluate and the command line -------------------------------------------------------

def run_cli(path, module=True):
    cmd = [sys.executable, "-m", "model.davit_model", str(path)] if module else \
        [sys.executable, str(ROOT / "model" / "davit_model.py"), str(path)]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, timeout=60)
    figs = {}
    for line in r.stdout.splitlines():
        m = FIG.fullmatch(line)
        if m:
            assert m.group(1) not in figs, f"{m.group(1)} printed twice"
            figs[m.group(1)] = float(m.group(2))
    return r, figs


def test_cli_on_the_known_case():
    r, f = run_cli(CASE)
    assert r.returncode == 0, r.stderr
    assert set(f) == set(dm.OUTPUT_KEYS)
    assert f["lsb_ps"] == pytest.approx(18.0, abs=1e-4)
    assert f["table_check_lsb"] == pytest.approx(-0.25, abs=1e-5)
    assert f["err_quant_lsb"] == pytest.approx(0.288675, abs=1e-5)
    assert f["err_skew_rx_lsb"] == pytest.approx(1.5, abs=1e-5)
    assert f["err_skew_pd_lsb"] == pytest.approx(2.0, abs=1e-5)
    assert f["err_ampm_lsb"] == pytest.approx(-0.5, abs=1e-5)
    assert f["err_skew_lsb"] == pytest.approx(3.0, abs=1e-5)
    assert f["err_supply_static_lsb"] == pytest.approx(2.0, abs=1e-5)
    assert f["err_supply_ripple_lsb"] == pytest.approx(0.208333, abs=1e-5)
    assert f["err_jitter_est_lsb"] == pytest.approx(0.2, abs=1e-5)
    # The sensors sit halfway between codes 30 and 31 and between 100 and 101 (the second
    # given a period later): the cycles 30/31 and 100/101.
    assert f["model_code_lo"] == 30.5 and f["model_code_hi"] == 100.5
    assert f["model_crossing_lo"] == pytest.approx(30.5, abs=1e-5)
    assert f["model_crossing_hi"] == pytest.approx(100.5, abs=1e-5)
    # The transistors at 30.5 and 101.5: 0 and 1; the row reads the larger.
    assert f["agreement_lo_lsb"] == 0 and f["agreement_hi_lsb"] == 1
    assert f["agreement_lsb"] == 1
    # Quiet: the two-code cycle and 0.2 LSB of jitter; with the ripple's 0.21 LSB square
    # on top the spread grows.
    assert 0.50 < f["code_sigma_lsb"] < 0.55
    assert f["code_sigma_lsb"] == max(f["code_sigma_lo_lsb"], f["code_sigma_hi_lsb"])
    assert 0.55 < f["code_sigma_ripple_lsb"] < 0.7
    assert f"note: {dm.JITTER_NOTE}" in r.stdout.splitlines()


def test_predicted_locks_and_start_codes():
    locks = dm.predict_locks(dm.read_inputs(CASE))
    assert locks["lo"]["model_code"] == 30.5 and locks["lo"]["start_code"] == 27
    assert locks["hi"]["model_code"] == 100.5 and locks["hi"]["start_code"] == 97
    assert locks["hi"]["t_b"] == pytest.approx(2289.0)


def test_predicted_lock_needs_nothing_of_the_transistors():
    figs = dm.read_inputs(CASE)
    for key in ("transistor_code_lo", "transistor_code_hi", "rx_skew_sigma_ps"):
        del figs[key]
    assert dm.predict_locks(figs)["lo"]["model_code"] == 30.5


@pytest.mark.parametrize("shift, want_lo, want_hi", [(2, 28.5, 98.5), (-2, 32.5, 102.5)])
def test_table_shifted_by_two_codes_fails_the_row(shift, want_lo, want_hi):
    # The line read two codes' delay long (or short) at every code: the model's locks move
    # two codes down (up) and the agreement, against transistors on the true line, is 2
    # or 3 LSB: over the row's 1 LSB.
    figs = dm.read_inputs(CASE)
    figs["transistor_code_hi"] = 100.5
    for code in dm.LINE_CODES:
        figs[f"line_ps_c{code}"] += shift * 18.0
    out = dm.evaluate(figs)
    assert (out["model_code_lo"], out["model_code_hi"]) == (want_lo, want_hi)
    assert out["agreement_lo_lsb"] == 2 and out["agreement_hi_lsb"] == 2
    assert out["agreement_lsb"] > 1
    # one code is still inside the row
    for code in dm.LINE_CODES:
        figs[f"line_ps_c{code}"] -= (shift / 2) * 18.0
    assert dm.evaluate(figs)["agreement_lsb"] == 1


def test_the_larger_difference_is_the_row_in_either_order():
    figs = dm.read_inputs(CASE)
    figs["transistor_code_lo"], figs["transistor_code_hi"] = 32.5, 100.5
    out = dm.evaluate(figs)
    assert (out["agreement_lo_lsb"], out["agreement_hi_lsb"], out["agreement_lsb"]) == (2, 0, 2)
    figs["transistor_code_lo"], figs["transistor_code_hi"] = 30.5, 103.5
    out = dm.evaluate(figs)
    assert (out["agreement_lo_lsb"], out["agreement_hi_lsb"], out["agreement_lsb"]) == (0, 3, 3)


def test_nominal_offset_moves_the_model_lock():
    # +18 ps of the arbiter's own offset (one step) lowers the lock by one code.
    figs = dm.read_inputs(CASE)
    figs["offset_nominal_ps"] = 18.0
    out = dm.evaluate(figs)
    assert (out["model_code_lo"], out["model_code_hi"]) == (29.5, 99.5)
    figs["offset_nominal_ps"] = -18.0
    out = dm.evaluate(figs)
    assert (out["model_code_lo"], out["model_code_hi"]) == (31.5, 101.5)


def test_receivers_and_twin_move_the_model_lock():
    # the sense receiver 36 ps slower: b later, a - b falls, the lock two codes up
    figs = dm.read_inputs(CASE)
    figs["rx_sense_ps"] += 36.0
    assert dm.predict_locks(figs)["lo"]["model_code"] == 32.5
    # the reference receiver 36 ps slower: a later, the lock two codes down
    figs = dm.read_inputs(CASE)
    figs["rx_ref_ps"] += 36.0
    assert dm.predict_locks(figs)["lo"]["model_code"] == 28.5


@pytest.mark.parametrize("sensor_lo", [1029.0 - 25 * 18.0, 1029.0 + 95 * 18.0])
def test_lock_near_a_rail_is_refused(sensor_lo):
    # codes 5.5 and 125.5: the walk from four below would meet a rail or its reload
    figs = dm.read_inputs(CASE)
    figs["sensor_lo_ps"] = sensor_lo
    with pytest.raises(ValueError, match="too near a rail"):
        dm.predict_locks(figs)


def test_ripple_sigma_printed_beside_the_quiet_one():
    out = dm.evaluate(dm.read_inputs(CASE))
    assert out["code_sigma_ripple_lsb"] >= out["code_sigma_lsb"] - 0.02


def test_cli_as_a_script():
    r, f = run_cli(CASE, module=False)
    assert r.returncode == 0, r.stderr
    assert f["lsb_ps"] == pytest.approx(18.0, abs=1e-4)


def edit_case(tmp_path, how):
    lines = CASE.read_text().splitlines()
    i = next(n for n, ln in enumerate(lines) if ln.startswith("slope_ps_per_mv"))
    if how == "garbled":
        lines[i] = "slope_ps_per_mv 0.15"
    elif how == "unit":
        lines[i] = "slope_ps_per_mv = 0.15 ps/mV"
    elif how == "missing":
        del lines[i]
    elif how == "duplicate":
        lines.insert(i, "slope_ps_per_mv = 0.2")
    elif how == "unknown":
        lines.insert(i, "slope_ps_per_v = 150")
    elif how == "nan":
        lines[i] = "slope_ps_per_mv = nan"
    elif how == "text":
        lines[i] = "slope_ps_per_mv = fast"
    path = tmp_path / f"model_{how}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how, says", [
    ("garbled", "not `name = number`"), ("unit", "not `name = number`"),
    ("missing", "slope_ps_per_mv: missing"), ("duplicate", "given twice"),
    ("unknown", "unknown name slope_ps_per_v"), ("nan", "not finite"),
    ("text", "not a number")])
def test_cli_bad_input_gives_no_figure(tmp_path, how, says):
    r, f = run_cli(edit_case(tmp_path, how))
    assert r.returncode == 1
    assert f == {} and r.stdout == ""
    assert says in r.stderr


def test_cli_missing_file_fails(tmp_path):
    r, f = run_cli(tmp_path / "none.txt")
    assert r.returncode == 1 and f == {}


def good_inputs():
    return dm.read_inputs(CASE)


@pytest.mark.parametrize("key", ["line_ps_c63", "sensor_lo_ps", "transistor_code_hi"])
@pytest.mark.parametrize("bad, says", [(None, "missing"), ("12", "not a number"),
                                       (float("inf"), "not finite"), (True, "not a number")])
def test_evaluate_bad_input_names_it(key, bad, says):
    f = good_inputs()
    if bad is None:
        del f[key]
    else:
        f[key] = bad
    with pytest.raises(ValueError, match=f"{key}: {says}"):
        dm.evaluate(f)


def test_evaluate_unknown_input_fails():
    f = good_inputs()
    f["line_ps_c3"] = 1.0
    with pytest.raises(ValueError, match="line_ps_c3"):
        dm.evaluate(f)


def test_evaluate_line_swapped_in_sign_fails():
    f = good_inputs()
    f["line_ps_c0"], f["line_ps_c127"] = f["line_ps_c127"], f["line_ps_c0"]
    with pytest.raises(ValueError, match="grow"):
        dm.evaluate(f)


# ---- the loop's length -------------------------------------------------------------------

def test_two_seeds_agree_on_code_sigma():
    # A hard case inside the range that N_UPDATES is chosen for: jitter 0.16 LSB, ripple
    # 0.7 LSB peak (the code hops between limit cycles seldom), static offset 20 ps.
    kw = dict(offset_ps=20.0, jitter_ps=0.16 * LSB, ripple_ps=0.7 * LSB)
    s1 = dm.code_sigma_lsb(LINEAR, between(64), seed=1, **kw)
    s2 = dm.code_sigma_lsb(LINEAR, between(64), seed=2, **kw)
    assert abs(s1 - s2) < 0.02
    assert 0.6 < s1 < 0.8
    f = good_inputs()
    e1, e2 = dm.evaluate(f, seed=1), dm.evaluate(f, seed=2)
    assert abs(e1["code_sigma_lsb"] - e2["code_sigma_lsb"]) < 0.02
