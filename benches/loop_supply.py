"""Bench `loop_supply`: the mean locked code over the supply range at typical, at several
fixed sensor delays across the line's span.

The specification's row: "Mean locked code moves at most 3 LSB over the supply range at
typical, on transistors", with the sensor "set so that lock falls inside the line's span":
the row holds at every sensor delay inside the span, so the bench locks the whole top at
each delay of SENSOR_PS (constants in ps, not calibrated on the transistors), at 1.08 V
and at 1.32 V, and the figure is the largest move over the delays. The delays call for
codes across the span at 1.2 V, two of the three in the line's top quarter, where the
supply term of a - b is largest and where the small steps of codes 113-117 let a few ps
move the lock by more than one code.

Run by signoff as a command bench (signoff/davit.toml), at tt only (the row's corners),
from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. One deck
a delay and supply (lane_deck): the whole top as the loop benches run it
(lib/davit_bench.inc, the logic's d_cosim view, KLU with rshunt, largest step 50 ps), the
supply set by alterparam; lib/lock_start.ctl finds where that condition locks from the
override at the delay's start code (and once more from there when the first estimate is
more than one code away); the run then starts with the override at that code, released
at TREL_NS, and N_UPD updates follow; lib/lock_mean.ctl takes the mean of the four
updates where the code dithers (a run still walking, or spanning more than two codes,
stops the deck). LANES decks run at once, one ngspice thread each.

The figure: code_shift_lsb = the largest |mean at 1.32 V - mean at 1.08 V| over the
delays (codes, so LSB); worst_tsense_ps is the delay where it falls, worst_code its mean
code. Beside it, for each delay D (ps): code_1v08_tD, code_1v32_tD and shift_lsb_tD. The
figure at 1.2 V is not taken: the row reads the two ends of the range. A deck that fails,
a mean not printed once per deck, or a lock within RAIL_MARGIN codes of either end of the
line (where the loop cannot follow the supply) exits non-zero with no figure.
"""
from __future__ import annotations

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

SUPPLIES = (1.08, 1.32)   # the specification's supply range
# The sensor delays (ps) and the code each calls for at 1.2 V, tt (the start of its
# lock_start search; the figure does not depend on it). Chosen on revision 4 from a scratch
# run of lib/lock_start.ctl at 1.2 V, tt, at codes 30 to 124 (2026-12-23 21:43: 1797, 2429,
# 3074, 3253, 3351, 3428, 3493 ps for codes 30, 64, 100, 110, 116, 120, 124), so that they
# call for codes 36, 115 (inside the small steps of codes 113-117) and 122; the locks at
# 1.08 and 1.32 V stay at least two codes from code 127. A fourth, 3075 ps (code 100), read
# 1.5 codes in the clean-clone CI run of 2026-12-24 00:21-00:56 against 2 at 3335 and
# 3460 ps, and was dropped for CPU (doc/budgets.md).
SENSOR_PS = {
    1910.0: 36,
    3335.0: 115,
    3460.0: 122,
}
LSB_GUESS_PS = 18.4   # the line's step at tt, for lock_start's first estimate only
TREL_NS = 15.0        # the override's release: two clock periods after the clock runs
N_UPD = 4             # updates after the release: lock_mean averages four
STEP_PS = 50          # the largest transient step, as in the other loop benches
RAIL_MARGIN = 1.5     # a mean closer than this to code 0 or 127 is refused
LANES = 3             # three decks at once: two rounds (two at a time ran 9.7 min in CI)

MEAN = re.compile(r"^(t\d+ vdd \d\.\d+): mean locked code (" + blocks.NUMBER + r") \(updates",
                  re.M)


class BenchError(RuntimeError):
    """A lane that failed, or an output that does not give one mean per deck."""


def cond_name(tsense_ps: float, vdd: float) -> str:
    """The condition's name in the deck's lines, e.g. 't3520 vdd 1.08' (lower case:
    ngspice lowers the case of what `set` holds)."""
    return f"t{tsense_ps:.0f} vdd {vdd:.2f}"


def lane_deck(tsense_ps: float, vdd: float, guess: int) -> tuple[str, list[str]]:
    """Title and body lines of the deck for one delay and supply (after the corner's
    header and the cells, blocks.compose)."""
    if not 1 <= guess <= 126:
        raise BenchError(f"start code {guess} is not 1..126")
    cond = cond_name(tsense_ps, vdd)
    stop_ns = TREL_NS + (N_UPD + 0.5) * 8 * blocks.PERIOD_NS + 2
    lib = f"{ROOT}/benches/lib"
    body = [
        f"* The sensor at {tsense_ps:g} ps, vdd {vdd:g} V: the lock found from code {guess}",
        f"* (lib/lock_start.ctl), then the override there until {TREL_NS:g} ns and {N_UPD}",
        "* updates; the mean where the code dithers (lib/lock_mean.ctl).",
        "Vdd vdd 0 {vdd}",
        f".include {lib}/davit_bench.inc",
        f".include {lib}/override_code.inc",
        f".include {blocks.LOGIC}",
        f".param ovr=1 ocode={guess} tsense={tsense_ps * 1e-12:g} trel={TREL_NS:g}n",
        ".option klu rshunt=1e12",
        ".save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(upd) v(code0) v(code1) v(code2)"
        " v(code3) v(code4) v(code5) v(code6)",
        ".control",
        f"alterparam vdd={vdd:g}",
        f"set tstep = {STEP_PS}p",
        f"set cond = \"{cond}\"",
        f"set lsb = {LSB_GUESS_PS * 1e-12:g}",
        f"set pcode = {guess}",
        f"alterparam ocode={guess}",
        "reset",
        f".include {lib}/lock_start.ctl",
        "let ls_far = abs($start - $pcode)",
        "if ls_far > 1",
        "  set pcode = $start",
        "  alterparam ocode=$start",
        "  reset",
        f"  .include {lib}/lock_start.ctl",
        "end",
        "alterparam ocode=$start",
        "reset",
        f"tran $tstep {stop_ns:g}n",
        f"set nupd = {N_UPD}",
        f"set tfrom = {TREL_NS:g}e-9",
        f".include {lib}/read_codes.ctl",
        f".include {lib}/lock_mean.ctl",
        ".endc",
        ".end",
    ]
    return f"loop_supply: the loop's lock at {tsense_ps:g} ps and {vdd:g} V", body


def read_mean(text: str, tsense_ps: float, vdd: float) -> float:
    """The mean that lib/lock_mean.ctl printed for this condition: exactly one line, of
    this condition; anything else raises BenchError."""
    hits = MEAN.findall(text)
    want = cond_name(tsense_ps, vdd)
    if len(hits) != 1 or hits[0][0] != want:
        raise BenchError(f"{want}: expected one mean of this condition, found {hits}")
    mean = float(hits[0][1])
    if not 0 <= mean <= 127:
        raise BenchError(f"{want}: mean {mean} is not a code")
    return mean


def shifts(means: dict[float, dict[float, float]]) -> dict[float, float]:
    """|mean at the top supply - mean at the bottom| for each delay; each delay must
    have a mean at both ends of SUPPLIES, inside RAIL_MARGIN of neither end of the line."""
    if not means:
        raise BenchError("no delays")
    out = {}
    for tsense, by_vdd in means.items():
        if sorted(by_vdd) != sorted(SUPPLIES):
            raise BenchError(f"t{tsense:g}: means at {sorted(by_vdd)}, need {SUPPLIES}")
        for vdd, m in by_vdd.items():
            if not RAIL_MARGIN <= m <= 127 - RAIL_MARGIN:
                raise BenchError(f"t{tsense:g} at {vdd:g} V: mean {m} is within "
                                 f"{RAIL_MARGIN} codes of the line's end")
        out[tsense] = abs(by_vdd[max(SUPPLIES)] - by_vdd[min(SUPPLIES)])
    return out


def worst(means: dict[float, dict[float, float]]) -> tuple[float, float, float]:
    """(largest shift, the delay where it falls, that delay's mean code over both
    supplies). On a tie the first delay in ascending order is reported."""
    sh = shifts(means)
    top = max(sh.values())
    tsense = min(t for t, s in sh.items() if s == top)
    code = sum(means[tsense].values()) / len(means[tsense])
    return top, tsense, code


def figures(means: dict[float, dict[float, float]]) -> list[tuple[str, float]]:
    """The bench's printed figures, in order: the row's figure first."""
    top, tsense, code = worst(means)
    out = [("code_shift_lsb", top), ("worst_tsense_ps", tsense), ("worst_code", code)]
    for t, s in sorted(shifts(means).items()):
        out += [(f"code_1v08_t{t:.0f}", means[t][1.08]),
                (f"code_1v32_t{t:.0f}", means[t][1.32]),
                (f"shift_lsb_t{t:.0f}", s)]
    return out


def log(msg: str) -> None:
    print(f"loop_supply: {msg}", file=sys.stderr, flush=True)


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run by signoff")
    return value


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    header = Path(env("SIGNOFF_HEADER")).read_text()
    netlist = env("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    blocks.prepare(folder)

    def lane(tsense: float, vdd: float) -> float:
        title, body = lane_deck(tsense, vdd, SENSOR_PS[tsense])
        name = f"t{tsense:.0f}_{vdd:.2f}".replace(".", "v")
        t0 = time.monotonic()
        text = blocks.run_text(folder, name, blocks.compose(title, header, netlist, body))
        mean = read_mean(text, tsense, vdd)
        log(f"{cond_name(tsense, vdd)}: mean {mean:g} ({time.monotonic() - t0:.0f} s)")
        return mean

    with ThreadPoolExecutor(max_workers=LANES) as pool:
        jobs = {(t, v): pool.submit(lane, t, v) for t in SENSOR_PS for v in SUPPLIES}
        means: dict[float, dict[float, float]] = {}
        for (t, v), job in jobs.items():
            means.setdefault(t, {})[v] = job.result()
    for name, value in figures(means):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.RunError, OSError) as exc:
        print(f"loop_supply: {exc}", file=sys.stderr)
        sys.exit(1)
