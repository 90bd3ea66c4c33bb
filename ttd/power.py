# ----------------------------------------------------------------------
# power.py   supply current of each block from an operating point
# ----------------------------------------------------------------------
import re
from pathlib import Path

from ttd import calibration, readers

# block of each device on the supply, from its instance path in the channel core
BLOCKS = calibration.SIGNAL_BLOCKS + (
    ("bias", r"^xcore\.xbias\."),
    ("dac", r"^xcore\.xdac\."),
    ("latch", r"^xcore\.xlatch\."),
    ("logic_boundary", r"^xcore\.xd[a-z0-9]+\."),
)

# The kit's MOS model fills only the drain current of savecurrents, and
# its sign differs between the device types. The supply is the highest net,
# so a device with one channel terminal on it carries its current out of the
# supply, and only the magnitude is taken. Gate and bulk currents are leakage.


def supply_terminals(listing, supply="vdd"):
    """Devices with one channel terminal on the supply net, from `listing e`: (path, kind)."""
    path = Path(listing)
    if not path.is_file():
        raise readers.ReaderError(f"{path}: no expanded listing")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.match(r"\s*\d+\s*:\s*(\S+)\s+(.*)$", line)
        if match is None:
            continue
        name, rest = match.group(1).lower(), match.group(2).split()
        if name.startswith("m."):
            if len(rest) < 5:
                raise readers.ReaderError(f"{path}:{number}: unparsed device line {line.strip()!r}")
            drain, source = rest[0].lower() == supply, rest[2].lower() == supply
            if drain != source:
                found.append((name[2:], "m"))
        elif name.startswith("r."):
            if len(rest) < 3:
                raise readers.ReaderError(f"{path}:{number}: unparsed device line {line.strip()!r}")
            if supply in (rest[0].lower(), rest[1].lower()):
                found.append((name[2:], "r"))
    if not found:
        raise readers.ReaderError(f"{path}: no device on net {supply}")
    return found


def supply_split(listing, op_raw, source="vdd", supply="vdd"):
    """Supply current of each block in uA, with the source's own total under 'total'."""
    plot = readers.read_raw(op_raw)[0]
    currents = {name: 0.0 for name, _ in BLOCKS}
    currents["other"] = 0.0
    for device, kind in supply_terminals(listing, supply):
        vector = f"i(@m.{device}[id])" if kind == "m" else f"i(@r.{device}[i])"
        currents[calibration.block_of(device, BLOCKS)] += abs(float(readers.vector(plot, vector)[0].real))
    total = -float(readers.vector(plot, f"i({source})")[0].real)

    # the devices must account for the whole supply current, or a kind of device was missed
    covered = sum(currents.values())
    if total <= 0 or abs(covered / total - 1) > 0.01:
        raise readers.ReaderError(f"devices on {supply} carry {covered:.4e} A of the source's {total:.4e} A")
    split = {block: 1e6 * value for block, value in currents.items()}
    split["total"] = 1e6 * total
    return split
