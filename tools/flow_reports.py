"""Figures of aucuba_cal's OpenROAD flow, read from the flow's own logs and reports."""

import os
import re


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def route_violations(log_text, drc_text):
    """Violations left after the last detailed-route iteration.

    The log's last count must close a finished route, and the DRC report
    (empty when clean) must not list more."""
    if "Complete detail routing" not in log_text:
        raise ReportError("detailed route did not finish")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("no violation count in the route log")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and not listed:
        raise ReportError("DRC report not understood")
    return max(int(counts[-1]), listed)


def derate_pct(sdc_text):
    """Smallest early or late derate of the written SDC, in percent."""
    early, late = [], []
    for line in sdc_text.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"\s*set_timing_derate\s+(-early|-late)((?:\s+-[a-z_]+)*)\s+([0-9.]+)(\s+\S.*)?", line)
        if not match:
            raise ReportError(f"derate line not understood: {line.strip()}")
        if match.group(4):
            raise ReportError(f"derate on some objects only: {line.strip()}")
        (early if match.group(1) == "-early" else late).append(float(match.group(3)))
    if not early or not late:
        raise ReportError("no early and late derate in the SDC")
    return round(100 * min(min(1 - value for value in early), min(value - 1 for value in late)), 6)


def corner_slacks(report_text, corner):
    """Worst setup and hold slack (ns) of one corner's report."""
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^worst {kind} slack {re.escape(corner)} (\S+) ns$", report_text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{len(found)} {kind} slack lines for {corner}")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise ReportError(f"{kind} slack of {corner} not a number: {found[0]}") from None
    return slacks["setup"], slacks["hold"]


def cells_and_area(report_log):
    """Placed cells less fillers, and the design area in um2, from the final report."""
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s", report_log, re.MULTILINE)
    total = re.findall(r"^\s*Total\s+(\d+)\s+[0-9.]+$", report_log, re.MULTILINE)
    area = re.findall(r"^Design area ([0-9.]+) um\^2", report_log, re.MULTILINE)
    if not total or not area:
        raise ReportError("no cell count or design area in the final report")
    return int(total[-1]) - (int(fill[-1]) if fill else 0), float(area[-1])
