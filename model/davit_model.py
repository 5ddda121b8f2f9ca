#!/usr/bin/env python3
"""davit-delay model: the locked code's error, split into its sources, and the loop law.

Units: times in ps, codes as integers 0..127. The line is the delay d(c) from the
reference receiver's output rp to the arbiter's input a (the eight stages and their output
stage) with the override at code c; it grows with the code. One LSB is the line's mean
step at the corner:
    LSB = (d(127) - d(0)) / 127

The path difference at the arbiter, with the sense channel's sensor delay t_s, from the
block runs alone (each path measured from the bench clock's zero crossing):
    a - b = p(c) - t_s,   p(c) = r_ref + d(c) - (r_sense + w)
r_ref, r_sense  each receiver's delay at its own amplitude (reference 200 mV, sense 100 mV
                peak, behind the bench's 50 ohm), source crossing to its output edge
w               the sense path: the twin stage and its output stage, sp to b
Nothing of it comes from a run of the loop.

The loop law (rtl/davit_logic.sv). At update n the arbiter sees
    e_n = a - b + e_off + e_jit,n + e_rip,n
(folded into one period, -T/2 .. T/2, T = 6250 ps: the arbiter sees only which edge
comes first) and decides late_n = 1 when e_n > 0 (reference edge later). The code moves
    c_{n+1} = sat(c_n + 1 - 2 late_{n-L})
with L = 0 in the built logic (zero update latency; L = 1 is review R2's case). sat holds
0 and 127; the eighth update in a row that pushes against a rail loads 64 instead. The
preset is 64. The error terms:
    e_off    static: the arbiter's own offset (nominal), receiver-pair skew, arbiter offset
             under mismatch, amplitude-to-delay (ps)
    e_jit,n  Gaussian, one independent draw per decision (ps rms, fixed seed)
    e_rip,n  the supply ripple: a 10 MHz square against the 20 MHz update rate changes sign
             from one update to the next, e_rip,n = (-1)^n * slope * ripple_pp / 2

The budget terms, each in LSB:
    quantisation   1 / sqrt(12)
    skew           sqrt(sigma_rx^2 + sigma_pd^2) + |ampm|
    supply         |slope| * range (static), |slope| * ripple_pp / 2 (ripple peak)
    jitter         sqrt(sum_i sigma_i^2): an estimate from .noise at the operating point,
                   since ngspice has no periodic noise analysis and its devices are silent
                   in transient

The model against the transistors: at each of two sensor delays (the bench's, near codes
30 and 100) the model's noise-free mean locked code, c_lo + 1/2 of its two-code cycle,
against the mean of the transistors' last four codes.

Command line (from the project's root):
    python3 -m model.davit_model FILE
FILE holds one `name = number` line for each input of evaluate() (blank lines and lines
starting with # are allowed). A garbled, duplicate, unknown or missing line, or a value
that is not a finite number, ends with a message on stderr, exit status 1 and no figure.
Each output prints as `name = number`, then one `note:` line on the jitter estimate.
"""
import math
import numbers
import re
import sys

import numpy as np

N_CODES = 128
CODE_MAX = 127
CODE_PRESET = 64
N_BITS = 7
PUSHES_TO_RELOAD = 8        # the eighth push in a row against a rail loads the preset
BIT_CODES = tuple(1 << k for k in range(N_BITS))  # 1, 2, 4, ..., 64

# The loop run of evaluate(). With jitter of 0.1 to 2 LSB rms and ripple up to 0.8 LSB peak,
# 200,000 updates hold code_sigma to 0.02 LSB from seed to seed (sigma of the figure over 6
# seeds at most 0.005; tests/test_model.py shows two seeds). 20,000 do not: with ripple near
# or past 0.5 LSB the code hops between limit cycles seldom, and 10 seeds spread 0.03 at
# 0.16 LSB of jitter and 0.7 LSB of ripple. Past 1 LSB of ripple the hops are rarer still
# and the figure spreads more (0.03 over 8 seeds at 0.3 LSB jitter, 1 LSB ripple). The first
# 100 updates (settling from the predicted code) are left out.
N_UPDATES = 200000
SKIP = 100
SEED = 1

JITTER_NOTE = ("err_jitter_est_lsb is an estimate from .noise at the operating point "
               "(ngspice has no periodic noise analysis and its devices are silent in "
               "transient)")

PERIOD_PS = 6250.0          # the bench clock, 160 MHz

# The line's table: measured at code 0, at the low bits' codes 1, 2, 4 and every eighth
# code, 8 .. 120; each other code from the eighth below it and the low bits' weights
# (line_table). 63, 95 and 127 are measured beside it and check it (table_check_lsb).
GRID_STEP = 8
LOW_BIT_CODES = (1, 2, 4)
TABLE_CODES = (0,) + LOW_BIT_CODES + tuple(range(GRID_STEP, CODE_MAX, GRID_STEP))
CHECK_CODES = (63, 95, 127)
LINE_CODES = tuple(sorted(TABLE_CODES + CHECK_CODES))

# The transistors' lock at each sensor delay (model/blocks.py, lock_deck): the override
# holds LOCK_BELOW codes below the model's c_lo, is released, and LOCK_UPDATES updates
# follow; the figure is the mean of the last LOCK_AVERAGED. The walk climbs one code an
# update until it meets the transistors' cycle t, t + 1: with t up to c_lo + 2 it is in
# the cycle by update 5, so updates 5 .. 8 average to t + 1/2 (a model two codes off still
# reads two codes off, and fails the row). Each update of the whole top costs about
# 0.45 min of CPU at ss_cold: the two locks are the model bench's longest runs.
LOCK_BELOW = 3
LOCK_UPDATES = 8
LOCK_AVERAGED = 4
# the called-for code must leave the walk clear of the rails (and their reload to 64)
LOCK_CODE_MIN = LOCK_BELOW + 4
LOCK_CODE_MAX = CODE_MAX - 8
TARGETS = ("lo", "hi")

PREDICT_KEYS = tuple(f"line_ps_c{c}" for c in LINE_CODES) + (
    "rx_ref_ps",
    "rx_sense_ps",
    "twin_ps",
    "offset_nominal_ps",
    "sensor_lo_ps",
    "sensor_hi_ps",
)
INPUT_KEYS = PREDICT_KEYS + (
    "transistor_code_lo",
    "transistor_code_hi",
    "rx_skew_sigma_ps",
    "pd_offset_sigma_ps",
    "ampm_ps",
    "slope_ps_per_mv",
    "ripple_pp_mv",
    "range_mv",
    "jitter_ref_path_ps",
    "jitter_sense_path_ps",
)
OUTPUT_KEYS = (
    "lsb_ps",
    "table_check_lsb",
    "err_quant_lsb",
    "err_skew_lsb",
    "err_skew_rx_lsb",
    "err_skew_pd_lsb",
    "err_ampm_lsb",
    "err_supply_static_lsb",
    "err_supply_ripple_lsb",
    "err_jitter_est_lsb",
    "model_code_lo",
    "model_code_hi",
    "model_crossing_lo",
    "model_crossing_hi",
    "agreement_lo_lsb",
    "agreement_hi_lsb",
    "agreement_lsb",
    "code_sigma_lo_lsb",
    "code_sigma_hi_lsb",
    "code_sigma_lsb",
    "code_sigma_ripple_lsb",
)


# ---- checks on inputs -------------------------------------------------------------------

def _finite(value, name):
    """A real, finite number as float; anything else raises ValueError naming it."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite ({value})")
    return value


def _non_negative(value, name):
    value = _finite(value, name)
    if value < 0:
        raise ValueError(f"{name}: a sigma or a size cannot be negative ({value})")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name}: must be positive ({value})")
    return value


def _count(value, name, lowest):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < lowest:
        raise ValueError(f"{name}: an integer of at least {lowest} is needed ({value!r})")
    return int(value)


def _table(table_ps):
    """The 128-entry line as a float array; its span must be positive (a - b grows)."""
    table = np.asarray(table_ps, dtype=float)
    if table.shape != (N_CODES,):
        raise ValueError(f"table: {N_CODES} delays needed, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("table: a delay is not finite")
    if table[CODE_MAX] <= table[0]:
        raise ValueError("table: a - b must grow with the code "
                         f"(line(127) = {table[CODE_MAX]} ps, line(0) = {table[0]} ps)")
    return table


# ---- the line -----------------------------------------------------------------------------

def line_table(delays_by_code):
    """The line at every code from its delays measured at code 0, the low bits' codes
    1, 2, 4 and every eighth code 8 .. 120 (TABLE_CODES):
        d(8m + r) = d(8m) + sum_k b_k(r) w_k,   w_k = d(2^k) - d(0),   k = 0, 1, 2
    (b_k(r) is bit k of r). At the measured codes the table is the measurement; between
    them each low bit adds its weight from code 0. Codes not in TABLE_CODES (the checks
    63, 95, 127) are left for table_check_lsb. Returns an array of 128 delays (ps)."""
    missing = [c for c in TABLE_CODES if c not in delays_by_code]
    if missing:
        raise ValueError(f"delays_by_code: no delay at code(s) {missing}")
    d = {c: _finite(delays_by_code[c], f"delay at code {c}") for c in TABLE_CODES}
    grid = (0,) + TABLE_CODES[1 + len(LOW_BIT_CODES):]
    for lo, hi in zip(grid, grid[1:]):
        if d[hi] <= d[lo]:
            raise ValueError(f"the line does not grow from code {lo} ({d[lo]} ps) to "
                             f"code {hi} ({d[hi]} ps)")
    weights = [d[c] - d[0] for c in LOW_BIT_CODES]
    table = np.empty(N_CODES)
    for code in range(N_CODES):
        base = code - code % GRID_STEP
        table[code] = d[base] + sum(w for k, w in enumerate(weights) if (code >> k) & 1)
    return table


def lsb_ps(line):
    """One LSB, the line's mean step:
        LSB = (d(127) - d(0)) / 127
    line: the 128-entry table, or the measured delays by code (needs 0 and 127)."""
    try:
        d0, d127 = line[0], line[CODE_MAX]
    except (KeyError, IndexError) as err:
        raise ValueError(f"lsb_ps: the line needs codes 0 and 127 ({err!r} missing)") from None
    d0 = _finite(d0, "delay at code 0")
    d127 = _finite(d127, "delay at code 127")
    if d127 <= d0:
        raise ValueError(f"lsb_ps: a - b must grow with the code (d(127) = {d127} ps, "
                         f"d(0) = {d0} ps)")
    return (d127 - d0) / CODE_MAX


def table_check_lsb(table, delays_by_code):
    """The table's error at each measured code, in LSB of the measured line:
        err(c) = (table(c) - d_meas(c)) / LSB_meas
    The table's own codes read zero by construction; 63, 95 and 127 test the low bits'
    superposition on the eighth below them. Returns the signed error of largest magnitude
    (the first such code on a tie)."""
    table = _table(table)
    lsb = lsb_ps(delays_by_code)
    worst = 0.0
    for code in sorted(delays_by_code):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) \
                or not 0 <= code <= CODE_MAX:
            raise ValueError(f"delays_by_code: {code!r} is not a code 0..127")
        err = (table[code] - _finite(delays_by_code[code], f"delay at code {code}")) / lsb
        if abs(err) > abs(worst):
            worst = err
    return float(worst)


def path_table(line, rx_ref_ps, rx_sense_ps, twin_ps):
    """a - b at the arbiter with the sensor at zero delay, at every code:
        p(c) = r_ref + d(c) - (r_sense + w)
    line: the 128-entry table d(c); r_ref, r_sense each receiver's delay from the bench
    clock's crossing at its amplitude; w the sense path from sp to b."""
    line = _table(line)
    return line + (_finite(rx_ref_ps, "rx_ref_ps")
                   - _finite(rx_sense_ps, "rx_sense_ps") - _finite(twin_ps, "twin_ps"))


def fold_sensor(path_ps, sensor_ps, period_ps=PERIOD_PS):
    """The sensor delay as the arbiter sees it: the arbiter compares edges inside one
    period, so t_s and t_s + k T are the same sensor. Returns t_b = t_s + k T with the
    whole k that puts p(c) - t_b inside -T/2 .. T/2 at the line's middle (p(0) and
    p(127) averaged); raises when p(c) - t_b leaves -T/2 .. T/2 anywhere on the line
    (a second lock, false, inside the span)."""
    path = _table(path_ps)
    t_s = _finite(sensor_ps, "sensor delay")
    period = _positive(period_ps, "period_ps")
    middle = 0.5 * (path[0] + path[CODE_MAX])
    t_b = t_s + period * round((middle - t_s) / period)
    e = path - t_b
    if e.min() <= -period / 2 or e.max() >= period / 2:
        raise ValueError(f"a - b spans {e.min():.1f} to {e.max():.1f} ps against the sensor "
                         f"delay {t_s} ps: more than half a period each side")
    return float(t_b)


def crossing_code(table_ps, t_b_ps, offset_ps=0.0):
    """Where e(c) = table(c) - t_b + offset crosses zero between the codes of the lock's
    two-code cycle (predicted_lock_code: e(c_lo) <= 0 < e(c_lo + 1)), by straight-line
    interpolation:
        c* = c_lo + (0 - e(c_lo)) / (e(c_lo + 1) - e(c_lo))
    A figure beside the lock (c_lo + 1/2), not the loop's mean."""
    table = _table(table_ps)
    c_lo = int(predicted_lock_code(table, t_b_ps, offset_ps) - 0.5)
    e = table - _finite(t_b_ps, "t_b_ps") + _finite(offset_ps, "offset_ps")
    return float(c_lo + (0.0 - e[c_lo]) / (e[c_lo + 1] - e[c_lo]))


# ---- the budget terms ---------------------------------------------------------------------

def quantisation_lsb():
    """A uniform error over one whole code: sigma = 1 / sqrt(12) LSB."""
    return 1.0 / math.sqrt(12.0)


def skew_term_lsb(rx_skew_sigma_ps, pd_offset_sigma_ps, ampm_ps, lsb):
    """The static offset at the arbiter, in LSB. Receiver-pair skew and arbiter offset are
    independent mismatch draws and add in rms; amplitude-to-delay is systematic and adds
    linearly:
        rx = sigma_rx / LSB,  pd = sigma_pd / LSB,  ampm = ampm / LSB (signed)
        total = sqrt(rx^2 + pd^2) + |ampm|
    Returns a dict with rx, pd, ampm and total."""
    lsb = _positive(lsb, "lsb")
    rx = _non_negative(rx_skew_sigma_ps, "rx_skew_sigma_ps") / lsb
    pd = _non_negative(pd_offset_sigma_ps, "pd_offset_sigma_ps") / lsb
    ampm = _finite(ampm_ps, "ampm_ps") / lsb
    return {"rx": rx, "pd": pd, "ampm": ampm, "total": math.hypot(rx, pd) + abs(ampm)}


def supply_terms_lsb(slope_ps_per_mv, ripple_pp_mv, range_mv, lsb):
    """The supply's share of the code error, in LSB, from the slope of a - b (ps/mV):
        static = |slope| * range / LSB          (the code's shift over the supply range)
        ripple = |slope| * ripple_pp / 2 / LSB  (the square's peak at each decision)
    Returns a dict with static and ripple."""
    slope = abs(_finite(slope_ps_per_mv, "slope_ps_per_mv"))
    lsb = _positive(lsb, "lsb")
    return {"static": slope * _non_negative(range_mv, "range_mv") / lsb,
            "ripple": slope * _non_negative(ripple_pp_mv, "ripple_pp_mv") / 2.0 / lsb}


def jitter_term_lsb(path_jitter_ps_rms, lsb):
    """The decision jitter of independent paths, in LSB:
        jitter = sqrt(sum_i sigma_i^2) / LSB
    An estimate from .noise at the operating point: ngspice has no periodic noise analysis
    and its devices are silent in transient, so no transient run shows this term."""
    lsb = _positive(lsb, "lsb")
    sigmas = list(path_jitter_ps_rms)
    if not sigmas:
        raise ValueError("path_jitter_ps_rms: no path given")
    total = math.sqrt(sum(_non_negative(s, "path jitter") ** 2 for s in sigmas))
    return total / lsb


# ---- the loop ----------------------------------------------------------------------------

def run_loop(table_ps, t_b_ps, n_updates, start_code=CODE_PRESET, offset_ps=0.0,
             jitter_ps=0.0, ripple_ps=0.0, latency=0, seed=SEED):
    """The accumulator's law, update by update. Decision n is made at code c_n:
        e_n    = table(c_n) - t_b + offset + jitter * N(0,1)_n + ripple * (-1)^n
        late_n = 1 if e_n > 0 else 0
        c_{n+1} = sat(c_n + 1 - 2 late_{n-L})
    L = latency (0: the built logic; 1: review R2's case); the first L updates use
    late_0. sat holds 0 and 127; the eighth update in a row that pushes against a rail
    loads 64. The Gaussian draws come from numpy's default_rng(seed).
    Returns the codes after each update (n_updates integers)."""
    table = _table(table_ps).tolist()
    t_b = _finite(t_b_ps, "t_b_ps")
    n_updates = _count(n_updates, "n_updates", 1)
    start_code = _count(start_code, "start_code", 0)
    if start_code > CODE_MAX:
        raise ValueError(f"start_code: {start_code} is not a code 0..127")
    offset = _finite(offset_ps, "offset_ps")
    jitter = _non_negative(jitter_ps, "jitter_ps")
    ripple = _finite(ripple_ps, "ripple_ps")
    latency = _count(latency, "latency", 0)
    seed = _count(seed, "seed", 0)

    noise = (np.random.default_rng(seed).standard_normal(n_updates) * jitter).tolist()
    codes = np.empty(n_updates, dtype=int)
    late = []
    code, pushes = start_code, 0
    for n in range(n_updates):
        rip = ripple if n % 2 == 0 else -ripple
        late.append(table[code] - t_b + offset + noise[n] + rip > 0)
        dec = late[n - latency] if n >= latency else late[0]
        if (dec and code == 0) or (not dec and code == CODE_MAX):
            pushes += 1
            if pushes == PUSHES_TO_RELOAD:
                code, pushes = CODE_PRESET, 0
        else:
            code, pushes = code + (-1 if dec else 1), 0
        codes[n] = code
    return codes


def locked_stats(codes, skip):
    """Mean and standard deviation (population) of the codes after the first `skip`:
        mean = (1/N) sum c_n,   sigma = sqrt((1/N) sum (c_n - mean)^2),   n >= skip"""
    codes = np.asarray(codes, dtype=float)
    skip = _count(skip, "skip", 0)
    if codes.ndim != 1 or codes.size - skip < 2:
        raise ValueError(f"locked_stats: {codes.size} codes leave fewer than 2 after "
                         f"skipping {skip}")
    kept = codes[skip:]
    return float(kept.mean()), float(kept.std())


def predicted_lock_code(table_ps, t_b_ps, offset_ps=0.0):
    """The noise-free locked mean. With e(c) = table(c) - t_b + offset the law cycles over
    the two codes c_lo, c_lo + 1 with e(c_lo) <= 0 < e(c_lo + 1), and the mean is
        c_lock = c_lo + 1/2
    From the preset the loop meets the nearest such pair: climbing when e(64) <= 0, c_lo + 1
    is the first code above 64 with e > 0; falling, c_lo is the first code below 64 with
    e <= 0. A target that no code reaches pins the loop at a rail and raises."""
    table = _table(table_ps)
    e = table - _finite(t_b_ps, "t_b_ps") + _finite(offset_ps, "offset_ps")
    if e[CODE_PRESET] <= 0:
        above = np.nonzero(e[CODE_PRESET + 1:] > 0)[0]
        if above.size == 0:
            raise ValueError("the target lies beyond code 127: the loop pins at the rail")
        c_lo = CODE_PRESET + above[0]
    else:
        below = np.nonzero(e[:CODE_PRESET] <= 0)[0]
        if below.size == 0:
            raise ValueError("the target lies below code 0: the loop pins at the rail")
        c_lo = below[-1]
    return float(c_lo) + 0.5


def code_sigma_lsb(table_ps, t_b_ps, offset_ps=0.0, jitter_ps=0.0, ripple_ps=0.0,
                   latency=0, n_updates=N_UPDATES, skip=SKIP, seed=SEED):
    """Locked-code standard deviation (LSB = codes) of run_loop from the predicted lock
    (start at c_lo = predicted_lock_code - 1/2), the first `skip` updates left out."""
    start = int(predicted_lock_code(table_ps, t_b_ps, offset_ps) - 0.5)
    codes = run_loop(table_ps, t_b_ps, n_updates, start_code=start, offset_ps=offset_ps,
                     jitter_ps=jitter_ps, ripple_ps=ripple_ps, latency=latency, seed=seed)
    return locked_stats(codes, skip)[1]


# ---- the entry points --------------------------------------------------------------------

def _checked(figures, keys):
    """figures as a dict of finite floats over keys; an unknown, missing, non-finite or
    non-numeric input raises ValueError naming it."""
    if not isinstance(figures, dict):
        raise ValueError(f"figures: a dict of inputs is needed, got {type(figures).__name__}")
    unknown = sorted(set(figures) - set(INPUT_KEYS))
    if unknown:
        raise ValueError(f"unknown input(s): {', '.join(map(str, unknown))}")
    for key in keys:
        if key not in figures:
            raise ValueError(f"{key}: missing")
    return {key: _finite(figures[key], key) for key in keys}


def line_model(figures):
    """The line's table and the path difference from the block runs (PREDICT_KEYS):
    line_table from the measured codes, its check at 63, 95, 127, the LSB from the
    measured 0 and 127, and path_table. Returns (path[128], lsb, table_check)."""
    f = _checked(figures, PREDICT_KEYS)
    measured = {c: f[f"line_ps_c{c}"] for c in LINE_CODES}
    lsb = lsb_ps(measured)
    table = line_table(measured)
    check = table_check_lsb(table, measured)
    path = path_table(table, f["rx_ref_ps"], f["rx_sense_ps"], f["twin_ps"])
    return path, lsb, check


def predict_locks(figures):
    """The model's lock at each of the bench's two sensor delays, from the block runs
    alone (PREDICT_KEYS; nothing from a run of the loop). For target lo and hi:
      t_b          fold_sensor(p, sensor delay)
      model_code   the noise-free mean locked code with the arbiter's nominal offset,
                   c_lo + 1/2 (predicted_lock_code): the transistor loop in ngspice has no
                   noise, no mismatch and a quiet supply
      crossing     crossing_code, the interpolated zero of e (not a row)
      start_code   c_lo - LOCK_BELOW, where the bench's override holds the transistors
    A called-for code outside LOCK_CODE_MIN .. LOCK_CODE_MAX raises: the bench's walk
    would reach a rail. Returns {target: {t_b, model_code, crossing, start_code}}."""
    f = _checked(figures, PREDICT_KEYS)
    path, _, _ = line_model(figures)
    out = {}
    for target in TARGETS:
        t_b = fold_sensor(path, f[f"sensor_{target}_ps"])
        code = predicted_lock_code(path, t_b, f["offset_nominal_ps"])
        if not LOCK_CODE_MIN <= code <= LOCK_CODE_MAX:
            raise ValueError(f"sensor_{target}_ps: the model's lock {code} is outside "
                             f"{LOCK_CODE_MIN} .. {LOCK_CODE_MAX}, too near a rail for the "
                             "bench's walk")
        out[target] = {"t_b": t_b, "model_code": code,
                       "crossing": crossing_code(path, t_b, f["offset_nominal_ps"]),
                       "start_code": int(code - 0.5) - LOCK_BELOW}
    return out


def evaluate(figures, seed=SEED):
    """The model's figures at one corner from its block runs and the transistors' locks.

    Inputs (every key of INPUT_KEYS, each a finite number; a missing, unknown, non-finite or
    non-numeric one raises ValueError naming it):
      line_ps_cN       the line rp to a (ps) with the override at code N, N in LINE_CODES;
                       grows with N
      rx_ref_ps, rx_sense_ps, twin_ps   the receivers' delays at their amplitudes and the
                       sense path (path_table)
      offset_nominal_ps   the nominal arbiter's own static offset in e (it decides late
                       when a - b > -offset_pd, so e_off,nom = +offset_pd)
      sensor_lo_ps, sensor_hi_ps   the bench's two sensor delays (constants of the bench)
      transistor_code_lo, transistor_code_hi   the transistors' mean locked code at each
      rx_skew_sigma_ps, pd_offset_sigma_ps   mismatch sigmas of receiver-pair skew and
                       arbiter offset; ampm_ps the shift of a - b with the sense amplitude
      slope_ps_per_mv  supply slope of a - b; ripple_pp_mv the square's peak to peak;
                       range_mv the supply range of the static row
      jitter_ref_path_ps, jitter_sense_path_ps   rms jitter of each path, from .noise

    The line: line_table, checked at 63, 95 and 127 (table_check_lsb); LSB from the
    measured codes 0 and 127. The lock: predict_locks at each sensor delay.
      agreement_T_lsb  |model_code_T - transistor_code_T|, T = lo, hi
      agreement_lsb    the larger of the two (the row)
    The loop: N_UPDATES (200,000) updates from the predicted code, the first SKIP (100) left
    out, seed fixed, jitter = sqrt(jitter_ref^2 + jitter_sense^2) per decision,
    ripple = slope * ripple_pp / 2 alternating by update.
      code_sigma_T_lsb  the locked code's sigma at sensor delay T on a quiet supply: dither
                       and jitter, with the static offset at its one-sigma value, e_off =
                       e_off,nom + (sqrt(sigma_rx^2 + sigma_pd^2) + |ampm|), the sigmas and
                       ampm in ps (err_skew_lsb * LSB)
      code_sigma_lsb   the larger of the two (the specification's row: the locked code's
                       standard deviation with the dither included)
      code_sigma_ripple_lsb   the larger of the two with the supply ripple's square added
                       (the ripple row's stress, 50 mV pp at 10 MHz): printed beside the row
    err_jitter_est_lsb is an estimate from .noise at the operating point (ngspice has no
    periodic noise analysis and its devices are silent in transient).
    Returns a dict of OUTPUT_KEYS, each a float."""
    f = _checked(figures, INPUT_KEYS)
    path, lsb, check = line_model(figures)
    locks = predict_locks(figures)

    skew = skew_term_lsb(f["rx_skew_sigma_ps"], f["pd_offset_sigma_ps"], f["ampm_ps"], lsb)
    supply = supply_terms_lsb(f["slope_ps_per_mv"], f["ripple_pp_mv"], f["range_mv"], lsb)
    jitter_lsb = jitter_term_lsb([f["jitter_ref_path_ps"], f["jitter_sense_path_ps"]], lsb)
    jitter_ps = math.hypot(f["jitter_ref_path_ps"], f["jitter_sense_path_ps"])
    ripple_ps = f["slope_ps_per_mv"] * f["ripple_pp_mv"] / 2.0
    offset_ps = f["offset_nominal_ps"] + skew["total"] * lsb

    out = {
        "lsb_ps": lsb,
        "table_check_lsb": check,
        "err_quant_lsb": quantisation_lsb(),
        "err_skew_lsb": skew["total"],
        "err_skew_rx_lsb": skew["rx"],
        "err_skew_pd_lsb": skew["pd"],
        "err_ampm_lsb": skew["ampm"],
        "err_supply_static_lsb": supply["static"],
        "err_supply_ripple_lsb": supply["ripple"],
        "err_jitter_est_lsb": jitter_lsb,
    }
    ripple_sigmas = []
    for target in TARGETS:
        lock = locks[target]
        transistor = f[f"transistor_code_{target}"]
        if not 0 <= transistor <= CODE_MAX:
            raise ValueError(f"transistor_code_{target}: {transistor} is not a code 0..127")
        out[f"model_code_{target}"] = lock["model_code"]
        out[f"model_crossing_{target}"] = lock["crossing"]
        out[f"agreement_{target}_lsb"] = abs(lock["model_code"] - transistor)
        out[f"code_sigma_{target}_lsb"] = code_sigma_lsb(
            path, lock["t_b"], offset_ps=offset_ps, jitter_ps=jitter_ps, seed=seed)
        ripple_sigmas.append(code_sigma_lsb(path, lock["t_b"], offset_ps=offset_ps,
                                            jitter_ps=jitter_ps, ripple_ps=ripple_ps,
                                            seed=seed))
    out["agreement_lsb"] = max(out["agreement_lo_lsb"], out["agreement_hi_lsb"])
    out["code_sigma_lsb"] = max(out["code_sigma_lo_lsb"], out["code_sigma_hi_lsb"])
    out["code_sigma_ripple_lsb"] = max(ripple_sigmas)
    return {key: float(out[key]) for key in OUTPUT_KEYS}


# ---- the command line --------------------------------------------------------------------

_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


def read_inputs(path):
    """`name = number` lines of FILE as a dict. Blank lines and # comments pass; a garbled,
    duplicate or unknown line, or a value that is not a finite number, raises ValueError."""
    out = {}
    with open(path) as fh:
        for num, raw in enumerate(fh, 1):
            line = raw.strip()
            if not line or line.startswith("#"):
                continue
            m = _LINE.fullmatch(line)
            if not m:
                raise ValueError(f"{path}:{num}: not `name = number`: {line!r}")
            name, text = m.groups()
            if name not in INPUT_KEYS:
                raise ValueError(f"{path}:{num}: unknown name {name}")
            if name in out:
                raise ValueError(f"{path}:{num}: {name} given twice")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{num}: {name}: not a number ({text!r})") from None
            out[name] = _finite(value, f"{path}:{num}: {name}")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.davit_model FILE", file=sys.stderr)
        return 1
    try:
        out = evaluate(read_inputs(argv[1]))
    except (OSError, ValueError) as err:
        print(f"davit_model: {err}", file=sys.stderr)
        return 1
    for key in OUTPUT_KEYS:
        print(f"{key} = {out[key]:.6g}")
    print(f"note: {JITTER_NOTE}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
