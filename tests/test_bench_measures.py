"""Tests of the loop benches' control-language measurements, run in ngspice:
benches/lib/read_codes.ctl (the code at each rising edge of upd) and
benches/lib/settle_lock.ctl (settle_updates, lock_code, lock_error_lsb).

The decks in tests/cases/ include the files from benches/lib. The read_codes decks drive
upd and code0..code6 from PWL sources (tests/cases/codes_seq8.inc); settle_lock_seq.sp
takes the code sequence, nread and target from ngspice -D. A short, missing or garbled
input must stop the run with no figure printed. ngspice must be installed: the tests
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
# (codes 1-8, target, settle_updates, lock_code, lock_error_lsb). settle: the update after
# the last one more than 1 from target; 99 when update 8 is. lock: mean of updates 5-8.
SETTLE_CASES = {
    # The loop at tt: |code - 70| = 5 4 3 2 1 0 1 0, last outside 4 -> 5;
    # (69+70+69+70)/4 = 69.5, error 0.5.
    "tt from below": ("65 66 67 68 69 70 69 70", 70, 5, 69.5, 0.5),
    # The same from above: |d| = 5 4 3 2 1 0 1 0 -> 5; (71+70+71+70)/4 = 70.5, error 0.5.
    "tt from above": ("75 74 73 72 71 70 71 70", 70, 5, 70.5, 0.5),
    # Out again at update 6 (72, above): |d| = 5 4 3 2 1 2 1 0 -> 7;
    # (69+72+69+70)/4 = 70, error 0: the lock error alone would not see it.
    "late, above": ("65 66 67 68 69 72 69 70", 70, 7, 70.0, 0.0),
    # Out again at update 6 (68, below): |d| = 5 4 3 2 1 2 1 0 -> 7; (69+68+71+70)/4 = 69.5.
    "late, below": ("65 66 67 68 69 68 71 70", 70, 7, 69.5, 0.5),
    # Within 1 from the first update: settle 1; (71+70+71+71)/4 = 70.75.
    "in from the first": ("71 70 71 70 71 70 71 71", 70, 1, 70.75, 0.75),
    # Only update 8 outside (72): the search gives 9, the rule 99; (70+70+70+72)/4 = 70.5.
    "out at the last only": ("70 70 70 70 70 70 70 72", 70, 99, 70.5, 0.5),
    # Still climbing: |72-70| = 2 at update 8 -> 99; (69+70+71+72)/4 = 70.5.
    "still climbing": ("65 66 67 68 69 70 71 72", 70, 99, 70.5, 0.5),
    # Far below and far above by the same amount: (64+65+66+67)/4 = 65.5 and
    # (76+75+74+73)/4 = 74.5, error 4.5 both; |d| at update 8 = 3 -> 99.
    "far below": ("60 61 62 63 64 65 66 67", 70, 99, 65.5, 4.5),
    "far above": ("80 79 78 77 76 75 74 73", 70, 99, 74.5, 4.5),
    # Another target: |code - 64| = 4 3 2 1 0 1 0 1, last outside 3 -> 4;
    # (64+65+64+65)/4 = 64.5, error 0.5.
    "target 64": ("60 61 62 63 64 65 64 65", 64, 4, 64.5, 0.5),
}


@pytest.mark.parametrize("case", SETTLE_CASES)
def test_settle_lock_known_answers(tmp_path, case):
    seq, target, settle, lock, err = SETTLE_CASES[case]
    r = run_ngspice("settle_lock_seq.sp", tmp_path, seq=seq, nread=8, target=target)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "Error" not in r.stderr and "Warning" not in r.stderr, r.stderr
    assert settle_output(r.stdout) == {"target": target, "settle_updates": settle,
                                       "lock_code": lock, "lock_error_lsb": err}


def test_settle_lock_error_sign_does_not_matter(tmp_path):
    figs = []
    for case in ("tt from below", "tt from above", "far below", "far above"):
        seq, target, *_ = SETTLE_CASES[case]
        r = run_ngspice("settle_lock_seq.sp", tmp_path, seq=seq, nread=8, target=target)
        figs.append(settle_output(r.stdout))
    assert figs[0]["lock_code"] < 70 < figs[1]["lock_code"]
    assert figs[0]["lock_error_lsb"] == figs[1]["lock_error_lsb"] == 0.5
    assert figs[2]["lock_code"] < 70 < figs[3]["lock_code"]
    assert figs[2]["lock_error_lsb"] == figs[3]["lock_error_lsb"] == 4.5


# Inputs that must stop the run before any figure (-D values; None: not given).
BAD_INPUTS = {
    "seven codes": ("65 66 67 68 69 70 69", 7, 70),
    # codes[8] past the end would read codes[7] with only a warning.
    "seven codes, nread 8": ("65 66 67 68 69 70 69", 8, 70),
    # As read_codes.ctl leaves a read that stopped at update 5: slots 6-8 hold 6 7 8.
    "read stopped at 5": ("65 66 67 68 69 6 7 8", 5, 70),
    "not numbers": ("65 66 x 68 69 70 69 70", 8, 70),
    "not a whole code": ("65 66 67 68 69 70 69.5 70", 8, 70),
    "above 127": ("65 66 67 68 69 70 69 128", 8, 70),
    "negative": ("-1 66 67 68 69 70 69 70", 8, 70),
    "no codes": ("", 8, 70),
    "no nread": ("65 66 67 68 69 70 69 70", None, 70),
    "no target": ("65 66 67 68 69 70 69 70", 8, None),
    "target not a number": ("65 66 67 68 69 70 69 70", 8, "seventy"),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_settle_lock_bad_input_fails(tmp_path, case):
    seq, nread, target = BAD_INPUTS[case]
    defines = {"seq": seq}
    if nread is not None:
        defines["nread"] = nread
    if target is not None:
        defines["target"] = target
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
