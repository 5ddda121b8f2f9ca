#!/usr/bin/env python3
"""Writes the simulation view of the drawn delay line from Magic's extraction.

Magic's netlist (written by `signoff extract signoff/dcdl.toml dcdl`) holds every finger
of a multi-finger transistor as its own device, the dummy devices of the layout (every
terminal on vdd or vss), and many small coupling capacitors, some of them in parallel.
The same circuit simulates with fewer device evaluations when:
  - parallel fingers (same model, gate, bulk and length, drain and source on the same two
    nets in either order) become one device with w the sum, ng the count, and the
    junction areas and perimeters summed on the net each belongs to;
  - devices with every terminal on vdd or vss (layout dummies, transistors and the
    ring's capacitor units: their nets are the supplies) are left out;
  - capacitors between the same two nets become one, their values summed.
Every other line is kept as it is. The result holds all of Magic's wiring capacitance
and the same devices on the same nets as the schematic (signoff checks both when the
configuration names it as the cell's `extracted` netlist). A line that it cannot read
stops it with an error: nothing is guessed.

One element is added that Magic does not extract: the junction of each delay cell's
isolated p-well (its input pair's bulk, on the cell's tail node) to the NWell ring and
nBuLay around it (vdd). Its size comes from the drawn GDS (each hole of the NWell over
nBuLay: area and perimeter) and its capacitance per area and per length from the kit's
isolbox model (the dincaparea_mod junction of diodes.lib, area and perimeter - 3 um as
the kit's isolbox subcircuit takes them), at ISO_REVERSE_V of reverse bias (the tail
sits about 0.85 V below vdd at tt; 0.74-0.9 V over the corners, within 2 % in C): one
capacitor `Ciso_<stage> <stage>_xcell_tail vdd C` per live cell, each well placed in its
slot by its centre. A well count that does not match the netlist's cell tails (nine: X1-X8
and the twin), a well in a slot with no cell, or a model that cannot be read stops it.
Magic's extraction has no isolbox device and signoff's schematic reader no isolbox kind,
so the junction is a linear capacitor here (signoff/pending, iso_well_junction).

    python3 layout/merge_extracted.py MAGIC_NETLIST OUT GDS
"""
import os
import re
import sys
from collections import OrderedDict

RAILS = {"vdd", "vss"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NUM = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix (1.2u, 3e-16, 0.76p)."""
    m = NUM.match(text.strip())
    if not m or m[2].lower() not in SCALE:
        raise MergeError(f"not a number: {text!r}")
    return float(m[1]) * SCALE[m[2].lower()]


def params(words):
    out = OrderedDict()
    for w in words:
        if "=" not in w:
            raise MergeError(f"not a parameter: {w!r}")
        k, v = w.split("=", 1)
        out[k.lower()] = v
    return out


def fmt(x):
    return f"{x:.6g}"


def merge(lines):
    """The merged netlist's lines from Magic's, one .subckt at a time."""
    out, mos, caps, order = [], OrderedDict(), OrderedDict(), []
    inside = False
    for raw in lines:
        line = raw.rstrip("\n")
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            if inside:
                raise MergeError("nested .subckt")
            inside = True
            mos.clear(); caps.clear(); order.clear()
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            for kind, key in order:
                if kind == "m":
                    out.append(emit_mos(mos[key]))
                elif kind == "c":
                    out.append(emit_cap(key, caps[key]))
                else:
                    out.append(key)
            inside = False
            out.append(line)
            continue
        if not inside or not s or s.startswith("*"):
            out.append(line)
            continue
        if s.startswith("+"):
            raise MergeError(f"continuation lines are not read: {line!r}")
        words = s.split()
        name = words[0]
        if name[0] in "Cc":
            if len(words) != 4:
                raise MergeError(f"capacitor line not read: {line!r}")
            a, b = sorted(words[1:3])
            c = value(words[3])
            if a == b:
                continue  # both plates on one net: no charge moves
            key = (a, b)
            if key not in caps:
                caps[key] = [name, 0.0]
                order.append(("c", key))
            caps[key][1] += c
            continue
        if name[0] in "Xx" and len(words) >= 6 and words[5] in MOS_MODELS:
            d, g, src, bulk, model = words[1:6]
            p = params(words[6:])
            for k in ("w", "l", "ad", "as", "pd", "ps"):
                if k not in p:
                    raise MergeError(f"transistor without {k}: {line!r}")
            if {d, g, src, bulk} <= RAILS:
                continue  # a layout dummy
            pair = tuple(sorted((d, src)))
            key = (model, g, bulk, pair, p["l"])
            if key not in mos:
                mos[key] = {"name": name, "model": model, "d": d, "s": src, "g": g,
                            "b": bulk, "p": p, "w": 0.0, "ng": 0, "area": {}, "perim": {}}
                order.append(("m", key))
            m = mos[key]
            m["w"] += value(p["w"])
            m["ng"] += int(float(p.get("ng", "1")))
            for net, a_k, p_k in ((d, "ad", "pd"), (src, "as", "ps")):
                m["area"][net] = m["area"].get(net, 0.0) + value(p[a_k])
                m["perim"][net] = m["perim"].get(net, 0.0) + value(p[p_k])
            continue
        if name[0] in "Xx" and len(words) >= 4 and words[3] == "cap_cmim":
            if {words[1], words[2]} <= RAILS:
                continue  # a dummy unit of the ring
            order.append(("r", line))
            continue
        raise MergeError(f"line not read: {line!r}")
    if inside:
        raise MergeError("no .ends")
    return out


def emit_mos(m):
    p = OrderedDict(m["p"])
    d, s = m["d"], m["s"]
    p["ad"] = fmt(m["area"].get(d, 0.0))
    p["pd"] = fmt(m["perim"].get(d, 0.0))
    p["as"] = fmt(m["area"].get(s, 0.0) if s != d else 0.0)
    p["ps"] = fmt(m["perim"].get(s, 0.0) if s != d else 0.0)
    p["w"] = fmt(m["w"])
    p["ng"] = str(m["ng"])
    words = [m["name"], d, m["g"], s, m["b"], m["model"]]
    words += [f"{k}={v}" for k, v in p.items()]
    return " ".join(words)


def emit_cap(key, item):
    return f"{item[0]} {key[0]} {key[1]} {fmt(item[1])}"


# ---- the isolated wells' junctions ----
ISO_REVERSE_V = 0.85
SLOT_UM = 24.5            # layout/dcdl.py's slot pitch: slot 0 and 10 dummies, 1-8 X1-X8, 9 the twin
LIVE = {s: f"x{s}" for s in range(1, 9)} | {9: "xtw"}
DUMMY_SLOTS = {0, 10}
TAIL = re.compile(r"^(x[1-8]|xtw)_xcell_tail$")
JUNCTION_KEYS = ("cj", "cjsw", "mj", "mjsw", "vj", "php")


def kit_junction(text, name="dincaparea_mod"):
    """cj (F/um2), cjsw (F/um), mj, mjsw, vj, php (V) of the kit's .model `name`."""
    m = re.search(rf"^\.model\s+{name}\s+d\b(.*?)(?=^\.|\Z)", text, flags=re.M | re.S | re.I)
    if not m:
        raise MergeError(f"no .model {name} in the kit's diodes.lib")
    found = dict(re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", m[1], flags=re.M))
    try:
        return {k: value(found[k]) for k in JUNCTION_KEYS}
    except KeyError as e:
        raise MergeError(f".model {name} lacks {e}") from None


def junction_farads(area_um2, perim_um, j, reverse_v=ISO_REVERSE_V):
    """The isolbox junction's capacitance at a reverse bias: area and sidewall terms,
    the sidewall over the perimeter less 3 um (the kit's isolbox subcircuit)."""
    if area_um2 <= 0 or perim_um <= 3 or reverse_v < 0:
        raise MergeError(f"well of {area_um2} um2 and {perim_um} um, or bias {reverse_v} V")
    return (j["cj"] * area_um2 * (1 + reverse_v / j["vj"]) ** -j["mj"]
            + j["cjsw"] * (perim_um - 3) * (1 + reverse_v / j["php"]) ** -j["mjsw"])


def iso_wells(gds):
    """(centre x, area um2, perimeter um) of each hole of the NWell (31/0) over nBuLay
    (32/0) in the GDS's top cell dcdl, left to right."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell("dcdl")
    if top is None:
        raise MergeError(f"{gds}: no cell dcdl")
    reg = {n: kdb.Region(top.begin_shapes_rec(ly.layer(a, 0))) for n, a in (("nbl", 32), ("nw", 31))}
    um = ly.dbu
    out = [((p.bbox().left + p.bbox().right) / 2 * um, p.area() * um * um, p.perimeter() * um)
           for p in (reg["nbl"] - reg["nw"]).merged().each()]
    return sorted(out)


def junction_caps(wells, tails, model):
    """The capacitor lines, one per live cell's well, matched to the netlist's tails."""
    lines, seen = [], set()
    for cx, area, perim in wells:
        slot = int(cx // SLOT_UM)
        if slot in DUMMY_SLOTS:
            continue
        if slot not in LIVE or LIVE[slot] in seen:
            raise MergeError(f"a well at x = {cx:g} um is in slot {slot}: no cell, or two wells")
        stage = LIVE[slot]
        seen.add(stage)
        c = junction_farads(area, perim, model)
        lines.append(f"Ciso_{stage} {stage}_xcell_tail vdd {fmt(c)}")
    want = {TAIL.match(t)[1] for t in tails if TAIL.match(t)}
    if seen != want or len(want) != len(LIVE):
        raise MergeError(f"wells in {sorted(seen)}, cell tails in the netlist {sorted(want)}")
    return lines


def nets(lines):
    return {w for line in lines if line.strip() and not line.lstrip().startswith(("*", "."))
            for w in line.split()[1:] if "=" not in w}


def with_wells(out, wells, model):
    """`out` (merge's lines) with the wells' capacitors before the last .ends."""
    ends = max(i for i, line in enumerate(out) if line.strip().lower().startswith(".ends"))
    return out[:ends] + junction_caps(wells, nets(out), model) + out[ends:]


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: merge_extracted.py MAGIC_NETLIST OUT GDS")
    with open(argv[1]) as f:
        lines = f.readlines()
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib")
    try:
        with open(kit) as f:
            model = kit_junction(f.read())
        out = with_wells(merge(lines), iso_wells(argv[3]), model)
    except (MergeError, OSError) as e:
        raise SystemExit(f"merge_extracted: {argv[1]}: {e}")
    with open(argv[2], "w") as f:
        f.write(f"* Generated by layout/merge_extracted.py from {argv[1]} and {argv[3]}; do not edit.\n")
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv)
