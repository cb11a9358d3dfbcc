# ============================================================================
# flow_report.py  Slack and route figures of the routed controller
# ============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "asap7/lane_ctrl/base"
CORNERS = ("slow", "fast")

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

ROUTE_METRIC = "detailedroute__route__drc_errors"

# From this estimate to the routed layout the slow corner's setup slack
# moved by 19 to 55 ps in the flow's runs, so an estimate below -0.2 ns is
# taken as hopeless.
ESTIMATE_STOP_NS = -0.2


class FlowReportError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is not finite: {text!r}")
    return value


# ============================================================================
# Corner timing report
# ============================================================================

def time_unit_ns(text):
    """The report's time unit in ns, from the lines of report_units."""
    found = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"expected one time unit line, found {len(found)}")
    match = re.fullmatch(r"([0-9.]*)(fs|ps|ns|us)", found[0])
    if not match:
        raise FlowReportError(f"time unit not understood: {found[0]!r}")
    scale = _number(match.group(1), "time unit scale") if match.group(1) else 1.0
    return scale * TIME_UNITS_NS[match.group(2)]


def _sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        header = re.fullmatch(r"section (\w+)", line.strip())
        if header:
            name = header.group(1)
            if name in sections:
                raise FlowReportError(f"section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return sections


# report_worst_slack names the delay it took (max for setup, min for hold)
SLACK_KIND = {"setup": "max", "hold": "min"}


def _worst_slack(lines, section):
    slacks = [line for line in lines if line.strip()]
    if not slacks:
        raise FlowReportError(f"section {section} is empty")
    match = re.fullmatch(r"worst slack (max|min) (\S+)", slacks[0].strip())
    if not match:
        raise FlowReportError(f"section {section}: not a worst slack line: {slacks[0].strip()!r}")
    if match.group(1) != SLACK_KIND[section]:
        raise FlowReportError(f"section {section} holds the {match.group(1)} slack")
    return _number(match.group(2), f"{section} slack")


def _only_line(text, key, wanted, what):
    named = re.findall(rf"^{key} (\S+)\s*$", text, re.MULTILINE)
    if named != [wanted]:
        raise FlowReportError(f"report is not of the {wanted} {what} alone ({key} lines {named})")


def parse_timing(text, corner, stage="route"):
    """Worst setup and hold slack in ns from one corner's timing report."""
    _only_line(text, "corner", corner, "corner")
    _only_line(text, "stage", stage, "stage")
    unit = time_unit_ns(text)
    sections = _sections(text)
    slacks = {}
    for section in ("setup", "hold"):
        if section not in sections:
            raise FlowReportError(f"{corner} report has no {section} section")
        slacks[section] = _worst_slack(sections[section], section) * unit
    return slacks


def parse_size(text):
    """Cell count and areas in um2 from the size section of a timing report."""
    sections = _sections(text)
    if "size" not in sections:
        raise FlowReportError("report has no size section")
    size = {}
    for line in sections["size"]:
        if not line.strip():
            continue
        match = re.fullmatch(r"(cells|cell_area_um2|die_area_um2) (\S+)", line.strip())
        if not match:
            raise FlowReportError(f"size section: line not understood: {line.strip()!r}")
        if match.group(1) in size:
            raise FlowReportError(f"size section gives {match.group(1)} twice")
        size[match.group(1)] = _number(match.group(2), match.group(1))
    for name in ("cells", "cell_area_um2", "die_area_um2"):
        if name not in size:
            raise FlowReportError(f"size section has no {name}")
        if size[name] <= 0:
            raise FlowReportError(f"size section: {name} is not positive: {size[name]}")
    if size["cells"] != int(size["cells"]):
        raise FlowReportError(f"size section: cells is not a count: {size['cells']}")
    size["cells"] = int(size["cells"])
    return size


# ============================================================================
# Flow metrics
# ============================================================================

def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is not a number: {value!r}")
    return value


def route_violations(path):
    value = read_metric(path, ROUTE_METRIC)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{path}: {ROUTE_METRIC} is not a count: {value!r}")
    return int(value)


# ============================================================================
# Figures of a run folder
# ============================================================================

def _report(run, name):
    report = Path(run) / name
    if not report.is_file():
        raise FlowReportError(f"no timing report {report}")
    return report.read_text()


def figures(run):
    run = Path(run)
    logs = run / "logs" / DESIGN
    result = {"route_violations": route_violations(logs / "5_2_route.json")}
    for corner in CORNERS:
        slacks = parse_timing(_report(run, f"timing_{corner}.rpt"), corner)
        result[f"setup_slack_{corner}_ns"] = slacks["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks["hold"]
    size = parse_size(_report(run, "timing_slow.rpt"))
    result["cell_count"] = size["cells"]
    result["cell_area_um2"] = size["cell_area_um2"]
    result["die_area_um2"] = size["die_area_um2"]
    return result


def estimate(run):
    """Slow setup slack on the global routes, and the slow figure when it stops the run."""
    slacks = parse_timing(_report(run, "estimate_slow.rpt"), "slow", stage="global_route")
    result = {"global_route_setup_slack_slow_ns": slacks["setup"]}
    if slacks["setup"] < ESTIMATE_STOP_NS:
        result["setup_slack_slow_ns"] = slacks["setup"]
    return result


def _print(values):
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a routed lane controller run")
    parser.add_argument("run", help="run folder of flow/run_flow.sh")
    parser.add_argument("--estimate", action="store_true",
                        help="slow setup slack on the global routes, before detailed routing")
    arguments = parser.parse_args(argv)
    try:
        values = estimate(arguments.run) if arguments.estimate else figures(arguments.run)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    _print(values)
    if "setup_slack_slow_ns" in values and arguments.estimate:
        print(f"setup_slack_slow_ns is the global-route estimate, below the stop at "
              f"{ESTIMATE_STOP_NS:.3f} ns, so the run ends before detailed routing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
