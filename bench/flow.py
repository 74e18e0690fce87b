# ==============================================================================
# flow.py  cal_sar through the stock OpenROAD flow
# ==============================================================================
"""Slack is the worst over the slow and fast library corners, each timed on
its own after routing with the extracted parasitics. The derate is read from
the constraints as the final timing step wrote them out.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cirta.search import run_bench  # noqa: E402

DESIGN_PATH = Path("sky130hd/cal_sar/base")
CORNERS     = ("slow", "fast")
CHECKS      = ("setup", "hold")
TAIL_LINES  = 30

DRC_COUNT     = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY     = re.compile(r"^violation type: ", re.MULTILINE)
SLACK_LINE    = re.compile(r"(\w+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?)\s+ns")
NUMBER        = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def last_count(text, pattern, key, what):
    """Take the count of the last line that carries key; every such line must match."""
    counts = []
    for line in text.splitlines():
        if key not in line:
            continue
        match = pattern.search(line)
        if match is None:
            raise FlowError(f"garbled {what} line: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"no {what} count in the route log")
    return counts[-1]


def route_violations(route_log, drc_report):
    """Detailed-route DRC violations plus antenna violations after the last repair."""
    logged = last_count(route_log, DRC_COUNT, "Number of violations", "detailed-route violation")
    listed = len(DRC_ENTRY.findall(drc_report))
    antennas = last_count(route_log, ANTENNA_COUNT, "ANT-0002", "antenna violation")
    return max(logged, listed) + antennas


def corner_slacks(text):
    """Slack in ns by (corner, check) from the flow's corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"garbled slack line: {line.strip()!r}")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise FlowError(f"{key[1]} slack of corner {key[0]} is given twice")
        slacks[key] = float(match.group(3))
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at corner {corner}")
    return slacks


def worst_slack(slacks, check):
    """Worst slack of one check over every corner."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def derate_percent(sdc):
    """Smallest early or late derate on cell and net delays, in percent."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-") and not NUMBER.fullmatch(word)}
        values = [word for word in words[1:] if word not in flags]
        if len(values) != 1:
            continue
        if not NUMBER.fullmatch(values[0]):
            raise FlowError(f"garbled derate line: {line.strip()!r}")

        # A derate on some edges, paths or objects only leaves others at 1
        if flags & {"-rise", "-fall", "-clock", "-data"}:
            continue
        sides = flags & {"-early", "-late"} or {"-early", "-late"}
        kinds = flags & {"-cell_delay", "-net_delay"}
        if not flags & {"-cell_delay", "-net_delay", "-cell_check"}:
            kinds = {"-cell_delay", "-net_delay"}
        for side in sides:
            for kind in kinds:
                factors[(kind, side)] = float(values[0])

    margins = []
    for kind in ("-cell_delay", "-net_delay"):
        for side, sign in (("-early", -1.0), ("-late", 1.0)):
            if (kind, side) not in factors:
                raise FlowError(f"no {side[1:]} derate on {kind[1:]} in the constraints")
            margins.append(sign * (factors[(kind, side)] - 1.0) * 100.0)
    return round(min(margins), 6)


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """Every figure of the bench from a finished flow under work."""
    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    return {
        "route_violations": route_violations(read_text(logs / "5_2_route.log"),
                                             read_text(reports / "5_route_drc.rpt")),
        "setup_slack_ns":   worst_slack(slacks, "setup"),
        "hold_slack_ns":    worst_slack(slacks, "hold"),
        "derate_pct":       derate_percent(read_text(reports / "6_corner_slack.sdc")),
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        status = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-TAIL_LINES:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with status {status}, see {log_path}")

    found = figures(work)
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"derate_pct = {found['derate_pct']:g}")


if __name__ == "__main__":
    run_bench("flow", main)
