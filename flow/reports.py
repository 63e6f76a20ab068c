# ------------------------------------------------------------------------------
# reports.py  figures from the flow's and the timer's reports
# ------------------------------------------------------------------------------

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

WORST_SLACK = re.compile(rf"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ARRIVAL = re.compile(rf"^derate_arrival (late|early) (\S+) (\S+)\s*$", re.MULTILINE)
DESIGN = re.compile(rf"^design (cells|area_um2) (\S+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^Found (\d+) (?:partially )?unannotated drivers\.\s*$", re.MULTILINE)
UNANNOTATED_DRIVER = re.compile(r"^unannotated_driver (\S+) (\S+)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA = re.compile(r"Found (\d+) net violations\.")


class ReportError(RuntimeError):
    """A report that is missing, garbled or does not hold the figure asked for."""


def number(text: str, what: str) -> float:
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def worst(values) -> float:
    """The smallest slack of several, none of them missing."""
    values = list(values)
    if not values:
        raise ReportError("no slack to compare")
    for value in values:
        if value is None or not math.isfinite(value):
            raise ReportError(f"slack {value!r} cannot be compared")
    return min(values)

# ------------------------------------------------------------------------------
# Timer report
# ------------------------------------------------------------------------------


def worst_slack(text: str, check: str) -> float:
    """Worst slack of the setup (max) or hold (min) checks, over every report_worst_slack line."""
    if check not in ("max", "min"):
        raise ValueError(f"check {check!r}: max or min")
    found = [number(value, f"worst slack {kind}") for kind, value in WORST_SLACK.findall(text)
             if kind == check]
    if not found:
        raise ReportError(f"no 'worst slack {check}' line in the timing report")
    return worst(found)


def derate_pct(text: str) -> float:
    """Derate that the timer applied, from one path's arrival with and without it.

    Each line gives the same path's arrival in ns with the derate and after it
    was removed. The smaller of the late and the early derate is returned.
    """
    ratios = {}
    for kind, derated, plain in ARRIVAL.findall(text):
        if kind in ratios:
            raise ReportError(f"two {kind} derate lines")
        derated_ns = number(derated, f"{kind} arrival")
        plain_ns = number(plain, f"{kind} arrival without derate")
        if plain_ns <= 0.0 or derated_ns <= 0.0:
            raise ReportError(f"{kind} arrival {derated_ns} and {plain_ns} ns: no path was timed")
        ratios[kind] = derated_ns / plain_ns
    missing = {"late", "early"} - set(ratios)
    if missing:
        raise ReportError(f"no {' or '.join(sorted(missing))} derate line in the timing report")
    return round(min(ratios["late"] - 1.0, 1.0 - ratios["early"]) * 100.0, 2)


def unannotated_drivers(text: str) -> int:
    """Drivers without parasitics that have loads.

    A driver with no load, such as an unused input or a dummy load of the
    clock tree, has no wire to extract and is not counted.
    """
    found = UNANNOTATED.findall(text)
    if len(found) != 2:
        raise ReportError("no parasitic annotation report in the timing report")
    listed = UNANNOTATED_DRIVER.findall(text)
    if len(listed) != sum(int(value) for value in found):
        raise ReportError(f"{sum(int(value) for value in found)} drivers without parasitics, "
                          f"{len(listed)} listed with their loads")
    loaded = [name for name, loads in listed if number(loads, f"loads of {name}") > 0]
    return len(loaded)


def design_size(text: str) -> tuple:
    """Cell count and cell area of the routed design, fillers and taps left out."""
    figures = {}
    for name, value in DESIGN.findall(text):
        figures[name] = number(value, f"design {name}")
    if set(figures) != {"cells", "area_um2"}:
        raise ReportError("no 'design cells' and 'design area_um2' lines in the timing report")
    if figures["cells"] <= 0 or figures["cells"] != int(figures["cells"]):
        raise ReportError(f"cell count {figures['cells']}")
    return int(figures["cells"]), figures["area_um2"]

# ------------------------------------------------------------------------------
# Detailed router
# ------------------------------------------------------------------------------


def route_violations(log_text: str, drc_text: str) -> int:
    """Violations left by the detailed router.

    The log's last count and the markers of the final DRC report must agree.
    """
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("no violation count in the detailed router's log")
    if "Complete detail routing" not in log_text:
        raise ReportError("the detailed router's log does not end its routing")
    final = int(counts[-1])
    markers = len(MARKER.findall(drc_text))
    if markers != final:
        raise ReportError(f"the router's log ends on {final} violations, its DRC report holds {markers}")
    return final


def antenna_violations(log_text: str) -> int:
    """Nets that break the antenna rule in the last check after detailed routing."""
    if "Complete detail routing" not in log_text:
        raise ReportError("the detailed router's log does not end its routing")
    after = log_text[log_text.rindex("Complete detail routing"):]
    counts = ANTENNA.findall(after)
    if not counts:
        raise ReportError("no antenna check after detailed routing in the router's log")
    return int(counts[-1])
