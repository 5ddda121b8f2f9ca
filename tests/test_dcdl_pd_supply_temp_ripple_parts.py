"""Tests of control-language measurements, run in ngspice on decks with known answers:
- benches/lib/part_times.ctl: the dcdl bench's delay of each part of both paths, from
  which it takes each part's supply slope and the AM-PM shift (tests/cases/part_times_fake.sp
  places every edge at a known time);
- benches/lib/bisect_dt.ctl: the pd_offset bench's turn-over of the arbiter's decision
  (tests/cases/bisect_fake.sp, a stand-in arbiter that turns over at a known dt);
- benches/lib/lock_mean.ctl and code_spread.ctl: loop_temp's code_drift_lsb (lock_mean.ctl
  also gives each of loop_supply's means) (tests/cases/lock_spread_seq.sp, three code sequences, each
  with the code its run started from), and benches/lib/lock_start.ctl, the code each of
  those runs starts from (tests/cases/lock_start_fake.sp, edges placed by code);
- benches/lib/excursion.ctl: ripple's code_excursion_lsb (tests/cases/excursion_seq.sp);
- benches/lib/ripple_phase.ctl and decision_phase.ctl: where ripple places its release and
  its supply square for a phase rph, and the check that each decision came there, with the
  measured step-to-decision times (tests/cases/decision_phase_fake.sp, known edges);
- benches/lib/calibrate.ctl with calibrate_code.ctl: span_ns, lsb_ps, delay0_ns, the rise
  times and the sensor delay of the dcdl and loop benches (tests/cases/calibrate_fake.sp).
A swapped or missing edge, a turn-over outside the range, a deck with no node late, an
unlocked or short run, a walk still moving and a garbled sequence must stop the run with no
figure. ngspice
must be installed: the tests fail, not skip, without it.
"""
import re

import pytest

from pathlib import Path

from spice_cases import run_ngspice

ROOT = Path(__file__).resolve().parents[1]


PT = re.compile(r"(pt_\w+) = (\S*)")


def part_times(r):
    """The pt_* values the deck echoed, as floats; an empty or unparsed value fails."""
    out = {}
    for line in r.stdout.splitlines():
        m = PT.fullmatch(line.strip())
        if m:
            out[m[1]] = float(m[2])
    return out


def test_part_times_known_edges(tmp_path):
    r = run_ngspice("part_times_fake.sp", tmp_path)
    assert "ERROR" not in r.stdout, r.stdout
    got = part_times(r)
    want = {"pt_rxr": 0.8e-9, "pt_rxs": 0.7e-9, "pt_line": 1.7e-9, "pt_twin": 0.3e-9,
            "pt_oa": 0.4e-9, "pt_ob": 0.45e-9, "pt_ab": 0.05e-9, "pt_vdd": 1.2}
    assert set(got) == set(want), r.stdout
    for name, value in want.items():
        tol = 1e-3 if name == "pt_vdd" else 2e-12
        assert abs(got[name] - value) < tol, (name, got[name], value)


def test_part_times_moved_edge(tmp_path):
    # a 60 ps later: oa and ab grow by 60 ps, nothing else moves (catches a swapped sign)
    r = run_ngspice("part_times_fake.sp", tmp_path, t_a="15.46e-9")
    got = part_times(r)
    assert abs(got["pt_oa"] - 0.46e-9) < 2e-12, r.stdout
    assert abs(got["pt_ab"] - 0.11e-9) < 2e-12, r.stdout
    assert abs(got["pt_line"] - 1.7e-9) < 2e-12, r.stdout


def test_part_times_receiver_leading_its_pin(tmp_path):
    # the receiver's edge 0.1 ns before the clock's crossing (its coupling advances the phase): rxr < 0
    r = run_ngspice("part_times_fake.sp", tmp_path, t_rp="12.4e-9")
    got = part_times(r)
    assert abs(got["pt_rxr"] + 0.1e-9) < 2e-12, r.stdout
    assert abs(got["pt_line"] - 2.6e-9) < 2e-12, r.stdout


@pytest.mark.parametrize("defines", [
    {"t_a": "14.9e-9"},   # a before the line's last tap: not the edge that tap caused
    {"t_sp": "40e-9"},    # the sense receiver never rises in the run
    {"t_t8": "12.0e-9"},  # the last tap crosses before the receiver's edge
])
def test_part_times_swapped_or_missing_edge_fails(tmp_path, defines):
    r = run_ngspice("part_times_fake.sp", tmp_path, **defines)
    assert "ERROR: part_times" in r.stdout, r.stdout
    assert not any(re.fullmatch(r"pt_ab = \S+", l.strip()) for l in r.stdout.splitlines())


@pytest.mark.parametrize("off", [7e-12, -11e-12])
def test_bisect_known_turnover(tmp_path, off):
    r = run_ngspice("bisect_fake.sp", tmp_path, off=off)
    m = re.search(r"^dt_turn = (\S+)$", r.stdout, re.M)
    assert m, r.stdout
    assert abs(float(m[1]) - off) < 0.05e-12, (m[1], off)


def test_bisect_no_turnover_fails(tmp_path):
    r = run_ngspice("bisect_fake.sp", tmp_path, off=50e-12)
    assert "ERROR: bisect_dt" in r.stdout
    assert not re.search(r"^dt_turn = \S+$", r.stdout, re.M), r.stdout


def test_bisect_no_late_node_fails(tmp_path):
    r = run_ngspice("bisect_nolate.sp", tmp_path, off=7e-12)
    assert "ERROR: bisect_dt" in r.stdout
    assert not re.search(r"^dt_turn = \S+$", r.stdout, re.M), r.stdout


def no_ngspice_error(r):
    """ngspice printed no error: any error voids a signoff run, whatever the figures say."""
    return not re.search(r"\bError\b", r.stdout + r.stderr)


def figure(stdout, name):
    """The value printed as 'name = value' (one such line at most), or None."""
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
    assert len(found) <= 1, stdout
    return float(found[0]) if found else None


# means 64.5, 66, 63.25; the runs start at 65, 65, 64 (the deck's st1-st3): each turns at
# update 1 (its first step not continued), so each mean is that of updates 1-4
SEQ = {"s1": "64 65 64 65", "s2": "66 66 67 65", "s3": "63 64 63 63"}


@pytest.mark.parametrize("order", [("s1", "s2", "s3"), ("s3", "s1", "s2"), ("s2", "s3", "s1")])
def test_code_spread_known_answer_any_order(tmp_path, order):
    seqs = {f"s{i + 1}": SEQ[k] for i, k in enumerate(order)}
    r = run_ngspice("lock_spread_seq.sp", tmp_path, n3=4, **seqs)
    assert "ERROR" not in r.stdout and no_ngspice_error(r), r.stdout + r.stderr
    assert figure(r.stdout, "spread") == pytest.approx(2.75, abs=1e-9)


@pytest.mark.parametrize("change", [
    {"s3": "60 64 63 63"},   # still travelling: spans 4 codes
    {"n3": 3},               # a run with an update missing
    {"s2": "6x 66 67 65"},   # garbled
    {"nmeans": 2},           # the deck expects another count of means
])
def test_code_spread_bad_input_fails(tmp_path, change):
    args = dict(SEQ, n3=4)
    args.update(change)
    r = run_ngspice("lock_spread_seq.sp", tmp_path, **args)
    assert figure(r.stdout, "spread") is None, r.stdout


# A run that starts off its lock walks: from 64 to a dither of 66/67 the codes are 65 66 67
# 66. Updates 1-4 span 2 codes, and their mean, 66, was taken (the walk read for the lock,
# 66.5): the turn is at update 3, and the four updates from update 2 need a fifth.
def test_lock_mean_walk_still_moving_fails(tmp_path):
    args = dict(SEQ, s2="65 66 67 66", st2=64)
    r = run_ngspice("lock_spread_seq.sp", tmp_path, **args)
    assert "ERROR: run 2: not locked" in r.stdout, r.stdout
    assert figure(r.stdout, "spread") is None, r.stdout


def test_lock_mean_start_one_code_below_the_dither(tmp_path):
    # from 64 to a dither of 65/66: 65 66 65 66, the turn at update 2, the mean from update 1
    # is 65.5; with 64.5 and 63.25 the spread is 2.25
    args = dict(SEQ, s2="65 66 65 66", st2=64)
    r = run_ngspice("lock_spread_seq.sp", tmp_path, **args)
    assert "ERROR" not in r.stdout and no_ngspice_error(r), r.stdout + r.stderr
    assert "run 2: mean locked code 65.5 (updates 1 to 4)" in r.stdout, r.stdout
    assert figure(r.stdout, "spread") == pytest.approx(2.25, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_lock_mean_after_the_walk_both_ways(tmp_path, order):
    # Five updates. Up from 64: 65 66 67 66 67, turn at 3, mean of 2-5 = 66.5 (updates 1-4
    # read 66). Down from 64: 63 62 61 62 61, turn at 3, mean of 2-5 = 61.5 (updates 1-4 read
    # 62). From 65 in the dither: 66 65 66 65 66, turn at 1, mean of 1-4 = 65.5. Spread 5.0
    # (read 4.0 from updates 1-4), whichever run comes first.
    runs = [("65 66 67 66 67", 64), ("63 62 61 62 61", 64), ("66 65 66 65 66", 65)]
    args = {"nupd": 5}
    for slot, i in enumerate(order, start=1):
        args[f"s{slot}"], args[f"st{slot}"] = runs[i]
    r = run_ngspice("lock_spread_seq.sp", tmp_path, **args)
    assert "ERROR" not in r.stdout and no_ngspice_error(r), r.stdout + r.stderr
    assert "mean locked code 66.5 (updates 2 to 5)" in r.stdout, r.stdout
    assert figure(r.stdout, "spread") == pytest.approx(5.0, abs=1e-9), r.stdout


@pytest.mark.parametrize("change", [
    {"s1": "65 66 67 68 69", "st1": 64},   # no turn in the run
    {"s1": "65 66 67 68 67", "st1": 64},   # turns at update 4: three updates from 3 to 5
    {"s1": "65 64 65 66 67", "st1": 64},   # turns at update 1, then walks on: 64-67 spans 3
])
def test_lock_mean_unsettled_five_update_runs_fail(tmp_path, change):
    args = {"nupd": 5, "s2": "66 65 66 65 66", "st2": 65, "s3": "63 64 63 64 63", "st3": 64}
    args.update(change)
    r = run_ngspice("lock_spread_seq.sp", tmp_path, **args)
    assert "ERROR: run 1: not locked" in r.stdout, r.stdout
    assert figure(r.stdout, "spread") is None, r.stdout


def test_lock_mean_no_start_fails(tmp_path):
    r = run_ngspice("lock_spread_seq.sp", tmp_path, **dict(SEQ, st2="none"))
    assert figure(r.stdout, "spread") is None, r.stdout


# ---- lock_start.ctl ----

@pytest.mark.parametrize("defines, pe_ps, start", [
    ({}, 60, 67),                    # b 60 ps after a at 64: 3 codes of 20 ps up
    ({"tb": "14.70n"}, -80, 60),     # b 80 ps before a: 4 codes down
    ({"tb": "14.83n"}, 50, 67),      # 2.5 codes: rounded up
    ({"pcode": 72}, -100, 67),       # the override at 72: a 160 ps later, 5 codes down
])
def test_lock_start_known_answers(tmp_path, defines, pe_ps, start):
    r = run_ngspice("lock_start_fake.sp", tmp_path, **defines)
    assert "ERROR" not in r.stdout and no_ngspice_error(r), r.stdout + r.stderr
    assert figure(r.stdout, "pe") == pytest.approx(pe_ps * 1e-12, abs=0.5e-12), r.stdout
    assert figure(r.stdout, "start") == start, r.stdout


def test_lock_start_pe_alone(tmp_path):
    r = run_ngspice("lock_start_fake.sp", tmp_path, lsb=0)
    assert figure(r.stdout, "pe") == pytest.approx(60e-12, abs=0.5e-12), r.stdout
    assert figure(r.stdout, "start") is None, r.stdout


@pytest.mark.parametrize("defines", [{"bmiss": 1}, {"lsb": "-1e-12"}])
def test_lock_start_missing_edge_or_negative_lsb_fails(tmp_path, defines):
    r = run_ngspice("lock_start_fake.sp", tmp_path, **defines)
    assert "ERROR: lock_start" in r.stdout, r.stdout
    assert figure(r.stdout, "pe") is None and figure(r.stdout, "start") is None, r.stdout


def test_temp_bench_starts_each_run_at_its_lock():
    # Each condition but the calibration's finds its lock first (lib/lock_start.ctl with the
    # line's step from the probe at 72) and starts its run there; every run's mean is
    # lib/lock_mean.ctl's, with start set to the run's override code.
    text = (ROOT / "benches" / "loop_temp.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")]
    lines = [ln.strip() for ln in control.splitlines()]
    assert lines.count(".include lib/lock_start.ctl") == 2
    assert lines.count(".include lib/lock_mean.ctl") == 2
    loop = lines[lines.index(next(ln for ln in lines if ln.startswith("foreach c"))):]
    i_probe = loop.index(".include lib/lock_start.ctl")
    i_start = loop.index("alterparam ocode=$start")
    i_run = loop.index(".include lib/hold_run.ctl")
    assert i_probe < i_start < i_run < loop.index(".include lib/lock_mean.ctl")
    assert "set start = 64" in lines and "set pcode = 72" in lines
    assert not any(ln.startswith("let st = floor(m") for ln in lines)


@pytest.mark.parametrize("seq,want", [("64 65 63 62 64 65", 2), ("64 65 67 64 64 63", 3),
                                      ("64 64 64 64 64 64", 0)])
def test_excursion_known_answers(tmp_path, seq, want):
    r = run_ngspice("excursion_seq.sp", tmp_path, seq=seq, nread=6, nupd=6, quiet=64)
    assert figure(r.stdout, "excursion") == want, r.stdout


def test_excursion_short_run_fails(tmp_path):
    r = run_ngspice("excursion_seq.sp", tmp_path, seq="64 65 67 64 64", nread=5, nupd=6,
                    quiet=64)
    assert "ERROR: excursion" in r.stdout
    assert figure(r.stdout, "excursion") is None, r.stdout


def test_calibrate_known_answers(tmp_path):
    r = run_ngspice("calibrate_fake.sp", tmp_path)
    assert "ERROR" not in r.stdout, r.stdout
    assert figure(r.stdout, "lsb_ps") == pytest.approx(20, abs=0.05)
    assert figure(r.stdout, "span_ns") == pytest.approx(2.54, abs=0.005)
    assert figure(r.stdout, "delay0_ns") == pytest.approx(0.3, abs=0.005)
    assert figure(r.stdout, "rise_a_ps") == pytest.approx(60, abs=1)
    assert figure(r.stdout, "rise_b_ps") == pytest.approx(60, abs=1)
    assert figure(r.stdout, "tsense1") == pytest.approx(1.37e-9, abs=2e-12)


def test_calibrate_falling_delay_reads_negative(tmp_path):
    # delay falling with code (R6's wrong sign): the span must come out negative
    r = run_ngspice("calibrate_fake.sp", tmp_path, slope="-5e-12")
    assert figure(r.stdout, "span_ns") == pytest.approx(-0.635, abs=0.005), r.stdout


@pytest.mark.parametrize("defines", [{"amiss": 1}, {"slope": "-20e-12"}])
def test_calibrate_missing_edge_fails(tmp_path, defines):
    r = run_ngspice("calibrate_fake.sp", tmp_path, **defines)
    assert "ERROR: calibrate" in r.stdout, r.stdout
    assert figure(r.stdout, "span_ns") is None, r.stdout


# ---- ripple_phase.ctl and decision_phase.ctl ----

def echoed(stdout, name):
    """The value of an echoed 'name = value' line, as a float, or None."""
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
    assert len(found) <= 1, stdout
    return float(found[0]) if found else None


@pytest.mark.parametrize("defines, trel, tdec1, tsq", [
    # cs 12.5 ns + da64 2 ns: a's edges at 14.5 + k 6.25 ns; the one near 10.5 ns is 8.25
    ({}, 5.125e-9, 45.75e-9, 39.25e-9),                     # rph 6: step from 45.75 - 6.5
    ({"rph": 25}, 5.125e-9, 45.75e-9, 20.25e-9),
    ({"rph": 1}, 5.125e-9, 45.75e-9, 44.25e-9),
    # da64 3.9 ns: edges at 16.4 + k 6.25 ns, the one near 10.5 ns is 10.15
    ({"da64": "3.9e-9"}, 7.025e-9, 47.65e-9, 41.15e-9),
])
def test_ripple_phase_known_placement(tmp_path, defines, trel, tdec1, tsq):
    r = run_ngspice("decision_phase_fake.sp", tmp_path, **defines)
    assert no_ngspice_error(r), r.stdout + r.stderr
    assert echoed(r.stdout, "trel") == pytest.approx(trel, abs=1e-12), r.stdout
    assert echoed(r.stdout, "tdec1") == pytest.approx(tdec1, abs=1e-12), r.stdout
    assert echoed(r.stdout, "tsq") == pytest.approx(tsq, abs=1e-12), r.stdout


@pytest.mark.parametrize("rph", [0, 50, -3])
def test_ripple_phase_outside_a_block_fails(tmp_path, rph):
    r = run_ngspice("decision_phase_fake.sp", tmp_path, rph=rph)
    assert "ERROR: ripple_phase" in r.stdout and r.returncode == 1, r.stdout
    assert echoed(r.stdout, "tsq") is None, r.stdout


@pytest.mark.parametrize("d", [("0.1", "0.3", "-0.2", "0"), ("-0.2", "0.3", "0.1", "0"),
                               ("0", "0", "0", "0.3")])
def test_decision_phase_least_and_largest_either_order(tmp_path, d):
    # each decision edge of a moved by d_k: the phase from each step's centre is 6 + d_k ns
    r = run_ngspice("decision_phase_fake.sp", tmp_path, d1=d[0], d2=d[1], d3=d[2], d4=d[3])
    assert "ERROR" not in r.stdout and no_ngspice_error(r), r.stdout + r.stderr
    values = [6 + float(x) for x in d]
    assert figure(r.stdout, "step_to_decision_min_ns") == pytest.approx(min(values), abs=2e-3)
    assert figure(r.stdout, "step_to_decision_max_ns") == pytest.approx(max(values), abs=2e-3)


@pytest.mark.parametrize("defines", [
    {"dupd": 6.25},    # the blocks one period late: the decision is another edge
    {"dupd": -6.25},   # one period early
    {"dupd": -1.5},    # upd 1.5 ns early
    {"amiss": 1},      # a stops: decision edges 3 and 4 not found
    {"d3": 1.7},       # decision edge 3 is 1.7 ns from where it was placed
])
def test_decision_phase_misplaced_or_missing_edge_fails(tmp_path, defines):
    r = run_ngspice("decision_phase_fake.sp", tmp_path, **defines)
    assert "ERROR: decision_phase" in r.stdout and r.returncode == 1, r.stdout
    assert figure(r.stdout, "step_to_decision_min_ns") is None, r.stdout


def test_ripple_bench_uses_these_parts():
    text = (ROOT / "benches" / "ripple.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")]
    lines = [ln.strip() for ln in control.splitlines()]
    order = [".include lib/calibrate_code.ctl", ".include lib/ripple_phase.ctl",
             "alterparam trel=$trel_s", "alterparam tsq=$tsq_s", ".include lib/hold_run.ctl",
             ".include lib/excursion.ctl", ".include lib/decision_phase.ctl"]
    assert [lines.index(x) for x in order] == sorted(lines.index(x) for x in order)
    assert re.search(r"^Vrip vdd vdd0 pulse\(0 \{0\.05\*rip\} \{tsq\} 1n 1n 49n 100n\)$",
                     text, re.M)
