#!/usr/bin/env python3
"""Prints the routed MNC engine's slack, violations and cell count from the stock flow's reports."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_KEYS = (
    "setup_slack_ns",
    "hold_slack_ns",
    "setup_violations",
    "hold_violations",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "endpoints",
)


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{path}: '{text}' is not a finite number")
    return value


def count(text, path):
    value = number(text, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: '{text}' is not a count")
    return int(value)


def timing(path):
    """Figures of one corner's report, written by flow/corner_sta.tcl as 'name value' lines."""
    figures = {}
    for line in read(path).splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in TIMING_KEYS:
            raise ReportError(f"{path}: unexpected line '{line}'")
        if fields[0] in figures:
            raise ReportError(f"{path}: {fields[0]} appears twice")
        if fields[0].endswith("_ns"):
            figures[fields[0]] = number(fields[1], path)
        else:
            figures[fields[0]] = count(fields[1], path)
    missing = [key for key in TIMING_KEYS if key not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if figures["endpoints"] == 0:
        raise ReportError(f"{path}: no timing endpoints, so nothing was timed")

    # OpenSTA gives a slack of about 1e30 where no path is constrained.
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[key]) > 1e6:
            raise ReportError(f"{path}: {key} of {figures[key]:g} means no constrained path")
    return figures


def last_match(pattern, text, path, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"{path}: no {what}")
    return found[-1]


def route(path):
    """Routing violations and antenna violations left at the end of detailed routing."""
    text = read(path)
    if "Complete detail routing" not in text:
        raise ReportError(f"{path}: detailed routing did not complete")
    drc = count(last_match(r"Number of violations = (\S+?)\.?\s", text, path, "routing violation count"), path)
    nets = count(last_match(r"Found (\S+) net violations", text, path, "antenna net count"), path)
    pins = count(last_match(r"Found (\S+) pin violations", text, path, "antenna pin count"), path)
    return drc, nets, pins


def layout_drc(path):
    """KLayout's DRC count on the final GDS, one number in the file."""
    text = read(path).strip()
    if not text:
        raise ReportError(f"{path} is empty")
    return count(text, path)


def cells(path):
    """Standard cells after synthesis, from Yosys's statistics."""
    text = read(path)
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.MULTILINE)
    if not match:
        match = re.search(r"Number of cells:\s*(\d+)", text)
    if not match:
        raise ReportError(f"{path}: no cell count")
    return int(match.group(1))


def minutes(path):
    fields = read(path).split()
    if len(fields) != 2 or fields[0] != "flow_minutes":
        raise ReportError(f"{path}: expected 'flow_minutes N'")
    return number(fields[1], path)


def collect(work):
    base = Path(work)
    reports = base / "reports" / "sky130hd" / "mnc_engine" / "base"
    logs = base / "logs" / "sky130hd" / "mnc_engine" / "base"

    corners = {corner: timing(reports / f"timing_{corner}.rpt") for corner in CORNERS}
    drc, antenna_nets, antenna_pins = route(logs / "5_2_route.log")
    klayout = layout_drc(reports / "6_drc_count.rpt")
    electrical = sum(
        corners[corner][key]
        for corner in CORNERS
        for key in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
    )

    figures = {}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = min(corners[corner]["setup_slack_ns"], corners[corner]["hold_slack_ns"])
        figures[f"setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
    figures["violations"] = drc + antenna_nets + antenna_pins + klayout + electrical
    figures["route_drc"] = drc
    figures["antenna_nets"] = antenna_nets
    figures["antenna_pins"] = antenna_pins
    figures["klayout_drc"] = klayout
    figures["electrical_violations"] = electrical
    figures["cells"] = cells(reports / "synth_stat.txt")
    figures["flow_minutes"] = minutes(reports / "flow_time.rpt")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME, as given to flow_run.py")
    args = parser.parse_args(argv)
    try:
        figures = collect(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") or name.endswith("minutes") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
