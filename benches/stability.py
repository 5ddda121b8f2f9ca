#!/usr/bin/env python3
"""Loop gain and margins from a double injection (Middlebrook's method, in Tian's form).

A deck breaks the loop at one wire: node L on one side, node R on the other, with
  Vi R L dc 0 ac e      (series voltage: v(R) - v(L) = e; ngspice's i(Vi) flows from R
                         through the source to L)
  Ii 0 L dc 0 ac j      (shunt current j into L)
and runs two AC analyses: (1) e = 1, j = 0; (2) e = 0, j = 1. Each is written with
wrdata (wr_singlescale, wr_vecnames) as: frequency, v(L), v(R), i(Vi), each complex value
as a real and an imaginary column. Every load stays in place.

With Tv = -v(L)/v(R) from run 1 and Ti = (1 + i)/(-i) from run 2 (the current into L's
side over the current into R's side), the loop gain is
  T = (Tv * Ti - 1) / (Tv + Ti + 2)
which for a unilateral loop equals y12 / (y11 + y22) of the two-port seen at the break,
whatever the impedances on either side. T is positive at DC for negative feedback.

Printed: phase_margin_deg (180 + phase of T, the least over every 0 dB crossing),
ugf_mhz (the crossing that gave it), gain_margin_db (-20 log10 |T|, the least over every
crossing of the negative real axis; if the phase never gets there inside the sweep, the
value at the last frequency, a lower bound, with a note).

Usage: stability.py [NAME | VINJ IINJ]; with NAME (a word) it reads NAME_vinj.txt and
NAME_iinj.txt in $SIGNOFF_DIR (the run folder), without arguments replica_vinj.txt and
replica_iinj.txt there (bench replica; bench booster gives NAME booster). Any missing,
garbled or swapped file, a loop gain that is negative at the lowest frequency, or one
that never crosses 0 dB ends with a message on stderr, exit status 1 and no figure.
"""
import cmath
import math
import os
import re
import sys

MIN_ROWS = 10


class MeasureError(Exception):
    pass


def read_injection(path):
    """Read one wrdata file; return (freqs, vL, vR, i) as lists, and the vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    head = lines[0]
    if len(head) != 7 or head[0] != "frequency":
        raise MeasureError(f"{path}: header is not 'frequency' and three complex vectors")
    names = (head[1], head[3], head[5])
    if head[1] != head[2] or head[3] != head[4] or head[5] != head[6]:
        raise MeasureError(f"{path}: header columns do not pair up")
    if not (names[0].lower().startswith("v(") and names[1].lower().startswith("v(")
            and names[2].lower().startswith("i(")):
        raise MeasureError(f"{path}: vectors must be v(L) v(R) i(probe), got {names}")
    f, vl, vr, ii = [], [], [], []
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != 7:
            raise MeasureError(f"{path}: line {n} has {len(row)} columns, not 7")
        try:
            x = [float(v) for v in row]
        except ValueError:
            raise MeasureError(f"{path}: line {n} is not numeric") from None
        if not all(math.isfinite(v) for v in x):
            raise MeasureError(f"{path}: line {n} is not finite")
        if x[0] <= 0 or (f and x[0] <= f[-1]):
            raise MeasureError(f"{path}: frequencies not positive and increasing at line {n}")
        f.append(x[0])
        vl.append(complex(x[1], x[2]))
        vr.append(complex(x[3], x[4]))
        ii.append(complex(x[5], x[6]))
    if len(f) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(f)} frequencies")
    return f, vl, vr, ii, names


def loop_gain(vinj_path, iinj_path):
    """Return (freqs, T) from the voltage-injection and current-injection files."""
    f1, vl1, vr1, i1, n1 = read_injection(vinj_path)
    f2, vl2, vr2, i2, n2 = read_injection(iinj_path)
    if n1 != n2:
        raise MeasureError(f"the two files hold different vectors: {n1} and {n2}")
    if len(f1) != len(f2) or any(abs(a - b) > 1e-9 * a for a, b in zip(f1, f2)):
        raise MeasureError("the two files are not on the same frequencies")
    # Each file must show its own injection: run 1 a 1 V series source, run 2 none.
    for k in range(len(f1)):
        scale = max(1.0, abs(vl1[k]), abs(vr1[k]))
        if abs(vr1[k] - vl1[k] - 1.0) > 1e-5 * scale:
            raise MeasureError(f"{vinj_path}: v(R) - v(L) is not the 1 V injection at "
                               f"{f1[k]:.4g} Hz (files swapped, or not a voltage injection)")
        scale = max(1e-30, abs(vl2[k]), abs(vr2[k]))
        if abs(vr2[k] - vl2[k]) > 1e-6 * scale:
            raise MeasureError(f"{iinj_path}: v(R) differs from v(L) at {f2[k]:.4g} Hz "
                               "(files swapped, or not a current injection)")
    T = []
    for k in range(len(f1)):
        if vr1[k] == 0 or i2[k] == 0:
            raise MeasureError(f"zero v(R) or i at {f1[k]:.4g} Hz: no loop through the probe")
        tv = -vl1[k] / vr1[k]
        ti = (1.0 + i2[k]) / (-i2[k])
        den = tv + ti + 2.0
        if den == 0:
            raise MeasureError(f"singular loop gain at {f1[k]:.4g} Hz")
        T.append((tv * ti - 1.0) / den)
    return f1, T


def unwrapped_phase_deg(T):
    ph = [math.degrees(cmath.phase(T[0]))]
    for t in T[1:]:
        p = math.degrees(cmath.phase(t))
        p += 360.0 * round((ph[-1] - p) / 360.0)
        ph.append(p)
    return ph


def _interp(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def margins(f, T):
    """Return (phase_margin_deg, ugf_hz, gain_margin_db, gm_found) of loop gain T(f)."""
    if len(f) != len(T) or len(f) < 2:
        raise MeasureError("too few points")
    mag = [20.0 * math.log10(abs(t)) if t != 0 else -400.0 for t in T]
    ph = unwrapped_phase_deg(T)
    if abs(ph[0]) >= 90.0:
        raise MeasureError(f"loop gain phase is {ph[0]:.1f} deg at {f[0]:.4g} Hz: "
                           "positive feedback (or a sign error in the probe)")
    lf = [math.log10(x) for x in f]
    pms = []
    for k in range(1, len(f)):
        if (mag[k - 1] > 0.0) != (mag[k] > 0.0):
            x = _interp(mag[k - 1], mag[k], lf[k - 1], lf[k], 0.0)
            p = _interp(lf[k - 1], lf[k], ph[k - 1], ph[k], x)
            pms.append((180.0 + p, 10.0 ** x))
    if not pms:
        raise MeasureError("the loop gain never crosses 0 dB inside the sweep "
                           f"({mag[0]:.1f} dB at {f[0]:.4g} Hz, {mag[-1]:.1f} dB at {f[-1]:.4g} Hz)")
    pm, fu = min(pms)
    gms = []
    for k in range(1, len(f)):
        # crossings of the negative real axis: phase through -180 + 360 n
        a = math.floor((ph[k - 1] + 180.0) / 360.0)
        b = math.floor((ph[k] + 180.0) / 360.0)
        if a != b:
            target = -180.0 + 360.0 * max(a, b)
            x = _interp(ph[k - 1], ph[k], lf[k - 1], lf[k], target)
            m = _interp(lf[k - 1], lf[k], mag[k - 1], mag[k], x)
            gms.append(-m)
    if gms:
        return pm, fu, min(gms), True
    return pm, fu, -mag[-1], False


def main(argv):
    if len(argv) == 3:
        vinj, iinj = argv[1], argv[2]
    elif len(argv) <= 2:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("stability.py: no files given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        name = argv[1] if len(argv) == 2 else "replica"
        if not re.fullmatch(r"\w+", name):
            print(f"stability.py: {name!r} is not a run name", file=sys.stderr)
            return 1
        vinj = os.path.join(d, f"{name}_vinj.txt")
        iinj = os.path.join(d, f"{name}_iinj.txt")
    else:
        print("usage: stability.py [NAME | VINJ IINJ]", file=sys.stderr)
        return 1
    try:
        f, T = loop_gain(vinj, iinj)
        pm, fu, gm, gm_found = margins(f, T)
    except MeasureError as e:
        print(f"stability.py: {e}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {pm:.3f}")
    print(f"gain_margin_db = {gm:.3f}")
    print(f"ugf_mhz = {fu / 1e6:.4f}")
    if not gm_found:
        print(f"note: the phase never reaches -180 deg up to {f[-1]:.4g} Hz; "
              "gain_margin_db is a lower bound, |T| at the last frequency")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
