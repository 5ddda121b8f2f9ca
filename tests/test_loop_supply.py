"""Tests of benches/loop_supply.py, the supply row's bench: its reading of each deck's
mean (lib/lock_mean.ctl's line), the largest move over the sensor delays and the delay
it reports, and the deck it writes for one delay and supply. Known answers: the worst
delay placed first, last and in the middle, in both orders; a move at a rail refused;
a missing, repeated, garbled or foreign mean refused.
"""
import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_supply as ls  # noqa: E402


def line(t, v, m, frm=1):
    return f"{ls.cond_name(t, v)}: mean locked code {m} (updates {frm} to {frm + 3})"


def test_read_mean_known_answer():
    text = "\n".join(["update 1: code 116", line(3520, 1.32, 116.5), "done"])
    assert ls.read_mean(text, 3520, 1.32) == 116.5


@pytest.mark.parametrize("text", [
    "",                                                    # no mean printed
    line(3520, 1.08, 113) + "\n" + line(3520, 1.08, 113),  # printed twice
    line(3585, 1.08, 113),                                 # another delay's mean
    line(3520, 1.32, 113),                                 # the other supply's mean
    "t3520 vdd 1.08: mean locked code abc (updates 1 to 4)",   # garbled number
    "t3520 vdd 1.08: mean locked code 131 (updates 1 to 4)",   # not a code
])
def test_read_mean_refuses(text):
    with pytest.raises(ls.BenchError):
        ls.read_mean(text, 3520, 1.08)


def test_cond_name_is_lower_case():
    # ngspice lowers the case of `set` strings: the name must survive that unchanged
    name = ls.cond_name(3520.0, 1.08)
    assert name == name.lower() == "t3520 vdd 1.08"


# three delays; the largest move (3.5) at 3520 ps, downward and upward moves mixed
MEANS = {
    2060.0: {1.08: 35.0, 1.32: 37.5},     # 2.5
    3520.0: {1.08: 116.5, 1.32: 113.0},   # 3.5, the code falls with vdd here
    3660.0: {1.08: 121.5, 1.32: 124.5},   # 3.0
}


@pytest.mark.parametrize("order", list(itertools.permutations(MEANS)))
def test_worst_delay_whatever_the_order(order):
    means = {t: MEANS[t] for t in order}
    top, tsense, code = ls.worst(means)
    assert top == pytest.approx(3.5)
    assert tsense == 3520.0
    assert code == pytest.approx(114.75)


@pytest.mark.parametrize("where", [2060.0, 3520.0, 3660.0])
def test_worst_moves_with_the_largest_shift(where):
    # make the delay `where` the largest (4.25), the others as above: the report follows
    means = {t: dict(m) for t, m in MEANS.items()}
    means[where] = {1.08: 60.0, 1.32: 64.25}
    top, tsense, _ = ls.worst(means)
    assert (top, tsense) == (pytest.approx(4.25), where)


def test_figures_known_answer():
    figs = dict(ls.figures(MEANS))
    assert list(dict(ls.figures(MEANS)))[0] == "code_shift_lsb"
    assert figs["code_shift_lsb"] == pytest.approx(3.5)
    assert figs["worst_tsense_ps"] == 3520.0
    assert figs["shift_lsb_t2060"] == pytest.approx(2.5)
    assert figs["code_1v08_t3660"] == 121.5 and figs["code_1v32_t3660"] == 124.5


@pytest.mark.parametrize("means", [
    {},                                              # no delay
    {3520.0: {1.08: 113.0}},                         # one end of the range missing
    {3520.0: {1.08: 113.0, 1.2: 114.0}},             # the wrong supplies
    {3660.0: {1.08: 124.0, 1.32: 126.5}},            # at the top rail
    {2060.0: {1.08: 1.0, 1.32: 3.0}},                # at the bottom rail
])
def test_worst_refuses(means):
    with pytest.raises(ls.BenchError):
        ls.worst(means)


def test_lane_deck_sets_the_condition_and_reads_four_dither_updates():
    title, body = ls.lane_deck(3520.0, 1.32, 115)
    text = "\n".join(body)
    assert "3520" in title
    assert ".param ovr=1 ocode=115 tsense=3.52e-09 trel=15n" in body
    control = body[body.index(".control"):]
    assert control.index("alterparam vdd=1.32") < control.index("reset")
    # lock_start from the guess, once more when far, then the run from $start
    starts = [i for i, s in enumerate(control) if s.strip().endswith("lock_start.ctl")]
    assert len(starts) == 2
    i_run = control.index("alterparam ocode=$start")
    assert starts[1] < i_run < next(i for i, s in enumerate(control)
                                     if s.endswith("lock_mean.ctl"))
    assert "set nupd = 4" in body and "set tfrom = 15e-9" in body
    assert f"set cond = \"{ls.cond_name(3520.0, 1.32)}\"" in body
    assert "tran $tstep 242n" in text


@pytest.mark.parametrize("guess", [0, 127])
def test_lane_deck_refuses_a_start_at_a_rail(guess):
    with pytest.raises(ls.BenchError):
        ls.lane_deck(3520.0, 1.08, guess)


def test_sensor_delays_span_the_line_with_most_at_the_top():
    codes = sorted(ls.SENSOR_PS.values())
    assert codes[0] < 64 and sum(c >= 110 for c in codes) >= 2 and codes[-1] <= 123
    assert ls.SUPPLIES == (1.08, 1.32)
