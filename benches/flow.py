#!/usr/bin/env python3
"""stim_ctrl through the stock OpenROAD flow: route violations, slack at both corners, size."""
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
DESIGN = "sky130hd/stim_ctrl/base"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 20

# Cell kinds with no part in the logic
PHYSICAL = {"Fill cell", "Tap cell", "Endcap cell", "Antenna cell"}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def route_violations(log, drc_report):
    """Violations left by the detailed router: its last count, which its marker report must match."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the route log never reports a completed detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the route log gives no violation count")
    markers = len(re.findall(r"^violation type: ", drc_report, re.MULTILINE))
    if markers != int(counts[-1]):
        raise FlowError(f"the router ends at {counts[-1]} violations but its report lists {markers}")
    return markers


def worst_slack(report, check):
    """Worst slack in ns of a timing log, check "max" (setup) or "min" (hold).

    It is the smallest slack of the reported paths of that check, and must agree with the
    log's own worst-slack line, so that neither a missing path nor a lost line goes unseen.
    """
    slacks = []
    for path in report.split("Startpoint:")[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", path, re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", path, re.MULTILINE)
        if not kind or not slack:
            raise FlowError("a path in the timing log has no type or no slack")
        if kind[1] == check:
            slacks.append(float(slack[1]))
    if not slacks:
        raise FlowError(f"the timing log has no {check} path")
    lines = re.findall(rf"^worst slack {check} (\S+)\s*$", report, re.MULTILINE)
    if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0]):
        raise FlowError(f"the timing log has no single readable worst {check} slack")
    worst = min(slacks)
    if abs(float(lines[0]) - worst) > 1e-3:
        raise FlowError(f"worst {check} slack {lines[0]} ns, but its worst path has {worst} ns")
    return worst


def cell_count(report):
    """Cells of the logic in the flow's final report, without fill, tap, endcap and antenna cells."""
    table = re.search(r"^Cell type report:.*\n((?:  .*\n)+)", report, re.MULTILINE)
    if not table:
        raise FlowError("the final report has no cell type report")
    rows = {}
    for line in table[1].splitlines():
        row = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not row:
            raise FlowError(f"unreadable line in the cell type report: {line.strip()}")
        rows[row[1]] = int(row[2])
    total = rows.pop("Total", None)
    if total is None or total != sum(rows.values()):
        raise FlowError("the cell type report does not add up to its total")
    return sum(count for kind, count in rows.items() if kind not in PHYSICAL)


def core_area(report):
    """Core area in um2 from the line 'core area W x H um' of a timing log."""
    found = re.findall(rf"^core area ({NUMBER}) x ({NUMBER}) um\s*$", report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the timing log has no single core area")
    width, height = map(float, found[0])
    if width <= 0 or height <= 0:
        raise FlowError(f"core of {width} x {height} um")
    return width * height


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    found = {"route_violations": route_violations(read_text(logs / "5_2_route.log"),
                                                  read_text(reports / "5_route_drc.rpt"))}
    areas = set()
    for corner in CORNERS:
        timing = read_text(work / "timing" / f"{corner}.log")
        found[f"setup_slack_{corner}_ns"] = worst_slack(timing, "max")
        found[f"hold_slack_{corner}_ns"] = worst_slack(timing, "min")
        areas.add(core_area(timing))
    if len(areas) != 1:
        raise FlowError("the corners see different cores")
    found["cell_count"] = cell_count(read_text(logs / "6_report.log"))
    found["core_area_um2"] = areas.pop()
    return found


def run_flow(work):
    """Run the flow script into work; its whole output goes to work/flow.log."""
    log = work / "flow.log"
    with log.open("wb") as stream:
        process = subprocess.Popen([str(RUN), str(work)], cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow had not finished after {FLOW_MINUTES} minutes; see {log}") from None
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {code}; see {log}")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("SIGNOFF_DIR is not set")
    work = Path(work).resolve()
    try:
        run_flow(work)
        found = figures(work)
    except FlowError as error:
        sys.exit(f"flow bench: {error}")
    for name, value in found.items():
        if not math.isfinite(value):
            sys.exit(f"flow bench: {name} is {value}")
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
