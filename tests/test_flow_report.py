import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from report import ReportError, corner_slacks, figures, route_violations  # noqa: E402

ROUTE = CASES / "flow_route.json"
SLOW = CASES / "flow_slack_slow.txt"
FAST = CASES / "flow_slack_fast.txt"


def test_last_route_count_not_first_iteration():
    assert route_violations(ROUTE) == 3


def test_figures_keep_corner_and_sign():
    assert figures(ROUTE, SLOW, FAST) == [
        ("route_violations", "3"),
        ("setup_slack_slow_ns", "-0.2513"),
        ("hold_slack_slow_ns", "0.4871"),
        ("setup_slack_fast_ns", "1.5002"),
        ("hold_slack_fast_ns", "-0.0312"),
    ]


def test_swapped_corner_files_fail():
    with pytest.raises(ReportError, match="corner"):
        figures(ROUTE, FAST, SLOW)


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_garbled.json", "absent.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(ReportError):
        route_violations(CASES / name)


@pytest.mark.parametrize("name", ["flow_slack_unconstrained.txt", "flow_slack_garbled.txt",
                                  "flow_slack_no_hold.txt", "flow_slack_empty.txt", "absent.txt"])
def test_bad_slack_files_fail(name):
    with pytest.raises(ReportError):
        corner_slacks(CASES / name, "slow")


def test_command_prints_figures_and_fails_without_zero():
    command = [sys.executable, str(ROOT / "flow" / "report.py"), "--route", str(ROUTE)]
    good = subprocess.run(command + ["--slow", str(SLOW), "--fast", str(FAST)],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "setup_slack_slow_ns = -0.2513" in good.stdout.splitlines()

    bad = subprocess.run(command + ["--slow", str(CASES / "flow_slack_garbled.txt"), "--fast", str(FAST)],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert " = " not in bad.stdout
