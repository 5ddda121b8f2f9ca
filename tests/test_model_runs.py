"""Tests of bench model's block runs (model/blocks.py) and the driver's own arithmetic
(model/run_model.py): figure reading, the mismatch header, deck composition, the line
runs' codes and times, the line deck's measurements on a stand-in with every edge at a
known time (tests/cases/line_fake.inc: the line, each receiver, the twin, the tap, the
sensor's setting, and b too near a or missing refused), the receivers' and the twin's terms, the codes read in two runs,
the lock's deck, its updates and its figure (refused when still walking or not released
from its start code), ngspice runs that fail, the bench's sensor delays and the jitter
estimate."""
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model import davit_model as dm  # noqa: E402
from model import run_model  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-3
.temp 25
.param vdd=1.2
"""


# ---- read_figures ----

def test_read_figures_known_answer():
    text = "noise\nab_c0_ps = -79.07\nx = 2.5e-3\nab_c1_ps = 1e2\n"
    assert blocks.read_figures(text, ["ab_c0_ps", "ab_c1_ps"]) == \
        {"ab_c0_ps": -79.07, "ab_c1_ps": 100.0}


@pytest.mark.parametrize("text", [
    "ab = 1\n",                 # missing
    "a = 1\na = 2\n",           # twice
    "a = \n",                   # empty (a failed ngspice echo)
    "a = 1.2.3\n",              # garbled
    "a = nan\n",                # not a number
    "a = 1 ps\n",               # trailing words
])
def test_read_figures_rejects(text):
    with pytest.raises(blocks.RunError):
        blocks.read_figures(text, ["a"])


# ---- mismatch header ----

def test_mismatch_header_swaps_sections_and_seed():
    out = blocks.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in out
    assert ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch" in out
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in out
    assert ".lib /kit/models/cornerCAP.lib cap_typ_mismatch" in out
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in out
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in out   # the diodes have none
    assert ".option seed=7 method=gear reltol=1e-3" in out
    assert "seed=1" not in out


@pytest.mark.parametrize("drop", [".option seed=1", ".lib /kit/models/cornerCAP.lib"])
def test_mismatch_header_incomplete_fails(drop):
    header = "\n".join(l for l in HEADER.splitlines() if not l.startswith(drop))
    with pytest.raises(blocks.RunError):
        blocks.mismatch_header(header, 2)


# ---- composition ----

def test_body_lines_and_compose(tmp_path):
    (tmp_path / "lib").mkdir()
    deck = tmp_path / "d.sp"
    deck.write_text("title line\n.include lib/x.inc\n.include /abs/y.inc\n"
                    f".include {blocks.LOGIC}\nR1 a 0 1k\n")
    body = blocks.body_lines(deck)
    assert body[0] == f".include {(tmp_path / 'lib' / 'x.inc').resolve()}"
    assert body[1] == ".include /abs/y.inc"
    text = blocks.compose("t", HEADER, "/n/cells.spice", body)
    lines = text.splitlines()
    assert lines[0] == "t"
    assert ".include /n/cells.spice" in lines
    assert lines.index(".include /n/cells.spice") > lines.index(".param vdd=1.2")
    assert f".include {blocks.LOGIC_COPY}" in lines
    assert "title line" not in text


def held_code(pwls, t_ns):
    """The code that Vd0..Vd6's PWL pairs hold at t_ns (each bit read at half swing)."""
    code = 0
    for bit, pts in pwls.items():
        level = pts[0][1]
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= t_ns <= t1:
                level = v0 + (v1 - v0) * (t_ns - t0) / (t1 - t0) if t1 > t0 else v1
                break
            if t_ns > t1:
                level = v1
        code += (level > 0.5) << bit
    return code


def deck_pwls(body):
    pwls = {}
    for line in body:
        m = re.fullmatch(r"Vd(\d) code\1 0 pwl\((.*)\)", line)
        if m:
            words = m[2].split()
            pwls[int(m[1])] = [(float(t[:-1]), int(v[1])) for t, v in zip(words[::2], words[1::2])]
    assert sorted(pwls) == list(range(7))
    return pwls


@pytest.mark.parametrize("name", list(blocks.LINE_RUNS))
def test_line_deck_reads_each_code_where_it_is_held(name):
    codes = blocks.LINE_RUNS[name]
    title, body, names = blocks.line_deck(codes)
    pwls = deck_pwls(body)
    per = blocks.PERIOD_NS
    for slot, code in enumerate(codes):
        assert names.count(f"line_ps_c{code}") == 1
        assert f"twin_ps_s{slot}" in names and f"rx_ref_ps_s{slot}" in names
        edge = blocks.measured_period(slot) * per
        # the code held from a period before the read crossing until 5.5 ns after it
        held = {held_code(pwls, edge - per + 0.1 * i) for i in range(116)}
        assert held == {code}, (code, edge, held)
        # its crossing is searched for from a quarter period before it
        assert f"meas tran cs when v(bclk)=0 rise=1 td={edge - per / 4:g}n" in body
    assert ("tap_cm_v" in names) == (64 in codes)
    # the setting run comes first, then the run itself
    trans = [line for line in body if line.startswith("tran ")]
    assert trans[0] == "tran 20p 12.5n" and len(trans) == 2
    assert body.index(trans[0]) < body.index("alterparam tsense=$tsv") < body.index(trans[1])


def run_fake_line(tmp_path, codes, **params):
    """model/blocks.py's line deck for codes, with tests/cases/line_fake.inc in place of
    the blocks (every edge at a known time; params override its .param values)."""
    title, body, names = blocks.line_deck(codes)
    inc = f".include {blocks.ROOT}/benches/lib/blocks_bench.inc"
    assert inc in body
    fake = [f".include {ROOT / 'tests' / 'cases' / 'line_fake.inc'}"]
    fake += [f".param {k}={v}" for k, v in params.items()]
    body = [line for b in body for line in (fake if b == inc else [b])]
    cells = tmp_path / "no_cells.spice"
    cells.write_text("* the fake include holds every element\n")
    text = blocks.compose(title, ".param vdd=1.2\n", str(cells), body)
    out = blocks.run_text(tmp_path, "line", text, timeout_s=120)
    return blocks.read_figures(out, names), out


def test_line_deck_known_answers(tmp_path):
    codes = (0, 1, 2, 4, 8, 16, 24, 32)
    figs, out = run_fake_line(tmp_path, codes)
    for code in codes:
        assert figs[f"line_ps_c{code}"] == pytest.approx(2100 + 18 * code, abs=0.5), code
    for slot in range(len(codes)):
        assert figs[f"rx_ref_ps_s{slot}"] == pytest.approx(-100, abs=0.5)
        assert figs[f"rx_sense_ps_s{slot}"] == pytest.approx(-120, abs=0.5)
        assert figs[f"twin_ps_s{slot}"] == pytest.approx(700, abs=0.5)
    # b set 0.4 ns ahead of a at code 0: a 2.0 ns after the crossing, b 0.58 ns after sp's
    # sensor delay, so tsense = 2.0 - 0.4 - 0.58 = 1.02 ns
    assert re.search(r"^sensor delay set to (\S+) ns$", out, re.M)[1].startswith("1.02")


def test_line_deck_tap_figures(tmp_path):
    figs, _ = run_fake_line(tmp_path, (63, 64, 72))
    assert figs["tap_cm_v"] == pytest.approx(0.6, abs=1e-3)
    assert figs["tap_slope_v_per_ns"] == pytest.approx(0.6 * 5 * 2 * math.pi / 6.25, rel=0.01)
    assert figs["line_ps_c64"] == pytest.approx(2100 + 18 * 64, abs=0.5)


@pytest.mark.parametrize("params, says", [
    ({"slope": "40p"}, "b is not clear ahead of a"),   # a runs 1.3 ns past b by code 24
    ({"bdead": 1}, "found no edge"),                   # no b edge in the setting run
])
def test_line_deck_refuses(tmp_path, params, says):
    with pytest.raises(blocks.RunError):
        run_fake_line(tmp_path, (0, 8, 16, 24, 32), **params)
    assert says in (tmp_path / "line.log").read_text()


def test_line_runs_cover_the_model_codes_once_each_but_the_joins():
    seen = [c for codes in blocks.LINE_RUNS.values() for c in codes]
    assert sorted(set(seen)) == list(dm.LINE_CODES)
    runs = list(blocks.LINE_RUNS.values())
    for before, after in zip(runs, runs[1:]):
        assert after[0] == before[-1]        # each run starts where the one before ended
        assert after[-1] - after[0] <= 32


def test_line_deck_refuses_a_code_order():
    with pytest.raises(blocks.RunError):
        blocks.line_deck((8, 4, 16))


def slot_figs(rx_ref, rx_sense, twin):
    figs = {}
    for k, (r, s, w) in enumerate(zip(rx_ref, rx_sense, twin)):
        figs.update({f"rx_ref_ps_s{k}": r, f"rx_sense_ps_s{k}": s, f"twin_ps_s{k}": w})
    return figs


def test_path_terms_known_answer():
    figs = slot_figs([-116.0, -115.0, -115.5], [-118.0, -119.0, -118.6], [705.0, 700.0, 690.0])
    t = blocks.path_terms(figs, 3)
    assert t["rx_ref_ps"] == pytest.approx(-115.5)
    assert t["rx_sense_ps"] == pytest.approx(-118.533333, abs=1e-6)
    assert t["twin_ps"] == 705.0          # the first slot's: B_LEAD_NS behind b


@pytest.mark.parametrize("which", ["rx_ref", "rx_sense"])
def test_path_terms_unsettled_receiver_fails(which):
    values = {"rx_ref": [-116.0, -115.0, -115.5], "rx_sense": [-118.0, -119.0, -118.6],
              "twin": [705.0, 705.0, 705.0]}
    values[which] = [values[which][0], values[which][1], values[which][0] + 2.5]
    with pytest.raises(blocks.RunError, match=which):
        blocks.path_terms(slot_figs(values["rx_ref"], values["rx_sense"], values["twin"]), 3)


def test_mean_terms_known_answer_and_disagreement():
    # LSB 10 ps: the runs may differ by 5 ps
    runs = [{"rx_ref_ps": -116.0, "rx_sense_ps": -118.7, "twin_ps": 704.3},
            {"rx_ref_ps": -115.0, "rx_sense_ps": -120.7, "twin_ps": 707.0}]
    t = blocks.mean_terms(runs, 10.0)
    assert t == pytest.approx({"rx_ref_ps": -115.5, "rx_sense_ps": -119.7, "twin_ps": 705.65})
    # the sense channel as a whole 5.3 ps apart, either way round: refused
    for k in (0, 1):
        bad = [dict(r) for r in runs]
        bad[k]["twin_ps"] += 6.0 if k == 0 else -6.0
        with pytest.raises(blocks.RunError, match="rx_sense_ps"):
            blocks.mean_terms(bad, 10.0)
        # and met at twice the LSB
        assert blocks.mean_terms(bad, 20.0)
    bad = [dict(r) for r in runs]
    bad[1]["rx_ref_ps"] -= 7.0
    with pytest.raises(blocks.RunError, match="rx_ref_ps"):
        blocks.mean_terms(bad, 10.0)


def test_line_codes_take_the_mean_at_a_join():
    runs = {"a": {"line_ps_c0": 2000.0, "line_ps_c16": 2300.0},
            "b": {"line_ps_c16": 2302.0, "line_ps_c127": 4540.0, "twin_ps_s0": 700.0}}
    codes, join = blocks.line_codes(runs)
    assert codes == {0: 2000.0, 16: 2301.0, 127: 4540.0}
    assert join == pytest.approx(2.0 / 20.0)          # LSB (4540 - 2000) / 127 = 20 ps


@pytest.mark.parametrize("first, second", [(2300.0, 2310.5), (2310.5, 2300.0)])
def test_line_codes_disagreeing_at_a_join_fail(first, second):
    runs = {"a": {"line_ps_c0": 2000.0, "line_ps_c16": first},
            "b": {"line_ps_c16": second, "line_ps_c127": 4540.0}}
    with pytest.raises(blocks.RunError, match="code 16"):
        blocks.line_codes(runs)


def test_line_codes_need_the_ends():
    with pytest.raises(blocks.RunError):
        blocks.line_codes({"a": {"line_ps_c16": 2300.0}})


def test_every_block_deck_composes():
    # each deck of the bench, as run_model.py asks for it
    decks = [blocks.aux_deck(case, 25.0) for case in blocks.AUX_CASES]
    decks += [blocks.rx_noise_deck(), blocks.stage_noise_deck(0.6, True),
              blocks.skew_deck(True), blocks.lock_deck(1880.0, 27, 8)]
    decks += [blocks.line_deck(codes) for codes in blocks.LINE_RUNS.values()]
    for title, body, names in decks:
        text = blocks.compose(title, HEADER, "/n/cells.spice", body)
        assert text.count(".control") == 1 and text.rstrip().endswith(".end")


# ---- the lock ----

def test_lock_deck_holds_the_start_code_at_the_bench_sensor():
    title, body, names = blocks.lock_deck(1880.0, 27, 8)
    text = "\n".join(body)
    assert ".param ovr=1 ocode=27 tsense=1.88e-09 trel=15n" in body
    assert ".option klu rshunt=1e12" in body
    assert f".include {blocks.ROOT}/benches/lib/davit_bench.inc" in body
    assert f".include {blocks.ROOT}/benches/lib/read_codes.ctl" in body
    assert "set nupd = 8" in body
    assert re.search(r"^tran 40p (\S+)n$", text, re.M)[1] == f"{15 + 8.5 * 50 + 2:g}"
    assert "calibrate" not in text          # nothing of the transistors sets the sensor
    with pytest.raises(blocks.RunError):
        blocks.lock_deck(1880.0, 128, 8)


def test_read_updates_known_answer():
    text = "x\nupdate 1: code 28\nupdate 2: code 29\nupdate 3: code 30\n"
    assert blocks.read_updates(text, 3) == [28, 29, 30]


@pytest.mark.parametrize("text", [
    "update 1: code 28\nupdate 3: code 30\n",            # a gap
    "update 2: code 28\nupdate 1: code 29\n",            # out of order
    "update 1: code 28\n",                                # short
    "update 1: code 28\nupdate 2: code 200\n",           # not a code
    "",
])
def test_read_updates_gap_or_garbled_fails(text):
    with pytest.raises(blocks.RunError):
        blocks.read_updates(text, 2)


def test_lock_figure_known_answers():
    walk = [28, 29, 30, 31, 30, 31, 30, 31]
    assert blocks.lock_figure(walk, 27, 4) == 30.5
    # the walk arriving at update 5: counted from there
    assert blocks.lock_figure([28, 29, 30, 31, 32, 31, 32, 31], 27, 4) == 31.5
    down = [26, 25, 24, 25, 24, 25, 24, 25]
    assert blocks.lock_figure(down, 27, 4) == 24.5
    # a three-code cycle spans 2: still a figure
    assert blocks.lock_figure([28, 29, 30, 29, 28, 29, 30, 29], 27, 4) == 29.0


@pytest.mark.parametrize("codes, start", [
    ([28, 29, 30, 31, 32, 33, 34, 35], 27),       # still walking: the last four span 3
    ([65, 66, 67, 66, 67, 66, 67, 66], 27),       # released from the preset, not from 27
    ([27, 28, 29, 30, 31, 30, 31, 30], 27),       # the first update did not move
    ([28, 29, 30, 31], 27),                        # too few updates
])
def test_lock_figure_refused(codes, start):
    with pytest.raises(blocks.RunError):
        blocks.lock_figure(codes, start, 4)


# ---- ngspice runs ----

def test_run_deck_known_answer(tmp_path):
    text = ("divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
            "let vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n")
    figs = blocks.run_deck(tmp_path, "div", text, ["vb"], timeout_s=60)
    assert figs["vb"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("ctl", [
    'echo "ERROR: an edge was not found"\nquit 1',    # the deck's own failure
    'echo "vb = 1"\nquit 1',                            # non-zero exit with a figure
    'let q = nosuchvector\necho "vb = 1"',              # an ngspice error
    'echo "other = 1"',                                 # the figure is missing
])
def test_run_deck_failures(tmp_path, ctl):
    text = f"bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{ctl}\n.endc\n.end\n"
    with pytest.raises(blocks.RunError):
        blocks.run_deck(tmp_path, "bad", text, ["vb"], timeout_s=60)


# ---- the driver's arithmetic ----

def test_supply_step_stays_inside_the_range():
    assert run_model.supply_step_mv(1.08) == 25.0
    assert run_model.supply_step_mv(1.2) == 25.0
    assert run_model.supply_step_mv(1.32) == -25.0


def test_sensor_delays_at_every_corner_of_the_limits():
    limits = (ROOT / "signoff" / "davit.limits.toml").read_text()
    corners = re.findall(r'^name = "(\w+)"\nprocess', limits, re.M)
    assert sorted(corners) == sorted(run_model.SENSOR_PS)
    for corner in corners:
        lo, hi = run_model.sensor_delays_ps(corner)
        assert 0 < lo < hi            # the first calls for the lower code (near 30)
    with pytest.raises(blocks.RunError, match="nokit_corner"):
        run_model.sensor_delays_ps("nokit_corner")


def test_jitter_estimate_known_answer():
    # 1 mV of noise at unit gain: the reference's source slope is 2 pi 160 MHz 0.4 V
    # = 0.402 V/ns, so 2.487 ps; the sense's half of it, 4.974 ps. A stage: 1 mV over
    # 2 V/ns = 0.5 ps (the sign of the slope does not count).
    j = run_model.jitter_estimates(1e-3, 1.0, 1e-3, -2.0)
    assert j["jitter_rx_ref_est_ps"] == pytest.approx(2.4868, rel=1e-4)
    assert j["jitter_rx_sense_est_ps"] == pytest.approx(4.9736, rel=1e-4)
    assert j["jitter_stage_est_ps"] == pytest.approx(0.5, rel=1e-9)
    assert j["jitter_ref_path_est_ps"] == pytest.approx(math.sqrt(2.4868 ** 2 + 8 * 0.25),
                                                        rel=1e-4)
    assert j["jitter_sense_path_est_ps"] == pytest.approx(math.sqrt(4.9736 ** 2 + 0.25),
                                                          rel=1e-4)
    # twice the gain halves the receiver's figures
    j2 = run_model.jitter_estimates(1e-3, 2.0, 1e-3, 2.0)
    assert j2["jitter_rx_ref_est_ps"] == pytest.approx(j["jitter_rx_ref_est_ps"] / 2)


@pytest.mark.parametrize("args", [(0.0, 1.0, 1e-3, 1.0), (1e-3, float("nan"), 1e-3, 1.0),
                                  (1e-3, 1.0, -1e-3, 1.0), (1e-3, 1.0, 1e-3, 0.0)])
def test_jitter_estimate_rejects_bad_input(args):
    with pytest.raises(ValueError):
        run_model.jitter_estimates(*args)


def test_driver_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.RunError):
        run_model.main()
