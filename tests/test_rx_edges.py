"""Tests of benches/rx_edges.ctl, the rx_ampm bench's reading of one receiver's delay at
three input edges and its settling guard (W1), on tests/cases/rx_edges_fake.sp: a sine pin
with rising zero crossings at 12.5, 25 and 37.5 ns and an output rp placed d1, d2, d3 after
them. A drift that has not settled, a growing drift and a missing edge must stop the run
with no figure. ngspice must be installed: the tests fail, not skip, without it.
"""
import re

import pytest

from spice_cases import run_ngspice

TIMEOUT = 60  # s; the deck runs in about a second

RE = re.compile(r"(re_\w+) = (\S*)")


def run(tmp_path, **defines):
    return run_ngspice("rx_edges_fake.sp", tmp_path, timeout=TIMEOUT, **defines)


def figures(r):
    out = {}
    for line in r.stdout.splitlines():
        m = RE.fullmatch(line.strip())
        if m:
            out[m[1]] = float(m[2])
    return out


def test_settled_positive_delay(tmp_path):
    got = figures(run(tmp_path))
    assert abs(got["re_d1"] - 100e-12) < 0.05e-12, got
    assert abs(got["re_dinf"] - 100e-12) < 0.05e-12, got
    assert got["re_err"] < 0.05e-12, got


def test_geometric_drift_negative_delay(tmp_path):
    # the receiver's edge comes before its pin's crossing; steps -0.5 then -0.25 ps: the end is -151 ps, 1 ps away
    got = figures(run(tmp_path, d1="-150e-12", d2="-150.5e-12", d3="-150.75e-12"))
    assert abs(got["re_d1"] + 150e-12) < 0.05e-12, got
    assert abs(got["re_dinf"] + 151e-12) < 0.05e-12, got
    assert abs(got["re_err"] - 1e-12) < 0.05e-12, got


def test_geometric_drift_upward(tmp_path):
    # the other sign: steps +0.8 then +0.4 ps, end 101.6 ps, 1.6 ps from the reading
    got = figures(run(tmp_path, d1="100e-12", d2="100.8e-12", d3="101.2e-12"))
    assert abs(got["re_dinf"] - 101.6e-12) < 0.05e-12, got
    assert abs(got["re_err"] - 1.6e-12) < 0.05e-12, got


@pytest.mark.parametrize("defines, message", [
    # steps -3 then -2 ps: the end is 9 ps away from the reading (more than 2 ps)
    ({"d1": "100e-12", "d2": "97e-12", "d3": "95e-12"}, "from its settled value"),
    # steps +0.5 then +1 ps: growing, not settling
    ({"d1": "100e-12", "d2": "100.5e-12", "d3": "101.5e-12"}, "not settling"),
    # the second output edge is missing: the next rising rp comes 4.9 ns after its input
    ({"d2": "4.9e-9"}, "rx_edges"),
    # the last one too
    ({"d3": "4.9e-9"}, "rx_edges"),
    # the first output edge comes 2 ns before its input: not the edge of that input
    ({"d1": "-2e-9"}, "rx_edges"),
])
def test_unsettled_or_missing_fails(tmp_path, defines, message):
    r = run(tmp_path, **defines)
    assert "ERROR: rx_edges" in r.stdout and message in r.stdout, r.stdout
    assert "re_d1 = " not in r.stdout
