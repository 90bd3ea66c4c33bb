# ----------------------------------------------------------------------
# dac.py   span, steps and monotonicity of the dac transfer
# ----------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

from ttd import readers

CODES = 64
FILE = "dac_transfer.txt"


class DacError(readers.ReaderError):
    """A dac transfer file that is missing, garbled or short."""


def read_transfer(path):
    """Tail current of each code, codes 0 to 63 in order."""
    path = Path(path)
    if not path.is_file():
        raise DacError(f"{path}: no such transfer file")
    currents = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            code, current = int(fields[0]), float(fields[1])
        except (IndexError, ValueError) as error:
            raise DacError(f"{path}:{number}: unparsed line {line!r}") from error
        if code != len(currents):
            raise DacError(f"{path}:{number}: code {code} where {len(currents)} was expected")
        if not math.isfinite(current) or current <= 0:
            raise DacError(f"{path}:{number}: tail current {current:g} A is not positive")
        currents.append(current)
    if len(currents) != CODES:
        raise DacError(f"{path}: {len(currents)} codes, not {CODES}")
    return currents


def figures(currents):
    """Span, smallest and largest step in % of the current, and monotonicity."""
    if len(currents) != CODES:
        raise DacError(f"{len(currents)} codes, not {CODES}")
    steps = [100 * (upper / lower - 1) for lower, upper in zip(currents, currents[1:])]
    smallest = min(range(len(steps)), key=steps.__getitem__)
    largest = max(range(len(steps)), key=steps.__getitem__)
    return {
        "span": currents[-1] / currents[0],
        "step_min_pct": steps[smallest],
        "step_min_code": smallest,
        "step_max_pct": steps[largest],
        "step_max_code": largest,
        "monotonic": all(step > 0 for step in steps),
    }


def main():
    try:
        result = figures(read_transfer(Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE))
    except DacError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    print(f"dac_span = {result['span']:.4f}")
    print(f"dac_step_min_pct = {result['step_min_pct']:.4f}")
    print(f"dac_step_min_code = {result['step_min_code']}")
    print(f"dac_step_max_pct = {result['step_max_pct']:.4f}")
    print(f"dac_step_max_code = {result['step_max_code']}")
    print(f"dac_monotonic = {int(result['monotonic'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
