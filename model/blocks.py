"""The block runs behind bench `model`: ngspice decks written into the run's folder, run
one ngspice thread each, and the figures that they print.

Every deck starts from the corner's header ($SIGNOFF_HEADER: models, temperature, seed,
vdd) and the cells as signoff gives them ($SIGNOFF_NETLIST: the extracted delay line, the
other blocks' schematics), so the model's parameters are this corner's and this circuit's.
Mismatch runs take the same header with the kit's mismatch sections and their own fixed
seed. A deck prints its figures as `name = number`; a run that exits non-zero, prints an
ERROR line, fell back to a transient operating point, or lacks a figure raises RunError.

The line, lock and skew decks take KLU in place of Sparse 1.3 (at ss_cold Sparse's
factoring took most of a whole-top run: benches/ripple.sp; line 161 s against 74 s, lock
220 s against 101 s, 2026-12-23); the aux decks keep Sparse (with KLU the operating point
of their first case fell back to a transient one at ss_cold), and so do the .noise decks
(KLU breaks .noise). rshunt=1e12 (1 TOhm from each node to ground) beside KLU: without
it KLU's operating point fell back to a transient one at ss_cold (benches/ripple.sp).

The decks (times at the bench clock, 160 MHz, period 6.25 ns):
  line  the whole top cell in its bench, the override stepping through the codes of the
        table (70, then 0, 1, 2, 4, ..., 64, 63, 127), each held two periods and measured
        in the second (as benches/dcdl_dnl.sp): a - b at the arbiter for each code, and
        the last tap's differential slope and common mode at its crossing (code 64).
  aux   code 64 held: a - b at the bench's amplitudes, with the sense channel 6 dB up
        (200 mV peak), and 25 mV of supply inside the corner's range (the slope).
  lock  the sensor delay set as benches/loop.sp sets it (code 70, lib/calibrate_code.ctl),
        the override at that code, release, four updates read.
  rx_noise    one receiver at its operating point (input at zero, servo at its null):
        .noise and .ac at the third stage's differential output.
  stage_noise two delay stages (schematic) at the balanced point: .noise at the first's
        differential output.
  pd    benches/pd_offset.sp (the arbiter with its drivers, bisection), nominal and
        under mismatch.
  skew  both receivers from equal 100 mV sources, as benches/rx.sp has them, each loaded
        by the delay stage it drives, under mismatch: the edges after 18.6 ns, when the
        coupling networks (about 2 ns) have settled.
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

# The line deck's code sequence: the calibration code first (the loop bench's 70), then
# the codes the table is built from and checked at.
CAL_CODE = 70
TABLE_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 63, 127]
LINE_SEQUENCE = [CAL_CODE] + TABLE_CODES
HOLD = 2          # periods each code is held; the second is measured (benches/dcdl_dnl.sp)
START = 4         # periods before the sequence: the receivers' coupling settles (2 ns)
LEAD_NS = 0.5     # a code changes this long before the source's rising zero crossing
EDGE_NS = 0.1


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


def run_deck(folder: Path, name: str, text: str, names: list[str],
             timeout_s: float = 900) -> dict[str, float]:
    """Writes folder/name.sp, runs ngspice on it in folder, returns the named figures."""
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
    return read_figures(out, names)


# ---------------------------------------------------------------- deck texts

def _bit_pwl(codes: list[int], bit: int) -> str:
    points = [(0.0, (codes[0] >> bit) & 1)]
    for slot, code in enumerate(codes):
        t = (START + slot * HOLD) * PERIOD_NS - LEAD_NS
        level = (code >> bit) & 1
        if level != points[-1][1]:
            points += [(t, points[-1][1]), (t + EDGE_NS, level)]
    return " ".join(f"{t:g}n {{{lvl}*vdd}}" for t, lvl in points)


def line_deck() -> tuple[str, list[str], list[str]]:
    """The line deck's title, body and figure names (a - b in ps at each code)."""
    codes = LINE_SEQUENCE
    stop = (START + len(codes) * HOLD) * PERIOD_NS + 0.5
    body = [
        "* a - b at the arbiter for each override code, sense channel at its bench amplitude;",
        "* the code changes 0.5 ns before the source's rising zero crossing, is held two",
        "* periods and measured in the second.",
        "Vdd vdd 0 {vdd}",
        f".include {ROOT}/benches/lib/davit_bench.inc",
        f".include {ROOT}/build/logic/davit_logic_vl.spice",
        ".param ovr=1 tpre=2n",
        ".option klu rshunt=1e12",
    ]
    for bit in range(7):
        body.append(f"Vd{bit} ovr_code{bit} 0 pwl({_bit_pwl(codes, bit)})")
    body += [".save v(vdd) v(xdut.a) v(xdut.b) v(xdut.xdcdl.t8p) v(xdut.xdcdl.t8n)",
             ".control", f"tran 20p {stop:g}n",
             "let vh = 0.5*v(vdd)[length(v(vdd))-1]",
             "let d8 = v(xdut.xdcdl.t8p) - v(xdut.xdcdl.t8n)",
             "let s8 = deriv(d8)",
             "let c8 = 0.5*(v(xdut.xdcdl.t8p) + v(xdut.xdcdl.t8n))"]
    names = []
    for slot, code in enumerate(codes):
        edge = START + slot * HOLD + HOLD - 1
        td = f"{edge * PERIOD_NS + 0.2:g}n"
        body += [f"let ta = -1", f"let tb = -1",
                 f"meas tran ta when v(xdut.a)=$&vh rise=1 td={td}",
                 f"meas tran tb when v(xdut.b)=$&vh rise=1 td={td}",
                 "if ta < 0 | tb < 0",
                 f"  echo \"ERROR: line: code {code}: an edge was not found\"",
                 "  quit 1", "end",
                 f"let ab_ps = (ta - tb)*1e12",
                 f"echo \"ab_c{code}_ps = $&ab_ps\""]
        names.append(f"ab_c{code}_ps")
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
    return "model line: a - b at the arbiter against the override code", body, names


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


def lock_deck(n_upd: int = 4) -> tuple[str, list[str], list[str]]:
    """The loop bench's lock, short: the sensor set as benches/loop.sp sets it, then the
    override at that code until 20 ns, release, n_upd updates."""
    trel_ns = 20.0
    stop_ns = trel_ns + (n_upd + 0.5) * 8 * PERIOD_NS + 2
    body = [
        f"* lib/calibrate_code.ctl as in benches/loop.sp: the override holds code {CAL_CODE} for",
        "* one 20 ns run and the sensor delay is set so that b's edge comes with a's there.",
        f"* Then the override holds {CAL_CODE} until {trel_ns:g} ns; release; {n_upd} updates, each",
        "* code read at upd's rise (lib/read_codes.ctl). Largest step 50p, as the loop bench.",
        "Vdd vdd 0 {vdd}",
        f".include {ROOT}/benches/lib/davit_bench.inc",
        f".include {ROOT}/benches/lib/override_code.inc",
        f".include {ROOT}/build/logic/davit_logic_vl.spice",
        f".param ovr=1 ocode={CAL_CODE}",
        ".option klu rshunt=1e12",
        ".save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(upd) v(code0) v(code1) v(code2) v(code3)",
        "+ v(code4) v(code5) v(code6)",
        ".control",
        "set tstep = 50p",
        f"set ccode = {CAL_CODE}",
        "set offs = 0",
        "set lsb = 0",
        "set tsense0 = 1.4e-9",
        f".include {ROOT}/benches/lib/calibrate_code.ctl",
        "let cab = ($da64 - $db)*1e12",
        "echo \"cal_ab_ps = $&cab\"",
        "alterparam tsense=$tsense1",
        f"alterparam trel={trel_ns:g}e-9",
        "reset",
        f"tran $tstep {stop_ns:g}n",
        f"set nupd = {n_upd}",
        f"set tfrom = {trel_ns:g}e-9",
        f".include {ROOT}/benches/lib/read_codes.ctl",
        f"if nread < {n_upd}",
        "  echo \"ERROR: lock: only $&nread updates read\"",
        "  quit 1", "end",
        "let k = 1",
        "let acc = 0",
        f"while k <= {n_upd}",
        "  let acc = acc + codes[k]",
        "  let k = k + 1",
        "end",
        f"let mean_code = acc/{n_upd}",
        "echo \"lock_mean_code = $&mean_code\"",
        ".endc", ".end",
    ]
    return "model lock: the loop at the calibration code", body, ["cal_ab_ps", "lock_mean_code"]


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
