"""Tests of the dcdl bench's code windows, run in ngspice on decks with known answers:
- benches/lib/code_windows.ctl: each window's two reads, the same edge one reference
  period apart, each followed through the parts by lib/part_times.ctl (tests/cases/
  code_windows_fake.sp: every edge at a known time, a's period longer or shorter by a
  drift, so that a - b grows or falls by the drift each period);
- benches/lib/settle_guard.ctl: the settling guard, which stops the run when a window's
  two reads differ by more than 0.1 LSB (X4 of the design review);
- benches/lib/pick_worst.ctl: the signed figure of largest magnitude over the codes
  (tests/cases/pick_worst_fake.sp).
ngspice must be installed: the tests fail, not skip, without it.
"""
import re

import pytest

from spice_cases import run_ngspice

LIST = re.compile(r'"?(cw_\w+) = ([^"]*)"?')


def lists(r):
    """The cw_* lists the deck echoed, as lists of floats; an unparsed value fails."""
    out = {}
    for line in r.stdout.splitlines():
        m = LIST.fullmatch(line.strip())
        if m:
            out[m[1]] = [float(v) for v in m[2].split()]
    return out


def test_windows_known_edges(tmp_path):
    r = run_ngspice("code_windows_fake.sp", tmp_path)
    assert "ERROR" not in r.stdout, r.stdout
    assert "guard passed" in r.stdout, r.stdout
    got = lists(r)
    want = {"cw_rxr": 0.8e-9, "cw_rxs": 0.7e-9, "cw_line": 1.7e-9, "cw_twin": 0.3e-9,
            "cw_oa": 0.4e-9, "cw_ob": 0.45e-9, "cw_ab": 50e-12, "cw_step": 0.0}
    for name, value in want.items():
        assert len(got[name]) == 2, (name, got.get(name), r.stdout)
        for v in got[name]:
            assert abs(v - value) < 1e-12, (name, got[name], value)


@pytest.mark.parametrize("drift", [1e-12, -1e-12])
def test_windows_take_the_second_read(tmp_path, drift):
    # a - b is 50 ps + k drift at the k-th period: the windows' values are the reads at
    # k = 3 and k = 5 (not 2 and 4, the first reads), each window's step is +drift (its
    # sign kept), and a 1 ps step is 0.05 LSB of the deck's 20 ps: the guard passes
    r = run_ngspice("code_windows_fake.sp", tmp_path, drift=drift)
    assert "ERROR" not in r.stdout, r.stdout
    assert "guard passed" in r.stdout, r.stdout
    got = lists(r)
    for v, k in zip(got["cw_ab"], (3, 5)):
        assert abs(v - (50e-12 + k * drift)) < 0.3e-12, (got["cw_ab"], drift)
    for v in got["cw_step"]:
        assert abs(v - drift) < 0.3e-12, (got["cw_step"], drift)
    m = re.search(r"settle_lsb_fake = (\S+)", r.stdout)
    assert m and abs(float(m[1]) - 0.05) < 0.015, r.stdout
    for w in (1, 2):
        m = re.search(rf"settle_step_lsb_w{w}_fake = (\S+)", r.stdout)
        assert m and abs(float(m[1]) - drift / 20e-12) < 0.015, r.stdout


@pytest.mark.parametrize("drift", [5e-12, -5e-12, 2.5e-12])
def test_unsettled_window_stops_the_run(tmp_path, drift):
    # 5 ps (0.25 LSB) either way, and 2.5 ps (0.125 LSB), just past the 0.1 LSB guard
    r = run_ngspice("code_windows_fake.sp", tmp_path, drift=drift)
    assert "ERROR: settle_guard" in r.stdout, r.stdout
    assert "guard passed" not in r.stdout, r.stdout


def test_missing_edge_stops_the_run(tmp_path):
    r = run_ngspice("code_windows_fake.sp", tmp_path, late=1)
    assert "ERROR: part_times" in r.stdout, r.stdout
    assert "guard passed" not in r.stdout, r.stdout


def worst(tmp_path, vals, keys):
    d = {f"v{i + 1}": v for i, v in enumerate(vals)}
    d.update({f"k{i + 1}": k for i, k in enumerate(keys)})
    r = run_ngspice("pick_worst_fake.sp", tmp_path, **d)
    return r


@pytest.mark.parametrize("vals,keys,want,key", [
    ((0.1, -0.3, 0.2), (8, 64, 120), -0.3, "64"),
    ((0.2, -0.3, 0.1), (120, 64, 8), -0.3, "64"),
    ((0.3, -0.1, 0.2), (8, 64, 120), 0.3, "8"),
    ((0.2, -0.1, 0.3), (8, 64, 120), 0.3, "120"),
    ((-0.05,), (64,), -0.05, "64"),
])
def test_pick_worst_in_both_orders(tmp_path, vals, keys, want, key):
    r = worst(tmp_path, vals, keys)
    assert "ERROR" not in r.stdout, r.stdout
    w = re.search(r"pw_worst = (\S+)", r.stdout)
    k = re.search(r"pw_key = (\S+)", r.stdout)
    assert w and k, r.stdout
    assert abs(float(w[1]) - want) < 1e-9 and k[1] == key, r.stdout


@pytest.mark.parametrize("vals,keys", [((0.2, -0.3), (8, 64, 120)), ((), ())])
def test_pick_worst_unequal_or_empty_fails(tmp_path, vals, keys):
    r = worst(tmp_path, vals, keys)
    assert "ERROR: pick_worst" in r.stdout, r.stdout
