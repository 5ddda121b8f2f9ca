"""dcdl layout: the delay line of davit-delay, drawn with klayout.db on the kit's PCells.

Writes build/gds/dcdl.gds (top cell dcdl), matching spice/dcdl.spice. Run with $PYTHON_EXE.

Floorplan (um; x to the right, y up; 11 slots of 24.5, 269.5 wide, -15 to 106 high):
  slot 0 and 10: dummy stages (dummy cell, dummy units); slots 1-8: X1..X8; slot 9: XTW,
  all alike and in one orientation; rp/rn enter on the left, sp/sn on the right.
  y -15..0      output row under slots 7-10 (x 185.5 to 251): clock driver, XOC, XOA | XOB,
                XOD at a 14 um pitch, with XOB and XOD the mirror images of XOA and XOC
                about the slot 8/9 boundary (a | b)
  y 0..20.8     cells: vdd rail, loads, outn/vbp/outp lines, pair (in its isolated p-well:
                nBuLay under an NWell ring joined to the loads' well, one P+ tap in the
                pair's middle gap onto the tail line), inp/inn lines, tail, vbn, vss rail;
                Metal3 jogs at each slot's left edge carry outputs to next inputs
  y 21.6..91.6  capacitor array, one pitch of 3.5 in y: 20 rows of units, rows 0 and 19
                dummies; per slot a column for outp (left) and one for outn (right), a switch
                strip between them (switches beside their banks, vss rails, gate lines)
  y 91.8..95.4  gate buses g0..g6; y 96.2..105.6 vss rail, code drivers, vdd rail
Each cell is mirror-symmetric about its slot's centre: input pair A B B A (A = XM1),
loads L1 B1 L2 B2 B2 L2 B1 L1, so every matched device pair shares one centroid.
A unit's Metal5 bottom plate is on the tap node (one plate for the column's 18 units) and
its top plate, through Vmim and a TopMetal1 strap per bank, on the bank's switched node:
the bottom plate's parasitics load the driven node, not the switched one (C_p).
Banks in a column, rows 1-18 from the bottom: b2|-, b5 x4, b6 x8, b4 x2, b3, b1|-, b0|-
(b6's centroid at the column's centre; "|-" slots tied off outside the middle stages).
"""
import os
import sys

K = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path[:0] = [K + '/python', K + '/python/pycell4klayout-api/source/python']
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LY = db.Layout()
LY.dbu = 0.001
L = {n: LY.layer(a, b) for n, (a, b) in dict(
    act=(1, 0), psd=(14, 0), poly=(5, 0), cont=(6, 0), nw=(31, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0),
    v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0),
    tm1=(126, 0), nbl=(32, 0), t1=(8, 25), t2=(10, 25), t3=(30, 25)).items()}
MET = ['m1', 'm2', 'm3', 'm4', 'm5']
VIA = ['v1', 'v2', 'v3', 'v4']

SLOT = 24.5     # slot pitch: 7 unit pitches
P = 3.5         # unit pitch, x and y (plate 3.25 + 0.25 Metal5 space)
YA = 21.6       # array bottom
NROW = 20       # rows 0 and 19 are dummies
# cell rows and lines (y)
# outn and outp lines 1.6 um apart with vbp between them, inp and inn 1 um apart: the two
# sides of a tap node couple to each other, which the differential swing doubles (Miller);
# 0.3 um apart they coupled 8 fF a node in the first extraction.
Y_VDD, Y_LOAD, Y_ON, Y_VBP, Y_OP, Y_PAIR = 0.5, 2.2, 5.1, 5.9, 6.7, 7.6
Y_IP, Y_IN, Y_TAIL, Y_TLR, Y_VBN, Y_VSS = 11.6, 12.6, 13.2, 14.0, 19.1, 20.3
ISO_GAP, ISO_RING = 0.45, 1.0   # the pair's isolated well: hole clearance, ring width
# output row (below the cells)
Y_OPM, Y_ONM = -1.2, -8.6                  # pmos top, nmos top
OL = dict(d1=-4.2, o1=-4.8, o2=-5.4, out=-6.0, inp=-6.6, inn=-7.2, vbn=-7.8, t=-13.2)
Y_OVSS = -14.5
# output stage: x of its two inverters, and the stage's pitch in the output row
XI1, XI2 = 9.9, 11.71
OSP = 14.0
# top region
Y_BUS = [91.8 + 0.6 * k for k in range(7)]   # g0..g6
Y_TVSS, Y_DN, Y_MID, Y_GIN, Y_DP, Y_TVDD = 96.7, 97.7, 100.5, 101.1, 101.6, 105.1
Y_TOP = YA + NROW * P + 0.3   # the strips' gate lines end here; the top level takes them on


def box(c, lay, x1, y1, x2, y2):
    c.shapes(L[lay]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(c, lay, x1, x2, y, w=0.3, e=0.15):
    """Horizontal wire from x1 to x2, reaching e past each end (a via's endcap)."""
    box(c, lay, min(x1, x2) - e, y - w / 2, max(x1, x2) + e, y + w / 2)


def vline(c, lay, x, y1, y2, w=0.3, e=0.15):
    box(c, lay, x - w / 2, min(y1, y2) - e, x + w / 2, max(y1, y2) + e)


def via(c, x, y, lo, hi, wx=0.4, wy=0.4):
    """Via stack at (x, y) from metal lo to metal hi (1..5; 6 = TopMetal1), wx by wy pads."""
    for k in range(lo, min(hi, 5) + 1):
        box(c, MET[k - 1], x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)
    for k in range(lo, min(hi, 5)):
        box(c, VIA[k - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if hi == 6:
        box(c, 'm5', x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        box(c, 'tv1', x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(c, 'tm1', x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def pcell(c, name, x, y, **p):
    """One of the kit's PCells (parameters as strings), placed at (x, y)."""
    pc = LY.create_cell(name, 'SG13_dev', {k: str(v) for k, v in p.items()})
    c.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(x, y)))
    return pc


def mos(c, kind, x, y, w, l, ng, s, d, g, gtop, gright=False):
    """One PCell MOS with its active's lower-left at (x, y); fingers vertical.
    s, d, g: (y, via) targets: every source/drain strip runs vertically in Metal1 to its
    target y, with a Via1 when the target is a Metal2 line (via True) or none on a Metal1
    rail. The gate fingers are joined by a poly bar on the top (gtop) or bottom, contacted
    beyond the active on its left (or right); a Metal1 riser takes the gate to its target.
    Returns the x of the gate riser."""
    pitch, h = l + 0.38, w / ng
    pcell(c, kind, x, y, w=f'{w}u', l=f'{l}u', ng=ng)
    wa = 0.3 + ng * pitch
    for i in range(ng + 1):
        xs = x + 0.15 + i * pitch
        ty, tv = (s if i % 2 == 0 else d)
        y0 = y + h / 2
        box(c, 'm1', xs - 0.08, min(y0, ty), xs + 0.08, max(y0, ty))
        if tv:
            box(c, 'm1', xs - 0.145, ty - 0.145, xs + 0.145, ty + 0.145)
            via1(c, xs, ty)
    yb = y + h + 0.12 if gtop else y - 0.52
    xg = x + wa + 0.45 if gright else x - 0.45
    xp1, xp2 = (x + 0.34, xg + 0.17) if gright else (xg - 0.17, x + wa - 0.34)
    box(c, 'poly', xp1, yb, xp2, yb + 0.4)
    box(c, 'cont', xg - 0.08, yb + 0.12, xg + 0.08, yb + 0.28)
    gy, gv = g
    box(c, 'm1', xg - 0.17, min(yb + 0.06, gy - 0.14), xg + 0.17, max(yb + 0.34, gy + 0.14))
    if gv:
        via1(c, xg, gy)
    return xg


def via1(c, x, y, seen={}):
    """One Via1, unless the same cell has one within 0.45 um (two strips of one net that
    land side by side on their line: their Metal1 pads merge, one via serves)."""
    near = seen.setdefault(c.cell_index(), [])
    if not any(abs(x - a) < 0.45 and abs(y - b) < 0.45 for a, b in near):
        near.append((x, y))
        box(c, 'v1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tap(c, kind, x1, y1, x2, y2):
    """Substrate ('p': P+ in pSD) or well ('n': N+ in NWell) tie: Activ with a grid of
    contacts, under a Metal1 rail of the same size."""
    box(c, 'act', x1, y1, x2, y2)
    box(c, 'm1', x1, y1, x2, y2)
    if kind == 'p':
        box(c, 'psd', x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    nx, ny = int((x2 - x1 - 0.14 + 0.18) // 0.36), int((y2 - y1 - 0.14 + 0.18) // 0.36)
    ox = round((x2 - x1 - nx * 0.36 + 0.18) / 2, 2)
    oy = round((y2 - y1 - ny * 0.36 + 0.18) / 2, 2)
    for i in range(nx):
        for j in range(ny):
            box(c, 'cont', x1 + ox + i * 0.36, y1 + oy + j * 0.36,
                x1 + ox + i * 0.36 + 0.16, y1 + oy + j * 0.36 + 0.16)


# ---------------------------------------------------------------- delay cell (dcdl_cell)
def delay_cell(dummy):
    """One dcdl_cell in a slot, mirror-symmetric about x = SLOT/2. A dummy ties every
    device to its own rail (shorted, so LVS drops it)."""
    c = LY.create_cell('dcdl_dummy_cell' if dummy else 'dcdl_cell')
    xm = SLOT / 2
    VDD, VSS = (Y_VDD, False), (Y_VSS, False)
    # loads: L1 B1 L2 B2 | B2 L2 B1 L1, 3.5/0.25 ng 2 each (two of them make a 7/0.25 ng 4)
    order = ['L1', 'B1', 'L2', 'B2', 'B2', 'L2', 'B1', 'L1']
    x0 = xm - (8 * 1.56 + 7 * 1.0) / 2
    for i, nm in enumerate(order):
        out = (Y_ON, True) if nm[1] == '1' else (Y_OP, True)
        gate = out if nm[0] == 'L' else (Y_VBP, True)
        if dummy:
            out = gate = VDD
        mos(c, 'pmos', x0 + i * 2.56, Y_LOAD, 3.5, 0.25, 2, VDD, out, gate, True, i >= 4)
    # input pair A B B A (A = XM1: drain outn, gate inp), 6/0.25 ng 2 each
    x0 = xm - (4 * 1.56 + 3 * 1.3) / 2
    for i, nm in enumerate('ABBA'):
        dr, gt = ((Y_ON, True), (Y_IP, True)) if nm == 'A' else ((Y_OP, True), (Y_IN, True))
        sr = (Y_TAIL, False)
        if dummy:
            dr = gt = sr
        mos(c, 'nmos', x0 + i * 2.86, Y_PAIR, 6, 0.25, 2, sr, dr, gt, True, i >= 2)
    # the pair's isolated p-well (the pair's bulk on its common source, the tail node): a
    # hole in an NWell ring over nBuLay, 0.45 um clear of the pair's active (nmosi.c: 0.39),
    # the ring 1 um wide with nBuLay to its outer edge (nBuLay encloses the active by 1.45
    # um, nmosi.b: 1.24; NWell-nBuLay ring 1 um, nmosi.d: 0.62; nBuLay 1.95 um from the
    # tail's N+ active, NBL.e: 1.0), its lower side joined to the loads' NWell (vdd). One P+
    # tap in the pair's middle gap (clear of both B devices' actives by 0.45 um) ties the
    # well to the tail line; a tap at the middle keeps the hole, and so the well's junction
    # to the ring (the kit's isolbox: about 42 fF at 0.85 V reverse bias, added to the
    # simulation view by layout/merge_extracted.py), 25 % smaller than taps at its ends.
    tap(c, 'p', xm - 0.2, Y_PAIR, xm + 0.2, Y_PAIR + 3.0)
    vline(c, 'm1', xm, Y_PAIR + 3.0, Y_TAIL, 0.3, 0)
    x0 = xm - (4 * 1.56 + 3 * 1.3) / 2
    xh1, xh2, yh1, yh2 = x0 - ISO_GAP, 2 * xm - x0 + ISO_GAP, Y_PAIR - ISO_GAP, Y_PAIR + 3.0 + ISO_GAP
    box(c, 'nw', xh1 - ISO_RING, 4.0, xh1, yh2 + ISO_RING)          # ring, left
    box(c, 'nw', xh2, 4.0, xh2 + ISO_RING, yh2 + ISO_RING)          # right
    box(c, 'nw', xh1 - ISO_RING, 4.0, xh2 + ISO_RING, yh1)          # lower, into the loads' well
    box(c, 'nw', xh1 - ISO_RING, yh2, xh2 + ISO_RING, yh2 + ISO_RING)   # upper
    box(c, 'nbl', xh1 - ISO_RING, yh1 - ISO_RING, xh2 + ISO_RING, yh2 + ISO_RING)
    # tail 48/1 ng 12, centred
    x0 = xm - 16.86 / 2
    dr, gt = ((Y_TAIL, False), (Y_VBN, True)) if not dummy else (VSS, VSS)
    mos(c, 'nmos', x0, Y_TLR, 48, 1, 12, VSS, dr, gt, True)
    if dummy:   # the pair's tie line goes to vss beside the tail
        hline(c, 'm1', 2.3, xm + 5.7, Y_TAIL)
        vline(c, 'm1', 2.3, Y_TAIL, Y_VSS)
    else:
        hline(c, 'm1', 3.9, 20.6, Y_TAIL)
    # rails, taps, wells, bias lines
    tap(c, 'n', 0.25, Y_VDD - 0.4, SLOT - 0.25, Y_VDD + 0.4)
    tap(c, 'p', 0.25, Y_VSS - 0.4, SLOT - 0.25, Y_VSS + 0.4)
    hline(c, 'm1', 0, SLOT, Y_VDD, 1.0, 0)
    hline(c, 'm1', 0, SLOT, Y_VSS, 1.0, 0)
    box(c, 'nw', 0, -0.3, SLOT, 4.75)
    hline(c, 'm2', 0, SLOT, Y_VBP)
    hline(c, 'm2', 0, SLOT, Y_VBN)
    if not dummy:
        hline(c, 'm2', 1.75, 23.3, Y_ON)
        hline(c, 'm2', 1.75, 23.3, Y_OP)
        hline(c, 'm2', 0.4, 17.8, Y_IP)
        hline(c, 'm2', 1.0, 17.8, Y_IN)
    return c


# ---------------------------------------------------------------- capacitor column + strip
# rows 1..18 of one tap node, bottom to top: (bank, gate-line index, units)
BANKS = [('a', 0, 1), ('5', 1, 4), ('6', 2, 8), ('4', 3, 2), ('3', 4, 1), ('b', 5, 1), ('c', 6, 1)]
SW = {8: (4, 4), 4: (2, 2), 2: (1, 1), 1: (0.5, 1)}   # units -> switch w (um), ng
XGL = [SLOT / 2 + (i - 3) * 0.6 for i in range(7)]    # gate lines, Metal3
# strip, left side (the right one is its mirror): column centre, TopVia1 stack, switch, vss rail
XC, XTV, XSW, XR = 2.75, 5.0, 5.7, 9.3


def unit_cell():
    return LY.create_cell('cmim', 'SG13_dev', {'w': '2.05u', 'l': '2.05u'})


def yrow(r):
    return YA + P / 2 + r * P


def column(c, xc):
    """The 18 live units of one tap node, centred at x = xc: one Metal5 bottom plate over
    all of them (the tap node), a TopMetal1 strap over each bank's top plates (its
    switched node)."""
    r = 1
    for _, _, n in BANKS:
        for k in range(n):
            c.insert(db.DCellInstArray(UNIT.cell_index(), db.DTrans(xc - 1.025, yrow(r + k) - 1.025)))
        box(c, 'tm1', xc - 0.82, yrow(r) - 0.82, xc + 0.82, yrow(r + n - 1) + 0.82)
        r += n
    box(c, 'm5', xc - 1.625, yrow(1) - 1.625, xc + 1.625, yrow(18) + 1.625)


def strip(c, side):
    """Switches of one tap node beside its column (side -1: column on the left, outp;
    +1: on the right, outn), mirror images about the slot centre. Each bank's TopMetal1
    reaches into the strip at its switch's row, down a TopVia1 stack to the drain line."""
    xm = SLOT / 2

    def X(x):   # x given for the left side
        return x if side < 0 else 2 * xm - x
    r = 1
    for _, gi, n in BANKS:
        w, ng = SW[n]
        wa = 0.3 + ng * 0.51
        rs = r + (n - 1) // 2           # the switch sits at the bank's middle row
        yc = yrow(rs)
        ya = yc - 0.4
        xa = XSW if side < 0 else 2 * xm - XSW - wa
        ys, yd = yc - 1.4, yc + 1.2
        xg = mos(c, 'nmos', xa, ya, w, 0.13, ng, (ys, True), (yd, True), (yc - 0.72, True),
                 False, side < 0)
        box(c, 'tm1', X(XC), yc - 0.82, X(XTV), yc + 0.82)
        via(c, X(XTV), yc, 2, 6)
        vline(c, 'm2', X(XTV), yc, yd)
        hline(c, 'm2', X(XTV), xa + wa - 0.1 if side < 0 else xa + 0.1, yd)
        # source line to the strip's vss rail; gate stub to its line
        hline(c, 'm2', xa + 0.1 if side < 0 else X(XR), X(XR) if side < 0 else xa + wa - 0.1, ys)
        box(c, 'v1', X(XR) - 0.095, ys - 0.095, X(XR) + 0.095, ys + 0.095)
        hline(c, 'm2', xg, XGL[gi], yc - 0.72)
        via(c, XGL[gi], yc - 0.72, 2, 3)
        vline(c, 'm3', XGL[gi], yc - 0.72, Y_TOP)
        r += n
    # the strip's vss rail with its substrate ties
    vline(c, 'm1', X(XR), Y_VSS, Y_TVSS, 0.6)
    for r in range(0, NROW, 3):
        tap(c, 'p', X(XR) - 0.3, yrow(r) - 1.5, X(XR) + 0.3, yrow(r) + 1.5)


def tap_riser(c, side):
    """Tap node from its cell line up to the column's Metal5 plate, below row 1."""
    xm = SLOT / 2
    x, y0 = (XTV, Y_OP) if side < 0 else (2 * xm - XTV, Y_ON)
    xc = XC if side < 0 else SLOT - XC
    y1 = yrow(1) - 1.2
    via(c, x, y0, 2, 3)
    vline(c, 'm3', x, y0, y1)
    via(c, x, y1, 3, 5)
    hline(c, 'm5', x, xc, y1, 0.4)


def stage(dummy):
    c = LY.create_cell('dcdl_dummy_stage' if dummy else 'dcdl_stage')
    c.insert(db.DCellInstArray(delay_cell(dummy).cell_index(), db.DTrans()))
    if not dummy:
        for xc in (XC, SLOT - XC):
            column(c, xc)
        strip(c, -1)
        strip(c, +1)
        tap_riser(c, -1)
        tap_riser(c, +1)
    return c


# ---------------------------------------------------------------- top level
def ring(c, nslot):
    """Dummy units: rows 0 and 19 over the whole width, rows 1-18 in the end slots' columns.
    Both plates at vss (shorted: LVS drops them); one Metal5 and one TopMetal1 net."""
    xs = [s * SLOT + xc for s in range(nslot) for xc in (XC, SLOT - XC)]
    for i, x in enumerate(xs):
        end = i < 2 or i >= len(xs) - 2
        for r in (range(NROW) if end else (0, NROW - 1)):
            c.insert(db.DCellInstArray(UNIT.cell_index(), db.DTrans(x - 1.025, yrow(r) - 1.025)))
        if end:
            box(c, 'm5', x - 1.625, yrow(0), x + 1.625, yrow(NROW - 1))
            box(c, 'tm1', x - 0.82, yrow(0), x + 0.82, yrow(NROW - 1))
    for r in (0, NROW - 1):
        box(c, 'm5', xs[0] - 1.625, yrow(r) - 1.625, xs[-1] + 1.625, yrow(r) + 1.625)
        hline(c, 'tm1', xs[0], xs[-1], yrow(r), 1.64, 0.82)
        via(c, SLOT / 2, yrow(r), 5, 6)                      # top plates to bottom plates
        for s in range(1, nslot - 1):                        # bottom plates to the vss rails
            for x in (XR, SLOT - XR):
                via(c, s * SLOT + x, yrow(r), 1, 5)


def out_stage():
    """dcdl_out: pair, mirror load and tail in the lower/upper rows, then two inverters.
    Local x from 0; lines at OL (Metal2), vss rail at Y_OVSS, pmos sources on the cells'
    vdd rail."""
    c = LY.create_cell('dcdl_out')
    V, S, T = (Y_VDD, False), (Y_OVSS, False), (OL['t'], True)

    def n(k):
        return (OL[k], True)
    # tail: three 4/1 fingers, a quarter of a cell tail (12 fingers of 4/1), so its current
    # is a quarter of a cell's at the same vbn and Vds; the inverters sit past it
    for x, w, l, ng, s, d, g in [(0.8, 2, 0.13, 1, T, n('d1'), n('inp')), (2.61, 2, 0.13, 1, T, n('o1'), n('inn')),
                                 (4.42, 12, 1, 3, S, T, n('vbn')), (XI1, 0.5, 0.13, 1, S, n('o2'), n('o1')),
                                 (XI2, 1, 0.13, 1, S, n('out'), n('o2'))]:
        mos(c, 'nmos', x, Y_ONM - w / ng, w, l, ng, s, d, g, True)
    for x, w, d, g in [(0.8, 2, 'd1', 'd1'), (2.61, 2, 'o1', 'd1'), (XI1, 1, 'o2', 'o1'), (XI2, 2, 'out', 'o2')]:
        mos(c, 'pmos', x, Y_OPM - w, w, 0.13, 1, V, n(d), n(g), False)
    for k, (x1, x2) in dict(d1=(0.35, 2.16), o1=(3.27, XI1 - 0.45), o2=(XI1 + 0.66, XI2 - 0.45),
                            out=(XI2 + 0.66, XI2 + 0.89), t=(0.95, 8.71)).items():
        hline(c, 'm2', x1, x2, OL[k])
    return c


def clock_driver(c, x):
    """XC1, XC2: ck1 (line 'out') -> ck2 (line 'o2') -> clk (line 'o1')."""
    V, S = (Y_VDD, False), (Y_OVSS, False)
    for dx, wn, wp, ng, i, o in [(0.8, 1, 2, 1, 'out', 'o2'), (2.61, 2, 4, 2, 'o2', 'o1')]:
        mos(c, 'nmos', x + dx, Y_ONM - wn / ng, wn, 0.13, ng, S, (OL[o], True), (OL[i], True), True)
        mos(c, 'pmos', x + dx, Y_OPM - wp / ng, wp, 0.13, ng, V, (OL[o], True), (OL[i], True), False)
    hline(c, 'm2', x + 1.46, x + 2.16, OL['o2'])


def code_drivers(c, avoid):
    """Two inverters a bit (A: c_k -> n_k, B: n_k -> g_k, sized as in spice/dcdl.spice),
    each bit's output dropped in Metal3 onto its bus, clear of the strips' gate lines."""
    sizes = {6: (0.5, 1, 1, 4, 2, 8, 4), 5: (0.5, 1, 1, 2, 1, 4, 2), 4: (0.3, 0.6, 1, 1, 1, 2, 1),
             3: (0.3, 0.6, 1, 0.5, 1, 1, 1), 2: (0.3, 0.6, 1, 0.3, 1, 0.6, 1),
             1: (0.3, 0.6, 1, 0.3, 1, 0.6, 1), 0: (0.3, 0.6, 1, 0.3, 1, 0.6, 1)}
    x, xs = 1.0, {}
    S, V = (Y_TVSS, False), (Y_TVDD, False)
    for k in range(7):
        an, ap, _, bn, bng, bp, bpg = sizes[k]
        wb = 0.3 + max(bng, bpg) * 0.51
        xd = x + 0.81 + 1.0 + wb + 0.6
        while any(abs(xd - a) < 0.8 for a in avoid):
            x += 0.5
            xd += 0.5
        xb = x + 0.81 + 1.0
        ga = mos(c, 'nmos', x, Y_DN, an, 0.13, 1, S, (Y_MID, True), (Y_GIN, True), True)
        mos(c, 'pmos', x, Y_DP, ap, 0.13, 1, V, (Y_MID, True), (Y_GIN, False), False)
        gb = mos(c, 'nmos', xb, Y_DN, bn, 0.13, bng, S, (Y_MID, True), (Y_MID, True), True)
        mos(c, 'pmos', xb, Y_DP, bp, 0.13, bpg, V, (Y_MID, True), (Y_MID, False), False)
        hline(c, 'm2', x + 0.66, gb, Y_MID)
        hline(c, 'm2', xb + 0.66, xd, Y_MID)
        via(c, ga, Y_GIN, 2, 3)
        vline(c, 'm3', ga, Y_GIN, Y_TVDD + 1.4)
        via(c, xd, Y_MID, 2, 3)
        vline(c, 'm3', xd, Y_MID, Y_BUS[k])
        via(c, xd, Y_BUS[k], 2, 3)
        xs[k] = (xd, ga)
        x = xd + 1.1
    box(c, 'nw', 0, Y_DP - 0.6, x, Y_TVDD + 0.9)
    tap(c, 'n', 0.25, Y_TVDD - 0.4, x - 0.25, Y_TVDD + 0.4)
    return xs


def label(c, lay, x, y, name):
    c.shapes(L[lay]).insert(db.DText(name, db.DTrans(x, y)))


def main():
    global UNIT
    UNIT = unit_cell()
    top = LY.create_cell('dcdl')
    st, dst = stage(False), stage(True)
    NS = 11
    W = NS * SLOT
    for s in range(NS):
        top.insert(db.DCellInstArray((dst if s in (0, NS - 1) else st).cell_index(), db.DTrans(s * SLOT, 0)))
    ring(top, NS)
    # the line: rp/rn into stage 1, each stage's outputs into the next one's inputs (Metal3 jogs)
    hline(top, 'm2', -2.5, SLOT + 0.4, Y_OP)
    hline(top, 'm2', -2.5, SLOT + 1.0, Y_ON)
    for s in range(1, 9):
        x = s * SLOT
        if s > 1:
            hline(top, 'm2', x - SLOT + 23.3, x + 0.4, Y_OP)
            hline(top, 'm2', x - SLOT + 23.3, x + 1.0, Y_ON)
        via(top, x + 0.4, Y_OP, 2, 3)
        vline(top, 'm3', x + 0.4, Y_OP, Y_IP)
        via(top, x + 0.4, Y_IP, 2, 3)
        via(top, x + 1.0, Y_ON, 2, 3)
        vline(top, 'm3', x + 1.0, Y_ON, Y_IN)
        via(top, x + 1.0, Y_IN, 2, 3)
    # sense inputs sp/sn to the twin (slot 9), from the right edge
    hline(top, 'm2', 9 * SLOT + 17.8, W + 2.5, Y_IP)
    hline(top, 'm2', 9 * SLOT + 17.8, W + 2.5, Y_IN)
    # gate lines of each strip: to their bus, or tied (XTW: bit-6 slots on, the rest off)
    xbus = {}
    for s in range(1, 10):
        for gi, (nm, _, _) in enumerate(BANKS):
            x = s * SLOT + XGL[gi]
            if s == 9:
                tgt = 'vdd' if nm == '6' else 'vss'
            elif nm in '6543':
                tgt = int(nm)
            else:
                k = 'abc'.index(nm)
                tgt = (2 - k) if s in [(3, 4, 5, 6), (4, 5), (4,)][k] else 'vss'
            yt = {'vss': Y_TVSS, 'vdd': Y_TVDD}.get(tgt, Y_BUS[tgt] if tgt not in ('vss', 'vdd') else 0)
            vline(top, 'm3', x, Y_TOP, yt)
            if isinstance(tgt, int):
                via(top, x, yt, 2, 3)
            else:
                via(top, x, yt, 1, 3, 0.3, 0.5)
            if isinstance(tgt, int):
                xbus[tgt] = max(xbus.get(tgt, 0), x)
    avoid = [s * SLOT + XGL[i] for s in range(1, 10) for i in range(7)]
    xs = code_drivers(top, avoid)
    for k in range(7):
        hline(top, 'm2', xs[k][0], xbus[k], Y_BUS[k])
        label(top, 't3', xs[k][1], Y_TVDD + 1.3, f'c{k}')
    # supplies: top vss / vdd rails, the strap that feeds the top vdd rail, substrate ties
    hline(top, 'm1', -2.5, W, Y_TVSS, 1.0, 0)
    tap(top, 'p', 0.25, Y_TVSS - 0.4, W - 0.25, Y_TVSS + 0.4)
    hline(top, 'm1', -2.5, W, Y_TVDD, 1.0, 0)
    hline(top, 'm1', -2.5, 0, Y_VDD, 1.0, 0)
    hline(top, 'm1', -2.5, 0, Y_VSS, 1.0, 0)
    via(top, -1.5, Y_VDD, 1, 3)
    vline(top, 'm3', -1.5, Y_VDD, Y_TVDD)
    via(top, -1.5, Y_TVDD, 1, 3)
    hline(top, 'm2', -2.5, 0, Y_VBP)
    hline(top, 'm2', -2.5, 0, Y_VBN)
    # output row: XOC, XOA | XOB, XOD mirrored about the slot 8/9 boundary; clock driver
    xm = 9 * SLOT
    oc = out_stage()
    for x0, mir in [(xm - 2 * OSP - 0.5, False), (xm - OSP - 0.5, False), (xm + OSP + 0.5, True), (xm + 2 * OSP + 0.5, True)]:
        top.insert(db.DCellInstArray(oc.cell_index(), db.DTrans(0 if not mir else 2, False, x0, 0)
                                     if not mir else db.DTrans(db.DTrans.M90, x0, 0)))
    for sgn, (xp, xn) in [(-1, (xm - 0.6, xm - 1.2)), (1, (xm + 0.6, xm + 1.2))]:
        # the last stage's (or the twin's) outputs dropped to the output row's inputs
        xs0 = xm - SLOT + 23.3 if sgn < 0 else xm + 2.2
        hline(top, 'm2', xs0, xp, Y_OP)
        hline(top, 'm2', xs0, xn, Y_ON)
        for x, y0, y1 in [(xp, Y_OP, OL['inp']), (xn, Y_ON, OL['inn'])]:
            via(top, x, y0, 2, 3)
            vline(top, 'm3', x, y0, y1)
            via(top, x, y1, 2, 3)
            hline(top, 'm2', x, xm + sgn * (2 * OSP + 0.15), y1)
    hline(top, 'm2', xm - 2 * OSP - 0.15, SLOT * 10 + 0.4, OL['vbn'])
    via(top, SLOT * 10 + 0.4, OL['vbn'], 2, 3)
    vline(top, 'm3', SLOT * 10 + 0.4, OL['vbn'], Y_VBN)
    via(top, SLOT * 10 + 0.4, Y_VBN, 2, 3)
    hline(top, 'm2', xm - OSP - 0.5 + XI2 + 0.66, xm - 0.3, OL['out'])     # a
    hline(top, 'm2', xm + OSP + 0.5 - XI2 - 0.66, xm + 0.3, OL['out'])     # b
    xcd = xm - 2 * OSP - 6.5
    clock_driver(top, xcd)
    box(top, 'nw', xcd - 0.5, -4.0, xm + 2 * OSP + 2.5, 0)
    hline(top, 'm2', xcd + 0.35, xm - 2 * OSP - 0.5 + XI2 + 0.66, OL['out'])   # ck1
    hline(top, 'm2', xcd + 3.27, xcd + 4.5, OL['o1'])           # clk
    hline(top, 'm1', xcd - 0.5, SLOT * 10 + 1.5, Y_OVSS, 1.0, 0)
    tap(top, 'p', xcd - 0.25, Y_OVSS - 0.4, xm + 2 * OSP + 2.25, Y_OVSS + 0.4)
    via(top, SLOT * 10 + 1.0, Y_OVSS, 1, 3)
    vline(top, 'm3', SLOT * 10 + 1.0, Y_OVSS, Y_VSS)
    via(top, SLOT * 10 + 1.0, Y_VSS, 1, 3)
    # ports
    for lay, x, y, nm in [('t2', -2.3, Y_OP, 'rp'), ('t2', -2.3, Y_ON, 'rn'), ('t2', W + 2.3, Y_IP, 'sp'),
                          ('t2', W + 2.3, Y_IN, 'sn'), ('t2', -2.3, Y_VBN, 'vbn'), ('t2', -2.3, Y_VBP, 'vbp'),
                          ('t2', xm - 0.4, OL['out'], 'a'), ('t2', xm + 0.4, OL['out'], 'b'),
                          ('t2', xcd + 4.5, OL['o1'], 'clk'), ('t1', -2.3, Y_VDD, 'vdd'),
                          ('t1', -2.3, Y_VSS, 'vss')]:
        label(top, lay, x, y, nm)
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'build', 'gds', 'dcdl.gds')
    os.makedirs(os.path.dirname(out), exist_ok=True)
    LY.write(out)


if __name__ == '__main__':
    main()
