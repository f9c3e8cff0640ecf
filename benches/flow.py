"""Flow bench: the trim logic through the stock OpenROAD flow on sky130_fd_sc_hd, its violations and slacks."""

import os
import re
import shutil
import subprocess
import sys

from bench import ROOT, BenchError, cpu_minutes, figure

SCRIPT = os.path.join(ROOT, "flow", "run.sh")
RUN = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("sky130hd", "rudlo_trim_sar", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PERIOD_NS = 250.0
DERATES = {"early": 0.95, "late": 1.05}

# REPORTS
# A marker of the router's DRC report is a type line, a sources line, at most one comment line and its box.
DRC_TYPE = re.compile(r"violation type: \S")
DRC_SOURCES = re.compile(r"\s+srcs:")
DRC_COMMENT = re.compile(r"\s+(comment|congestion information): ")
DRC_BOX = re.compile(r"\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+$")
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations")
SLACK_LINE = re.compile(r"(\w+) (setup|hold) (-?\d+\.\d+)$")
PERIOD_LINE = re.compile(r"period (\d+\.\d+)$")


def drc_markers(report):
    """Markers in the detailed router's DRC report; a clean route leaves it empty."""
    lines = [line for line in report.splitlines() if line.strip()]
    markers, index = 0, 0
    while index < len(lines):
        block = lines[index:index + 4]
        if len(block) >= 3 and DRC_TYPE.match(block[0]) and DRC_SOURCES.match(block[1]):
            size = 4 if DRC_COMMENT.match(block[2]) else 3
            if len(block) >= size and DRC_BOX.match(block[size - 1]):
                markers += 1
                index += size
                continue
        raise BenchError(f"unread marker in the route DRC report: {lines[index]!r}")
    return markers


def route_drc_count(report, log):
    """Markers of the router's final DRC report, which must agree with the last count in its log."""
    markers = drc_markers(report)
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise BenchError("the route log has no violation count")
    if int(counts[-1]) != markers:
        raise BenchError(f"the route log counts {counts[-1]} violations, its DRC report {markers}")
    return markers


def antenna_count(log):
    """Nets that break the antenna rule at the last check of the routed design."""
    nets = ANTENNA_NETS.findall(log)
    pins = ANTENNA_PINS.findall(log)
    if not nets or not pins:
        raise BenchError("the route log has no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise BenchError(f"the antenna check counts {nets[-1]} nets and {pins[-1]} pins")
    return int(nets[-1])


def corner_slacks(report):
    """Worst slack in ns by (corner, check), from the slack report that the flow writes after extraction."""
    slacks, periods = {}, []
    for line in report.splitlines():
        slack, period = SLACK_LINE.match(line), PERIOD_LINE.match(line)
        if period:
            periods.append(float(period.group(1)))
        elif slack and slack.group(1) in CORNERS and (slack.group(1), slack.group(2)) not in slacks:
            slacks[(slack.group(1), slack.group(2))] = float(slack.group(3))
        else:
            raise BenchError(f"unread or repeated line in the slack report: {line!r}")
    if periods != [PERIOD_NS]:
        raise BenchError(f"the slack report gives the clock period as {periods}, not [{PERIOD_NS}] ns")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise BenchError("the slack report lacks " + ", ".join(missing))
    # OpenSTA gives a huge slack where no path is timed.
    for (corner, check), slack in slacks.items():
        if abs(slack) >= PERIOD_NS:
            raise BenchError(f"{corner} {check} slack of {slack} ns: no timed path")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def derates(sdc):
    """Early and late derates of the final constraints."""
    found = {}
    for when, value in re.findall(r"^set_timing_derate -(early|late) ([\d.]+)\s*$", sdc, re.MULTILINE):
        found.setdefault(when, set()).add(float(value))
    return found


# FLOW
def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing report {os.path.relpath(path, ROOT)}")
    with open(path) as handle:
        return handle.read()


def run_flow(folder):
    """Run the flow script; its output goes to flow.log in folder."""
    with open(os.path.join(folder, "flow.log"), "w") as log:
        run = subprocess.run(["bash", SCRIPT], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if run.returncode != 0:
        raise BenchError(f"the flow exited with {run.returncode} (see flow.log)")


def measure(folder):
    run_flow(folder)
    reports = os.path.join(RUN, "reports", DESIGN)
    logs = os.path.join(RUN, "logs", DESIGN)
    sources = {
        "drc": os.path.join(reports, "5_route_drc.rpt"),
        "route": os.path.join(logs, "5_2_route.log"),
        "slack": os.path.join(reports, "6_corner_slack.rpt"),
        "sdc": os.path.join(RUN, "results", DESIGN, "6_final.sdc"),
    }
    texts = {name: read(path) for name, path in sources.items()}
    for path in sources.values():
        shutil.copy(path, folder)

    found = derates(texts["sdc"])
    for when, value in DERATES.items():
        if found.get(when) != {value}:
            raise BenchError(f"the final constraints derate {when} by {sorted(found.get(when, []))}, not {value}")
    violations = route_drc_count(texts["drc"], texts["route"]) + antenna_count(texts["route"])
    return violations, corner_slacks(texts["slack"])


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("not run by signoff: SIGNOFF_DIR unset")
        violations, slacks = measure(folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"violations = {violations}")
    for check in CHECKS:
        figure(f"{check}_slack_ns", worst(slacks, check))
        for corner in CORNERS:
            figure(f"{check}_slack_{corner}_ns", slacks[(corner, check)])
    figure("cpu_minutes", cpu_minutes(), digits=3)


if __name__ == "__main__":
    main()
