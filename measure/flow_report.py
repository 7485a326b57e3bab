# Figures of the routed logic from the flow's reports
import math
import re

from .errors import MeasurementError

# A slack this large is OpenSTA's mark for no constrained path, never a real margin
LARGEST_SLACK_S = 1e-6
LAYOUT_COUNTS = ("drc_markers", "antenna_nets", "unrouted_nets")
LAYOUT_FIGURES = LAYOUT_COUNTS + ("instances", "logic_cells", "cell_area_um2", "core_area_um2", "die_area_um2")


class FlowReportError(MeasurementError):
    """A flow report that is missing, incomplete or garbled."""


def _values(text, prefix, name, source):
    """Every value printed as `prefix: name = value`."""
    return re.findall(rf"(?m)^{re.escape(prefix)}: {re.escape(name)} = (.*?)\s*$", text)


def _one(text, prefix, name, source):
    found = _values(text, prefix, name, source)
    if len(found) != 1:
        raise FlowReportError(f"{source}: {name} printed {len(found)} times, expected once")
    return found[0]


def _number(text, prefix, name, source):
    value = _one(text, prefix, name, source)
    try:
        number = float(value)
    except ValueError:
        raise FlowReportError(f"{source}: {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise FlowReportError(f"{source}: {name} is {value}")
    return number


def _count(text, prefix, name, source):
    value = _one(text, prefix, name, source)
    if not re.fullmatch(r"\d+", value):
        raise FlowReportError(f"{source}: {name} is not a count: {value!r}")
    return int(value)


def corner_slack(text, corner, source="slack report"):
    """(setup, hold) worst slack in ns over every path group, from one corner's timing run."""
    named = _one(text, "slack", "corner", source)
    if named != corner:
        raise FlowReportError(f"{source}: timed at corner {named!r}, expected {corner!r}")
    if _count(text, "slack", "endpoints", source) == 0:
        raise FlowReportError(f"{source}: no timing endpoints")
    slacks = []
    for check in ("setup", "hold"):
        seconds = _number(text, "slack", f"{check}_s", source)
        if abs(seconds) >= LARGEST_SLACK_S:
            raise FlowReportError(f"{source}: {check} slack {seconds:g} s, so no path was constrained")
        slacks.append(seconds * 1e9)
    return tuple(slacks)


def layout_figures(text, source="layout report"):
    """Route check counts and cell figures of the routed layout."""
    figures = {name: _count(text, "layout", name, source) for name in LAYOUT_COUNTS + ("instances", "logic_cells")}
    for name in ("cell_area_um2", "core_area_um2", "die_area_um2"):
        figures[name] = _number(text, "layout", name, source)
    if figures["logic_cells"] == 0 or figures["cell_area_um2"] <= 0:
        raise FlowReportError(f"{source}: the layout holds no logic cells")
    if not figures["cell_area_um2"] <= figures["core_area_um2"] <= figures["die_area_um2"]:
        raise FlowReportError(f"{source}: cell, core and die areas are not in rising order")
    return figures


def route_violations(figures):
    """Every fault of the routed layout: spacing and shorts, antennas and unrouted nets."""
    return sum(figures[name] for name in LAYOUT_COUNTS)


def lib_files(text, variable):
    """The Liberty files of a flow variable from `make print-VARIABLE`."""
    found = re.findall(rf"(?m)^{re.escape(variable)}: (.*)$", text)
    if len(found) != 1:
        raise FlowReportError(f"the flow printed {variable} {len(found)} times, expected once")
    files = found[0].split()
    if not files or not all(re.search(r"\.lib(\.gz)?$", name) for name in files):
        raise FlowReportError(f"{variable} does not list Liberty files: {found[0]!r}")
    return files


def run_time(text, source="time report"):
    """(wall, CPU) seconds from the output of /usr/bin/time -v."""
    wall = re.findall(r"(?m)^\s*Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)\s*$", text)
    if len(wall) != 1:
        raise FlowReportError(f"{source}: no single wall clock time")
    parts = wall[0].split(":")
    try:
        if len(parts) not in (2, 3):
            raise ValueError
        wall_s = sum(float(part) * 60**index for index, part in enumerate(reversed(parts)))
        cpu_s = sum(float(re.findall(rf"(?m)^\s*{kind} time \(seconds\): (\S+)\s*$", text)[0])
                    for kind in ("User", "System"))
    except (ValueError, IndexError):
        raise FlowReportError(f"{source}: unreadable times") from None
    return wall_s, cpu_s
