# ============================================================================
# flowreport.py      routed logic figures from the flow's reports
# ============================================================================
"""The slacks are those of the final report, timed with the slow and fast
library corners loaded together, so each is the worse of the two. The
report must name both corners and the final constraints must carry the 5 %
derate, or FlowReportError is raised."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    """A report is missing, incomplete or not in the expected form."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"empty report {path}")
    return text


def _section(text, title, path):
    """Body of the '<title>' section of a report_metrics report."""
    pattern = re.compile(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
    found = pattern.search(text)
    if found is None:
        raise FlowReportError(f"no section '{title}' in {path}")
    return found.group(1)


def _path_slacks(body, title, path):
    """Slack of every path in a report_checks section, with its corner."""
    paths = re.split(r"^Startpoint:", body, flags=re.M)[1:]
    if not paths:
        raise FlowReportError(f"no path in '{title}' of {path}")
    slacks = []
    for text in paths:
        corner = re.search(r"^Corner:\s*(\S+)", text, re.M)
        slack = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", text, re.M)
        if corner is None or len(slack) != 1:
            raise FlowReportError(f"unparsed path in '{title}' of {path}")
        value, verdict = float(slack[0][0]), slack[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowReportError(f"slack {value} marked {verdict} in '{title}' of {path}")
        slacks.append((value, corner.group(1)))
    return slacks


def timing(report_path):
    """Least setup and hold slack of the final report, with their corners."""
    text = _read(report_path)
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}$", text, re.M):
            raise FlowReportError(f"corner {corner} not in {report_path}")
    late = _path_slacks(_section(text, "finish report_checks -path_delay max", report_path),
                        "path_delay max", report_path)
    early = _path_slacks(_section(text, "finish report_checks -path_delay min", report_path),
                         "path_delay min", report_path)
    worst = re.search(r"^worst slack max (-?\d+(?:\.\d+)?)$",
                      _section(text, "finish report_worst_slack", report_path), re.M)
    if worst is None:
        raise FlowReportError(f"unparsed worst slack in {report_path}")
    setup = min(late)
    if abs(setup[0] - float(worst.group(1))) > 0.005:
        raise FlowReportError(f"worst slack {worst.group(1)} disagrees with the paths' {setup[0]}"
                              f" in {report_path}")
    return {"setup": setup, "hold": min(early)}


def route_violations(route_log):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", _read(route_log))
    if not counts:
        raise FlowReportError(f"no violation count in {route_log}")
    return int(counts[-1])


def derate(sdc_path):
    """The late and early cell and net derates of the final constraints."""
    text = _read(sdc_path)
    found = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        value = re.search(r"\s(\d+(?:\.\d+)?)\s*$", line)
        kind = "late" if "-late" in line else "early" if "-early" in line else None
        if value is None or kind is None:
            raise FlowReportError(f"unparsed derate '{line}' in {sdc_path}")
        found.setdefault(kind, set()).add(float(value.group(1)))
    if found.get("late") != {1.05} or found.get("early") != {0.95}:
        raise FlowReportError(f"derate is not 1.05 late and 0.95 early in {sdc_path}: {found}")
    return found


def design_area(report_log):
    """Placed standard-cell area (fill left out) and the core's utilisation."""
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.",
                       _read(report_log), re.M)
    if not found:
        raise FlowReportError(f"no design area in {report_log}")
    area, util = found[-1]
    return float(area), float(util)


def die_area(def_path):
    """Area of the DEF's DIEAREA rectangle, in um2."""
    text = _read(def_path)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    box = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if units is None or box is None:
        raise FlowReportError(f"no units or die area in {def_path}")
    x0, y0, x1, y1 = (int(value) for value in box.groups())
    scale = int(units.group(1))
    if x1 <= x0 or y1 <= y0 or scale <= 0:
        raise FlowReportError(f"empty die area in {def_path}")
    return (x1 - x0) * (y1 - y0) / scale ** 2


def cell_count(report_log):
    """Standard cells placed, fill left out, from report_cell_usage."""
    text = _read(report_log)
    total = re.findall(r"^\s*Total\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$", text, re.M)
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$", text, re.M)
    if not total:
        raise FlowReportError(f"no cell usage total in {report_log}")
    cells = int(total[-1][0]) - (int(fill[-1][0]) if fill else 0)
    if cells <= 0:
        raise FlowReportError(f"no cells counted in {report_log}")
    return cells


def figures(work):
    """Every figure of the flow bench from the flow's work folder."""
    work = Path(work)
    design = "ihp-sg13g2/sevtank_ctrl/base"
    reports, logs, results = (work / kind / design for kind in ("reports", "logs", "results"))
    derate(results / "6_final.sdc")
    slacks = timing(reports / "6_finish.rpt")
    area, util = design_area(logs / "6_report.log")
    return {
        "setup_slack_ns": slacks["setup"][0],
        "setup_corner": slacks["setup"][1],
        "hold_slack_ns": slacks["hold"][0],
        "hold_corner": slacks["hold"][1],
        "route_violations": route_violations(logs / "5_2_route.log"),
        "routed_cells": cell_count(logs / "6_report.log"),
        "routed_area_um2": area,
        "utilisation_pct": util,
        "die_area_um2": die_area(results / "6_final.def"),
    }
