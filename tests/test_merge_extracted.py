"""Tests of layout/merge_extracted.py, which writes the simulation view of the drawn line
from Magic's extraction: parallel fingers merged, layout dummies left out, parallel
capacitors summed. tests/cases/merge_small.spice is a hand-written netlist in Magic's form
with a known answer; a garbled line must stop the script."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_extracted as mx  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_small.spice"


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
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode != 0
    assert "merge_extracted" in r.stderr
    assert not (tmp_path / "out.spice").exists()
