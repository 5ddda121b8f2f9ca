"""The block runs behind bench `model`: ngspice decks written into the run's folder, run
one ngspice thread each, and the figures that they print.

Every deck starts from the corner's header ($SIGNOFF_HEADER: models, temperature, seed,
vdd) and the cells as signoff gives them ($SIGNOFF_NETLIST: the extracted delay line, the
other blocks' schematics), so the model's parameters are this corner's and this circuit's.
Mismatch runs take the same header with the kit's mismatch sections and their own fixed
seed. A deck prints its figures as `name = number`; a run that exits non-zero, prints an
ERROR line, fell back to a transient operating point, or lacks a figure raises RunError.

The line, lock and skew decks take KLU in place of Sparse 1.3 (at ss_cold Sparse's
factoring took most of a run: benches/ripple.sp; a lock run 220 s against 101 s,
2026-12-23; a line run 123 s against 52 s, the same figures within 0.06 ps, 2026-12-23); the aux decks take KLU with rshunt too since the bias generator's revision 3 (on Sparse
the supply-step case's operating point fell back to a transient one at ss_cold, signoff
sim of bench model, 2026-12-23 08:26; with KLU and no rshunt, before revision 3, their
first case's had), and the .noise decks keep Sparse (KLU breaks .noise).
rshunt=1e12 (1 TOhm from each node to ground) beside KLU: without it KLU's operating point
fell back to a transient one at ss_cold (benches/ripple.sp).

The decks (times at the bench clock, 160 MHz, period 6.25 ns):
  line  four runs of the blocks alone (benches/lib/blocks_bench.inc: no logic, the code
        pins driven by the deck), both channels at the loop benches' amplitudes; each
        run steps through its codes (LINE_RUNS: 0, 1, 2, 4, every eighth code to 120, and
        63, 95, 127), each held two periods and read in the second (as
        benches/dcdl_dnl.sp), after a setting run that places b's edge B_LEAD_NS ahead
        of a's. Each slot reads the line (rp to a), each receiver (source to rp, sp) and
        the sense path (sp to b); code 64's slot, the last tap's differential slope and
        common mode at its crossing.
  lock  the whole top as the loop benches run it, the sensor at the bench's delay (a
        constant of model/run_model.py), the override at the model's code less
        LOCK_BELOW until 15 ns, release, LOCK_UPDATES updates read.
  aux   code 64 held: a - b at the bench's amplitudes, with the sense channel 6 dB up
        (200 mV peak), and 25 mV of supply inside the corner's range (the slope).
  rx_noise    one receiver at its operating point (input at zero, servo at its null):
        .noise and .ac at the third stage's differential output.
  stage_noise two delay stages (schematic) at the balanced point: .noise at the first's
        differential output.
  pd    benches/pd_offset.sp (the arbiter with its drivers, bisection), nominal and
        under mismatch.
  skew  both receivers from equal 100 mV sources, each loaded by the delay stage it
        drives, under mismatch: the edges after 18.6 ns, when the coupling networks
        (about 2 ns) have settled.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 6.25
F_CLK = 160e6

HOLD = 2          # periods each code is held; the second is measured (benches/dcdl_dnl.sp)
START = 6         # periods more at the first code, from the operating point: from the
                  # static line's operating point the bias loop and the receivers settle
                  # in about 50 ns (a line run at ff_hot read its first code 5.4 ps low
                  # and the twin 3.5 ps low after 3 periods more, 2026-12-23)
LEAD_NS = 0.5     # a code changes this long before the source's rising zero crossing
EDGE_NS = 0.1

# The line runs: the blocks without the logic (benches/lib/blocks_bench.inc), the codes of
# the model's table and its checks (model/davit_model.py, LINE_CODES) in four runs side by
# side, each ascending, so that a code is reached by a step of at most 8 codes (the bias
# loop's settling after a step of the code grows with the step: benches/dcdl_dnl.sp), and
# each spanning at most 32 codes (B_WINDOW_NS). Each run's first code is the one before
# it's last: the two readings of it, at the two ends of the runs' ranges of a - b, must
# agree within JOIN_LSB (line_codes).
LINE_RUNS = {
    "line_a": (0, 1, 2, 4, 8, 16, 24, 32),
    "line_b": (32, 40, 48, 56, 63),
    "line_c": (63, 64, 72, 80, 88, 95),
    "line_d": (95, 96, 104, 112, 120, 127),
}

# The sensor delay of each line run is set inside it (line_deck) so that b's edge comes
# B_LEAD_NS before a's at the run's first code, and so before it at every code of the run,
# by at most B_WINDOW_NS[1]. The arbiter loads a and b by its state: with the two edges
# closer than about 0.4 ns its regeneration moved the later one by up to 6 ps (the twin's
# path read 711 ps with a 80 ps before b, 705 ps with b 0.4 ns or more first: tt); with
# a - b past about 1.3 ns, so that less than 1.8 ns of precharge follows a's fall, a's edge
# read 7.6 ps later and b's up to 9 ps earlier than with 0.5 ns (ss_cold; line runs,
# extracted line, 2026-12-23). The sense path's delay is read in each run's first slot,
# where a - b is B_LEAD_NS in every run.
B_LEAD_NS = 0.4
B_WINDOW_NS = (0.3, 1.3)
TSENSE0_NS = 1.4          # lib/bench_sources.inc's sensor delay, for the setting run


class RunError(RuntimeError):
    """A block run that failed, or whose output lacks a figure."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text: str, names: list[str]) -> dict[str, float]:
    """The figures `name = number` named in `names`, each printed exactly once."""
    found: dict[str, float] = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, flags=re.M)
        if len(hits) != 1:
            raise RunError(f"figure {name}: printed {len(hits)} times, expected once")
        value = float(hits[0])
        if not math.isfinite(value):
            raise RunError(f"figure {name} is not finite")
        found[name] = value
    return found


def mismatch_header(header: str, seed: int) -> str:
    """The corner's header with the kit's mismatch sections (mos, res, cap, hbt) and a
    fixed seed, as signoff's own sample runs have it."""
    out, swapped = [], 0
    for line in header.splitlines():
        m = re.match(r"^\.lib\s+(\S+)\s+((?:mos|res|cap|hbt)_\w+)\s*$", line)
        if m and not m.group(2).endswith("_mismatch"):
            line = f".lib {m.group(1)} {m.group(2)}_mismatch"
            swapped += 1
        elif re.match(r"^\.option\s.*\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            swapped += 10
        out.append(line)
    # five .lib sections (mos lv, mos hv, res, cap, hbt) and one seed
    if swapped != 15:
        raise RunError("header: expected five mos/res/cap/hbt .lib lines and one seed option")
    return "\n".join(out) + "\n"


def body_lines(path: Path) -> list[str]:
    """A deck file's lines after its title, relative .include paths made absolute."""
    lines = path.read_text().splitlines()
    out = []
    for line in lines[1:]:
        m = re.match(r"^(\.include|\.inc)\s+(\S+)\s*$", line, flags=re.I)
        if m and not os.path.isabs(m.group(2)):
            line = f".include {(path.parent / m.group(2)).resolve()}"
        out.append(line)
    return out


LOGIC = ROOT / "build" / "logic" / "davit_logic_vl.spice"
LOGIC_COPY = "logic_vl.spice"


def compose(title: str, header: str, netlist: str, body: list[str]) -> str:
    """Title, header, cells, body; the logic's netlist is the run folder's copy."""
    body = [line.replace(str(LOGIC), LOGIC_COPY) for line in body]
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}"] + body) + "\n"


def prepare(folder: Path) -> None:
    """The run folder's .spiceinit (the kit's OSDI models, one thread, the project root
    on the source path) and its copy of the logic's netlist with $ROOT filled in (signoff
    fills it in its own decks; the logic is Verilator's build, rtl/cosim_wrapper.py)."""
    if not LOGIC.is_file():
        raise RunError(f"{LOGIC} is missing: run make")
    (folder / LOGIC_COPY).write_text(LOGIC.read_text().replace("$ROOT", str(ROOT)))
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        osdi = kit / f"{name}.osdi"
        if not osdi.is_file():
            raise RunError(f"{osdi} is missing")
        lines.append(f"osdi {osdi}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_text(folder: Path, name: str, text: str, timeout_s: float = 900) -> str:
    """Writes folder/name.sp, runs ngspice on it in folder, returns its output (also in
    folder/name.log). A non-zero exit, an ERROR or Error line, a transient operating
    point, a d_cosim that failed to load or a file not found raises RunError."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise RunError(f"{name}: ngspice ran past {timeout_s:.0f} s") from exc
    out = proc.stdout
    log.write_text(out)
    if proc.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {proc.returncode} (log {log})")
    for bad in ("ERROR", "Error", "Transient op", "transient op", "failed to load",
                "Cannot open"):
        if re.search(rf"^.*{bad}.*$", out, flags=re.M):
            raise RunError(f"{name}: '{bad}' in the log ({log})")
    return out


def run_deck(folder: Path, name: str, text: str, names: list[str],
             timeout_s: float = 900) -> dict[str, float]:
    """run_text, then the named figures of its output (read_figures)."""
    return read_figures(run_text(folder, name, text, timeout_s), names)


# ---------------------------------------------------------------- deck texts

def code_pwl(codes: list[int], bit: int, start: int = START, hold: int = HOLD) -> str:
    """PWL pairs for one code pin: the first code from t = 0, each next one from
    (start + slot * hold) periods less LEAD_NS, with EDGE_NS edges."""
    points = [(0.0, (codes[0] >> bit) & 1)]
    for slot, code in enumerate(codes[1:], 1):
        t = (start + slot * hold) * PERIOD_NS - LEAD_NS
        level = (code >> bit) & 1
        if level != points[-1][1]:
            points += [(t, points[-1][1]), (t + EDGE_NS, level)]
    return " ".join(f"{t:g}n {{{lvl}*vdd}}" for t, lvl in points)


def measured_period(slot: int, start: int = START, hold: int = HOLD) -> int:
    """The number of the source's rising zero crossing at which slot's code is read: the
    first code is held start + hold periods from t = 0, each next one hold periods, and
    each is read in its last."""
    return start + slot * hold + hold - 1


def line_deck(codes: tuple[int, ...]) -> tuple[str, list[str], list[str]]:
    """A line run: the blocks without the logic (lib/blocks_bench.inc), both channels at
    their bench amplitudes, the code pins stepping through codes (ascending), each held
    HOLD periods and read in the last; the first held START periods more.
    First a setting run of 12.5 ns at the first code with the sensor at TSENSE0_NS: a's and
    b's edges after the crossing at 6.25 ns give the sensor delay tsense that puts b
    B_LEAD_NS before a (folded into 0.1 ns .. T + 0.1 ns). Then the run itself, where at
    each code's rising zero crossing cs of the bench clock: rp's first rise after cs - T/2,
    a's first after it, sp's first rise after cs + tsense - T/2 and b's first after it.
    Prints line_ps_cN = a - rp and, for slot k, rx_ref_ps_sk = rp - cs, rx_sense_ps_sk =
    sp - cs - tsense and twin_ps_sk = b - sp (ps); at code 64, the last tap's differential
    slope and common mode at its crossing (for the stage-noise run). A missing edge, or a
    slot where a - b leaves B_WINDOW_NS, prints an ERROR line and quits with status 1."""
    codes = list(codes)
    if codes != sorted(set(codes)):
        raise RunError(f"line run: codes {codes} are not ascending")
    stop = (measured_period(len(codes) - 1) + 1) * PERIOD_NS + 0.5
    per = PERIOD_NS * 1e-9
    body = [
        f"* Codes {' '.join(map(str, codes))}, each held {HOLD} periods, read in the last;",
        f"* the first code from t = 0 ({START} periods more); a code changes {LEAD_NS:g} ns before",
        "* the source's rising zero crossing. Both receivers at the loop benches' amplitudes",
        "* (reference 200 mV, sense 100 mV peak); the sensor set so that b leads a by",
        f"* {B_LEAD_NS:g} ns at the first code.",
        "Vdd vdd 0 {vdd}",
        f".include {ROOT}/benches/lib/blocks_bench.inc",
        f".param tsense={TSENSE0_NS:g}n",
        ".option klu rshunt=1e12",
    ]
    for bit in range(7):
        body.append(f"Vd{bit} code{bit} 0 pwl({code_pwl(codes, bit)})")
    body += [".save v(vdd) v(bclk) v(xdut.rp) v(xdut.sp) v(xdut.a) v(xdut.b)"
             " v(xdut.xdcdl.t8p) v(xdut.xdcdl.t8n)",
             ".control",
             "tran 20p 12.5n",
             "let vh = 0.5*v(vdd)[length(v(vdd))-1]",
             f"let per = {per:g}",
             "let cs = -1", "let ta = -1", "let tb = -1",
             "meas tran cs when v(bclk)=0 rise=1 td=4.6n",
             "meas tran ta when v(xdut.a)=$&vh rise=1 td=$&cs",
             "meas tran tb when v(xdut.b)=$&vh rise=1 td=$&cs",
             "if cs < 0 | ta < 0 | tb < 0",
             "  echo \"ERROR: line: the setting run found no edge\"",
             "  quit 1", "end",
             f"let ts = (ta - cs) - {B_LEAD_NS * 1e-9:g} - (tb - cs - {TSENSE0_NS * 1e-9:g})",
             "if ts < 0.1e-9", "  let ts = ts + per", "end",
             "if ts > per + 0.1e-9", "  let ts = ts - per", "end",
             "let ts_ns = ts*1e9",
             "echo \"sensor delay set to $&ts_ns ns\"",
             "set tsv = \"$&ts\"",
             "alterparam tsense=$tsv",
             "reset",
             f"tran 20p {stop:g}n",
             "let vh = 0.5*v(vdd)[length(v(vdd))-1]",
             f"let per = {per:g}",
             "let ts = $tsv",
             "let d8 = v(xdut.xdcdl.t8p) - v(xdut.xdcdl.t8n)",
             "let s8 = deriv(d8)",
             "let c8 = 0.5*(v(xdut.xdcdl.t8p) + v(xdut.xdcdl.t8n))"]
    names = []
    for slot, code in enumerate(codes):
        edge = measured_period(slot)
        body += ["let cs = -1", "let tr = -1", "let ta = -1", "let tsp = -1", "let tb = -1",
                 f"meas tran cs when v(bclk)=0 rise=1 td={(edge - 0.25) * PERIOD_NS:g}n",
                 "let t0 = cs - per/2",
                 "meas tran tr when v(xdut.rp)=$&vh rise=1 td=$&t0",
                 "meas tran ta when v(xdut.a)=$&vh rise=1 td=$&tr",
                 "let t0 = cs + ts - per/2",
                 "meas tran tsp when v(xdut.sp)=$&vh rise=1 td=$&t0",
                 "meas tran tb when v(xdut.b)=$&vh rise=1 td=$&tsp",
                 "if cs < 0 | tr < 0 | ta < 0 | tsp < 0 | tb < 0",
                 f"  echo \"ERROR: line: code {code}: an edge was not found\"",
                 "  quit 1", "end",
                 f"if ta - tb < {B_WINDOW_NS[0] * 1e-9:g} | ta - tb > {B_WINDOW_NS[1] * 1e-9:g}",
                 f"  echo \"ERROR: line: code {code}: b is not clear ahead of a\"",
                 "  quit 1", "end",
                 "let x = (ta - tr)*1e12",
                 f"echo \"line_ps_c{code} = $&x\"",
                 "let x = (tr - cs)*1e12",
                 f"echo \"rx_ref_ps_s{slot} = $&x\"",
                 "let x = (tsp - cs - ts)*1e12",
                 f"echo \"rx_sense_ps_s{slot} = $&x\"",
                 "let x = (tb - tsp)*1e12",
                 f"echo \"twin_ps_s{slot} = $&x\""]
        names += [f"line_ps_c{code}", f"rx_ref_ps_s{slot}", f"rx_sense_ps_s{slot}",
                  f"twin_ps_s{slot}"]
        if code == 64:
            body += ["let tx = -1", "let tlo = ta - 1n",
                     "meas tran tx when d8=0 rise=1 td=$&tlo",
                     "if tx < 0 | tx > ta",
                     "  echo \"ERROR: line: the last tap's crossing was not found\"",
                     "  quit 1", "end",
                     "meas tran slope8 find s8 at=$&tx",
                     "meas tran vcm8 find c8 at=$&tx",
                     "let slope8_v_per_ns = slope8*1e-9",
                     "echo \"tap_slope_v_per_ns = $&slope8_v_per_ns\"",
                     "echo \"tap_cm_v = $&vcm8\""]
            names += ["tap_slope_v_per_ns", "tap_cm_v"]
    body += [".endc", ".end"]
    return f"model line: codes {codes[0]} to {codes[-1]}, the blocks alone", body, names


SETTLED_PS = 2.0   # the most a receiver's or the twin's delay may move between readings


def path_terms(figs: dict[str, float], n_slots: int) -> dict[str, float]:
    """Each receiver's delay, the mean over a line run's slots (rx_ref_ps, rx_sense_ps),
    and the sense path's in its first slot (twin_ps: B_LEAD_NS behind b in every run). A
    receiver whose delay spreads over the slots by more than SETTLED_PS (still settling,
    or an edge read in another period) raises RunError."""
    out = {}
    for name in ("rx_ref_ps", "rx_sense_ps"):
        values = [figs[f"{name}_s{k}"] for k in range(n_slots)]
        if not values:
            raise RunError(f"{name}: no slot")
        spread = max(values) - min(values)
        if spread > SETTLED_PS:
            raise RunError(f"{name}: moves by {spread:.2f} ps over the line run's slots "
                           f"(more than {SETTLED_PS} ps)")
        out[name] = sum(values) / len(values)
    out["twin_ps"] = figs["twin_ps_s0"]
    return out


JOIN_LSB = 0.5   # the most two line runs may differ on a code or a path, in LSB


def lsb_of(codes: dict[int, float]) -> float:
    """The line's LSB from the line runs' codes 0 and 127 (ps); RunError if missing or
    not positive."""
    if 0 not in codes or 127 not in codes or codes[127] <= codes[0]:
        raise RunError("line: codes 0 and 127 are needed, and a growing line")
    return (codes[127] - codes[0]) / 127


def mean_terms(terms: list[dict[str, float]], lsb: float) -> dict[str, float]:
    """The receivers' and the sense path's delays, the mean over the line runs
    (path_terms of each). The runs must agree within JOIN_LSB on the reference receiver
    and on the sense channel as a whole (rx_sense_ps + twin_ps: the split between them
    moved by 2 ps from run to run while the sum held within 1.5 ps at tt; the sum moved by
    5 ps, 0.22 LSB, with the sense edge 0.7 ns later against the line's own edges at
    ss_cold), else RunError."""
    if not terms:
        raise RunError("no line run")
    for what, value in (("rx_ref_ps", lambda t: t["rx_ref_ps"]),
                        ("rx_sense_ps + twin_ps", lambda t: t["rx_sense_ps"] + t["twin_ps"])):
        values = [value(t) for t in terms]
        if max(values) - min(values) > JOIN_LSB * lsb:
            raise RunError(f"{what}: the line runs read "
                           + ", ".join(f"{v:.2f}" for v in values)
                           + f" ps (more than {JOIN_LSB} LSB apart)")
    return {name: sum(t[name] for t in terms) / len(terms)
            for name in ("rx_ref_ps", "rx_sense_ps", "twin_ps")}


def line_codes(runs: dict[str, dict[str, float]]) -> tuple[dict[int, float], float]:
    """The line's delay at each code from the line runs' figures (line_ps_cN), and the
    largest difference at a join in LSB: a code read in two runs (a run's first, the one
    before's last) takes the mean of the two, which must agree within JOIN_LSB, else
    RunError (the line's delay moved with a - b: 7 ps at ss_cold, 5 ps at ff_hot, 2 ps at
    tt in line runs of 2026-12-23)."""
    seen: dict[int, list[float]] = {}
    for figs in runs.values():
        for key, value in figs.items():
            m = re.fullmatch(r"line_ps_c(\d+)", key)
            if m:
                seen.setdefault(int(m[1]), []).append(value)
    out = {code: sum(values) / len(values) for code, values in sorted(seen.items())}
    lsb = lsb_of(out)
    worst = 0.0
    for code, values in sorted(seen.items()):
        spread = (max(values) - min(values)) / lsb
        if spread > JOIN_LSB:
            raise RunError(f"line: code {code} read {', '.join(f'{v:.2f}' for v in values)}"
                           f" ps in two runs (more than {JOIN_LSB} LSB apart)")
        worst = max(worst, spread)
    return out, worst


AUX_CASES = {
    # name: (sensepad, supply step in mV from the corner's vdd)
    "nom": (1, 0.0),     # the bench's amplitudes: reference 200 mV, sense 100 mV peak
    "loud": (0, 0.0),    # the sense channel without its loss: 200 mV peak
    "vstep": (1, None),  # the supply moved into the corner's range (run_model's step)
}


def aux_deck(case: str, dvdd_mv: float = 0.0) -> tuple[str, list[str], list[str]]:
    """Code 64 held, one case of AUX_CASES a run: a - b at the source's crossing at
    12.5 ns. Each case is its own ngspice run: after alterparam and reset the operating
    point of the second case fell back to a transient one at ss_cold (-40 C)."""
    sensepad, step = AUX_CASES[case]
    dvdd = dvdd_mv if step is None else step
    body = [
        f"* Code 64 held, 20 ns; sensepad={sensepad}, vdd moved by {dvdd:g} mV.",
        f".param dvdd={dvdd * 1e-3:g}",
        ".option reltol=1e-4",
        ".option klu rshunt=1e12",
        "Vdd vdd 0 {vdd+dvdd}",
        f".include {ROOT}/benches/lib/davit_bench.inc",
        f".include {ROOT}/benches/lib/override_code.inc",
        f".include {ROOT}/build/logic/davit_logic_vl.spice",
        f".param ovr=1 ocode=64 sensepad={sensepad}",
        ".save v(vdd) v(bclk) v(xdut.a) v(xdut.b)",
        ".control",
        "tran 20p 20n",
        "let vh = 0.5*v(vdd)[length(v(vdd))-1]",
        "let cs = -1", "let ta = -1", "let tb = -1",
        "meas tran cs when v(bclk)=0 rise=1 td=7n",
        "let tsrc = cs + 0.2e-9",
        "meas tran ta when v(xdut.a)=$&vh rise=1 td=$&tsrc",
        "meas tran tb when v(xdut.b)=$&vh rise=1 td=$&tsrc",
        "if cs < 0 | ta < 0 | tb < 0",
        f"  echo \"ERROR: aux {case}: an edge was not found\"",
        "  quit 1", "end",
        "let ab = (ta - tb)*1e12",
        f"echo \"ab_{case}_ps = $&ab\"",
        ".endc", ".end",
    ]
    return f"model aux {case}: a - b at code 64", body, [f"ab_{case}_ps"]


LOCK_TREL_NS = 15.0   # the override's release: two clock periods at least after the clock
                      # runs (the logic loads ovr_code on clock edges; the line's first
                      # edge comes within about 5 ns of the operating point, the second
                      # 6.25 ns later)


# The lock decks' largest step, below the logic view's 50 ps bridge edges: at 50p the
# ss_cold low lock stopped on 'timestep too small' at the code bus's dac bridge 322 ns in
# (revision 4, signoff run of 2026-12-23 22:07-22:42), where 40p (and 50p with
# reltol 5e-4) ran through all eight updates with the same codes to update 5.
LOCK_STEP_PS = 40


def lock_deck(tsense_ps: float, start_code: int, n_upd: int
              ) -> tuple[str, list[str], list[str]]:
    """The transistors' lock at a sensor delay that the bench fixes: the whole top cell
    as the loop benches run it (lib/davit_bench.inc, the logic's d_cosim view, KLU with
    rshunt, largest step LOCK_STEP_PS), the override at start_code until LOCK_TREL_NS, release,
    n_upd updates, each code read at upd's rise (lib/read_codes.ctl: `update k: code c`).
    No calibration: the sensor delay is the bench's constant, the start code the model's
    (the figure is lock_figure's)."""
    if not 0 <= start_code <= 127:
        raise RunError(f"lock: start code {start_code} is not a code 0..127")
    stop_ns = LOCK_TREL_NS + (n_upd + 0.5) * 8 * PERIOD_NS + 2
    body = [
        f"* The sensor at {tsense_ps:g} ps; the override holds code {start_code} until"
        f" {LOCK_TREL_NS:g} ns, then",
        f"* {n_upd} updates, each code read at upd's rise.",
        "Vdd vdd 0 {vdd}",
        f".include {ROOT}/benches/lib/davit_bench.inc",
        f".include {ROOT}/benches/lib/override_code.inc",
        f".include {ROOT}/build/logic/davit_logic_vl.spice",
        f".param ovr=1 ocode={start_code} tsense={tsense_ps * 1e-12:g} trel={LOCK_TREL_NS:g}n",
        ".option klu rshunt=1e12",
        ".save v(vdd) v(upd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)",
        ".control",
        f"tran {LOCK_STEP_PS}p {stop_ns:g}n",
        f"set nupd = {n_upd}",
        f"set tfrom = {LOCK_TREL_NS:g}e-9",
        f".include {ROOT}/benches/lib/read_codes.ctl",
        f"if nread < {n_upd}",
        "  echo \"ERROR: lock: only $&nread updates read\"",
        "  quit 1", "end",
        ".endc", ".end",
    ]
    return f"model lock: the loop from code {start_code}, the sensor at {tsense_ps:g} ps", \
        body, []


UPDATE = re.compile(r"^update (\d+): code (\d+)\s*$", re.M)


def read_updates(text: str, n_upd: int) -> list[int]:
    """The codes of lib/read_codes.ctl's lines `update k: code c`, k = 1 .. n_upd, each
    once and in order; anything else raises RunError."""
    pairs = [(int(k), int(c)) for k, c in UPDATE.findall(text)]
    if [k for k, _ in pairs] != list(range(1, n_upd + 1)):
        raise RunError(f"lock: updates read {[k for k, _ in pairs]}, expected 1 .. {n_upd}")
    codes = [c for _, c in pairs]
    if any(not 0 <= c <= 127 for c in codes):
        raise RunError(f"lock: a code outside 0..127 in {codes}")
    return codes


def lock_figure(codes: list[int], start_code: int, n_avg: int, max_span: int = 2) -> float:
    """The transistors' mean locked code: the mean of the last n_avg codes. Refused
    (RunError) when the first update is not one step from start_code (the release did not
    start from the override's code) or the last n_avg codes span more than max_span
    codes (still walking, not in the two-code cycle)."""
    if len(codes) < n_avg + 1:
        raise RunError(f"lock: {len(codes)} updates, more than {n_avg} needed")
    if abs(codes[0] - start_code) != 1:
        raise RunError(f"lock: the first update reads {codes[0]}, not one step from the "
                       f"override's {start_code}")
    last = codes[-n_avg:]
    if max(last) - min(last) > max_span:
        raise RunError(f"lock: the last {n_avg} codes {last} span more than {max_span}")
    return sum(last) / n_avg


def rx_noise_deck() -> tuple[str, list[str], list[str]]:
    """One receiver loaded by the line, input at zero: .noise and .ac at S3's output."""
    body = [
        "* The receiver at its operating point (the servo at its null), single-ended behind",
        "* 50 ohm as in use, the line (code 0) as its load. onoise: S3's differential output",
        "* noise from 100 kHz to 20 GHz; gain: Vs to that output at 160 MHz.",
        "Vdd vdd 0 {vdd}",
        "Vs src 0 dc 0 ac 1",
        "Rs src pin 50",
        "Rt pin 0 50",
        "Rn pinn 0 50",
        "xdut pin pinn rp rn vdd 0 rx",
        "Iref vdd iref 10u",
        "xbias iref vbn vbp vdd 0 bias",
        "xline rp rn vdd 0 0 0 0 0 0 0 0 vbn vbp a b clk vdd 0 dcdl",
        "Ca a 0 5f", "Cb b 0 5f", "Ck clk 0 5f",
        ".control",
        "op",
        "noise v(xdut.a3p, xdut.a3n) Vs dec 20 1e5 2e10",
        "setplot noise2",
        "let vn = onoise_total",
        "echo \"rx_onoise_v = $&vn\"",
        "ac lin 1 160e6 160e6",
        "let g = mag(v(xdut.a3p) - v(xdut.a3n))",
        "let g1 = g",
        "echo \"rx_gain_160m = $&g1\"",
        ".endc", ".end",
    ]
    return "model rx_noise: the receiver's noise at its operating point", body, \
        ["rx_onoise_v", "rx_gain_160m"]


def stage_noise_deck(vcm: float, include_stage: bool) -> tuple[str, list[str], list[str]]:
    """Two delay stages (schematic), the first's inputs both at the tap's crossing level."""
    body = [
        f"* The first stage's inputs both at {vcm:.4f} V (the last tap's common mode at its",
        "* crossing, from the line deck): both stages balanced. Each stage is loaded as at",
        "* mid-code (bit 6 on), the second as the first's load.",
        "Vdd vdd 0 {vdd}",
        f"Vip ip 0 dc {vcm:.6f} ac 1",
        f"Vin in 0 dc {vcm:.6f}",
        "Iref vdd iref 10u",
        "xbias iref vbn vbp vdd 0 bias",
    ] + ([f".include {ROOT}/spice/dcdl_stage.spice"] if include_stage else []) + [
        "xs1 ip in o1p o1n vdd 0 0 0 0 0 0 vbn vbp vdd 0 dcdl_stage",
        "xs2 o1p o1n o2p o2n vdd 0 0 0 0 0 0 vbn vbp vdd 0 dcdl_stage",
        ".control",
        "op",
        "noise v(o1p, o1n) Vip dec 20 1e5 2e10",
        "setplot noise2",
        "let vn = onoise_total",
        "echo \"stage_onoise_v = $&vn\"",
        ".endc", ".end",
    ]
    return "model stage_noise: one delay stage's output noise, balanced", body, \
        ["stage_onoise_v"]


def skew_deck(include_stage: bool) -> tuple[str, list[str], list[str]]:
    """Receiver-pair skew at 100 mV peak under mismatch: both receivers from equal
    sources (benches/rx.sp's condition), each loaded by the delay stage it drives in use
    (schematic dcdl_stage: the line's first stage at code 0, the twin with bit 6 on);
    the sense receiver's output edge minus the reference receiver's, mean of two periods.
    The stages stand in for the extracted line to keep the bench short; the line's own
    mismatch is not in this figure (benches/rx.sp, the stretch row, has it)."""
    body = [
        "* Two receivers, each from its own 160 MHz source behind 50 ohm into 50 ohm (100 mV",
        "* peak at the pin, the same sine), the other input through 50 ohm to ground.",
        "Vdd vdd 0 {vdd}",
        "Vsr srcr 0 sin(0 0.2 160e6)",
        "Rsr srcr pinr 50", "Rtr pinr 0 50", "Rnr pinrn 0 50",
        "Vss srcs 0 sin(0 0.2 160e6)",
        "Rss srcs pins 50", "Rts pins 0 50", "Rns pinsn 0 50",
        "xr pinr pinrn rp rn vdd 0 rx",
        "xs pins pinsn sp sn vdd 0 rx",
        "Iref vdd iref 10u",
        "xbias iref vbn vbp vdd 0 bias",
    ] + ([f".include {ROOT}/spice/dcdl_stage.spice"] if include_stage else []) + [
        "xl1 rp rn t1p t1n 0 0 0 0 0 0 0 vbn vbp vdd 0 dcdl_stage",
        "xtw sp sn tsp tsn vdd 0 0 0 0 0 0 vbn vbp vdd 0 dcdl_stage",
        ".option klu rshunt=1e12",
        ".save v(vdd) v(rp) v(sp)",
        ".control",
        "tran 20p 35n",
        "let vh = 0.5*v(vdd)[length(v(vdd))-1]",
        "let r1 = -1", "let s1 = -1", "let r2 = -1", "let s2 = -1",
        "* each sense edge is the first after half a period before its reference edge, so",
        "* that a skew near a period's edge is not read one period off",
        "meas tran r1 when v(rp)=$&vh rise=1 td=18.6n",
        "meas tran r2 when v(rp)=$&vh rise=2 td=18.6n",
        "if r1 < 0 | r2 < 0",
        "  echo \"ERROR: skew: a reference edge was not found\"",
        "  quit 1", "end",
        "let w1 = r1 - 3.125n",
        "let w2 = r2 - 3.125n",
        "meas tran s1 when v(sp)=$&vh rise=1 td=$&w1",
        "meas tran s2 when v(sp)=$&vh rise=1 td=$&w2",
        "if r1 < 0 | s1 < 0 | r2 < 0 | s2 < 0",
        "  echo \"ERROR: skew: an edge was not found\"",
        "  quit 1", "end",
        "let skew_ps = 1e12*((s1 - r1) + (s2 - r2))/2",
        "echo \"skew_ps = $&skew_ps\"",
        ".endc", ".end",
    ]
    return "model skew: the receiver pair's skew at 100 mV peak", body, ["skew_ps"]
