# ----------------------------------------------------------------------
# loops.py   loop breaking and Middlebrook loop gain
# ----------------------------------------------------------------------
import math
import re

import numpy as np

from ttd import readers


def subckt_text(netlist, cell):
    """Text of one .subckt block of a netlist."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", netlist,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise readers.ReaderError(f"no subcircuit {cell} in the netlist")
    return match.group(0)


def broken_copy(text, cell, name, gates, extra_pins):
    """Copy of a cell whose listed devices take their gate from another net.

    gates maps a device name to the net its gate moves to. The copy is named name
    and gains extra_pins at the end of its pin list.
    """
    lines = text.splitlines()
    head = lines[0].split()
    if head[1].lower() != cell.lower():
        raise readers.ReaderError(f"{cell} is not the subcircuit given")
    pins = [field for field in head[2:] if "=" not in field]
    params = [field for field in head[2:] if "=" in field]
    lines[0] = " ".join([head[0], name] + pins + list(extra_pins) + params)
    moved = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() in gates:
            if len(fields) < 5:
                raise readers.ReaderError(f"device {fields[0]} has too few terminals")
            fields[2] = gates[fields[0].lower()]
            lines[index] = " ".join(fields)
            moved.add(fields[0].lower())
    missing = set(gates) - moved
    if missing:
        raise readers.ReaderError(f"devices {sorted(missing)} not found in {cell}")
    lines[-1] = f".ends {name}"
    return "\n".join(lines) + "\n"


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T|."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise readers.ReaderError("loop gain is below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise readers.ReaderError("loop gain never falls below one in the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 2:
        raise readers.ReaderError("loop gain is not positive at low frequency (positive feedback)")
    log_f = np.interp(0.0, [-math.log(magnitude[k - 1]), -math.log(magnitude[k])],
                      [math.log(freq[k - 1]), math.log(freq[k])])
    crossing_phase = np.interp(log_f, np.log(freq), phase)
    return 180.0 + math.degrees(crossing_phase)
