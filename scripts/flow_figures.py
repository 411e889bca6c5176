#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_figures.py  violations and slacks from the flow's reports
# ------------------------------------------------------------------------------
"""Read the reports of a routed controller and print its route DRC and
antenna violations together, and the worst setup and hold slack over the
slow and fast corners. Every line of the three reports must be one the
parser knows."""

import argparse
import re
import sys
from pathlib import Path

DRC_REPORT = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"
CORNER_REPORT = "6_corner_checks.rpt"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

NUMBER = r"-?\d+(?:\.\d+)?"
RULE = re.compile(r"^(=+|-+)$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")

# Detailed router's violation list
DRC_LINES = [
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:( \S+)*\s*$"),
    re.compile(rf"^\s+bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) on Layer \S+$"),
]

# Antenna checker's list of violating nets
ANTENNA_NET = re.compile(r"^Net: \S+\s*$")
ANTENNA_LINES = [
    re.compile(r"^\s+Pin: +\S+ \(\S+\)\s*$"),
    re.compile(r"^\s+Layer: \S+\s*$"),
    re.compile(rf"^\s+(Partial|Cumulative) area ratio: +{NUMBER}\s*$"),
    re.compile(rf"^\s+Required ratio: +{NUMBER} \([\w ]+\)( \(VIOLATED\))?\s*$"),
]


class ReportError(Exception):
    pass


def check_lines(text, patterns, report):
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not any(pattern.match(line) for pattern in patterns):
            raise ReportError(f"{report}, line {number}: unreadable: {line.strip()!r}")


def drc_violations(text, report=DRC_REPORT):
    """Count of the detailed router's violations; an empty list is a clean route."""
    check_lines(text, DRC_LINES, report)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in lines)
    if count != sum(line.startswith("bbox =") for line in lines):
        raise ReportError(f"{report}: a violation without its box")
    return count


def antenna_violations(text, report=ANTENNA_REPORT):
    """Count of nets that break an antenna rule."""
    check_lines(text, [ANTENNA_NET, *ANTENNA_LINES], report)
    nets = [line for line in text.splitlines() if ANTENNA_NET.match(line)]
    if any(line.strip() for line in text.splitlines()) and not nets:
        raise ReportError(f"{report}: antenna lines with no net")
    return len(nets)


def corner_slacks(text, report=CORNER_REPORT):
    """Worst slack of each check and corner, in ns."""
    sections, current, previous = {}, None, ""
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        title = stripped.split()
        if RULE.match(previous) and len(title) == 2 and title[0] in CHECKS:
            if title[1] not in CORNERS:
                raise ReportError(f"{report}, line {number}: unknown corner {title[1]!r}")
            current = (title[0], title[1])
            if current in sections:
                raise ReportError(f"{report}, line {number}: {stripped} appears twice")
            sections[current] = []
        elif "slack" in stripped:
            match = SLACK.match(line)
            if not match or current is None:
                raise ReportError(f"{report}, line {number}: unreadable: {stripped!r}")
            sections[current].append(float(match[1]))
        previous = stripped
    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in sections:
                raise ReportError(f"{report}: no {check} section for the {corner} corner")
            if not sections[(check, corner)]:
                raise ReportError(f"{report}: no path in the {check} section for the {corner} corner")
            worst[(check, corner)] = min(sections[(check, corner)])
    return worst


def figures(reports):
    """The three figures from a reports folder."""
    texts = {}
    for name in (DRC_REPORT, ANTENNA_REPORT, CORNER_REPORT):
        path = Path(reports) / name
        if not path.is_file():
            raise ReportError(f"no {path}")
        texts[name] = path.read_text()
    slacks = corner_slacks(texts[CORNER_REPORT])
    return {
        "violations": drc_violations(texts[DRC_REPORT]) + antenna_violations(texts[ANTENNA_REPORT]),
        "setup_slack_ns": min(slacks[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns": min(slacks[("hold", corner)] for corner in CORNERS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder of the design")
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports)
    except (OSError, UnicodeDecodeError, ReportError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
