#!/usr/bin/env python3
"""Writes the simulation view of the drawn delay line from Magic's extraction.

    python3 layout/merge_extracted.py build/extracted/dcdl.spice build/extracted/dcdl_sim.spice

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
"""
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


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_extracted.py MAGIC_NETLIST OUT")
    with open(argv[1]) as f:
        lines = f.readlines()
    try:
        out = merge(lines)
    except MergeError as e:
        raise SystemExit(f"merge_extracted: {argv[1]}: {e}")
    with open(argv[2], "w") as f:
        f.write("* Generated by layout/merge_extracted.py from " + argv[1] + "; do not edit.\n")
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv)
