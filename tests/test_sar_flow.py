# OpenROAD flow report parsing

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
ReportError = run_flow.ReportError


def case(name):
    return (CASES / name).read_text()


# known reports
def test_timing_slow_corner():
    setup, hold = run_flow.parse_timing(case("sar_flow_timing_slow.log"), "slow")
    assert setup == pytest.approx(9.634, abs=1e-4)
    assert hold == pytest.approx(0.5281, abs=1e-4)


def test_timing_fast_corner():
    setup, hold = run_flow.parse_timing(case("sar_flow_timing_fast.log"), "fast")
    assert setup == pytest.approx(9.8514, abs=1e-4)
    assert hold == pytest.approx(0.1926, abs=1e-4)


def test_design_report():
    antennas, cells, area = run_flow.parse_design(case("sar_flow_design.log"))
    assert (antennas, cells) == (0, 141)
    assert area == pytest.approx(2235.341, abs=1e-3)


def test_power_report_in_microwatts():
    assert run_flow.parse_power(case("sar_flow_power.log")) == pytest.approx(7.620489, abs=1e-6)


def test_clean_route():
    assert run_flow.parse_route(case("sar_flow_route.log"), "") == 0


def test_route_with_one_violation():
    log = case("sar_flow_route.log").replace("Number of violations = 0.", "Number of violations = 1.")
    assert run_flow.parse_route(log, case("sar_flow_route_drc_one.rpt")) == 1


# worst over the corners, in both orders
def test_worst_slack_both_orders():
    slow = run_flow.parse_timing(case("sar_flow_timing_slow.log"), "slow")
    fast = run_flow.parse_timing(case("sar_flow_timing_fast.log"), "fast")
    expected = (pytest.approx(9.634, abs=1e-4), pytest.approx(0.1926, abs=1e-4))
    assert run_flow.worst_slack({"slow": slow, "fast": fast}) == expected
    assert run_flow.worst_slack({"fast": fast, "slow": slow}) == expected


def test_worst_slack_takes_negative_setup():
    corners = {"slow": (-0.25, 0.4), "fast": (3.0, -0.1)}
    assert run_flow.worst_slack(corners) == (-0.25, -0.1)
    assert run_flow.worst_slack(dict(reversed(list(corners.items())))) == (-0.25, -0.1)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        run_flow.worst_slack({})


# missing and garbled reports
def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        run_flow.read_report(tmp_path / "timing_slow.log")


def test_truncated_timing_fails():
    text = case("sar_flow_timing_slow.log")
    with pytest.raises(ReportError):
        run_flow.parse_timing(text[:text.index("== hold")], "slow")


def test_garbled_slack_fails():
    text = case("sar_flow_timing_slow.log").replace("worst slack max 9.6340", "worst slack max 9.6.340")
    with pytest.raises(ReportError):
        run_flow.parse_timing(text, "slow")


def test_missing_hold_fails():
    text = case("sar_flow_timing_fast.log").replace("worst slack min 0.1926\n", "")
    with pytest.raises(ReportError):
        run_flow.parse_timing(text, "fast")


def test_unconstrained_endpoint_fails():
    text = case("sar_flow_timing_slow.log").replace(
        "== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n  done\n")
    with pytest.raises(ReportError):
        run_flow.parse_timing(text, "slow")


def test_unannotated_net_fails():
    text = case("sar_flow_timing_slow.log").replace(
        "Found 0 unannotated drivers.", "Found 3 unannotated drivers.")
    with pytest.raises(ReportError):
        run_flow.parse_timing(text, "slow")


def test_warning_in_report_fails():
    text = case("sar_flow_timing_fast.log").replace(
        "== setup\n", "[WARNING STA-1212] spef: net clk not found.\n== setup\n")
    with pytest.raises(ReportError):
        run_flow.parse_timing(text, "fast")


def test_unfinished_route_fails():
    log = case("sar_flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        run_flow.parse_route(log, "")


def test_route_count_disagreeing_with_drc_report_fails():
    with pytest.raises(ReportError):
        run_flow.parse_route(case("sar_flow_route.log"), case("sar_flow_route_drc_one.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        run_flow.parse_route(case("sar_flow_route.log"), "Metal Spacing at (1.06, 90.4)\n")


def test_missing_antenna_count_fails():
    text = case("sar_flow_design.log").replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(ReportError):
        run_flow.parse_design(text)


def test_garbled_power_fails():
    text = case("sar_flow_power.log").replace("7.620489e-06", "7.62O489e-06")
    with pytest.raises(ReportError):
        run_flow.parse_power(text)


def test_power_total_that_does_not_add_up_fails():
    text = case("sar_flow_power.log").replace("7.620489e-06", "3.810245e-06")
    with pytest.raises(ReportError):
        run_flow.parse_power(text)


# the script itself
def test_missing_flow_exits_non_zero(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
