"""davit_logic's two SPICE views in ngspice, and the Python that makes and reads them.

The decks tests/cases/logic_{up,down,override,release}.sp apply a 160 MHz clock and a preset
to one view, copied into a scratch folder as davit_logic_view.spice (the cosim view with $ROOT
filled in), beside the kit's .spiceinit, with PDK=ihp-sg13g2. Both views must count up from
64 by one per 8 clocks with late = 0, down with late = 1, follow the override at once, and
start from the override's code when it was released before the clock's first edge
(logic_release.sp; tests/test_logic_vl.py runs it on the Verilator view too).
Needs `make logic` first; a missing ngspice or view fails, it does not skip.
"""
import json
import math
import re
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "rtl"))
import cells_netlist  # noqa: E402
import cosim_wrapper  # noqa: E402

VIEWS = {"cosim": BUILD / "davit_logic_cosim.spice", "cells": BUILD / "davit_logic_cells.spice"}
DECKS = ("up", "down", "override", "release")
THRESHOLD = 0.6          # V: half of 1.2 V
UNSURE = (0.2, 1.0)      # V: a bit read in this band is neither 0 nor 1
HANG_GUARD_S = 900       # only against a hung ngspice; the decks end by their own tran length


# ---- reading what the decks write (product code, tested below) ----

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        row = [float(w) for w in line.split()]
        if len(row) != len(names):
            raise ValueError(f"{path}: row of {len(row)} values for {len(names)} names")
        rows.append(row)
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]}, not time")
    return names, rows


def sample(table, t, signals):
    """Logic values of `signals` (e.g. v(code0)) at the last grid point at or before t (s)."""
    names, rows = table
    if not rows or t < rows[0][0] or t > rows[-1][0]:
        raise ValueError(f"t = {t:g} s is outside the waveform")
    row = max((r for r in rows if r[0] <= t + 1e-15), key=lambda r: r[0])
    bits = []
    for sig in signals:
        v = row[names.index(sig)]
        if UNSURE[0] < v < UNSURE[1]:
            raise ValueError(f"{sig} = {v:.3f} V at {t:g} s: neither 0 nor 1")
        bits.append(1 if v > THRESHOLD else 0)
    return bits


def code_at(table, t):
    """The 7-bit code (code0 the LSB) at time t."""
    bits = sample(table, t, [f"v(code{i})" for i in range(7)])
    return sum(b << i for i, b in enumerate(bits))


def upd_at(table, t):
    return sample(table, t, ["v(upd)"])[0]


def read_figures(text, names):
    """Pick `name = number` lines that ngspice printed; each wanted name must be there, finite."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"garbled figure line: {line!r}") from None
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise ValueError(f"figure {name} missing or not finite")
    return found


# ---- running the decks ----

def _run(view, deck, folder):
    folder.mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(CASES / f"logic_{deck}.sp", folder)
    # ngspice lowercases the strings in d_cosim's sim_args, so an absolute path to the
    # Icarus image breaks in a checkout whose path has capitals: the image is copied
    # beside the deck and named by a relative, lowercase path.
    shutil.copy(BUILD / "davit_logic.vvp", folder / "davit_logic.vvp")
    text = VIEWS[view].read_text().replace('sim_args=["$ROOT/build/logic/davit_logic.vvp"]',
                                           'sim_args=["davit_logic.vvp"]')
    text = text.replace("$ROOT", str(ROOT))
    (folder / "davit_logic_view.spice").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    start = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", f"logic_{deck}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=HANG_GUARD_S)
    seconds = time.monotonic() - start
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [ln for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
    if proc.returncode != 0 or errors:
        pytest.fail(f"ngspice failed on {view}/{deck} (see {folder}/ngspice.log):\n{log[-2000:]}")
    return {"log": log, "table": read_wrdata(folder / f"logic_{deck}.txt"), "seconds": seconds}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for view, path in VIEWS.items():
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make logic` first")
    if not (BUILD / "davit_logic.vvp").is_file():
        pytest.fail("build/logic/davit_logic.vvp is missing: run `make logic` first")
    base = tmp_path_factory.mktemp("logic_spice")
    jobs = [(v, d) for v in VIEWS for d in DECKS]
    with ThreadPoolExecutor(max_workers=2) as pool:   # at most two simulations at once
        futures = {job: pool.submit(_run, job[0], job[1], base / f"{job[0]}_{job[1]}") for job in jobs}
        results = {job: f.result() for job, f in futures.items()}
    with open(BUILD / "spice_runs.txt", "w") as f:
        for (view, deck), r in results.items():
            figures = " ".join(ln.strip() for ln in r["log"].splitlines()
                               if re.match(r"^(tcq|idd) = ", ln))
            f.write(f"{view} {deck} seconds = {r['seconds']:.1f} {figures}\n")
    return results


# ---- the views in ngspice ----

NS = 1e-9
# Edge k of clk at 5 + 6.25 k ns; preset_n rises at 2 ns, so edges 7 and 15 update.
EXPECT = {
    "up": [(10, 64), (47.75, 64), (50.25, 65), (97.75, 65), (100.25, 66)],
    "down": [(10, 64), (47.75, 64), (50.25, 63), (97.75, 63), (100.25, 62)],
    "override": [(7.5, 64), (8.5, 33), (13.5, 33), (15.0, 33), (60.25, 33), (62.75, 34)],
    # logic_release.sp: no clock edge until 25 ns; the override (120) is released at 14 ns,
    # ovr_code moves to 5 at 16 ns; edge 7 of the clock (68.75 ns) is the first update.
    "release": [(3.0, 64), (10.0, 120), (15.0, 120), (20.0, 120), (40.0, 120), (68.5, 120),
                (71.0, 121)],
}
# upd: high after edges 11 and 12 (4 and 5 periods after the update at edge 7).
EXPECT_UPD = {
    "up": [(72.75, 0), (80.0, 1), (87.25, 0)],
    "down": [(72.75, 0), (80.0, 1), (87.25, 0)],
    "override": [(10.0, 0), (40.0, 0)],
    "release": [(15.0, 0), (60.0, 0), (71.0, 0)],
}


@pytest.mark.parametrize("view", list(VIEWS))
@pytest.mark.parametrize("deck", DECKS)
def test_code_sequence(runs, view, deck):
    table = runs[(view, deck)]["table"]
    got = [(t, code_at(table, t * NS)) for t, _ in EXPECT[deck]]
    assert got == EXPECT[deck], f"{view}/{deck}"
    got_upd = [(t, upd_at(table, t * NS)) for t, _ in EXPECT_UPD[deck]]
    assert got_upd == EXPECT_UPD[deck], f"{view}/{deck} upd"


@pytest.mark.parametrize("deck", ["up", "down"])
def test_clock_to_code_agrees(runs, deck):
    """clk to code delay at the first update: both views in 0.1-1 ns and within 0.1 ns."""
    tcq = {v: read_figures(runs[(v, deck)]["log"], ["tcq"])["tcq"] for v in VIEWS}
    for view, value in tcq.items():
        assert 0.1e-9 < value < 1e-9, f"{view}: tcq = {value:g} s"
    assert abs(tcq["cosim"] - tcq["cells"]) < 0.1e-9, tcq


def test_cells_draw_supply_current(runs):
    """The cell view draws current from vdd (printed for the report; no budget judged here)."""
    idd = read_figures(runs[("cells", "up")]["log"], ["idd"])["idd"]
    assert 1e-6 < idd < 1e-3, idd


# ---- the readers ----

def _table(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return read_wrdata(p)


HEAD = " time v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(upd)\n"


def test_code_at_known_answer(tmp_path):
    # 33 = 0100001: code0 and code5 high; a reader with the bus reversed would say 66.
    table = _table(tmp_path, HEAD + "0 0 0 0 0 0 0 0 0\n1e-9 1.2 0 0 0 0 1.2 0 1.2\n")
    assert code_at(table, 0.5e-9) == 0
    assert code_at(table, 1e-9) == 33
    assert code_at(table, 1e-9) != 66
    assert upd_at(table, 1e-9) == 1


def test_code_at_rejects_mid_rail_and_outside(tmp_path):
    table = _table(tmp_path, HEAD + "0 0 0 0 0 0 0 0 0\n1e-9 0.6 0 0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        code_at(table, 1e-9)
    with pytest.raises(ValueError):
        code_at(table, 2e-9)


def test_read_wrdata_garbled_or_missing(tmp_path):
    with pytest.raises(ValueError):
        _table(tmp_path, HEAD + "0 0 0 0 0 0 0 0 nonsense\n")
    with pytest.raises(ValueError):
        _table(tmp_path, HEAD + "0 0 0\n")
    with pytest.raises(ValueError):
        _table(tmp_path, HEAD)
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_read_figures():
    assert read_figures("x\ntcq = 3.4e-10\nidd = 6.1e-05\n", ["tcq", "idd"]) == {
        "tcq": 3.4e-10, "idd": 6.1e-05}
    with pytest.raises(ValueError):
        read_figures("idd = 6.1e-05\n", ["tcq"])
    with pytest.raises(ValueError):
        read_figures("tcq = banana\n", ["tcq"])
    with pytest.raises(ValueError):
        read_figures("tcq = nan\n", ["tcq"])


# ---- the generators ----

LIBERTY = """library (toy) {
  capacitive_load_unit (1, %s);
  cell (sg13g2_dfx_1) {
    area : 10;
    pin (CLK) { clock : true; direction : "input"; capacitance : 0.003; }
    pin (D) { direction : "input"; capacitance : 0.0015;
      internal_power () { when : "!CLK"; }
    }
    pin (Q) { direction : "output"; function : "IQ"; }
  }
  cell (sg13g2_invx_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
"""


def test_parse_liberty_units_and_pins():
    cells, unit = cosim_wrapper.parse_liberty(LIBERTY % "pf")
    assert unit == 1e-12
    assert cells["sg13g2_dfx_1"]["CLK"]["clock"] == "true"
    assert float(cells["sg13g2_dfx_1"]["D"]["capacitance"]) == 0.0015
    assert "when" not in cells["sg13g2_dfx_1"]["D"]          # nested groups stay out of the pin
    _, unit_ff = cosim_wrapper.parse_liberty(LIBERTY % "ff")
    assert unit_ff == 1e-15


def test_parse_liberty_garbled():
    with pytest.raises(ValueError):
        cosim_wrapper.parse_liberty((LIBERTY % "pf")[:-3])           # unclosed group
    with pytest.raises(ValueError):
        cosim_wrapper.parse_liberty((LIBERTY % "pf").replace("capacitive_load_unit (1, pf);", ""))


def _toy_module():
    """clk drives two flops' CLK and an inverter; the rest of the ports drive one flop each."""
    bits = iter(range(2, 100))
    ports = {}
    for name, width, direction in [("clk", 1, "input"), ("preset_n", 1, "input"),
                                   ("ovr_en", 1, "input"), ("ovr_code", 7, "input"),
                                   ("late", 1, "input"), ("code", 7, "output"),
                                   ("upd", 1, "output")]:
        ports[name] = {"direction": direction, "bits": [next(bits) for _ in range(width)]}
    b = lambda p, i=0: [ports[p]["bits"][i]]
    cells = {}
    ins = [b("preset_n"), b("ovr_en"), b("late")] + [b("ovr_code", i) for i in range(7)]
    outs = [b("code", i) for i in range(7)] + [b("upd"), [97], [98]]
    for k, (d, q) in enumerate(zip(ins, outs)):
        cells[f"ff{k}"] = {"type": "sg13g2_dfx_1", "connections": {"CLK": b("clk") if k < 2 else [99],
                                                        "D": d, "Q": q},
                           "port_directions": {"CLK": "input", "D": "input", "Q": "output"}}
    cells["inv0"] = {"type": "sg13g2_invx_1", "connections": {"A": b("clk"), "Y": [99]},
                     "port_directions": {"A": "input", "Y": "output"}}
    return {"ports": ports, "cells": cells, "netnames": {}}


def test_input_loads_known_answer():
    cells, unit = cosim_wrapper.parse_liberty(LIBERTY % "ff")
    loads = cosim_wrapper.input_loads(_toy_module(), cells, unit)
    total, on_clock, pins = loads["clk"]
    assert math.isclose(total, (2 * 0.003 + 0.002) * 1e-15)
    assert math.isclose(on_clock, 2 * 0.003e-15)
    assert len(pins) == 3
    assert math.isclose(loads["late"][0], 0.0015e-15)
    assert math.isclose(loads["ovr_code6"][0], 0.0015e-15)


def test_input_loads_missing_capacitance():
    cells, unit = cosim_wrapper.parse_liberty(
        (LIBERTY % "ff").replace("capacitance : 0.002;", ""))
    with pytest.raises(ValueError):
        cosim_wrapper.input_loads(_toy_module(), cells, unit)


KIT = """* toy kit
.subckt sg13g2_dfx_1 Q CLK D VDD VSS
.ends
.subckt sg13g2_invx_1 Y A VDD VSS
.ends
"""


def test_cells_netlist_port_orders_and_names():
    orders = cells_netlist.kit_port_orders(KIT)
    assert orders == {"sg13g2_dfx_1": ["Q", "CLK", "D", "VDD", "VSS"],
                      "sg13g2_invx_1": ["Y", "A", "VDD", "VSS"]}
    lines, kinds = cells_netlist.spice_lines(_toy_module(), orders)
    assert lines[0].startswith("* Generated by rtl/cells_netlist.py")
    text = "\n".join(lines)
    assert ".subckt davit_logic clk preset_n ovr_en ovr_code0" in text
    assert "+ code0 code1 code2 code3 code4 code5 code6 upd vdd vss" in text
    assert "xff_code0 code0 clk preset_n vdd vss sg13g2_dfx_1" in text  # Q CLK D: the kit's order
    assert "n99 clk vdd vss sg13g2_invx_1" in text
    assert kinds == {"sg13g2_dfx_1": 10, "sg13g2_invx_1": 1}


def test_cells_netlist_rejects_constants_and_unknown_cells():
    module = _toy_module()
    module["cells"]["ff0"]["connections"]["D"] = ["1"]
    with pytest.raises(ValueError):
        cells_netlist.spice_lines(module, cells_netlist.kit_port_orders(KIT))
    with pytest.raises(ValueError):
        cells_netlist.spice_lines(_toy_module(), cells_netlist.kit_port_orders(KIT.replace("invx", "bufx")))
    with pytest.raises(ValueError):
        cells_netlist.kit_port_orders("* nothing here\n")


def test_built_views_headers_and_ports():
    """The built views name their generator on line 1 and share the port order."""
    for path in VIEWS.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make logic` first")
        text = path.read_text()
        assert text.splitlines()[0].startswith("* Generated by rtl/")
        joined = text.replace("\n+ ", " ")
        assert (".subckt davit_logic " + " ".join(cells_netlist.PORTS)) in joined
    cells = VIEWS["cells"].read_text()
    assert ".include" not in cells.lower() and ".lib" not in cells.lower()
    cosim = VIEWS["cosim"].read_text()
    assert 'sim_args=["$ROOT/build/logic/davit_logic.vvp"]' in cosim
    assert (BUILD / "davit_logic.vvp").read_text().startswith("# Generated by rtl/logic.mk")
