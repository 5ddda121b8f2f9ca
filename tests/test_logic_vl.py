"""The Verilator view of davit_logic (build/logic/davit_logic_vl.spice) across resets.

The loop benches calibrate with the override in several runs of one deck; the view's
library stays loaded across a reset, and its resync pulse (rtl/cosim_wrapper.py) makes each
run drive every output. tests/cases/logic_vl_reload.sp holds the override at 0, 127, 64,
1, 64 in five runs; each run must read back its own code. tests/cases/logic_release.sp
releases the override before the clock's first edge: the view must hold the override's code
and make its first update from it (the loop benches release at 10 ns, before the clock's first
edge at high codes). Needs `make logic` first; a missing ngspice or view fails, it does not
skip.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "build" / "logic" / "davit_logic_vl.spice"
DECK = ROOT / "tests" / "cases" / "logic_vl_reload.sp"
RELEASE = ROOT / "tests" / "cases" / "logic_release.sp"


def parse_runs(log):
    """[(override, code read)] from 'run O code C' lines; a garbled line fails."""
    out = []
    for line in log.splitlines():
        if line.startswith("run "):
            m = re.fullmatch(r"run (\d+) code (\d+)", line.strip())
            if not m:
                raise ValueError(f"garbled line: {line!r}")
            out.append((int(m.group(1)), int(m.group(2))))
    return out


def test_parse_runs_known_answer():
    assert parse_runs("x\nrun 64 code 0\nrun 1 code 1\n") == [(64, 0), (1, 1)]
    with pytest.raises(ValueError):
        parse_runs("run 64 code\n")
    assert parse_runs("no runs here\n") == []


def run_view(deck, tmp_path):
    """ngspice -b on tests/cases/DECK with the Verilator view beside it; the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not VIEW.is_file():
        pytest.fail(f"{VIEW} is missing: run `make logic` first")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    shutil.copy(deck, tmp_path)
    (tmp_path / "davit_logic_view.spice").write_text(VIEW.read_text().replace("$ROOT", str(ROOT)))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0 and not re.search(r"\berror\b", log, re.I), log[-2000:]
    return log


def test_override_read_back_in_every_run(tmp_path):
    log = run_view(DECK, tmp_path)
    assert parse_runs(log) == [(0, 0), (127, 127), (64, 64), (1, 1), (64, 64)], log[-2000:]


def test_release_before_the_first_clock_edge(tmp_path):
    # The same times and codes as the cosim and cell views (tests/test_logic_netlists.py).
    import test_logic_netlists as views
    run_view(RELEASE, tmp_path)
    table = views.read_wrdata(tmp_path / "logic_release.txt")
    got = [(t, views.code_at(table, t * views.NS)) for t, _ in views.EXPECT["release"]]
    assert got == views.EXPECT["release"]
    got_upd = [(t, views.upd_at(table, t * views.NS)) for t, _ in views.EXPECT_UPD["release"]]
    assert got_upd == views.EXPECT_UPD["release"]
