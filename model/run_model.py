"""Bench `model`: the block runs at this corner, the model of the loop, and the
transistors' locks that it is held against.

Run by signoff as a command bench (signoff/davit.toml), once a corner, from the project's
root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER
set. The block runs (model/blocks.py) are made here, at this corner and on this circuit;
nothing is read from another bench's files. Four ngspice runs at most at once, one thread
each: first the four line runs (the blocks alone), whose table with the arbiter's offset
gives the model's lock at the bench's two sensor delays (SENSOR_PS); then the two locks of
the whole top, each from LOCK_BELOW codes under the model's code, beside the other block
runs (supply, amplitude, noise, mismatch).

Prints, as `name = number`: the model's figures (model/davit_model.py: code_sigma_lsb,
agreement_lsb, each error term in LSB, the model's and the transistors' codes at both
sensor delays) and the block figures that went into them. The jitter figures are estimates
from .noise at an operating point: ngspice has no periodic noise analysis and its devices
are silent in transient (their names end in _est). Exits non-zero when a run fails, a
figure is missing, or a lock is refused (still walking, or not released from its start).
"""
from __future__ import annotations

import math
import os
import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks  # noqa: E402
from model import davit_model as dm  # noqa: E402

# Mismatch samples taken inside the bench, fixed seeds 1..N. With N samples a sigma is
# known to about 1/sqrt(2(N-1)): 32 % for 6, 27 % for 8. The rows rx_skew and pd_offset_sigma hold
# the 20-sample figures at typical; here the samples feed the error budget at each corner.
N_SKEW = 8
N_PD = 8
RIPPLE_PP_MV = 50.0       # the specification's ripple row
RANGE_MV = 240.0          # 1.08 to 1.32 V
N_STAGES_REF = 8          # stages on the reference path (the twin is one)
SOURCE_PK_REF_V = 0.4     # the bench source behind 50 ohm: 200 mV peak at the reference pin
SOURCE_PK_SENSE_V = 0.2   # 100 mV peak at the sense pin

# The bench's two sensor delays at each corner (ps): the SAW line's delay in
# lib/bench_sources.inc, fixed here, not calibrated on the transistors. Each was chosen to
# call for a code near 30 and near 100 at its corner (the model's own line runs,
# SENSOR_NOTE); since the cells' isolated wells (revision 4) the line is faster and they
# call for codes near 34 and 106 (the model's 34.5 / 106.5 at tt, 37.5 / 110.5 at ff_hot:
# signoff run of 2026-12-23 22:07-22:42), inside LOCK_CODE_MIN .. LOCK_CODE_MAX. The
# transistors lock at each from LOCK_BELOW codes under the model's code.
SENSOR_NOTE = ("line runs of this bench, extracted line, 2026-12-23: codes 30.5 and 100.5 "
               "called for 1880 / 3192 ps at tt, 2044 / 3659 ps at ss_cold, 1742 / 2778 ps "
               "at ff_hot")
SENSOR_PS = {
    "tt": (1880.0, 3190.0),
    "ss_cold": (2040.0, 3660.0),
    "ff_hot": (1740.0, 2780.0),
}


def log(msg: str) -> None:
    print(f"[model] {msg}", file=sys.stderr, flush=True)


def env(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise blocks.RunError(f"{name} is not set: bench model runs under signoff")
    return value


def supply_step_mv(vdd: float) -> float:
    """A 25 mV step into the supply range (1.08 to 1.32 V) from the corner's vdd."""
    return -25.0 if vdd > 1.3 else 25.0


def jitter_estimates(rx_onoise_v: float, rx_gain: float, stage_onoise_v: float,
                     tap_slope_v_per_ns: float) -> dict[str, float]:
    """Edge jitter estimated from .noise at an operating point (ps rms): an edge's time
    noise is the output noise over the signal's slope at the crossing.
      receiver: sigma_t = v_n(S3 out) / (|H(160 MHz)| * 2 pi f * V_source,pk), with the
                reference's source at 0.4 V and the sense's at 0.2 V peak (behind 50 ohm
                into 50 ohm: 200 and 100 mV at the pins)
      stage:    sigma_t = v_n(stage out) / |d(tap difference)/dt| at the crossing
      paths:    reference = sqrt(rx_ref^2 + 8 stage^2); sense = sqrt(rx_sense^2 + stage^2)
                (the line's eight stages against the twin's one; the output stages'
                own noise is not counted)."""
    for name, value in (("rx_onoise_v", rx_onoise_v), ("rx_gain", rx_gain),
                        ("stage_onoise_v", stage_onoise_v)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name}: {value} is not a positive number")
    if not (math.isfinite(tap_slope_v_per_ns) and tap_slope_v_per_ns != 0):
        raise ValueError(f"tap_slope_v_per_ns: {tap_slope_v_per_ns}")
    w = 2 * math.pi * blocks.F_CLK
    rx_ref = 1e12 * rx_onoise_v / (rx_gain * w * SOURCE_PK_REF_V)
    rx_sense = 1e12 * rx_onoise_v / (rx_gain * w * SOURCE_PK_SENSE_V)
    stage = 1e3 * stage_onoise_v / abs(tap_slope_v_per_ns)
    return {
        "jitter_rx_ref_est_ps": rx_ref,
        "jitter_rx_sense_est_ps": rx_sense,
        "jitter_stage_est_ps": stage,
        "jitter_ref_path_est_ps": math.sqrt(rx_ref ** 2 + N_STAGES_REF * stage ** 2),
        "jitter_sense_path_est_ps": math.sqrt(rx_sense ** 2 + stage ** 2),
    }


def sensor_delays_ps(corner: str) -> tuple[float, float]:
    """The bench's two sensor delays at this corner (SENSOR_PS)."""
    if corner not in SENSOR_PS:
        raise blocks.RunError(f"corner {corner}: the model bench has no sensor delays there "
                              f"(it has {', '.join(SENSOR_PS)})")
    return SENSOR_PS[corner]


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    header = Path(env("SIGNOFF_HEADER")).read_text()
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    sensor_lo, sensor_hi = sensor_delays_ps(env("SIGNOFF_CORNER"))
    folder.mkdir(parents=True, exist_ok=True)
    blocks.prepare(folder)
    netlist_text = Path(netlist).read_text()

    def run(name, deck, hdr=header, text_only=False):
        title, body, names = deck
        text = blocks.compose(title, hdr, netlist, body)
        t0 = time.monotonic()
        if text_only:
            out = blocks.run_text(folder, name, text)
        else:
            out = blocks.run_deck(folder, name, text, names)
        log(f"run {name}: {time.monotonic() - t0:.0f} s")
        return out

    dvdd_mv = supply_step_mv(vdd)

    pd_deck = blocks.ROOT / "benches" / "pd_offset.sp"
    pd_title = "model pd: " + pd_deck.read_text().splitlines()[0]
    pd_body = blocks.body_lines(pd_deck)

    # the schematic line brings dcdl_stage with it; the extracted one is flat
    own = ".subckt dcdl_stage " not in netlist_text.lower()

    # Four lanes, one ngspice run each at a time. The locks need the model's prediction
    # (their start codes), which needs the line runs and the arbiter's nominal offset: the
    # four line runs go first, side by side (the arbiter's before the first), then the two
    # locks, then the aux and skew lanes as lanes come free.
    def line_run(name, first=None):
        first_out = first() if first else None
        codes = blocks.LINE_RUNS[name]
        figs = run(name, blocks.line_deck(codes))
        return figs, blocks.path_terms(figs, len(codes)), first_out

    pool = ThreadPoolExecutor(max_workers=4)
    pd_nom = lambda: run("pd_nom", (pd_title, pd_body, ["pd_offset_ps"]))  # noqa: E731
    f_line = {name: pool.submit(line_run, name, pd_nom if k == 0 else None)
              for k, name in enumerate(blocks.LINE_RUNS)}

    def prediction():
        runs = {name: f.result() for name, f in f_line.items()}
        codes, join = blocks.line_codes({name: figs for name, (figs, _, _) in runs.items()})
        figures = {f"line_ps_c{c}": codes[c] for c in dm.LINE_CODES}
        figures.update(blocks.mean_terms([terms for _, terms, _ in runs.values()],
                                         blocks.lsb_of(codes)))
        pd_first = next(first for _, _, first in runs.values() if first is not None)
        figures["offset_nominal_ps"] = pd_first["pd_offset_ps"]
        figures["sensor_lo_ps"] = sensor_lo
        figures["sensor_hi_ps"] = sensor_hi
        tap = dict(next(figs for figs, _, _ in runs.values() if "tap_cm_v" in figs))
        tap["line_join_lsb"] = join
        return figures, dm.predict_locks(figures), tap

    def lane_lock(target):
        _, locks, _ = prediction()
        start = locks[target]["start_code"]
        sensor = sensor_lo if target == "lo" else sensor_hi
        text = run(f"lock_{target}", blocks.lock_deck(sensor, start, dm.LOCK_UPDATES),
                   text_only=True)
        codes = blocks.read_updates(text, dm.LOCK_UPDATES)
        return codes, blocks.lock_figure(codes, start, dm.LOCK_AVERAGED)

    def lane_aux():
        aux = {}
        for case in blocks.AUX_CASES:
            aux.update(run(f"aux_{case}", blocks.aux_deck(case, dvdd_mv)))
        rxn = run("rx_noise", blocks.rx_noise_deck())
        pd = [run(f"pd_s{s}", (pd_title, pd_body, ["pd_offset_ps"]),
                  blocks.mismatch_header(header, s))["pd_offset_ps"]
              for s in range(1, N_PD + 1)]
        _, _, tap = prediction()
        stage = run("stage_noise", blocks.stage_noise_deck(tap["tap_cm_v"], own))
        return aux, rxn, pd, stage

    def lane_skew():
        return [run(f"skew_s{s}", blocks.skew_deck(own),
                    blocks.mismatch_header(header, s))["skew_ps"]
                for s in range(1, N_SKEW + 1)]

    f_lock = {target: pool.submit(lane_lock, target) for target in dm.TARGETS}
    f_aux = pool.submit(lane_aux)
    f_skew = pool.submit(lane_skew)
    try:
        figures, locks, tap = prediction()
        lock = {target: f_lock[target].result() for target in dm.TARGETS}
        aux, rxn, pd, stage = f_aux.result()
        skew = f_skew.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    jit = jitter_estimates(rxn["rx_onoise_v"], rxn["rx_gain_160m"], stage["stage_onoise_v"],
                           tap["tap_slope_v_per_ns"])
    figures.update({
        "transistor_code_lo": lock["lo"][1],
        "transistor_code_hi": lock["hi"][1],
        "rx_skew_sigma_ps": statistics.stdev(skew),
        "pd_offset_sigma_ps": statistics.stdev(pd),
        "ampm_ps": aux["ab_loud_ps"] - aux["ab_nom_ps"],
        "slope_ps_per_mv": (aux["ab_vstep_ps"] - aux["ab_nom_ps"]) / dvdd_mv,
        "ripple_pp_mv": RIPPLE_PP_MV,
        "range_mv": RANGE_MV,
        "jitter_ref_path_ps": jit["jitter_ref_path_est_ps"],
        "jitter_sense_path_ps": jit["jitter_sense_path_est_ps"],
    })
    out = dm.evaluate(figures)

    shown = {key: figures[key] for key in dm.INPUT_KEYS if not key.startswith("line_ps_c")}
    shown.update({f"line_ps_c{c}": figures[f"line_ps_c{c}"] for c in dm.CHECK_CODES})
    shown["line_join_lsb"] = tap["line_join_lsb"]
    for target in dm.TARGETS:
        shown[f"lock_start_{target}"] = float(locks[target]["start_code"])
    shown.update(jit)
    shown.update(out)
    for target in dm.TARGETS:
        log(f"lock {target}: sensor {figures[f'sensor_{target}_ps']:g} ps, model "
            f"{out[f'model_code_{target}']:g} (crossing {out[f'model_crossing_{target}']:.2f}),"
            f" transistors from {locks[target]['start_code']}: {lock[target][0]}")
    for name, value in shown.items():
        if not math.isfinite(value):
            raise blocks.RunError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"CPU of the ngspice runs: {cpu.ru_utime + cpu.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.RunError, ValueError, KeyError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
