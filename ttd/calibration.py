# ----------------------------------------------------------------------
# calibration.py   calibrated bias codes and noise breakdown
# ----------------------------------------------------------------------
import math
import re
from pathlib import Path

from ttd import readers

CODES_FILE = Path(__file__).resolve().parents[1] / "benches" / "calibrated_codes.txt"

# block of each device of the signal path, from its instance path in the
# channel core; a stage's sections and switches count together, because the
# drawn stage is flat
SIGNAL_BLOCKS = (
    ("s8", r"^xcore\.xs8\."),
    ("s4", r"^xcore\.xs4\."),
    ("s2", r"^xcore\.xs2\."),
    ("s1", r"^xcore\.xs1\."),
    ("b0", r"^xcore\.xb0\."),
    ("b1", r"^xcore\.xb1\."),
    ("b2", r"^xcore\.xb2\."),
    ("b3", r"^xcore\.xb3\."),
    ("followers", r"^xcore\.xsf\."),
)

# noise sources by block; the reference and the DAC count together
BLOCKS = SIGNAL_BLOCKS + (("bias", r"^xcore\.x(bias|dac)\."),)


def block_of(path, blocks=BLOCKS):
    """Block name of an instance path, or 'other'."""
    return next((block for block, pattern in blocks if re.match(pattern, path)), "other")


def read_codes(path=CODES_FILE):
    """Corner name to calibrated bias code, from the generated file."""
    path = Path(path)
    if not path.is_file():
        raise readers.ReaderError(f"{path}: no calibrated-code file")
    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or not fields[1].isdigit():
            raise readers.ReaderError(f"{path}:{number}: unparsed line {line!r}")
        code = int(fields[1])
        if code > 63:
            raise readers.ReaderError(f"{path}:{number}: code {code} is outside 0..63")
        if fields[0] in codes:
            raise readers.ReaderError(f"{path}:{number}: corner {fields[0]} given twice")
        codes[fields[0]] = code
    if not codes:
        raise readers.ReaderError(f"{path}: no code in the file")
    return codes


def code_for(corner, path=CODES_FILE):
    codes = read_codes(path)
    if corner not in codes:
        raise readers.ReaderError(f"{path}: no calibrated code for corner {corner}")
    return codes[corner]


def device_path(name):
    """Instance path of a device's integrated noise vector, or None for a total or a sub-source."""
    match = re.fullmatch(r"onoise_total\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+", name)
    if match is None:
        match = re.fullmatch(r"onoise_total_r\.(.+)\.r[a-z]+", name)
    return match.group(1) if match else None


def noise_breakdown(plot):
    """rms output noise of each block from the integrated noise plot, in uV."""
    # ngspice's raw writer wraps these names in v()
    values = {re.sub(r"^v\((.*)\)$", r"\1", name): plot[name] for name in plot["names"]}
    if "onoise_total" not in values:
        raise readers.ReaderError("the integrated noise plot has no onoise_total")
    total = float(abs(values["onoise_total"][0]))
    power = {name: 0.0 for name, _ in BLOCKS}
    power["other"] = 0.0
    for name, value in values.items():
        path = device_path(name)
        if path is None:
            continue
        power[block_of(path)] += float(abs(value[0])) ** 2

    # The blocks must account for the whole, or a kind of device was missed.
    covered = math.sqrt(sum(power.values()))
    if total <= 0 or abs(covered / total - 1) > 0.02:
        raise readers.ReaderError(f"device contributions give {covered:.3e} V of {total:.3e} V rms")
    breakdown = {block: 1e6 * math.sqrt(value) for block, value in power.items()}
    breakdown["total"] = 1e6 * total
    return breakdown
