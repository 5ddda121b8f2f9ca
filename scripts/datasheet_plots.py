#!/usr/bin/env python3
"""The datasheet's curves (doc/datasheet_*.png) from a named sign-off run.

    python3 scripts/datasheet_plots.py RUN_DIR LABEL [SWEEP_DIR]

RUN_DIR is a `signoff run signoff/davit.toml` output folder (build/signoff/davit of a
clean clone after `bash .ci/run`); LABEL names that run in each plot's title (e.g.
"CI run 2026-12-23 01:10"). SWEEP_DIR holds `make datasheet-runs`'s copies of the
rx_sweep runs (one folder a corner); without it the receiver's curve is not drawn.

Reads each run's own log (the figures the decks print as `name = number` and the code
after each update); writes:
  datasheet_delay_code.png   the line's delay (rp to a) against the code at tt, ss_cold,
                             ff_hot (bench model's four line runs, extracted line),
                             relative to code 0
  datasheet_dnl.png          DNL at the seven major carries, 20 mismatch samples at tt
                             (bench dcdl_dnl, extracted line)
  datasheet_lock.png         the code after each update from preset (bench loop)
  datasheet_ripple.png       the code after each update under the supply square (ripple)
  datasheet_rx_amplitude.png one receiver's delay against its input amplitude (rx_sweep)
  datasheet_budget.png       the model's error terms at each corner (bench model)
Every input that a plot needs must be there and parse: a missing run, log or figure
stops the script with an error (exit 1) before that plot is drawn.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OUT = Path(__file__).resolve().parents[1] / "doc"


class DataError(RuntimeError):
    pass


def read(path: Path) -> str:
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text(errors="replace")


def figure(text: str, name: str, where: Path) -> float:
    hits = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise DataError(f"{where}: {name} printed {len(hits)} times")
    return float(hits[0])


def updates(text: str, where: Path) -> list[int]:
    """The codes of lib/read_codes.ctl's lines `update k: code c`, k = 1, 2, ..."""
    pairs = [(int(k), int(c)) for k, c in re.findall(r"^update (\d+): code (\d+)\s*$",
                                                       text, flags=re.M)]
    if not pairs or [k for k, _ in pairs] != list(range(1, len(pairs) + 1)):
        raise DataError(f"{where}: no clean sequence of update lines")
    return [c for _, c in pairs]


def save(fig, name: str) -> None:
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=80)
    plt.close(fig)


# bench model's four line runs (model/blocks.py, LINE_RUNS) and the codes each prints
LINE_RUNS = {
    "line_a": (0, 1, 2, 4, 8, 16, 24, 32),
    "line_b": (32, 40, 48, 56, 63),
    "line_c": (63, 64, 72, 80, 88, 95),
    "line_d": (95, 96, 104, 112, 120, 127),
}


def delay_code(run: Path, label: str) -> None:
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        line = {}
        for name, codes in LINE_RUNS.items():
            log = run / "spec" / "model" / corner / f"{name}.log"
            text = read(log)
            for c in codes:
                # a code that joins two runs is drawn from the run it starts
                if c not in line:
                    line[c] = figure(text, f"line_ps_c{c}", log)
        xs = sorted(line)
        ax.plot(xs, [(line[c] - line[0]) * 1e-3 for c in xs], "o-", ms=3,
                color=COLOURS[corner], label=corner)
    ax.set_xlabel("code")
    ax.set_ylabel("line delay from code 0 (ns)")
    ax.set_title(f"Delay against code, extracted line ({label})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, "datasheet_delay_code.png")


def dnl(run: Path, label: str) -> None:
    folders = sorted((run / "spec" / "dcdl_dnl").glob("tt_sample_*"))
    if len(folders) != 20:
        raise DataError(f"dcdl_dnl: {len(folders)} sample runs, 20 expected")
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for folder in folders:
        log = folder / "run.log"
        text = read(log)
        carries = [int(k) * 16 for k in range(1, 8)]
        vals = []
        for c in carries:
            hits = re.findall(rf"^dnl at carry {c}: ({NUMBER})\s*$", text, flags=re.M)
            if len(hits) != 1:
                raise DataError(f"{log}: the DNL at carry {c} printed {len(hits)} times")
            vals.append(float(hits[0]))
        ax.plot(carries, vals, "o", ms=3, color="tab:green", alpha=0.6)
    ax.axhline(-1, color="k", lw=1, ls="--")
    ax.text(18, -0.93, "limit -1 LSB", fontsize=8)
    ax.set_xlabel("carry (code)")
    ax.set_ylabel("DNL (LSB)")
    ax.set_xticks([16 * k for k in range(1, 8)])
    ax.set_title(f"DNL at the major carries, 20 samples, tt, extracted line ({label})",
                 fontsize=9)
    ax.grid(alpha=0.3)
    save(fig, "datasheet_dnl.png")


def code_runs(run: Path, bench: str, label: str, title: str, name: str, ref: str) -> None:
    fig, ax = plt.subplots(figsize=(6, 3.4))
    # the corners often read the same codes: each trace is drawn 0.12 code apart
    for k, corner in enumerate(CORNERS):
        log = run / "spec" / bench / corner / "run.log"
        seq = updates(read(log), log)
        shift = 0.12 * (k - 1)
        ax.plot(range(1, len(seq) + 1), [c + shift for c in seq], "o-", ms=3, lw=1,
                color=COLOURS[corner], label=f"{corner} ({shift:+.2f} for sight)")
    ax.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    ax.set_xlabel("update")
    ax.set_ylabel("code")
    ax.set_title(f"{title} ({label})", fontsize=9)
    ax.text(0.02, 0.04, ref, transform=ax.transAxes, fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, name)


def rx_amplitude(sweep: Path, label: str) -> None:
    amps = [50, 70, 100, 140, 200, 280, 400, 560]
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        log = sweep / corner / "run.log"
        text = read(log)
        ax.plot(amps, [figure(text, f"rx_delay_ps_{a}", log) for a in amps], "o-", ms=3,
                color=COLOURS[corner], label=corner)
    ax.set_xscale("log")
    ax.set_xlabel("input amplitude at the pin (mV peak)")
    ax.set_ylabel("pin to rp (ps)")
    ax.axvline(100, color="k", lw=1, ls="--")
    ax.text(103, ax.get_ylim()[0] + 10, "100 mV: the specified least input", fontsize=7)
    ax.set_title("Receiver delay against amplitude, schematic (bench rx_sweep, "
                 "make datasheet-runs)", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    save(fig, "datasheet_rx_amplitude.png")


def budget(run: Path, label: str) -> None:
    terms = [("err_quant_lsb", "quantisation"), ("err_skew_rx_lsb", "rx skew (1 sigma)"),
             ("err_skew_pd_lsb", "arbiter (1 sigma)"), ("err_ampm_lsb", "AM-PM, 6 dB"),
             ("err_supply_static_lsb", "supply, range"),
             ("err_supply_ripple_lsb", "supply, ripple pk"),
             ("err_jitter_est_lsb", "jitter (estimate)"), ("code_sigma_lsb", "code sigma")]
    fig, ax = plt.subplots(figsize=(6, 3.6))
    width = 0.27
    for i, corner in enumerate(CORNERS):
        log = run / "spec" / "model" / corner / "command.log"
        text = read(log)
        vals = [abs(figure(text, key, log)) for key, _ in terms]
        ax.bar([k + (i - 1) * width for k in range(len(terms))], vals, width,
               color=COLOURS[corner], label=corner)
    ax.set_xticks(range(len(terms)))
    ax.set_xticklabels([t for _, t in terms], rotation=30, ha="right", fontsize=7)
    ax.set_ylabel("LSB")
    ax.set_title(f"Error terms from the model ({label})", fontsize=9)
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=8)
    save(fig, "datasheet_budget.png")


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    run, label = Path(argv[1]), argv[2]
    try:
        delay_code(run, label)
        dnl(run, label)
        code_runs(run, "loop", label, "Lock from preset, sensor at code 70",
                  "datasheet_lock.png", "preset 64; called-for code 70")
        code_runs(run, "ripple", label, "Code under 50 mV pp 10 MHz supply square",
                  "datasheet_ripple.png", "from the quiet code 64 through the override")
        budget(run, label)
        if len(argv) == 4:
            rx_amplitude(Path(argv[3]), label)
    except DataError as exc:
        print(f"datasheet_plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
