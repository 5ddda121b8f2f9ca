"""Tests of the loop benches' control-language measurements, run in ngspice:
benches/lib/read_codes.ctl (the code at each rising edge of upd) and
benches/lib/settle_lock.ctl (settle_updates, lock_code, lock_error_lsb).

The decks in tests/cases/ include the files from benches/lib. The read_codes decks drive
upd and code0..code6 from PWL sources (tests/cases/codes_seq8.inc); settle_lock_seq.sp
takes the code sequence, nread, nupd, start and target from ngspice -D. A short, missing or
garbled input, and a run that has not settled into one dither with four updates to average,
must stop the run with no figure printed. ngspice must be installed: the tests
fail, not skip, without it.
"""
import math
import re
from pathlib import Path

import pytest

import spice_cases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMEOUT = 20  # s; each deck runs in well under a second

UPDATE = re.compile(r"update (\d+): code (\d+)")
NREAD = re.compile(r"nread = (\d+)")
FIGURES = ("settle_updates", "lock_code", "lock_error_lsb")


def run_ngspice(deck, cwd, **defines):
    return spice_cases.run_ngspice(deck, cwd, timeout=TIMEOUT, **defines)


def read_codes_output(r):
    """(codes, ERROR lines, nread) from a read_codes deck's output; anything that starts
    like one of read_codes.ctl's lines but does not parse fails."""
    assert r.returncode == 0, r.stdout + r.stderr
    codes, errors, nread = [], [], None
    for line in r.stdout.splitlines():
        s = line.strip()
        if s.startswith("update"):
            m = UPDATE.fullmatch(s)
            assert m, f"unparsed line: {line!r}"
            assert int(m[1]) == len(codes) + 1, f"update out of order: {line!r}"
            codes.append(int(m[2]))
        elif s.startswith("ERROR"):
            errors.append(s)
        elif s.startswith("nread"):
            m = NREAD.fullmatch(s)
            assert m and nread is None, f"unparsed or repeated line: {line!r}"
            nread = int(m[1])
    assert nread is not None, "no nread line: the deck did not run to its end\n" + r.stdout
    return codes, errors, nread


def settle_output(stdout):
    """The figures settle_lock.ctl printed, and target from its called-for code line."""
    out = {}
    for line in stdout.splitlines():
        s = line.strip()
        if s.startswith("called-for code"):
            m = re.fullmatch(r"called-for code (\d+)", s)
            assert m and "target" not in out, f"unparsed or repeated line: {line!r}"
            out["target"] = int(m[1])
        for name in FIGURES:
            if s.startswith(name):
                m = re.fullmatch(rf"{name} = (\S+)", s)
                assert m and name not in out, f"unparsed or repeated line: {line!r}"
                value = float(m[1])
                assert math.isfinite(value), line
                out[name] = value
    return out


# ---- read_codes.ctl on codes_seq8.inc ----
# The code around the updates at 10, 20, ... 80 ns. 63/64 and 0/127 move all seven bits.
SEQ = [63, 64, 63, 64, 0, 127, 5, 100]


def test_read_codes_known_sequence(tmp_path):
    r = run_ngspice("read_codes_seq.sp", tmp_path)
    codes, errors, nread = read_codes_output(r)
    assert codes == SEQ
    assert errors == []
    assert nread == 8
    assert "Error" not in r.stderr, r.stderr


# What a faulty reading would give on the same deck, from codes_seq8.inc by hand: at the
# falling edge the code has already changed to the next one (42 after the last); without
# td the 3 ns pulse before tfrom is read first (code 42); with the bit weights reversed
# 63 -> 126, 64 -> 1, 5 -> 80, 100 -> 19. Each differs from SEQ at most updates, so the
# known answer above catches it; the case checks that it differs at the updates named.
WRONG = {
    "falling edge of upd": ([64, 63, 64, 0, 127, 5, 100, 42], range(8)),
    "updates before tfrom read": ([42, 63, 64, 63, 64, 0, 127, 5], range(8)),
    "bit order reversed": ([126, 1, 126, 1, 0, 127, 80, 19], [0, 1, 2, 3, 6, 7]),
}


@pytest.mark.parametrize("fault", WRONG)
def test_read_codes_not_the_faulty_reading(tmp_path, fault):
    wrong, differ_at = WRONG[fault]
    codes, _, _ = read_codes_output(run_ngspice("read_codes_seq.sp", tmp_path))
    assert len(codes) == 8
    for i in differ_at:
        assert codes[i] != wrong[i], f"update {i + 1} reads as with the {fault}"


def test_read_codes_bit0_bit6_swapped(tmp_path):
    # code0 driven by bit 6's source and code6 by bit 0's: b0 and b6 exchange, so
    # 63 (0111111) -> 126, 64 -> 1, 5 (0000101) -> 68, 100 (1100100) -> 37; 0 and 127 stay.
    codes, errors, nread = read_codes_output(run_ngspice("read_codes_swap06.sp", tmp_path))
    assert codes == [126, 1, 126, 1, 0, 127, 68, 37]
    assert (errors, nread) == ([], 8)
    assert sum(a != b for a, b in zip(codes, SEQ)) == 6


def test_read_codes_missing_update(tmp_path):
    # No upd pulse at 50 ns: rises 5-7 are the updates at 60-80 ns (127 5 100) and rise 8
    # is not there. Only the ERROR line and nread = 7 tell the caller.
    r = run_ngspice("read_codes_gap.sp", tmp_path)
    codes, errors, nread = read_codes_output(r)
    assert codes == [63, 64, 63, 64, 127, 5, 100]
    assert len(errors) == 1
    assert re.fullmatch(r"ERROR: upd rise 8 after \S+ s not found", errors[0]), errors
    assert nread == 7


# ---- settle_lock.ctl ----
# (start, codes 1-10, target, settle_updates, lock_code, lock_error_lsb). settle: the update
# after the last one more than 1 from target; 99 when update 10 is. lock: the mean of the four
# updates from the turn, the last update of the walk from start (the first whose next step
# does not continue the first step). Every answer below is worked by hand from the rule.
SETTLE_CASES = {
    # The loop at tt: |code - 70| = 5 4 3 2 1 0 1 0 1 0, last outside 4 -> 5; steps +1 to
    # update 6 (70), then -1: turn 6; (70+69+70+69)/4 = 69.5, error 0.5.
    "tt from below": (64, "65 66 67 68 69 70 69 70 69 70", 70, 5, 69.5, 0.5),
    # The same from above: turn 6 (70); (70+71+70+71)/4 = 70.5, error 0.5.
    "tt from above": (76, "75 74 73 72 71 70 71 70 71 70", 70, 5, 70.5, 0.5),
    # Started inside the dither: the first step (+1) is not continued: turn 1; settle 1;
    # (71+70+71+70)/4 = 70.5.
    "in from the first": (70, "71 70 71 70 71 70 71 70 71 70", 70, 1, 70.5, 0.5),
    # A hold (first step 0, as at a rail) makes update 1 the turn; only update 10 is
    # outside (72): the search gives 11, the rule 99; (70+70+70+70)/4 = 70.
    "out at the last only": (70, "70 70 70 70 70 70 70 70 70 72", 70, 99, 70.0, 0.0),
    # Three codes about a tie at 70: turn 7 (71); (71+70+69+70)/4 = 70, span 2 (taken);
    # |d| = 5 4 3 2 1 0 1 0 1 0 -> 5.
    "three-code dither": (64, "65 66 67 68 69 70 71 70 69 70", 70, 5, 70.0, 0.0),
    # Locked five codes low and five high, from below and from above: turn 6 both;
    # (65+64+65+64)/4 = 64.5 and (75+76+75+76)/4 = 75.5, error 5.5 both; update 10 at 65 /
    # 75, 5 from 70 -> settle 99.
    "far below": (59, "60 61 62 63 64 65 64 65 64 65", 70, 99, 64.5, 5.5),
    "far above": (81, "80 79 78 77 76 75 76 75 76 75", 70, 99, 75.5, 5.5),
    # Another target: |code - 64| = 3 2 1 0 1 0 1 0 1 0, last outside 2 -> 3; turn 5 (65);
    # (65+64+65+64)/4 = 64.5, error 0.5.
    "target 64": (60, "61 62 63 64 65 64 65 64 65 64", 64, 3, 64.5, 0.5),
}


def settle_run(tmp_path, start, seq, target, nupd=10, nread=None):
    return run_ngspice("settle_lock_seq.sp", tmp_path, seq=seq, nread=nread or nupd, nupd=nupd,
                       start=start, target=target)


@pytest.mark.parametrize("case", SETTLE_CASES)
def test_settle_lock_known_answers(tmp_path, case):
    start, seq, target, settle, lock, err = SETTLE_CASES[case]
    r = settle_run(tmp_path, start, seq, target)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "Error" not in r.stderr and "Warning" not in r.stderr, r.stderr
    assert settle_output(r.stdout) == {"target": target, "settle_updates": settle,
                                       "lock_code": lock, "lock_error_lsb": err}


def test_settle_lock_error_sign_does_not_matter(tmp_path):
    figs = []
    for case in ("tt from below", "tt from above", "far below", "far above"):
        start, seq, target, *_ = SETTLE_CASES[case]
        figs.append(settle_output(settle_run(tmp_path, start, seq, target).stdout))
    assert figs[0]["lock_code"] < 70 < figs[1]["lock_code"]
    assert figs[0]["lock_error_lsb"] == figs[1]["lock_error_lsb"] == 0.5
    assert figs[2]["lock_code"] < 70 < figs[3]["lock_code"]
    assert figs[2]["lock_error_lsb"] == figs[3]["lock_error_lsb"] == 5.5


# A loop that locks five codes high (75.5 for 70) walks from the preset (64) for 11 updates
# before it turns. Taken as the mean of updates 5-8, as this part did before, it read
# (69+70+71+72)/4 = 70.5, error 0.5: lock_typical and lock_corners passed it. A run long
# enough to see the turn (16 updates) reads the lock; the bench's 10 updates refuse it.
FIVE_HIGH = "65 66 67 68 69 70 71 72 73 74 75 76 75 76 75 76"


def test_settle_lock_five_codes_high_fails_the_row(tmp_path):
    r = settle_run(tmp_path, 64, FIVE_HIGH, 70, nupd=16)
    assert r.returncode == 0, r.stdout + r.stderr
    got = settle_output(r.stdout)
    # turn 12 (76): (76+75+76+75)/4 = 75.5; |d| at update 16 = 6 -> settle 99
    assert got == {"target": 70, "settle_updates": 99, "lock_code": 75.5, "lock_error_lsb": 5.5}
    assert got["lock_error_lsb"] > 1


# Runs that have not settled into one dither with four updates to average: no figure.
UNSETTLED = {
    # The five-high loop in the bench's 10 updates: still walking (old part: 70.5, 0.5).
    "five high, still walking": (64, FIVE_HIGH.rsplit(" ", 6)[0], 70, 10),
    # Still climbing past the target (old part: lock 70.5, error 0.5).
    "still climbing": (64, "65 66 67 68 69 70 71 72 73 74", 70, 10),
    # Turns at update 8: three updates left.
    "turns too late": (64, "65 66 67 68 69 70 71 72 71 72", 70, 10),
}

# Runs that turn but then hunt over more than two codes: no mean; the lock is the code from
# the turn on farthest from the called-for code, and the error its distance, which fails
# the row (at most 1): (start, codes, target, nupd, lock_code, lock_error_lsb).
HUNTING = {
    # A late excursion of two (72) among the four averaged: span 3 (old part: settle 7, lock
    # 70, error 0: the lock error did not see it).
    "late, above": (64, "65 66 67 68 69 70 72 69 70 69", 70, 10, 72, 2),
    # The same below (68 after the turn at 70): span 2 in the four, but the code goes on to
    # 71 afterwards: codes from the turn span 3.
    "late, below": (64, "65 66 67 68 69 70 68 69 70 71", 70, 10, 68, 2),
    # A turn in the middle of a walk: the four (67 66 67 68) span 2, the codes after run on
    # to 72: 66 is the farthest (4 below).
    "turn, then walks on": (64, "65 66 67 66 67 68 69 70 71 72", 70, 10, 66, 4),
    # The planted arbiter fault's run at tt (CI of a clean clone, 2026-12-23 08:34): it turns
    # at 69 and hunts 69 68 67 66 67 68; 66 is 4 below 70.
    "hunting, the arbiter fault": (64, "65 66 67 68 69 68 67 66 67 68", 70, 10, 66, 4),
}


@pytest.mark.parametrize("case", HUNTING)
def test_settle_lock_hunting_loop_fails_the_row(tmp_path, case):
    start, seq, target, nupd, lock, err = HUNTING[case]
    assert len(seq.split()) == nupd
    r = settle_run(tmp_path, start, seq, target, nupd=nupd)
    assert r.returncode == 0, r.stdout
    got = settle_output(r.stdout)
    assert abs(got["lock_code"] - lock) < 1e-6, r.stdout
    assert abs(got["lock_error_lsb"] - err) < 1e-6, r.stdout
    assert got["lock_error_lsb"] > 1, r.stdout
    assert "ERROR" not in r.stdout, r.stdout


@pytest.mark.parametrize("case", UNSETTLED)
def test_settle_lock_unsettled_run_fails(tmp_path, case):
    start, seq, target, nupd = UNSETTLED[case]
    assert len(seq.split()) == nupd
    r = settle_run(tmp_path, start, seq, target, nupd=nupd)
    assert r.returncode != 0, r.stdout
    assert settle_output(r.stdout) == {}, r.stdout
    assert "ERROR: settle/lock:" in r.stdout, r.stdout


# Inputs that must stop the run before any figure (-D values; None: not given).
GOOD = "65 66 67 68 69 70 69 70 69 70"
BAD_INPUTS = {
    "nine codes": ("65 66 67 68 69 70 69 70 69", 9, 10, 64, 70),
    # codes[10] past the end would read codes[9] with only a warning.
    "nine codes, nread 10": ("65 66 67 68 69 70 69 70 69", 10, 10, 64, 70),
    # As read_codes.ctl leaves a read that stopped at update 5: slots 6-10 hold 6 7 8 9 10.
    "read stopped at 5": ("65 66 67 68 69 6 7 8 9 10", 5, 10, 64, 70),
    "not numbers": ("65 66 x 68 69 70 69 70 69 70", 10, 10, 64, 70),
    "not a whole code": ("65 66 67 68 69 70 69.5 70 69 70", 10, 10, 64, 70),
    "above 127": ("65 66 67 68 69 70 69 70 69 128", 10, 10, 64, 70),
    "negative": ("-1 66 67 68 69 70 69 70 69 70", 10, 10, 64, 70),
    "no codes": ("", 10, 10, 64, 70),
    "no nread": (GOOD, None, 10, 64, 70),
    "no nupd": (GOOD, 10, None, 64, 70),
    "too few updates for a lock": ("65 66 67 68", 4, 4, 64, 70),
    "no start": (GOOD, 10, 10, None, 70),
    "start not a number": (GOOD, 10, 10, "preset", 70),
    "no target": (GOOD, 10, 10, 64, None),
    "target not a number": (GOOD, 10, 10, 64, "seventy"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_settle_lock_bad_input_fails(tmp_path, case):
    seq, nread, nupd, start, target = BAD_INPUTS[case]
    defines = {"seq": seq}
    for name, value in (("nread", nread), ("nupd", nupd), ("start", start), ("target", target)):
        if value is not None:
            defines[name] = value
    r = run_ngspice("settle_lock_seq.sp", tmp_path, **defines)
    assert r.returncode != 0, r.stdout
    assert settle_output(r.stdout) == {}, r.stdout
    assert "ERROR: settle/lock:" in r.stdout, r.stdout


def test_loop_bench_uses_these_files():
    # The loop bench must run the code tested here, not a copy of its own.
    text = (ROOT / "benches" / "loop.sp").read_text()
    control = text[text.index(".control"):text.index(".endc")]
    lines = [ln.strip() for ln in control.splitlines()]
    assert lines.index(".include lib/read_codes.ctl") < lines.index(
        ".include lib/settle_lock.ctl")
    assert not any(ln.startswith(("let settle", "let lock", "echo \"settle_updates"))
                   for ln in lines)
