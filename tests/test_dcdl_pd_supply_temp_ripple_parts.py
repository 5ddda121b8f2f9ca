"""Tests of control-language measurements, run in ngspice on decks with known answers:
- benches/lib/part_times.ctl: the dcdl bench's delay of each part of both paths, from
  which it takes each part's supply slope and the AM-PM shift (tests/cases/part_times_fake.sp
  places every edge at a known time);
- benches/lib/bisect_dt.ctl: the pd_offset bench's turn-over of the arbiter's decision
  (tests/cases/bisect_fake.sp, a stand-in arbiter that turns over at a known dt);
- benches/lib/lock_mean.ctl and code_spread.ctl: loop_supply's code_shift_lsb and
  loop_temp's code_drift_lsb (tests/cases/lock_spread_seq.sp, three code sequences);
- benches/lib/excursion.ctl: ripple's code_excursion_lsb (tests/cases/excursion_seq.sp);
- benches/lib/calibrate.ctl with calibrate_code.ctl: span_ns, lsb_ps, delay0_ns, the rise
  times and the sensor delay of the dcdl and loop benches (tests/cases/calibrate_fake.sp).
A swapped or missing edge, a turn-over outside the range, a deck with no node late, an
unlocked or short run and a garbled sequence must stop the run with no figure. ngspice
must be installed: the tests fail, not skip, without it.
"""
import re

import pytest

from spice_cases import run_ngspice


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


def figure(stdout, name):
    """The value printed as 'name = value' (one such line at most), or None."""
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.M)
    assert len(found) <= 1, stdout
    return float(found[0]) if found else None


SEQ = {"s1": "64 65 64 65", "s2": "66 66 67 65", "s3": "63 64 63 63"}  # means 64.5, 66, 63.25


@pytest.mark.parametrize("order", [("s1", "s2", "s3"), ("s3", "s1", "s2"), ("s2", "s3", "s1")])
def test_code_spread_known_answer_any_order(tmp_path, order):
    seqs = {f"s{i + 1}": SEQ[k] for i, k in enumerate(order)}
    r = run_ngspice("lock_spread_seq.sp", tmp_path, n3=4, **seqs)
    assert "ERROR" not in r.stdout, r.stdout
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
