#!/usr/bin/env python3
# Counter OpenROAD flow

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "logic" / "config.mk"
PLATFORM, DESIGN, VARIANT = "sky130hd", "counter", "counter"
CORNERS = ("slow", "fast")
THREADS = 2
TOLERANCE_NS = 1e-3

ROW = re.compile(r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                 r"\s+(?P<slack>-?\d+\.\d+) \((?:MET|VIOLATED)\)$")
GROUP = re.compile(r"^(?P<check>max_delay/setup|min_delay/hold) group \S+$")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}


class CannotRun(Exception):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack (ns) of each corner from the 'report_checks -format end' report."""
    slacks = {}
    corner = check = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped.split() in (["Required", "Actual"],
                                                                          ["Endpoint", "Delay", "Delay", "Slack"]):
            continue

        # corner header
        if line.startswith("corner "):
            corner = line.split(None, 1)[1]
            if corner in slacks:
                raise CannotRun(f"corner {corner} is listed twice")
            slacks[corner] = {}
            check = None
            continue

        # path group header
        group = GROUP.match(line)
        if group:
            if corner is None:
                raise CannotRun(f"line {number} comes before any corner")
            check = CHECKS[group["check"]]
            continue

        # endpoint row
        row = ROW.match(line)
        if row is None or check is None:
            raise CannotRun(f"line {number} can't be read: {line!r}")
        required, actual, slack = (float(row[key]) for key in ("required", "actual", "slack"))
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - slack) > TOLERANCE_NS:
            raise CannotRun(f"line {number} gives a slack that its times don't: {line!r}")
        slacks[corner][check] = min(slack, slacks[corner].get(check, slack))

    for corner in corners:
        for check in ("setup", "hold"):
            if check not in slacks.get(corner, {}):
                raise CannotRun(f"no {check} slack at the {corner} corner")
    return slacks


def metric(metrics, key, source):
    if key not in metrics:
        raise CannotRun(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CannotRun(f"{source} gives {key} as {value!r}")
    return value


def read_metrics(path):
    if not path.is_file():
        raise CannotRun(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CannotRun(f"{path} can't be read: {error}")
    if not isinstance(metrics, dict):
        raise CannotRun(f"{path} holds no metrics")
    return metrics


def violations(route_metrics, source="the route metrics"):
    """Routing DRC errors plus nets that break the antenna rule."""
    count = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metric(route_metrics, key, source)
        if value != int(value) or value < 0:
            raise CannotRun(f"{source} gives {key} as {value}")
        count += int(value)
    return count


def check_worst(slacks, final_metrics, source="the final metrics"):
    """The corners' worst must be the flow's own worst over both corners."""
    for check in ("setup", "hold"):
        flow = metric(final_metrics, f"finish__timing__{check}__ws", source)
        ours = min(slacks[corner][check] for corner in CORNERS)
        if abs(flow - ours) > TOLERANCE_NS:
            raise CannotRun(f"worst {check} slack {ours} ns of the corners differs from {flow} ns in {source}")


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise CannotRun(f"{name} is not set to a folder")
    if shutil.which("make") is None:
        raise CannotRun("make is not on PATH")

    # clear this variant's last run
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    # run the stock flow to the final report
    log = work / "flow.log"
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]
    progress(f"running the flow, log {log}")
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(True)[-30:]))
        raise CannotRun(f"the flow exited with {result.returncode} (log {log})")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    # slack at each corner
    report = reports / "6_corners.rpt"
    if not report.is_file():
        raise CannotRun(f"{report} is missing")
    slacks = corner_slacks(report.read_text())
    check_worst(slacks, read_metrics(logs / "6_report.json"), str(logs / "6_report.json"))

    # routing and antenna violations
    count = violations(read_metrics(logs / "5_2_route.json"), str(logs / "5_2_route.json"))

    return [(f"{check}_slack_{corner}_ns", slacks[corner][check]) for check in ("setup", "hold") for corner in CORNERS] \
        + [("violations", count)]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        progress("reading the reports")
        values = figures(work)
    except CannotRun as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
