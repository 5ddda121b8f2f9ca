"""Tests of flow/flow_figures.py, which reads the flow bench's figures from the OpenROAD
flow's reports: worst setup and hold slack over the slow and fast corners
(6_corner_slack.rpt, written by flow/corner_slack.tcl) and the detailed router's violation
count (5_2_route.json). Hand-written cases in tests/cases/flow_*, with known answers."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures as ff  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_answer_slow_binds_setup_fast_binds_hold():
    table = ff.parse_corner_slack(case("flow_slack_good.rpt"))
    assert ff.worst_slack(table, "setup_ws") == (0.25, "slow")
    assert ff.worst_slack(table, "hold_ws") == (0.12, "fast")


def test_worst_picked_in_the_other_order_and_negative_kept():
    # Fast lines first, the fast corner worst for setup and the slow for hold, both below
    # zero in one of them: the least value wins whatever the order, with its sign.
    table = ff.parse_corner_slack(case("flow_slack_swapped.rpt"))
    assert ff.worst_slack(table, "setup_ws") == (-0.3, "fast")
    assert ff.worst_slack(table, "hold_ws") == (-0.05, "slow")


def test_missing_corner_fails():
    table = ff.parse_corner_slack(case("flow_slack_missing.rpt"))
    assert ff.worst_slack(table, "setup_ws") == (0.25, "slow")
    with pytest.raises(ff.FigureError, match="fast"):
        ff.worst_slack(table, "hold_ws")


def test_garbled_line_fails():
    with pytest.raises(ff.FigureError, match="line 4"):
        ff.parse_corner_slack(case("flow_slack_garbled.rpt"))


def test_infinite_slack_is_no_timed_path():
    with pytest.raises(ff.FigureError, match="no timed path"):
        ff.parse_corner_slack(case("flow_slack_inf.rpt"))


def test_repeated_entry_fails():
    text = case("flow_slack_good.rpt") + "corner slow setup_ws 9.0\n"
    with pytest.raises(ff.FigureError, match="twice"):
        ff.parse_corner_slack(text)


def test_route_count_is_the_final_one_not_an_iteration():
    assert ff.route_violations(case("flow_route_good.json")) == 3


def test_route_missing_count_fails():
    with pytest.raises(ff.FigureError, match="drc_errors"):
        ff.route_violations(case("flow_route_missing.json"))


def test_route_garbled_json_fails():
    with pytest.raises(ff.FigureError, match="not JSON"):
        ff.route_violations(case("flow_route_garbled.json"))


@pytest.mark.parametrize("value", ["-1", "2.5", "true", '"0"'])
def test_route_count_must_be_a_count(value):
    with pytest.raises(ff.FigureError, match="not a count"):
        ff.route_violations('{"detailedroute__route__drc_errors": %s}' % value)


def work_dir(tmp_path, slack, route):
    """A flow work folder laid out as ORFS leaves it, holding two cases (or None)."""
    for rel, name in ((ff.SLACK_RPT, slack), (ff.ROUTE_JSON, route)):
        if name is not None:
            (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, tmp_path / rel)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"), str(work)],
                          capture_output=True, text=True)


def test_script_prints_exactly_the_three_figures(tmp_path):
    result = run(work_dir(tmp_path, "flow_slack_good.rpt", "flow_route_good.json"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 0.2500", "hold_slack_ns = 0.1200", "route_violations = 3"]


def test_script_missing_route_report_fails_without_that_figure(tmp_path):
    result = run(work_dir(tmp_path, "flow_slack_good.rpt", None))
    assert result.returncode == 1
    assert "route_violations" not in result.stdout
    assert "setup_slack_ns = 0.2500" in result.stdout


def test_script_missing_hold_fails_without_that_figure(tmp_path):
    result = run(work_dir(tmp_path, "flow_slack_missing.rpt", "flow_route_good.json"))
    assert result.returncode == 1
    assert "hold_slack_ns" not in result.stdout
    assert "setup_slack_ns = 0.2500" in result.stdout


def test_script_garbled_slack_report_prints_no_slack(tmp_path):
    result = run(work_dir(tmp_path, "flow_slack_garbled.rpt", "flow_route_good.json"))
    assert result.returncode == 1
    assert "slack" not in result.stdout
    assert "line 4" in result.stderr


def test_script_empty_work_folder_prints_nothing(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
