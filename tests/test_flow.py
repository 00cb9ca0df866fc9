"""The flow bench's reading of route, timing and cell reports."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def paths_reversed(report):
    """The same timing log with its path reports in the opposite order."""
    head, *paths = report.split("Startpoint:")
    last, tail = paths[-1].split("\nworst slack", 1)
    paths[-1] = last + "\n"
    return head + "".join("Startpoint:" + path for path in reversed(paths)) + "worst slack" + tail


# Route

def test_route_violations_last_count():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_route_clean():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_route_unfinished_or_disagreeing_fails():
    log, report = case("flow_route.log"), case("flow_route_drc.rpt")
    with pytest.raises(FlowError):
        flow.route_violations(log.replace("[INFO DRT-0198] Complete detail routing.\n", ""), report)
    with pytest.raises(FlowError):
        flow.route_violations(log, report.rsplit("violation type:", 1)[0])
    with pytest.raises(FlowError):
        flow.route_violations(log, "")
    with pytest.raises(FlowError):
        flow.route_violations(log.replace("Number of violations = ", "Number of violations: "), report)


# Timing

def test_worst_slack_met():
    report = case("flow_timing.log")
    assert flow.worst_slack(report, "max") == pytest.approx(1497.1704, abs=1e-4)
    assert flow.worst_slack(report, "min") == pytest.approx(0.5113, abs=1e-4)


def test_worst_slack_violated():
    report = case("flow_timing_violated.log")
    assert flow.worst_slack(report, "max") == pytest.approx(-12.5, abs=1e-4)
    assert flow.worst_slack(report, "min") == pytest.approx(-0.042, abs=1e-4)


@pytest.mark.parametrize("name", ["flow_timing.log", "flow_timing_violated.log"])
def test_worst_slack_either_order(name):
    report = case(name)
    swapped = paths_reversed(report)
    assert swapped != report
    for check in ("max", "min"):
        assert flow.worst_slack(swapped, check) == flow.worst_slack(report, check)


def test_worst_slack_garbled_fails():
    report = case("flow_timing.log")
    broken = [
        "",
        report.replace("worst slack min 0.5113\n", ""),
        report.replace("worst slack min 0.5113", "worst slack min INF"),
        report.replace("worst slack min 0.5113", "worst slack min 1.0226"),
        report.replace("0.6312   slack (MET)", "******   slack (MET)"),
        report.replace("Path Type: min", "Path Type: ???"),
    ]
    for text in broken:
        with pytest.raises(FlowError):
            flow.worst_slack(text, "min")


# Size

def test_cell_count_leaves_out_fill_and_taps():
    assert flow.cell_count(case("flow_report.log")) == 1131 - 653 - 96


def test_cell_count_garbled_fails():
    report = case("flow_report.log")
    for text in ("", report.replace("1131", "1130"), report.replace("   56    1410.10", "   5x    1410.10")):
        with pytest.raises(FlowError):
            flow.cell_count(text)


def test_core_area():
    assert flow.core_area(case("flow_timing.log")) == pytest.approx(83.72 * 81.6)
    with pytest.raises(FlowError):
        flow.core_area(case("flow_timing.log").replace("core area", "die area"))


# Whole bench

def flow_tree(root):
    logs = root / "logs" / flow.DESIGN
    reports = root / "reports" / flow.DESIGN
    for folder in (logs, reports, root / "timing"):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_timing.log", root / "timing" / "slow.log")
    fast = case("flow_timing_violated.log").replace("core area 84.640", "core area 83.720")
    (root / "timing" / "fast.log").write_text(fast)


def test_figures_of_a_whole_tree(tmp_path):
    flow_tree(tmp_path)
    found = flow.figures(tmp_path)
    assert found["route_violations"] == 3
    assert found["setup_slack_slow_ns"] == pytest.approx(1497.1704, abs=1e-4)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.042, abs=1e-4)
    assert found["cell_count"] == 382
    assert found["core_area_um2"] == pytest.approx(83.72 * 81.6)


def test_corners_on_different_cores_fail(tmp_path):
    flow_tree(tmp_path)
    shutil.copy(CASES / "flow_timing_violated.log", tmp_path / "timing" / "fast.log")
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_missing_report_fails(tmp_path):
    flow_tree(tmp_path)
    (tmp_path / "timing" / "fast.log").unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "RUN", Path(shutil.which("false")))
    with pytest.raises(FlowError):
        flow.run_flow(tmp_path)
    run = subprocess.run([sys.executable, str(Path(flow.__file__))], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
    assert " = " not in run.stdout
