"""Tests of benches/lib/step_measure.ctl, the figures of benches/replica_step.sp, run in
ngspice on waveforms of known damping written by B sources:
- a reference-step response of T = wn^2 / (s (s + 2 zeta wn)) on sig, whose overshoot is
  exp(-pi zeta / sqrt(1 - zeta^2)), and the matching output-disturbance response on err,
  whose undershoot is the same number;
- a first-order response (time constant 10 ns) on both, with no overshoot;
- a sig that falls, and a deck with no err: the run must stop with no figure.
The expected phase margin is found here by solving |T(j w)| = 1 for the same loop, not
by the deck's formula. ngspice must be installed: the tests fail, not skip, without it.
"""
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CTL = ROOT / "benches" / "lib" / "step_measure.ctl"
FIG = re.compile(r"^(\w+) = (\S+)$")
T0 = 20e-9


def second_order(zeta, wn, base, amp, disturbance):
    """B-source expression: a step response at T0 (reference step, or output disturbance)."""
    a = zeta * wn
    b = wn * math.sqrt(1 - zeta * zeta)
    tau = f"(time-{T0})"
    ring = f"exp(-{a}*{tau})*(cos({b}*{tau})+{a / b}*sin({b}*{tau}))"
    body = f"{amp}*{ring}" if disturbance else f"{amp}*(1-{ring})"
    return f"{base}+(time>{T0} ? {body} : 0)"


def first_order(tc, base, amp, disturbance):
    tau = f"(time-{T0})"
    body = f"{amp}*exp(-{tau}/{tc})" if disturbance else f"{amp}*(1-exp(-{tau}/{tc}))"
    return f"{base}+(time>{T0} ? {body} : 0)"


def run(tmp_path, sig_expr, err_expr, define_err=True):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not installed: this test cannot run, so it fails"
    deck = tmp_path / "step.sp"
    err_line = "let err = v(nerr)\n" if define_err else ""
    deck.write_text(
        "* step_measure test\n"
        f"Bs nsig 0 V={sig_expr}\n"
        f"Be nerr 0 V={err_expr}\n"
        "Rs nsig 0 1k\nRe nerr 0 1k\n"
        ".control\n"
        "tran 50p 300n\n"
        "let sig = v(nsig)\n"
        f"{err_line}"
        f".include {CTL}\n"
        ".endc\n.end\n")
    r = subprocess.run([exe, "-b", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=60)
    figs = {}
    for ln in r.stdout.splitlines():
        m = FIG.match(ln.strip())
        if m and not m.group(1) in ("vbp0", "vbpf", "vbpmax", "e0", "ef", "emax", "tpk",
                                    "emin", "te"):
            figs[m.group(1)] = float(m.group(2))
    return r, figs


def pm_of_loop(zeta):
    """Phase margin of T = 1 / (s (s + 2 zeta)) (wn = 1), by bisection on |T(j w)| = 1."""
    lo, hi = 1e-3, 10.0
    for _ in range(200):
        w = 0.5 * (lo + hi)
        if abs(1 / (1j * w * (1j * w + 2 * zeta))) > 1:
            lo = w
        else:
            hi = w
    return 180 + math.degrees(cmath.phase(1 / (1j * w * (1j * w + 2 * zeta))))


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_second_order_known_margin(tmp_path, zeta):
    wn = 2 * math.pi * 20e6
    r, f = run(tmp_path, second_order(zeta, wn, 0.5, 0.02, False),
               second_order(zeta, wn, -0.003, 0.005, True))
    assert r.returncode == 0, r.stdout + r.stderr
    os_pct = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    pm = pm_of_loop(zeta)
    assert f["vbp_step_mv"] == pytest.approx(20.0, rel=1e-3)
    assert f["vbp_overshoot_pct"] == pytest.approx(os_pct, rel=0.01)
    assert f["vbp_pm_2nd_order_deg"] == pytest.approx(pm, abs=0.5)
    assert f["err_peak_mv"] == pytest.approx(5.0, rel=0.01)
    assert f["err_undershoot_pct"] == pytest.approx(os_pct, rel=0.01)
    assert f["err_pm_2nd_order_deg"] == pytest.approx(pm, abs=0.5)


def test_first_order_decay_and_no_margin(tmp_path):
    r, f = run(tmp_path, first_order(10e-9, 0.5, 0.02, False),
               first_order(10e-9, -0.003, 0.005, True))
    assert r.returncode == 0, r.stdout + r.stderr
    assert f["vbp_overshoot_pct"] == pytest.approx(0.0, abs=0.05)
    assert f["err_undershoot_pct"] == pytest.approx(0.0, abs=0.05)
    assert "vbp_pm_2nd_order_deg" not in f and "err_pm_2nd_order_deg" not in f
    assert f["err_decay_ns"] == pytest.approx(10.0, rel=0.02)
    assert f["err_decay_mhz"] == pytest.approx(1e3 / (2 * math.pi * 10.0), rel=0.02)


def test_falling_signal_fails(tmp_path):
    r, f = run(tmp_path, first_order(10e-9, 0.5, -0.02, False),
               first_order(10e-9, -0.003, 0.005, True))
    assert r.returncode != 0 or "ERROR" in r.stdout
    assert not f


def test_missing_error_vector_fails(tmp_path):
    r, f = run(tmp_path, first_order(10e-9, 0.5, 0.02, False),
               first_order(10e-9, -0.003, 0.005, True), define_err=False)
    assert r.returncode != 0 or "ERROR" in r.stdout + r.stderr
    assert not f
