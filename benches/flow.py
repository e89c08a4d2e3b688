"""The flow bench: the kit's stock OpenROAD flow on the sequencer, its violations and its worst slack."""

import argparse
import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
RUN = Path("sky130hd") / "bourdac_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the corners' report keeps four decimals, the metrics six
AGREEMENT_NS = 1e-3
LOG_TAIL = 30


class ReportError(Exception):
    """A report of the flow is missing or cannot be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None


def metrics(path):
    try:
        found = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise ReportError(f"{path} holds no metrics")
    return found


def metric(found, key, path):
    value = found.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} has no number under {key}")
    return value


def count(found, key, path):
    value = metric(found, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path} gives {key} as {value}, not a count")
    return int(value)


def route_violations(path):
    """DRC errors that detailed routing left after its last pass, and nets that break the antenna rule."""
    found = metrics(path)
    return {"route_drc_violations": count(found, "detailedroute__route__drc_errors", path),
            "antenna_violations": count(found, "detailedroute__antenna__violating__nets", path)}


def drc_violations(path):
    """Markers in KLayout's report database of the kit's DRC deck on the final GDS."""
    try:
        top = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is no report database: {error}") from None
    items = top.find("items")
    if top.tag != "report-database" or items is None:
        raise ReportError(f"{path} is no report database with items")
    return len(items.findall("item"))


def corner_slacks(path):
    """{(corner, check): worst slack in ns} from the lines that flow/corners.tcl writes: corner, check, slack, endpoint."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        words = line.split(maxsplit=3)
        try:
            corner, check, value = words[0], words[1], float(words[2])
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{number} cannot be read: {line!r}") from None
        if len(words) != 4 or corner not in CORNERS or check not in CHECKS or not math.isfinite(value):
            raise ReportError(f"{path}:{number} cannot be read: {line!r}")
        if (corner, check) in slacks:
            raise ReportError(f"{path}:{number} gives the {check} slack at {corner} a second time")
        slacks[corner, check] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def figures(work):
    """The bench's figures from the reports of a finished run in `work`."""
    reports, logs = Path(work) / "reports" / RUN, Path(work) / "logs" / RUN
    found = route_violations(logs / "5_2_route.json")
    found["drc_violations"] = drc_violations(reports / "6_drc.lyrdb")
    violations = sum(found.values())
    slacks = corner_slacks(reports / "6_corners.rpt")

    # the flow's own worst over both corners must be the same
    finish_path = logs / "6_report.json"
    finish = metrics(finish_path)
    result = {"violations": violations}
    for check in CHECKS:
        value = worst(slacks, check)
        flow_value = metric(finish, f"finish__timing__{check}__ws", finish_path)
        if abs(value - flow_value) > AGREEMENT_NS:
            raise ReportError(f"the worst {check} slack is {value} ns in the corners' report but {flow_value} ns in {finish_path}")
        result[f"{check}_slack_ns"] = value
    result |= found
    result |= {f"{corner}_{check}_slack_ns": slacks[corner, check] for check in CHECKS for corner in CORNERS}
    return result


def run_flow(work):
    """Runs flow/run.sh in `work`, its output in flow.log there; False if it failed."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as output:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode == 0:
        return True
    tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
    print("\n".join(tail), file=sys.stderr)
    print(f"the flow stopped with exit code {done.returncode}; its log is {log}", file=sys.stderr)
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.flow",
                                     description="Runs the kit's stock OpenROAD flow on the sequencer and prints its violations and worst slack.")
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"),
                        help="the run's folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--read", action="store_true", help="read the reports of an earlier run in the folder without running the flow")
    args = parser.parse_args(argv)

    if not args.read and not run_flow(args.work.resolve()):
        return 1
    try:
        found = figures(args.work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
