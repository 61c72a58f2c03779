#!/usr/bin/env python3
# ============================================================================
# figures.py    Violations and corner slack from the flow's reports
# ============================================================================

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

# The report holds one 'violation type:' block for each violation, and is
# empty when there is none, so the count in the route log must agree.
def route_violations(reports, logs):
    listed = sum(1 for line in read(reports / "5_route_drc.rpt").splitlines()
                 if line.startswith("violation type:"))

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        read(logs / "5_2_route.log"))
    if not counts:
        raise ReportError("5_2_route.log gives no count of violations")
    if int(counts[-1]) != listed:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, "
                          f"the route log counts {counts[-1]}")
    return listed


def antenna_violations(logs):
    text = read(logs / "5_2_route.log")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise ReportError("5_2_route.log gives no antenna check")
    return int(nets[-1]) + int(pins[-1])


# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------

# The deck's global density and 800 um coverage rules are counted apart,
# since they hold over a whole chip and its fill, not over a 110 um block.
# They are named one by one, so that any other rule counts as a violation
# whatever its description says. LBE.i, a maximum that fill cannot cure,
# is left to count.
CHIP_RULES = (
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
)


def drc_items(reports):
    try:
        root = ElementTree.fromstring(read(reports / "6_drc.lyrdb"))
    except ElementTree.ParseError as error:
        raise ReportError(f"6_drc.lyrdb is not a report database: {error}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError("6_drc.lyrdb is not a report database")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""

    rules, density = 0, 0
    items = root.find("items")
    for item in (items if items is not None else []):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"6_drc.lyrdb lists an item of unknown rule {name!r}")
        if name in CHIP_RULES:
            density += 1
        else:
            rules += 1

    count = read(reports / "6_drc_count.rpt").strip()
    if not count.isdigit() or int(count) != rules + density:
        raise ReportError(f"6_drc_count.rpt gives {count!r}, "
                          f"6_drc.lyrdb holds {rules + density} items")
    return rules, density


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def corner_slack(reports):
    text = read(reports / "6_corner_slack.rpt")
    slack = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "corner":
            section = (words[1], words[2])
        elif len(words) == 2 and words[0] == "clk" and section:
            try:
                slack[section] = float(words[1])
            except ValueError:
                raise ReportError(f"6_corner_slack.rpt: {line.strip()!r}")
            section = None
    for corner in CORNERS:
        for delay in ("max", "min"):
            if (corner, delay) not in slack:
                raise ReportError(f"6_corner_slack.rpt has no {delay} slack at {corner}")
    return slack


# The final report must have been timed with the derate in the SDC
def check_derate(results):
    text = read(results / "6_final.sdc")
    for side, value in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{side} ([0-9.]+)\s*$", text, re.MULTILINE)
        if not found or abs(float(found[-1]) - value) > 1e-6:
            raise ReportError(f"6_final.sdc has no {side} derate of {value}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", type=Path, required=True)
    parser.add_argument("--logs", type=Path, required=True)
    parser.add_argument("--results", type=Path, required=True)
    folders = parser.parse_args()

    try:
        routing = route_violations(folders.reports, folders.logs)
        antenna = antenna_violations(folders.logs)
        rules, density = drc_items(folders.reports)
        slack = corner_slack(folders.reports)
        check_derate(folders.results)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {rules}")
    print(f"drc_density_items = {density}")
    print(f"violations = {routing + antenna + rules}")
    for corner in CORNERS:
        setup, hold = slack[(corner, "max")], slack[(corner, "min")]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
