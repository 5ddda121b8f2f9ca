"""Tests of the control-language parts of the top-level benches, run in ngspice on decks
with known answers (tests/cases/):
- benches/lib/rx_skew.ctl: rx's skew_ps, skew_lsb and lsb_ps (rx_skew_fake.sp), with each
  sense edge paired to its reference edge within half a period, on both sides of the
  start of the measurement (tskew), each pair and a's code-0 edge refused after the code's
  step (tcode); and benches/rx.sp's own times leave each pair at its code;
- benches/lib/carry_dnl.ctl: dcdl_dnl's DNL at each carry and the worst
  (carry_dnl_fake.sp), an edge past the next code's step refused, and
  benches/make_dnl_deck.py's deck: each measured edge comes with the code the deck names
  it for, held from a period before it;
- benches/lib/line_span.ctl: the drawn line's span_ns, delay0_ns, lsb_ps and delay127_ns
  (line_span_fake.sp);
- benches/lib/stick_codes.ctl: override_stick's figures from a code sequence
  (stick_seq.sp);
- benches/lib/update_current.ctl: idd's supply_ma (update_current_fake.sp);
- benches/lib/bias_settle.ctl and rx_toggle.ctl: startup's bias_ns and rx_ns
  (startup_fake.sp), with the bias's end values held to the operating point and each
  receiver toggling to the end of the run; and benches/startup.sp itself: both receivers at
  100 mV peak, the operating point taken before the ramp.
A missing edge, a short or garbled sequence, a dead receiver, a receiver that stops, a bias
that never starts and a result that cannot be must stop the run with an ERROR line and no
figure. ngspice must be installed: the
tests fail, not skip, without it.
"""
import importlib.util
import math
import re
from pathlib import Path

import pytest

from spice_cases import run_ngspice

ROOT = Path(__file__).resolve().parents[1]


def figure(stdout, name):
    """The value printed as 'name = value' (one such line at most), or None."""
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
    assert len(found) <= 1, stdout
    return float(found[0]) if found else None


def failed(r, part, *names):
    """The run stopped on an ERROR line of the part, with status 1 and none of the figures."""
    return (f"ERROR: {part}" in r.stdout and r.returncode == 1
            and all(figure(r.stdout, n) is None for n in names))


# ---- rx_skew.ctl ----

SKEW = ("skew_ps", "skew_lsb", "lsb_ps")


def test_rx_skew_known_answer(tmp_path):
    r = run_ngspice("rx_skew_fake.sp", tmp_path)
    assert "ERROR" not in r.stdout, r.stdout
    assert figure(r.stdout, "skew_ps") == pytest.approx(22, abs=0.05)
    assert figure(r.stdout, "lsb_ps") == pytest.approx(20, abs=0.01)
    assert figure(r.stdout, "skew_lsb") == pytest.approx(1.1, abs=0.005)


@pytest.mark.parametrize("tr", ["38.3n", "31.34n"])
def test_rx_skew_mean_of_two_unequal_pairs(tmp_path, tr):
    # 20 and 30 ps: the mean, 25, whichever pair comes first (not one of them, not the sum)
    r = run_ngspice("rx_skew_fake.sp", tmp_path, tr=tr, sa="20p", sb="30p", tskew="31.35e-9")
    assert figure(r.stdout, "skew_ps") == pytest.approx(25, abs=0.05), r.stdout


def test_rx_skew_sense_edge_after_the_start_reference_before(tmp_path):
    # rp rises 10 ps before tskew and sp 12 ps after it: taking both as the first after
    # tskew read -6228 ps (one period off) for this skew of +22 ps
    r = run_ngspice("rx_skew_fake.sp", tmp_path, tr="31.34n", tskew="31.35e-9")
    assert figure(r.stdout, "skew_ps") == pytest.approx(22, abs=0.05), r.stdout


def test_rx_skew_sense_edge_before_the_start_reference_after(tmp_path):
    # the other side: sp 10 ps before tskew (37.6 ns), rp 10 ps after; skew -20 ps (read +6230)
    r = run_ngspice("rx_skew_fake.sp", tmp_path, tr="37.61n", sa="-20p", sb="-20p")
    assert figure(r.stdout, "skew_ps") == pytest.approx(-20, abs=0.05), r.stdout
    assert figure(r.stdout, "skew_lsb") == pytest.approx(-1, abs=0.005), r.stdout


@pytest.mark.parametrize("defines", [
    {"spend": "40n"},   # sp stops toggling: the second sense edge is missing
    {"spend": "30n"},   # no sense edge at all
    {"rpend": "42n"},   # rp's second edge is missing
    {"sa": "3.3n"},     # sp's edge near the first rp edge is missing (the next is 3.3 ns on)
    {"lsb": "-5p"},     # a's edge at code 127 earlier than at code 0
])
def test_rx_skew_missing_edge_fails(tmp_path, defines):
    r = run_ngspice("rx_skew_fake.sp", tmp_path, **defines)
    assert failed(r, "rx_skew", *SKEW), r.stdout


@pytest.mark.parametrize("defines", [
    # rp rising at 37.4 ns + k periods, the skew taken after 37.6 ns: the second pair at
    # 49.9 ns comes after the step to code 127 at 45 ns (benches/rx.sp's old timing)
    {"tr": "37.4n"},
    {"tcode": "44.5e-9"},    # the step between the second pair's rp (44.55) and sp edges
    {"tcode": "38.4e-9"},    # a's code-0 edge (38.5 ns) after the step
    {"tcode": "49e-9"},      # no crossing 1.5 ns after the step inside the run
    {"notskew": 1},          # the deck set no tskew
    {"notcode": 1},          # nor tcode
])
def test_rx_skew_edge_at_the_wrong_code_fails(tmp_path, defines):
    r = run_ngspice("rx_skew_fake.sp", tmp_path, **defines)
    assert failed(r, "rx_skew", *SKEW), r.stdout


def test_rx_skew_pairs_before_the_step_pass(tmp_path):
    # the same edges with the step just after the second pair: read, 22 ps
    r = run_ngspice("rx_skew_fake.sp", tmp_path, tcode="44.7e-9")
    assert figure(r.stdout, "skew_ps") == pytest.approx(22, abs=0.05), r.stdout


def test_rx_deck_reads_each_pair_at_its_code():
    """benches/rx.sp's own times: every code pin steps once, at tcode; the skew's two rp
    edges (each within 1 ns of its crossing, the first after tskew + T/2: 0.12 ns before
    it at tt) and their sp edges (within 0.5 ns: the row's limit is 3 LSB, about 60 ps)
    come before tcode; a's code-0 edge (at most 4 ns after its crossing at r1's period)
    too; the code-127 crossing, the first 1.5 ns after tcode, leaves one period less the
    code step's advance for a's edge inside the run (lib/rx_skew.ctl checks the edges themselves)."""
    deck = (ROOT / "benches" / "rx.sp").read_text()
    per = 6.25
    tskew = float(re.search(r"^set tskew = (\S+)$", deck, re.M)[1]) * 1e9
    tcode = float(re.search(r"^set tcode = (\S+)$", deck, re.M)[1]) * 1e9
    tstop = float(re.search(r"^tran \d+p (\S+)n$", deck, re.M)[1])
    steps = re.findall(r"^Vd(\d) code\1 0 pwl\(0 0 (\S+)n 0 (\S+)n \{vdd\}\)$", deck, re.M)
    assert sorted(int(b) for b, _, _ in steps) == list(range(7)), deck
    assert all(float(t0) == tcode and float(t1) == tcode + 0.1 for _, t0, t1 in steps)
    # tskew half a period before a crossing: rp's edges near the crossings after it
    assert abs((tskew / per) % 1 - 0.5) < 1e-9
    second = tskew + per / 2 + per            # the second pair's crossing
    assert second + 1.0 + 0.5 < tcode          # its rp edge, and sp's
    assert tskew + per / 2 + 4.0 < tcode       # a's code-0 edge of the first crossing
    cs127 = per * math.ceil((tcode + 1.5) / per)
    assert cs127 + per - 0.5 <= tstop



# ---- carry_dnl.ctl ----

DNL = ("carry_dnl_lsb", "lsb_ps")


def dnl_lines(stdout):
    return {int(k): float(v) for k, v in re.findall(r"^dnl at carry (\d+): (\S+)$", stdout, re.M)}


@pytest.mark.parametrize("steps, want", [
    ("1 1 0.6 1 1 1 1.6", {48: -0.4, 112: 0.6}),
    ("1.6 1 1 1 1 1 0.6", {16: 0.6, 112: -0.4}),   # the same two, the other way round
    ("0.4 0.8 1 1 1 1 1", {16: -0.6, 32: -0.2}),   # the worst first
    ("1 1 1 1 1 0.8 0.4", {96: -0.2, 112: -0.6}),  # the worst last
])
def test_carry_dnl_known_answers_any_order(tmp_path, steps, want):
    r = run_ngspice("carry_dnl_fake.sp", tmp_path, steps=steps)
    assert "ERROR" not in r.stdout, r.stdout
    got = dnl_lines(r.stdout)
    assert sorted(got) == [16, 32, 48, 64, 80, 96, 112], r.stdout
    for k, value in got.items():
        assert value == pytest.approx(want.get(k, 0), abs=1e-6), (k, r.stdout)
    assert figure(r.stdout, "carry_dnl_lsb") == pytest.approx(min(want.values()), abs=1e-6)
    assert figure(r.stdout, "lsb_ps") == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("defines", [
    {"miss": 48},        # the edge at code 48 was not found (reads -1 less its edge's time)
    {"miss": 0},         # nor at code 0
    {"drop": 127},       # the deck did not measure code 127
    {"drop": 111},
    {"lsb": "-5e-12"},   # the delay falls with code: no LSB to divide by
    {"late": 96},        # an edge still in the line at the next code's step
    {"late": 0},
    {"nodmax": 1},       # the deck set no latest delay
])
def test_carry_dnl_missing_or_reversed_fails(tmp_path, defines):
    r = run_ngspice("carry_dnl_fake.sp", tmp_path, steps="1 1 1 1 1 1 1", **defines)
    assert failed(r, "carry_dnl", *DNL), r.stdout


def load_generator():
    spec = importlib.util.spec_from_file_location("make_dnl_deck",
                                                  ROOT / "benches" / "make_dnl_deck.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def pwl_bits(deck):
    """{bit: [(t_ns, level)]} from the deck's Vd<bit> code<bit> PWL sources."""
    bits = {}
    for m in re.finditer(r"^Vd(\d) code\1 0 pwl\((.*)\)$", deck, re.M):
        words = m[2].split()
        pts = []
        for t, v in zip(words[0::2], words[1::2]):
            lv = re.fullmatch(r"\{([01])\*vdd\}", v)
            assert t.endswith("n") and lv, (t, v)
            pts.append((float(t[:-1]), int(lv[1])))
        bits[int(m[1])] = pts
    assert sorted(bits) == list(range(7)), deck
    return bits


def code_at(bits, t):
    """The code the PWL sources hold at t (ns), each bit read against half its swing."""
    code = 0
    for bit, pts in bits.items():
        level = pts[-1][1]
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= t <= t1:
                level = v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
                break
        code += (level > 0.5) << bit
    return code


MEAS = re.compile(r"^let tr = -1\nlet da(\d+) = -1\n"
                  r"meas tran tr when v\(xdut\.rp\)=\$&vh rise=1 td=(\S+)n\n"
                  r"meas tran da\1 when v\(xdut\.a\)=\$&vh rise=1 td=\$&tr\n"
                  r"if \(tr < 0\) \| \(da\1 > (\S+)\)\n  let da\1 = -1\nelse\n"
                  r"  let da\1 = da\1 - tr\nend$", re.M)


def dnl_deck_faults(deck, gen):
    """What is wrong in a dcdl_dnl deck: each code that lib/carry_dnl.ctl reads must be
    measured once, from rp's first rise after half a period before a rising crossing of
    the bench clock to a's next rise, refused when a's edge comes after the next code's
    step (one period less the step's advance after the crossing), with the code held from a period
    before the crossing until that step, inside the run."""
    faults = []
    bits = pwl_bits(deck)
    meas = MEAS.findall(deck)
    want = sorted([0, 127] + [c for k in range(1, 8) for c in (16 * k - 1, 16 * k)])
    if sorted(int(c) for c, _, _ in meas) != want:
        faults.append(f"codes measured: {sorted(int(c) for c, _, _ in meas)}")
    per = gen.PERIOD_NS
    tstop = float(re.search(r"^tran \d+p (\S+)n$", deck, re.M)[1])
    for code, td, latest in meas:
        e = float(td) + per / 2
        step = float(latest) * 1e9
        if abs(e / per - round(e / per)) > 1e-9:
            faults.append(f"da{code}: rp searched from {td} ns, not half a period before a "
                          "rising crossing of the bench clock")
        if abs(step - (e + per - gen.LEAD_NS)) > 1e-9:
            faults.append(f"da{code}: a's latest edge {step} ns against the next step")
        held = {code_at(bits, e - per + 0.1 * i) for i in range(int(10 * (2 * per - gen.LEAD_NS)))}
        if held != {int(code)}:
            faults.append(f"da{code}: codes {sorted(held)} held around the edge at {e} ns")
        if tstop <= e + per:
            faults.append(f"da{code}: the run stops at {tstop} ns")
    if not re.search(r"^\.include lib/carry_dnl\.ctl$", deck, re.M):
        faults.append("no .include lib/carry_dnl.ctl")
    return faults


def test_dnl_deck_measures_each_code_where_it_is_held():
    gen = load_generator()
    deck = gen.deck()
    assert (ROOT / "benches" / "dcdl_dnl.sp").read_text() == deck, "run make_dnl_deck.py"
    assert dnl_deck_faults(deck, gen) == []


@pytest.mark.parametrize("old, new", [
    ("td=28.125n", "td=40.625n"),              # da15 measured on da16's edge
    ("(da16 > 4.95e-08)", "(da16 > 5.575e-08)"),  # a's edge allowed past the next step
    ("td=115.625n", "td=109.375n"),            # da64 one period early: code 63 still held
    ("let da112 = -1\n", ""),                  # no start at -1
])
def test_dnl_deck_check_sees_a_swapped_edge(old, new):
    gen = load_generator()
    deck = gen.deck()
    assert old in deck
    assert dnl_deck_faults(deck.replace(old, new, 1), gen), (old, new)


# ---- line_span.ctl ----

SPAN = ("span_ns", "delay0_ns", "lsb_ps", "delay127_ns")


def test_line_span_known_answer(tmp_path):
    r = run_ngspice("line_span_fake.sp", tmp_path)
    assert "ERROR" not in r.stdout, r.stdout
    want = {"span_ns": 2.54, "delay0_ns": 1.0, "lsb_ps": 20.0, "delay127_ns": 3.54}
    for name, value in want.items():
        assert figure(r.stdout, name) == pytest.approx(value, abs=1e-3), (name, r.stdout)


def test_line_span_falling_delay_reads_negative(tmp_path):
    r = run_ngspice("line_span_fake.sp", tmp_path, span="-0.5n")
    assert figure(r.stdout, "span_ns") == pytest.approx(-0.5, abs=1e-3), r.stdout
    assert figure(r.stdout, "delay127_ns") == pytest.approx(0.5, abs=1e-3), r.stdout


def test_line_span_missing_edge_fails(tmp_path):
    r = run_ngspice("line_span_fake.sp", tmp_path, amiss=1)
    assert failed(r, "line_span", *SPAN), r.stdout


# ---- stick_codes.ctl ----

STICK = ("stuck_updates", "reload_code", "climb_codes", "end_code")


@pytest.mark.parametrize("seq, want", [
    ("0 0 0 0 0 0 0 64 65", (7, 64, 1, 65)),
    ("0 0 3 0 5 0 0 64 63", (5, 64, -1, 63)),    # climbing down: the sign of climb_codes
    ("1 2 3 4 5 6 7 0 0", (0, 0, 0, 0)),         # zeros at updates 8 and 9 are not stuck
    ("0 1 0 0 0 0 0 126 127", (6, 126, 1, 127)),
])
def test_stick_codes_known_answers(tmp_path, seq, want):
    r = run_ngspice("stick_seq.sp", tmp_path, seq=seq, nread=9)
    assert "ERROR" not in r.stdout, r.stdout
    assert tuple(figure(r.stdout, n) for n in STICK) == want, r.stdout


@pytest.mark.parametrize("seq, nread", [
    ("0 0 0 0 0 0 0 64", 8),       # a run with an update missing
    ("0 0 0 0 0 0 0 64 65", 8),    # nine codes, but only eight were read
    ("0 0 0 0 0 0 0 64", 9),       # the count says nine, the sequence holds eight
    ("0 0 0 0 0 0 0 64 130", 9),   # not a 7-bit code
    ("0 0 0 0 0 0 0 64.5 65", 9),  # not a whole code
])
def test_stick_codes_short_or_garbled_fails(tmp_path, seq, nread):
    r = run_ngspice("stick_seq.sp", tmp_path, seq=seq, nread=nread)
    assert failed(r, "stick_codes", *STICK), r.stdout


# ---- update_current.ctl ----

def test_update_current_known_answer(tmp_path):
    # 2 to 4 mA between the first two rises of upd, 10 mA elsewhere: the mean, 3
    r = run_ngspice("update_current_fake.sp", tmp_path)
    assert "ERROR" not in r.stdout, r.stdout
    assert figure(r.stdout, "supply_ma") == pytest.approx(3.0, abs=1e-3)


def test_update_current_rise_before_tfrom_not_counted(tmp_path):
    # upd's first rise at 5 ns, before tfrom: the block is the second to the third rise
    r = run_ngspice("update_current_fake.sp", tmp_path, t1="5n")
    assert figure(r.stdout, "supply_ma") == pytest.approx(10.0, abs=1e-3), r.stdout


@pytest.mark.parametrize("defines", [
    {"t2": "160n", "t3": "170n"},              # one rise of upd in the run
    {"t1": "160n", "t2": "165n", "t3": "170n"},  # none
    {"sg": -1},                                # current into the supply
])
def test_update_current_missing_edge_or_sign_fails(tmp_path, defines):
    r = run_ngspice("update_current_fake.sp", tmp_path, **defines)
    assert failed(r, "update_current", "supply_ma"), r.stdout


# ---- bias_settle.ctl and rx_toggle.ctl ----

def test_startup_known_answers(tmp_path):
    r = run_ngspice("startup_fake.sp", tmp_path)
    assert "ERROR" not in r.stdout, r.stdout
    assert figure(r.stdout, "bias_ns") == pytest.approx(50 - 0.001, abs=0.002)
    assert figure(r.stdout, "rx_ns") == pytest.approx(23 * 6.25 + 1.4 - 100, abs=0.005)


@pytest.mark.parametrize("tn, tp, want", [("150n", "120n", 50), ("110n", "160n", 60)])
def test_bias_settle_later_of_the_two_either_order(tmp_path, tn, tp, want):
    r = run_ngspice("startup_fake.sp", tmp_path, tn=tn, tp=tp)
    assert figure(r.stdout, "bias_ns") == pytest.approx(want - 0.001, abs=0.002), r.stdout


@pytest.mark.parametrize("defines, want_ns", [
    ({"kr": 32, "ks": 23}, 32 * 6.25),               # rp bad the longer
    ({"kr": 19, "ks": 32}, 32 * 6.25 + 1.4),         # sp bad the longer
    ({"kr": 32, "ks": 0, "gs": 24}, 32 * 6.25),      # sp's glitches shift its count of rises
    # rp's glitches shift its count of rises, and sp is bad the longer: walked on one
    # count, rp's earlier bad period overwrote sp's later one (50 ns read for 101.4 ns)
    ({"kr": 0, "gr": 24, "ks": 32}, 32 * 6.25 + 1.4),
    # rp's last bad period beyond sp's count of rises: not walked on one count
    # (93.75 ns read for 150 ns)
    ({"kr": 0, "gr": 40, "ks": 32}, 40 * 6.25),
])
def test_rx_toggle_later_of_the_two_either_order(tmp_path, defines, want_ns):
    r = run_ngspice("startup_fake.sp", tmp_path, **defines)
    assert "ERROR" not in r.stdout, r.stdout
    assert figure(r.stdout, "rx_ns") == pytest.approx(want_ns - 100, abs=0.005), r.stdout


@pytest.mark.parametrize("defines, part, names", [
    ({"sdead": 1}, "rx_toggle", ("rx_ns",)),   # sp never rises (900 ns was read)
    ({"ks": 99}, "rx_toggle", ("rx_ns",)),     # sp never at 50 % (289.5 ns was read)
    ({"tn": "360n"}, "bias_settle", ("bias_ns", "rx_ns")),    # vbn still moving
    ({"dropsp": 1}, "rx_toggle", ("rx_ns",)),                 # sp not saved
    ({"dropvbp": 1}, "bias_settle", ("bias_ns", "rx_ns")),    # vbp not saved
])
def test_startup_dead_or_unsettled_fails(tmp_path, defines, part, names):
    r = run_ngspice("startup_fake.sp", tmp_path, **defines)
    assert failed(r, part, *names), r.stdout


# A receiver that toggles and then stops, and a bias that never starts: both read as
# settled before (rx_ns 45.15 and bias_ns 0 on these decks), now no figure.
@pytest.mark.parametrize("defines", [
    {"sstop": "82.65n"},   # sp toggles for 12 periods (13 rises), then holds low
    {"sstop": "200n"},     # sp stops in the middle of the run
    {"rstop": "351n"},     # rp stops 49 ns before the end
])
def test_rx_toggle_receiver_that_stops_fails(tmp_path, defines):
    r = run_ngspice("startup_fake.sp", tmp_path, **defines)
    assert failed(r, "rx_toggle", "rx_ns"), r.stdout
    assert "stops toggling" in r.stdout, r.stdout


def test_rx_toggle_receiver_toggling_to_the_end_passes(tmp_path):
    # rp held low only in the last 3 ns (under one period before the end): still toggling
    r = run_ngspice("startup_fake.sp", tmp_path, rstop="397n")
    assert figure(r.stdout, "rx_ns") == pytest.approx(23 * 6.25 + 1.4 - 100, abs=0.005), r.stdout


@pytest.mark.parametrize("defines", [
    {"kn": 0},                 # vbn never starts: flat at 0 V (bias_ns read 0)
    {"kp": 0},                 # vbp never starts
    {"kn": 0, "kp": 0},
    {"vbn_ref": 0.42},         # vbn settles 4.8 % from its operating point
    {"vbp_ref": 0.78},         # vbp 2.6 % from it
    {"noref": 1},              # no operating point to compare with
    {"vbn_ref": 0.05},         # an operating point whose bias does not run
])
def test_bias_settle_dead_or_off_its_operating_point_fails(tmp_path, defines):
    r = run_ngspice("startup_fake.sp", tmp_path, **defines)
    assert failed(r, "bias_settle", "bias_ns", "rx_ns"), r.stdout


@pytest.mark.parametrize("defines", [{"vbn_ref": 0.404}, {"vbp_ref": 0.81}])
def test_bias_settle_within_its_tolerance_passes(tmp_path, defines):
    # 1 % and 1.2 % from the operating point, inside the 2 % tolerance
    r = run_ngspice("startup_fake.sp", tmp_path, **defines)
    assert figure(r.stdout, "bias_ns") == pytest.approx(50 - 0.001, abs=0.002), r.stdout


def test_startup_deck_both_receivers_at_100mv_and_its_reference():
    # The row is the specification's least amplitude, 100 mV peak, at both receivers
    # (lib/bench_sources.inc: refpad = 1 and sensepad = 1 put the 6 dB pads in), and the bias
    # is held to an .op taken before the ramp, through the parts tested above.
    text = (ROOT / "benches" / "startup.sp").read_text()
    params = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            params.update(re.findall(r"(\w+)=(\S+)", line))
    assert params.get("refpad") == "1" and params.get("sensepad") == "1", params
    assert "vpk" not in params, params          # the source amplitude stays the shared one
    inc = (ROOT / "benches" / "lib" / "bench_sources.inc").read_text()
    assert re.search(r"^\.param .*\bvpk=0\.1\b", inc, re.M), "bench_sources.inc's vpk"
    control = text[text.index(".control"):text.index(".endc")]
    lines = [ln.strip() for ln in control.splitlines()]
    assert lines.index("op") < lines.index("tran 20p 800n uic")
    assert "set vbn_ref = \"$&vbn_op\"" in lines and "set vbp_ref = \"$&vbp_op\"" in lines
    assert lines.index(".include lib/bias_settle.ctl") > lines.index("tran 20p 800n uic")
    assert lines.index(".include lib/rx_toggle.ctl") > lines.index("tran 20p 800n uic")
