#!/usr/bin/env python3
"""The demo: the whole loop at tt from preset (bench `loop` through `signoff sim`), with
the code after each update, the locked code, and a PNG of the code against time. The plot's
title says what was simulated: the blocks that signoff ran as schematics (its "Schematic of
..." line) and the configuration's other cells as their extracted layout."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/davit.toml"

BLOCK_NS = 8 * 6.25  # one update every 8 periods of the 160 MHz reference


def parse_log(text):
    """(codes by update number, figures) from a loop bench's log. Raises ValueError when
    the updates are missing, out of order or garbled, or a figure is missing."""
    updates = [(int(k), float(c)) for k, c in re.findall(r"(?m)^update\s+(\d+):\s+code\s+(\S+)\s*$", text)]
    if not updates:
        raise ValueError("no 'update N: code C' lines in the log")
    numbers = [k for k, _ in updates]
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"updates out of order or missing: {numbers}")
    codes = [c for _, c in updates]
    if any(c != int(c) or not 0 <= c <= 127 for c in codes):
        raise ValueError(f"a code is not a whole number from 0 to 127: {codes}")
    figures = {}
    target = re.findall(r"(?m)^called-for code\s+(\S+)\s*$", text)
    if not target:
        raise ValueError("no 'called-for code' line in the log")
    figures["target"] = float(target[-1])
    for name in ("settle_updates", "lock_code", "lock_error_lsb"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ValueError(f"no {name} in the log")
        figures[name] = float(found[-1])
    return [int(c) for c in codes], figures


def views(signoff_out, cells):
    """(extracted, schematic): the configuration's cells split by what the run simulated,
    from signoff's "Schematic of a, b, c;" line. Raises ValueError when the line is missing
    or names a cell the configuration does not have."""
    found = re.findall(r"Schematic of ([^;]+);", signoff_out)
    if len(found) != 1:
        raise ValueError("signoff's output does not say which blocks were schematics")
    schematic = [c.strip() for c in found[0].split(",")]
    unknown = [c for c in schematic if c not in cells]
    if unknown or not schematic:
        raise ValueError(f"schematic blocks {schematic} not among the cells {cells}")
    return [c for c in cells if c not in schematic], schematic


def title(extracted, schematic):
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted layout")
    parts.append(", ".join(schematic) + " schematic")
    return "davit-delay loop at tt (" + "; ".join(parts) + ")"


def plot(codes, target, path, heading):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    times = [0.0] + [BLOCK_NS * k for k in range(1, len(codes) + 1)]
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.step(times, [64] + codes, where="post", label="code (preset 64)")
    ax.axhline(target, color="grey", linestyle="--", label=f"called-for code {target}")
    ax.set_xlabel("time after preset release (ns)")
    ax.set_ylabel("code")
    ax.set_title(heading, fontsize=8)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def main():
    done = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", "tt"],
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        return 1
    log = Path("build/signoff/davit.sim.loop/spec/loop/tt/run.log")
    codes, figures = parse_log(log.read_text())
    for k, code in enumerate(codes, 1):
        print(f"update {k:2d}: code {code}")
    print(f"locked code {figures['lock_code']:g} (error {figures['lock_error_lsb']:g} LSB), "
          f"settled after {figures['settle_updates']:g} updates")
    cells = tomllib.loads(Path(CONFIG).read_text())["library"]["cells"]
    heading = title(*views(done.stdout, cells))
    out = Path("build/demo/loop_tt.png")
    plot(codes, int(figures['target']), out, heading)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
