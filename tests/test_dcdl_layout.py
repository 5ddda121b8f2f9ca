"""The drawn delay line: layout/dcdl.py's GDS (built by `make all`) labels every port of
dcdl on metal in its top cell, and layout/dcdl_png.py draws its picture."""
import os
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
GDS = os.path.join(ROOT, 'build', 'gds', 'dcdl.gds')
PORTS = 'rp rn sp sn c0 c1 c2 c3 c4 c5 c6 vbn vbp a b clk vdd vss'.split()
TEXT_TO_METAL = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}


def port_labels(layout):
    """Names of the top cell's own labels that sit on a shape of their metal."""
    top = layout.top_cell()
    found = set()
    for (tl, td), (ml, md) in TEXT_TO_METAL.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(ml, md)))
        for sh in top.shapes(layout.layer(tl, td)).each():
            if sh.is_text():
                p = sh.text.trans.disp
                if metal.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count():
                    found.add(sh.text.string)
    return found


@pytest.fixture(scope='module')
def layout():
    assert os.path.exists(GDS), 'build/gds/dcdl.gds missing: run make all'
    ly = db.Layout()
    ly.read(GDS)
    return ly


def test_top_cell_and_ports(layout):
    assert layout.top_cell().name == 'dcdl'
    assert set(PORTS) <= port_labels(layout)


def test_missing_or_floating_label_is_seen(layout):
    ly = db.Layout()
    ly.assign(layout)
    top = ly.top_cell()
    shapes = top.shapes(ly.layer(10, 25))
    for sh in list(shapes.each()):
        if sh.is_text() and sh.text.string == 'a':
            shapes.erase(sh)                          # a gone
        elif sh.is_text() and sh.text.string == 'b':
            sh.text = db.Text('b', db.Trans(-50000, -50000))   # b off any metal
    got = port_labels(ly)
    assert 'a' not in got and 'b' not in got and 'rp' in got


def test_picture(tmp_path):
    exe = os.environ.get('PYTHON_EXE')
    assert exe, 'PYTHON_EXE (KLayout-enabled Python) is not set'
    png = tmp_path / 'dcdl.png'
    subprocess.run([exe, os.path.join(ROOT, 'layout', 'dcdl_png.py'), GDS, str(png)], check=True)
    data = png.read_bytes()
    assert data[:8] == b'\x89PNG\r\n\x1a\n' and 20000 < len(data) < 300000
