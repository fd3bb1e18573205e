"""Figures from the flow's reports"""
import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE = 0.05

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s")
AREA_LINE = re.compile(rf"^(\w+)\s+({NUMBER})\s*$")
DERATE_LINE = re.compile(rf"^set_timing_derate\s+-(early|late)\s+({NUMBER})\s*$")


class ReportError(Exception):
    """A report that is missing, cut short or not as expected."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def sections(text, path="report"):
    """Split a per-corner report into its '== NAME' sections."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"{path}: section '{name}' twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def worst_slack(lines, corner, where):
    """Worst slack of the paths in one section, each timed at its corner."""
    slacks = []
    corners = []
    for line in lines:
        match = SLACK.match(line)
        if match:
            slacks.append(float(match.group(1)))
        match = PATH_CORNER.match(line)
        if match:
            corners.append(match.group(1))
    if not slacks:
        raise ReportError(f"{where}: no slack line")
    if len(corners) != len(slacks) or any(c != corner for c in corners):
        raise ReportError(f"{where}: paths not all timed at corner {corner}: {corners}")
    return min(slacks)


def read_corners(path):
    """Setup and hold slack at each corner, typical power and area."""
    found = sections(_text(path), path)
    if "end" not in found:
        raise ReportError(f"{path}: cut short (no '== end')")
    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = f"{check} {corner}"
            if name not in found:
                raise ReportError(f"{path}: no section '{name}'")
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(found[name], corner,
                                                               f"{path}: {name}")
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{c}_ns"] for c in CORNERS)

    totals = [POWER_TOTAL.match(line) for line in found.get("power typ", [])]
    totals = [m for m in totals if m]
    if len(totals) != 1:
        raise ReportError(f"{path}: no single Total line under 'power typ'")
    figures["power_uw"] = float(totals[0].group(4)) * 1e6

    area = {}
    for line in found.get("area", []):
        match = AREA_LINE.match(line)
        if not match:
            raise ReportError(f"{path}: unread area line '{line}'")
        area[match.group(1)] = float(match.group(2))
    for key, figure in (("die_area_um2", "area_um2"), ("cell_area_um2", "cell_area_um2"),
                        ("logic_cells", "logic_cells")):
        if key not in area:
            raise ReportError(f"{path}: no {key}")
        figures[figure] = area[key]
    return figures


def read_route(path):
    """Routing DRC errors and antenna violations left by detailed route."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as err:
        raise ReportError(f"{path}: not JSON ({err})") from None
    figures = {}
    for key, figure in (("detailedroute__route__drc_errors", "route_drc"),
                        ("detailedroute__antenna__violating__nets", "antenna_nets"),
                        ("detailedroute__antenna__violating__pins", "antenna_pins")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: {key} missing or not a count ({value!r})")
        figures[figure] = value
    figures["violations"] = figures["route_drc"] + figures["antenna_nets"]
    return figures


def check_derate(path):
    """The SDC that the last step timed with must derate cells and nets by 5%."""
    factors = {}
    for line in _text(path).splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            factors[match.group(1)] = float(match.group(2))
    early, late = factors.get("early"), factors.get("late")
    if early is None or late is None or early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
        raise ReportError(f"{path}: no 5% derate on all cells and nets (early {early}, late {late})")


def read_run(out, top, platform="sky130hd", variant="base"):
    """Every figure of one run folder of the flow."""
    out = Path(out)
    reports = out / "reports" / platform / top / variant
    logs = out / "logs" / platform / top / variant
    results = out / "results" / platform / top / variant
    check_derate(results / "6_1_fill.sdc")
    figures = read_route(logs / "5_2_route.json")
    figures.update(read_corners(reports / "6_corners.rpt"))
    return figures
