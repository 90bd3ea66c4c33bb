# ----------------------------------------------------------------------
# logic.py   figures of the calibration logic's self-checking bench
# ----------------------------------------------------------------------
import re

from ttd import readers

FIGURES = ("failures", "reset_x_outputs")
# case NAME PASS|MISS figures, and the reset test's line, test NAME PASS|MISS figures
RESULT = re.compile(r"^(case|test) (\S+) (PASS|MISS)\b")


def read_figures(text):
    """failures and reset_x_outputs from the bench's output, each printed once as a count."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=(.*)$", text, flags=re.MULTILINE)
        if not found:
            raise readers.ReaderError(f"{name} is not printed by the logic bench")
        if len(found) > 1:
            raise readers.ReaderError(f"{name} is printed {len(found)} times by the logic bench")
        value = found[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise readers.ReaderError(f"{name} = {value!r} is not a count")
        figures[name] = int(value)
    cases = [match for match in map(RESULT.match, text.splitlines()) if match and match.group(1) == "case"]
    if not cases:
        raise readers.ReaderError("the logic bench printed no case")
    missed = sum(match.group(3) == "MISS" for match in cases)
    if missed != figures["failures"]:
        raise readers.ReaderError(f"failures = {figures['failures']}, but {missed} cases printed MISS")
    return figures


def miss_lines(text):
    """The lines of cases and tests that missed."""
    return [line for line in text.splitlines() if (match := RESULT.match(line)) and match.group(3) == "MISS"]
