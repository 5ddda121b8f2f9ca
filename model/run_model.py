"""Bench `model`: the block runs at this corner, then the model of the loop.

Run by signoff as a command bench (signoff/davit.toml), once a corner, from the project's
root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. The block
runs (model/blocks.py) are made here, at this corner and on this circuit; nothing is read
from another bench's files. Four ngspice runs at most at once, one thread each.

Prints, as `name = number`: the model's figures (model/davit_model.py: code_sigma_lsb,
agreement_lsb, each error term in LSB, the model's and the transistors' mean code) and
the block figures that went into them. The jitter figures are estimates from .noise at an
operating point: ngspice has no periodic noise analysis and its devices are silent in
transient (their names end in _est). Exits non-zero when a run fails or a figure is
missing.
"""
from __future__ import annotations

import math
import os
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
TSENSE0_S = 1.4e-9        # benches/lib/bench_sources.inc's sensor delay
RIPPLE_PP_MV = 50.0       # the specification's ripple row
RANGE_MV = 240.0          # 1.08 to 1.32 V
N_STAGES_REF = 8          # stages on the reference path (the twin is one)
SOURCE_PK_REF_V = 0.4     # the bench source behind 50 ohm: 200 mV peak at the reference pin
SOURCE_PK_SENSE_V = 0.2   # 100 mV peak at the sense pin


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


def sensor_delay_s(ab_cal_ps: float, period_s: float = blocks.PERIOD_NS * 1e-9) -> float:
    """The sensor delay that puts b's edge on a's at the calibration code, as
    benches/lib/calibrate_code.ctl sets it: tsense1 = tsense0 + (a - b), folded by one
    period into 0.1 ns .. period + 0.1 ns."""
    t = TSENSE0_S + ab_cal_ps * 1e-12
    if t < 0.1e-9:
        t += period_s
    if t > period_s + 0.1e-9:
        t -= period_s
    return t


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


def main() -> int:
    folder = Path(env("SIGNOFF_DIR"))
    header = Path(env("SIGNOFF_HEADER")).read_text()
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    blocks.prepare(folder)
    netlist_text = Path(netlist).read_text()

    def run(name, deck, hdr=header):
        title, body, names = deck
        text = blocks.compose(title, hdr, netlist, body)
        t0 = time.monotonic()
        figs = blocks.run_deck(folder, name, text, names)
        log(f"run {name}: {time.monotonic() - t0:.0f} s")
        return figs

    dvdd_mv = supply_step_mv(vdd)

    pd_deck = blocks.ROOT / "benches" / "pd_offset.sp"
    pd_title = "model pd: " + pd_deck.read_text().splitlines()[0]
    pd_body = blocks.body_lines(pd_deck)

    # Four lanes, one ngspice run each at a time. The transistors' lock starts from the
    # called-for code (its own calibration, as the loop bench), not from the model's
    # prediction: waiting for the table run would put the two longest runs in series.
    def lane_lock():
        return run("lock", blocks.lock_deck())

    # the schematic line brings dcdl_stage with it; the extracted one is flat
    own = ".subckt dcdl_stage " not in netlist_text.lower()

    def lane_line():
        line = run("line", blocks.line_deck())
        stage = run("stage_noise", blocks.stage_noise_deck(line["tap_cm_v"], own))
        return line, stage

    def lane_aux():
        aux = {}
        for case in blocks.AUX_CASES:
            aux.update(run(f"aux_{case}", blocks.aux_deck(case, dvdd_mv)))
        rxn = run("rx_noise", blocks.rx_noise_deck())
        pd_nom = run("pd_nom", (pd_title, pd_body, ["pd_offset_ps"]))["pd_offset_ps"]
        pd = [run(f"pd_s{s}", (pd_title, pd_body, ["pd_offset_ps"]),
                  blocks.mismatch_header(header, s))["pd_offset_ps"]
              for s in range(1, N_PD + 1)]
        return aux, rxn, pd_nom, pd

    def lane_skew():
        return [run(f"skew_s{s}", blocks.skew_deck(own),
                    blocks.mismatch_header(header, s))["skew_ps"]
                for s in range(1, N_SKEW + 1)]

    with ThreadPoolExecutor(max_workers=4) as pool:
        f_lock = pool.submit(lane_lock)
        f_line = pool.submit(lane_line)
        f_aux = pool.submit(lane_aux)
        f_skew = pool.submit(lane_skew)
        lock = f_lock.result()
        line, stage = f_line.result()
        aux, rxn, pd_nom, pd = f_aux.result()
        skew = f_skew.result()

    jit = jitter_estimates(rxn["rx_onoise_v"], rxn["rx_gain_160m"], stage["stage_onoise_v"],
                           line["tap_slope_v_per_ns"])
    ab_cal = line[f"ab_c{blocks.CAL_CODE}_ps"]

    figures = {f"line_ps_c{c}": line[f"ab_c{c}_ps"] for c in blocks.TABLE_CODES}
    figures.update({
        # The sensor delay of the transistors' lock in the line run's frame: that run had
        # the sensor at tsense0, the lock at tsense0 + cal_ab (its own calibration).
        "target_code_ps": lock["cal_ab_ps"],
        "cal_code": float(blocks.CAL_CODE),
        "line_ps_cal": ab_cal,
        "offset_nominal_ps": pd_nom,
        "rx_skew_sigma_ps": statistics.stdev(skew),
        "pd_offset_sigma_ps": statistics.stdev(pd),
        "ampm_ps": aux["ab_loud_ps"] - aux["ab_nom_ps"],
        "slope_ps_per_mv": (aux["ab_vstep_ps"] - aux["ab_nom_ps"]) / dvdd_mv,
        "ripple_pp_mv": RIPPLE_PP_MV,
        "range_mv": RANGE_MV,
        "jitter_ref_path_ps": jit["jitter_ref_path_est_ps"],
        "jitter_sense_path_ps": jit["jitter_sense_path_est_ps"],
        "transistor_mean_code": lock["lock_mean_code"],
    })
    out = dm.evaluate(figures)

    shown = {
        "cal_code": float(blocks.CAL_CODE),
        "cal_ab_line_ps": ab_cal,
        "cal_ab_lock_ps": lock["cal_ab_ps"],
        "rx_skew_sigma_ps": figures["rx_skew_sigma_ps"],
        "pd_offset_sigma_ps": figures["pd_offset_sigma_ps"],
        "ampm_ps": figures["ampm_ps"],
        "slope_ps_per_mv": figures["slope_ps_per_mv"],
        **jit,
        "transistor_mean_code": lock["lock_mean_code"],
    }
    shown.update(out)
    for name, value in shown.items():
        if not math.isfinite(value):
            raise blocks.RunError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.RunError, ValueError, KeyError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
