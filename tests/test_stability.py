"""Tests of benches/stability.py, the replica bench's loop-gain measurement.

Known answers: an ngspice two-pole loop of 60.0 deg margin through the bench's own probe
(tests/cases/twopole_60.sp), the same loop broken with L and C (tests/cases/
twopole_lcbreak.sp, review R3: reads high), and synthetic probe files built from a chosen
loop gain. Missing, garbled and swapped files must fail with no figure printed.
ngspice must be installed: the tests that need it fail, not skip, without it.
"""
import cmath
import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stability.py"
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("stability", SCRIPT)
stability = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stability)

HEADER = "frequency v(outl) v(outl) v(inr) v(inr) i(vi) i(vi)\n"


def run_ngspice(deck, cwd):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not installed: this test cannot run, so it fails"
    r = subprocess.run([exe, "-b", str(deck)], cwd=cwd, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr


def run_script(*args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


def assert_fails(r):
    assert r.returncode != 0
    assert figures(r.stdout) == {}, r.stdout


@pytest.fixture(scope="module")
def twopole(tmp_path_factory):
    d = tmp_path_factory.mktemp("twopole")
    run_ngspice(CASES / "twopole_60.sp", d)
    return d / "twopole_vinj.txt", d / "twopole_iinj.txt"


# ---- synthetic probe files from a chosen loop gain -------------------------------------

def write_probe_files(d, freqs, T, name="syn"):
    """Files that the bench's probe would write for a unilateral two-port with loop gain T:
    y11 = 1 S (amplifier side), y22 = 0.5 S (load side), y21 = 0, y12 = T (y11 + y22)."""
    y11, y22 = 1.0, 0.5
    v_rows, i_rows = [], []
    for f, t in zip(freqs, T):
        y12 = t * (y11 + y22)
        s = y11 + y12 + y22
        vr = y11 / s                    # run 1: e = 1, j = 0
        vl = vr - 1.0
        i1 = -y22 * vr
        v = 1.0 / s                     # run 2: e = 0, j = 1
        i2 = -y22 * v
        v_rows.append((f, vl, vr, i1))
        i_rows.append((f, v, v, i2))
    paths = []
    for tag, rows in (("vinj", v_rows), ("iinj", i_rows)):
        p = Path(d) / f"{name}_{tag}.txt"
        with open(p, "w") as fh:
            fh.write(HEADER)
            for f, a, b, c in rows:
                fh.write(" %.8e %.8e %.8e %.8e %.8e %.8e %.8e\n"
                         % (f, a.real, a.imag, b.real, b.imag, c.real, c.imag))
        paths.append(p)
    return paths


def logspace(f0, f1, per_decade=50):
    n = int(round(math.log10(f1 / f0) * per_decade))
    return [f0 * 10 ** (k / per_decade) for k in range(n + 1)]


def piecewise(freqs, points):
    """Linear in log10(f) through (f, value) points; flat outside."""
    out = []
    for f in freqs:
        x = math.log10(f)
        if f <= points[0][0]:
            out.append(points[0][1])
            continue
        for (fa, va), (fb, vb) in zip(points, points[1:]):
            if fa <= f <= fb:
                xa, xb = math.log10(fa), math.log10(fb)
                out.append(va + (vb - va) * (x - xa) / (xb - xa))
                break
        else:
            out.append(points[-1][1])
    return out


def loop_from(freqs, mag_db_pts, phase_pts):
    mag = piecewise(freqs, mag_db_pts)
    ph = piecewise(freqs, phase_pts)
    return [10 ** (m / 20) * cmath.exp(1j * math.radians(p)) for m, p in zip(mag, ph)]


# ---- known answers through ngspice --------------------------------------------------------

def test_twopole_reads_60_deg(twopole):
    r = run_script(*twopole)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert abs(fig["phase_margin_deg"] - 60.0) <= 1.0
    assert abs(fig["ugf_mhz"] - 5.7889) <= 0.02 * 5.7889
    # a two-pole loop never reaches -180 deg: the gain margin is a lower bound, said so
    assert fig["gain_margin_db"] > 100
    assert "lower bound" in r.stdout


def test_twopole_from_signoff_dir(twopole, tmp_path):
    shutil.copy(twopole[0], tmp_path / "replica_vinj.txt")
    shutil.copy(twopole[1], tmp_path / "replica_iinj.txt")
    r = run_script(env_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    assert abs(figures(r.stdout)["phase_margin_deg"] - 60.0) <= 1.0


def test_twopole_by_run_name_from_signoff_dir(twopole, tmp_path):
    # the booster bench's form: NAME_vinj.txt and NAME_iinj.txt in the run folder; the
    # replica's files beside them hold another loop and must not be read
    shutil.copy(twopole[0], tmp_path / "booster_vinj.txt")
    shutil.copy(twopole[1], tmp_path / "booster_iinj.txt")
    (tmp_path / "replica_vinj.txt").write_text("garbled\n")
    (tmp_path / "replica_iinj.txt").write_text("garbled\n")
    r = run_script("booster", env_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    assert abs(figures(r.stdout)["phase_margin_deg"] - 60.0) <= 1.0
    assert run_script(env_dir=tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["nothere", "../booster", "a b"])
def test_run_name_missing_or_not_a_word_fails(twopole, tmp_path, name):
    shutil.copy(twopole[0], tmp_path / "booster_vinj.txt")
    shutil.copy(twopole[1], tmp_path / "booster_iinj.txt")
    r = run_script(name, env_dir=tmp_path)
    assert r.returncode != 0 and "phase_margin_deg" not in r.stdout


def test_lc_break_with_load_on_source_side_reads_high(twopole, tmp_path):
    run_ngspice(CASES / "twopole_lcbreak.sp", tmp_path)
    rows = [ln.split() for ln in open(tmp_path / "twopole_lc.txt")][1:]
    f = [float(r[0]) for r in rows]
    T = [-complex(float(r[1]), float(r[2])) / complex(float(r[3]), float(r[4])) for r in rows]
    pm_lc, _, _, _ = stability.margins(f, T)
    pm_true = figures(run_script(*twopole).stdout)["phase_margin_deg"]
    assert pm_lc > 85.0            # the L-C break loses the load pole
    assert pm_lc - pm_true > 25.0  # against 60 deg from the double injection


# ---- known answers from synthetic files -----------------------------------------------------

def test_three_pole_margins(tmp_path):
    # T = 4 / (1 + s/p)^3: phase -180 deg at sqrt(3) p where |T| = 4/8: GM = 6.02 dB;
    # |T| = 1 at x = sqrt(4^(2/3) - 1) = 1.2328: PM = 180 - 3 atan(x) = 27.14 deg
    p = 1e6
    freqs = logspace(1e3, 1e10, 200)
    T = [4.0 / (1 + 1j * f / p) ** 3 for f in freqs]
    r = run_script(*write_probe_files(tmp_path, freqs, T))
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    x = math.sqrt(4 ** (2 / 3) - 1)
    assert abs(fig["phase_margin_deg"] - (180 - 3 * math.degrees(math.atan(x)))) <= 0.3
    assert abs(fig["gain_margin_db"] - 20 * math.log10(2)) <= 0.1
    assert abs(fig["ugf_mhz"] - x) <= 0.01 * x
    assert "lower bound" not in r.stdout


@pytest.mark.parametrize("first_pm,second_pm", [(80.0, 30.0), (30.0, 80.0)])
def test_worst_of_two_crossings_either_order(tmp_path, first_pm, second_pm):
    # |T| falls through 0 dB at 1 MHz, rises above it, falls again at 100 MHz
    freqs = logspace(1e3, 1e10)
    mag = [(1e3, 40), (1e5, 20), (1e6, 0), (3e6, -6), (1e7, 6), (1e8, 0), (1e9, -40)]
    ph = [(1e3, 0), (1e5, 0), (3e5, first_pm - 180), (3e6, first_pm - 180),
          (3e7, second_pm - 180), (1e10, second_pm - 180)]
    r = run_script(*write_probe_files(tmp_path, freqs, loop_from(freqs, mag, ph)))
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert abs(fig["phase_margin_deg"] - 30.0) <= 0.1
    worst_f = 1.0 if first_pm < second_pm else 100.0
    # the rising crossing between them (near 6 MHz) has the phase of its neighbours
    assert abs(fig["ugf_mhz"] - worst_f) <= 0.02 * worst_f


@pytest.mark.parametrize("first_db,second_db", [(-10.0, -20.0), (-20.0, -10.0)])
def test_worst_of_two_phase_crossings_either_order(tmp_path, first_db, second_db):
    # phase dips through -180 deg near 100 MHz, recovers, dips again near 1 GHz
    freqs = logspace(1e3, 1e10)
    mag = [(1e3, 40), (1e6, 0), (3e7, first_db), (1e8, first_db), (2e8, second_db),
           (2e9, second_db), (1e10, second_db - 10)]
    ph = [(1e3, 0), (1e5, -90), (1e6, -120), (3e7, -170), (1e8, -190), (2e8, -170),
          (5e8, -170), (1e9, -190), (1e10, -190)]
    r = run_script(*write_probe_files(tmp_path, freqs, loop_from(freqs, mag, ph)))
    assert r.returncode == 0, r.stderr
    assert abs(figures(r.stdout)["gain_margin_db"] - 10.0) <= 0.1


def test_sign_matters(tmp_path):
    # positive feedback at DC (T = -1000/...) must not read as a margin
    freqs = logspace(1e3, 1e10)
    T = [-1000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e7)) for f in freqs]
    assert_fails(run_script(*write_probe_files(tmp_path, freqs, T)))


@pytest.mark.parametrize("gain", [0.5, 1e12])
def test_no_crossing_fails(tmp_path, gain):
    # 0.5: never reaches 0 dB; 1e12 with one pole at 1 Hz: still 40 dB at 10 GHz
    freqs = logspace(1e3, 1e10)
    pole = 1e4 if gain < 1 else 1.0
    T = [gain / (1 + 1j * f / pole) for f in freqs]
    assert_fails(run_script(*write_probe_files(tmp_path, freqs, T)))


# ---- bad input must fail --------------------------------------------------------------------

def test_swapped_files_fail(twopole):
    assert_fails(run_script(twopole[1], twopole[0]))


def test_same_file_twice_fails(twopole):
    assert_fails(run_script(twopole[0], twopole[0]))
    assert_fails(run_script(twopole[1], twopole[1]))


def test_missing_file_fails(twopole, tmp_path):
    assert_fails(run_script(twopole[0], tmp_path / "nothing.txt"))
    assert_fails(run_script(tmp_path / "nothing.txt", twopole[1]))
    assert_fails(run_script(env_dir=tmp_path))          # SIGNOFF_DIR without the files
    assert_fails(run_script())                          # no SIGNOFF_DIR, no arguments


def _garble(src, dst, how):
    lines = open(src).read().splitlines(keepends=True)
    if how == "short_row":
        parts = lines[40].split()
        lines[40] = " ".join(parts[:5]) + "\n"
    elif how == "text":
        lines[40] = lines[40].replace("e", "x", 1)
    elif how == "nan":
        parts = lines[40].split()
        parts[3] = "nan"
        lines[40] = " ".join(parts) + "\n"
    elif how == "no_header":
        lines = lines[1:]
    elif how == "empty":
        lines = []
    elif how == "truncated":
        lines = lines[:5]
    elif how == "reordered":
        lines[40], lines[41] = lines[41], lines[40]
    elif how == "wrong_vectors":
        lines[0] = lines[0].replace("i(vi)", "v(vi)")
    open(dst, "w").write("".join(lines))


@pytest.mark.parametrize("how", ["short_row", "text", "nan", "no_header", "empty",
                                 "truncated", "reordered", "wrong_vectors"])
@pytest.mark.parametrize("which", [0, 1])
def test_garbled_file_fails(twopole, tmp_path, how, which):
    files = list(twopole)
    bad = tmp_path / "bad.txt"
    _garble(files[which], bad, how)
    files[which] = bad
    assert_fails(run_script(*files))


def test_different_frequencies_fail(twopole, tmp_path):
    lines = open(twopole[1]).read().splitlines(keepends=True)
    parts = lines[20].split()
    parts[0] = "%.8e" % (float(parts[0]) * 1.01)
    lines[20] = " ".join(parts) + "\n"
    bad = tmp_path / "bad.txt"
    open(bad, "w").write("".join(lines))
    assert_fails(run_script(twopole[0], bad))
