# ----------------------------------------------------------------------
# flow.py   readers of the OpenROAD flow's reports on ttd_cal
# ----------------------------------------------------------------------
import math
import re

from ttd.readers import ReaderError

CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns")

# a line of flow/report.tcl: "ttd_flow corner=slow setup_slack_ns=74.5676"
SLACK_LINE = re.compile(r"ttd_flow corner=(\S+) (\w+)=(\S+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."


def corner_slacks(text, corner):
    """Setup and hold slack (ns) that flow/report.tcl printed for one corner."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("ttd_flow"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReaderError(f"unparsed report line {line.strip()!r}")
        name, figure, value = match.groups()
        if name != corner:
            raise ReaderError(f"report of corner {corner} has a line of corner {name}")
        if figure not in FIGURES:
            raise ReaderError(f"unknown figure {figure!r} in the report of {corner}")
        if figure in found:
            raise ReaderError(f"{figure} printed twice in the report of {corner}")
        try:
            number = float(value)
        except ValueError:
            raise ReaderError(f"{figure} of {corner} is not a number: {value!r}") from None
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(number) or abs(number) > 1e6:
            raise ReaderError(f"{figure} of {corner} is {value}: no constrained path")
        found[figure] = number
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise ReaderError(f"report of {corner} has no {', '.join(missing)}")
    return found


def worst_slacks(reports):
    """The worst setup and hold slack over the corners, from {corner: report text}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise ReaderError(f"no timing report of corner {', '.join(missing)}")
    slacks = [corner_slacks(reports[corner], corner) for corner in CORNERS]
    return {figure: min(slack[figure] for slack in slacks) for figure in FIGURES}


def route_violations(text):
    """The detailed router's final violation count, from its log (5_2_route.log)."""
    counts = [(match.end(), int(match.group(1))) for match in VIOLATIONS.finditer(text)]
    if not counts:
        raise ReaderError("the detailed route log has no violation count")
    done = text.rfind(ROUTED)
    if done < 0:
        raise ReaderError("the detailed route log does not say it completed")
    before = [count for end, count in counts if end <= done]
    if not before:
        raise ReaderError("the detailed route log completed before any violation count")
    return before[-1]
