#!/usr/bin/env python3
# ============================================================================
# flow_bench.py  violations and corner slacks of the boglpf_ctrl flow
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW      = ROOT / "scripts" / "flow.sh"
WORK      = ROOT / "build" / "flow"
STAGE_DIR = Path("ihp-sg13g2") / "boglpf_ctrl" / "base"

CORNERS = ("slow", "fast")
CHECKS  = {"setup": "max", "hold": "min"}

# Violation counts of the final report, one line each
FINISH_COUNTS = {
    "slew":   re.compile(r"^max slew violation count (\d+)$"),
    "fanout": re.compile(r"^max fanout violation count (\d+)$"),
    "cap":    re.compile(r"^max cap violation count (\d+)$"),
    "setup":  re.compile(r"^setup violation count (\d+)$"),
    "hold":   re.compile(r"^hold violation count (\d+)$"),
}

ROUTE_DRC     = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")

SECTION    = re.compile(r"^corner (\S+) (\S+)$")
PATH_TYPE  = re.compile(r"^Path Type: (\S+)$")
PATH_SCENE = re.compile(r"^Corner: (\S+)$")
SLACK      = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = [int(match.group(1)) for line in text.splitlines()
              if (match := pattern.match(line.strip()))]
    if not counts:
        raise ReportError(f"no line gives the {what}")
    return counts[-1]


# ============================================================================
# Slack
# ============================================================================

def read_corner_slack(text):
    """Worst slack in ns of each (corner, check) section of the corner report."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        header = SECTION.match(line)
        if header:
            current = header.groups()
            if current in sections:
                raise ReportError(f"corner {current[0]} {current[1]} is reported twice")
            sections[current] = {"slacks": [], "types": set(), "scenes": set()}
            continue
        if current is None:
            if line:
                raise ReportError(f"line before the first corner: {line}")
            continue
        if line == "No paths found.":
            raise ReportError(f"corner {current[0]} {current[1]} has no constrained path")
        for pattern, key in ((PATH_TYPE, "types"), (PATH_SCENE, "scenes")):
            match = pattern.match(line)
            if match:
                sections[current][key].add(match.group(1))
        match = SLACK.match(line)
        if match:
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack {slack} is marked {match.group(2)}")
            sections[current]["slacks"].append(slack)

    worst = {}
    for corner in CORNERS:
        for check, path_type in CHECKS.items():
            section = sections.get((corner, check))
            if section is None:
                raise ReportError(f"corner {corner} {check} is missing")
            if not section["slacks"]:
                raise ReportError(f"corner {corner} {check} has no slack line")
            if section["types"] != {path_type}:
                raise ReportError(f"corner {corner} {check} reports path types {sorted(section['types'])}")
            if section["scenes"] != {corner}:
                raise ReportError(f"corner {corner} {check} reports corners {sorted(section['scenes'])}")
            worst[(corner, check)] = min(section["slacks"])
    return worst


# ============================================================================
# Violations
# ============================================================================

def read_violations(route_log, drc_report, finish_report):
    """Violation counts of detailed routing, antennas and the final timing report."""
    counts = {
        "drc":     last_count(route_log, ROUTE_DRC, "detailed route violations"),
        "antenna": last_count(route_log, ROUTE_ANTENNA, "antenna net violations"),
    }
    # The router writes its DRC report empty when it ends clean.
    if counts["drc"] == 0 and drc_report.strip():
        raise ReportError("the DRC report lists violations that the route log does not count")
    for name, pattern in FINISH_COUNTS.items():
        counts[name] = last_count(finish_report, pattern, f"{name} violation count")
    return counts


# ============================================================================
# Figures
# ============================================================================

def flow_figures(work):
    """The five figures of the flow bench, read from the flow's reports under work."""
    reports = work / "reports" / STAGE_DIR
    logs = work / "logs" / STAGE_DIR

    violations = read_violations(read_text(logs / "5_2_route.log"),
                                 read_text(reports / "5_route_drc.rpt"),
                                 read_text(reports / "6_finish.rpt"))
    slack = read_corner_slack(read_text(reports / "6_corner_slack.rpt"))

    figures = {"violations": sum(violations.values())}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    return figures, violations


def record_cpu_time():
    """Append the children's user seconds to cpu_seconds, which make check sums."""
    if os.environ.get("SIGNOFF_DIR"):
        with open(Path(os.environ["SIGNOFF_DIR"]) / "cpu_seconds", "a") as stream:
            stream.write(f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.2f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run instead of running the flow")
    options = parser.parse_args()

    # The flow's own log is kept out of this output, which is read for figures.
    if not options.reports_only:
        ran = subprocess.run([str(FLOW)], cwd=ROOT, stdout=subprocess.DEVNULL)
        if ran.returncode != 0:
            print(f"flow_bench: the flow failed with status {ran.returncode}, see {WORK / 'flow.log'}",
                  file=sys.stderr)
            return 1

    try:
        figures, violations = flow_figures(WORK)
    except (ReportError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    record_cpu_time()
    details = ", ".join(f"{name} {count}" for name, count in violations.items())
    print(f"flow_bench: violations by kind: {details}", file=sys.stderr)
    print(f"violations = {figures['violations']}")
    for name, value in figures.items():
        if name != "violations":
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
