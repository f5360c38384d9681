"""Known answers for flow/report.py, from small report texts in tests/cases."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def text(name):
    return (CASES / name).read_text()


def test_worst_of_two_corners():
    result = report.figures(text("flow_corners_clean.txt"), text("flow_route_clean.txt"))
    # setup is worst at slow and hold at fast
    assert result["setup_slack_ns"] == pytest.approx(0.1461, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.1114, abs=1e-9)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.4267, abs=1e-9)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2647, abs=1e-9)
    assert result["route_violations"] == 0


def test_worst_in_the_other_order():
    # fast comes first and holds the worst setup, slow the worst hold, both negative
    result = report.figures(text("flow_corners_reversed.txt"), text("flow_route_clean.txt"))
    assert result["setup_slack_ns"] == pytest.approx(-0.2030, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.0450, abs=1e-9)


def test_half_cycle_slacks_of_each_corner():
    result = report.figures(text("flow_corners_clean.txt"), text("flow_route_clean.txt"))
    assert result["half_cycle_setup_slack_slow_ns"] == pytest.approx(0.4120, abs=1e-9)
    assert result["half_cycle_hold_slack_fast_ns"] == pytest.approx(0.1502, abs=1e-9)


def test_route_violations_are_the_final_count():
    result = report.figures(text("flow_corners_clean.txt"), text("flow_route_violations.txt"))
    assert result["route_violations"] == 7


@pytest.mark.parametrize(
    "name",
    [
        "flow_corners_missing_fast.txt",
        "flow_corners_missing_hold.txt",
        "flow_corners_garbled.txt",
        "flow_corners_unconstrained.txt",
        "flow_corners_stray_line.txt",
        "flow_corners_missing_half_cycle.txt",
        "flow_corners_half_cycle_unconstrained.txt",
        "flow_corners_half_cycle_garbled.txt",
    ],
)
def test_bad_corner_report_fails(name):
    with pytest.raises(report.ReportError):
        report.figures(text(name), text("flow_route_clean.txt"))


@pytest.mark.parametrize("name", ["flow_route_missing.txt", "flow_route_garbled.txt"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(report.ReportError):
        report.figures(text("flow_corners_clean.txt"), text(name))


def test_empty_corner_report_fails():
    with pytest.raises(report.ReportError):
        report.figures("", text("flow_route_clean.txt"))


def test_command_prints_figures(capsys):
    status = report.main(["report.py", str(CASES / "flow_corners_clean.txt"),
                          str(CASES / "flow_route_violations.txt")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 0.1461" in lines
    assert "hold_slack_ns = 0.1114" in lines
    assert "route_violations = 7" in lines


def test_command_fails_on_a_missing_report(capsys, tmp_path):
    status = report.main(["report.py", str(tmp_path / "6_corners.rpt"),
                          str(CASES / "flow_route_clean.txt")])
    assert status == 1
    assert "FAIL" in capsys.readouterr().out
