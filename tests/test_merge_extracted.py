"""Tests of layout/merge_extracted.py, which writes the simulation view of the drawn line
from Magic's extraction: parallel fingers merged, layout dummies left out, parallel
capacitors summed, and each delay cell's isolated well's junction added from the GDS.
tests/cases/merge_small.spice is a hand-written netlist in Magic's form with a known
answer; a garbled line must stop the script. The wells: a junction of known size and
model, the kit's model read from a copy of its lines, a GDS drawn here with holes of known
size in known slots, and the drawn line's own GDS (build/gds/dcdl.gds, from `make all`);
a well missing, doubled or out of its slot, a tail with no well, and a model with a
missing parameter must stop it."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_extracted as mx  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_small.spice"
GDS = ROOT / "build" / "gds" / "dcdl.gds"


def merged():
    lines = mx.merge(CASE.read_text().splitlines(True))
    return [l for l in lines if l and not l.startswith("*")]


def device(lines, name):
    found = [l.split() for l in lines if l.split()[0] == name]
    assert len(found) == 1, lines
    words = found[0]
    return words, {k: v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def test_parallel_fingers_merge_with_areas_on_their_nets():
    lines = merged()
    words, p = device(lines, "X0")
    assert words[1:6] == ["out", "in", "vss", "vss", "sg13_lv_nmos"]
    assert float(p["w"]) == pytest.approx(4e-6)
    assert p["ng"] == "2"
    # drain out: X0's drain (0.5p, 3u) and X1's source (0.2p, 1.5u), swapped finger
    assert float(p["ad"]) == pytest.approx(0.7e-12)
    assert float(p["pd"]) == pytest.approx(4.5e-6)
    assert float(p["as"]) == pytest.approx(0.7e-12)   # 0.3p + 0.4p on vss
    assert float(p["ps"]) == pytest.approx(4.5e-6)
    assert not any(l.split()[0] == "X1" for l in lines)


def test_other_length_is_not_merged_and_dummies_go():
    lines = merged()
    names = [l.split()[0] for l in lines if l[0] in "XC"]
    assert "X2" in names and "X4" in names and "X5" in names   # other l; pmos; live unit
    assert "X3" not in names and "X6" not in names             # every terminal on a rail
    _, p = device(lines, "X2")
    assert p["ng"] == "1" and float(p["w"]) == pytest.approx(2e-6)


def test_parallel_caps_summed_in_either_order_and_shorted_cap_dropped():
    lines = merged()
    caps = {l.split()[0]: l.split() for l in lines if l.startswith("C")}
    assert set(caps) == {"C0", "C2"}
    assert sorted(caps["C0"][1:3]) == ["in", "out"]
    assert float(caps["C0"][3]) == pytest.approx(4e-16)
    assert float(caps["C2"][3]) == pytest.approx(1e-15)


@pytest.mark.parametrize("bad", [
    "X9 out in vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0\n",        # no junctions
    "C9 out vss 1e-15 extra\n",                                          # unread form
    "R9 out vss 1k\n",                                                   # element it does not know
    "X9 out in vss vss sg13_lv_nmos ad=0.5x pd=3u as=0.3p ps=2u w=2u l=0.13u\n",  # garbled number
])
def test_unread_line_fails(bad, tmp_path):
    text = CASE.read_text().replace(".ends blk", bad + ".ends blk")
    src = tmp_path / "bad.spice"
    src.write_text(text)
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_extracted.py"), str(src),
                        str(tmp_path / "out.spice"), str(GDS)], capture_output=True, text=True)
    assert r.returncode != 0
    assert "merge_extracted" in r.stderr and "usage" not in r.stderr
    assert not (tmp_path / "out.spice").exists()


# ---- the isolated wells' junctions ----

# the kit's isolbox junction lines as diodes.lib gives them (typed in: cj, cjsw in F per
# um2 and per um, the model's own units)
KIT_LINES = """
.model dincaparea_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1e-25
+cj=967.2e-18
+cjsw=436e-18
+mj=0.3436
+mjsw=0.3234
+vj=0.7312
+php=0.7036
.model dinneredge_mod d tnom=27 level=1 tlevc=0 tlev=2
+cj=1
"""
MODEL = mx.kit_junction(KIT_LINES)
TAILS = {f"x{s}_xcell_tail" for s in range(1, 9)} | {"xtw_xcell_tail", "vdd", "t1p"}


def test_kit_model_read_from_its_own_block():
    assert MODEL == {"cj": pytest.approx(967.2e-18), "cjsw": pytest.approx(436e-18),
                     "mj": 0.3436, "mjsw": 0.3234, "vj": 0.7312, "php": 0.7036}


@pytest.mark.parametrize("text", [KIT_LINES.replace("+cjsw=436e-18\n", ""),
                                  KIT_LINES.replace("dincaparea_mod", "other_mod"),
                                  KIT_LINES.replace("+mj=0.3436", "+mj=abc")])
def test_kit_model_missing_or_garbled_fails(text):
    with pytest.raises(mx.MergeError):
        mx.kit_junction(text)


def test_junction_known_answer():
    # 43 um2 and 30 um at 0.85 V: area 0.9672 fF/um2 * 43 * (1 + 0.85/0.7312)^-0.3436
    # = 41.59 * 0.7674 = 31.92 fF; sidewall 0.436 * 27 * (1 + 0.85/0.7036)^-0.3234
    # = 11.77 * 0.7738 = 9.11 fF; 41.0 fF in all
    c = mx.junction_farads(43.0, 30.0, MODEL)
    assert c == pytest.approx(41.03e-15, rel=2e-3)
    # at zero bias the plain sum, 41.59 + 11.77 fF
    assert mx.junction_farads(43.0, 30.0, MODEL, 0.0) == pytest.approx(53.36e-15, rel=2e-3)


def wells_for(slots, area=43.0, perim=30.0):
    return [(s * mx.SLOT_UM + mx.SLOT_UM / 2, area, perim) for s in slots]


def test_each_live_well_on_its_own_tail():
    wells = wells_for(range(11))
    wells[3] = (wells[3][0], 20.0, 20.0)   # slot 3's well smaller: X3 gets it, no other
    lines = mx.junction_caps(wells, TAILS, MODEL)
    caps = {w[1]: float(w[3]) for w in (l.split() for l in lines)}
    assert set(caps) == {t for t in TAILS if t.endswith("_xcell_tail")}
    assert all(l.split()[2] == "vdd" for l in lines)
    assert caps["x3_xcell_tail"] == pytest.approx(mx.junction_farads(20.0, 20.0, MODEL))
    assert caps["x4_xcell_tail"] == pytest.approx(mx.junction_farads(43.0, 30.0, MODEL))
    assert caps["xtw_xcell_tail"] == caps["x1_xcell_tail"]


@pytest.mark.parametrize("wells", [
    wells_for([0, 1, 2, 3, 4, 5, 6, 7, 9, 10]),                 # X8's well missing
    wells_for(range(11)) + wells_for([5]),                      # two wells in slot 5
    wells_for(range(10)) + wells_for([11]),                     # a well past the last slot
])
def test_wells_that_do_not_match_the_cells_fail(wells):
    with pytest.raises(mx.MergeError):
        mx.junction_caps(wells, TAILS, MODEL)


def test_a_well_whose_tail_is_not_in_the_netlist_fails():
    with pytest.raises(mx.MergeError):
        mx.junction_caps(wells_for(range(11)), TAILS - {"x2_xcell_tail"}, MODEL)


def test_wells_go_before_the_last_ends():
    tails = sorted(t for t in TAILS if t.endswith("_xcell_tail"))
    text = [".subckt dcdl a b"] + [f"C{i} {t} vss 1f" for i, t in enumerate(tails)] + [".ends dcdl"]
    got = mx.with_wells(text, wells_for(range(11)), MODEL)
    assert got[:len(text) - 1] == text[:-1] and got[-1] == ".ends dcdl"
    assert sum(line.startswith("Ciso_") for line in got) == 9
    # a netlist that lacks the tails (another cell) fails
    with pytest.raises(mx.MergeError):
        mx.with_wells([".subckt dcdl a b", "C0 a b 1f", ".ends dcdl"], wells_for(range(11)), MODEL)


def draw_wells(path, holes):
    """A GDS with cell dcdl: for each hole (x1, y1, x2, y2) in um, nBuLay 1 um beyond it
    and an NWell ring 1 um wide around it."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("dcdl")
    nbl, nw = ly.layer(32, 0), ly.layer(31, 0)
    for x1, y1, x2, y2 in holes:
        top.shapes(nbl).insert(db.DBox(x1 - 1, y1 - 1, x2 + 1, y2 + 1))
        ring = db.Region(db.Box(int((x1 - 1) * 1000), int((y1 - 1) * 1000), int((x2 + 1) * 1000),
                                int((y2 + 1) * 1000))) - db.Region(db.Box(int(x1 * 1000), int(y1 * 1000),
                                                                          int(x2 * 1000), int(y2 * 1000)))
        top.shapes(nw).insert(ring)
    ly.write(str(path))


def test_wells_read_from_a_drawn_gds(tmp_path):
    # a 10 x 4 um hole in slot 2 and a 6 x 3 um one in slot 5, drawn right to left
    gds = tmp_path / "w.gds"
    draw_wells(gds, [(5 * 24.5 + 5, 7, 5 * 24.5 + 11, 10), (2 * 24.5 + 7, 7, 2 * 24.5 + 17, 11)])
    got = mx.iso_wells(str(gds))
    assert [round(a, 6) for _, a, _ in got] == [40.0, 18.0]
    assert [round(p, 6) for _, _, p in got] == [28.0, 18.0]
    assert got[0][0] == pytest.approx(2 * 24.5 + 12) and got[1][0] == pytest.approx(5 * 24.5 + 8)


def test_the_drawn_line_has_eleven_alike_wells():
    assert GDS.exists(), "build/gds/dcdl.gds missing: run make all"
    got = mx.iso_wells(str(GDS))
    assert len(got) == 11
    slots = [int(cx // mx.SLOT_UM) for cx, _, _ in got]
    assert slots == list(range(11))
    assert {round(a, 3) for _, a, _ in got} == {round(got[0][1], 3)} and 30 < got[0][1] < 60
    lines = mx.junction_caps(got, TAILS, mx.kit_junction(KIT_LINES))
    assert len(lines) == 9
