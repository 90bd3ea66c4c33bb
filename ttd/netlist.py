# ----------------------------------------------------------------------
# netlist.py   flat list of the transistors under one instance
# ----------------------------------------------------------------------
import re

from ttd import readers

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def subcircuits(text):
    """Subcircuit bodies by name, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            current = cells.setdefault(fields[1].lower(), {"pins": pins, "body": []})
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["body"].append(fields)
    return cells


def transistors(cells, top, path="", nets=None):
    """(device path, gate net in its own cell, cell name) for every MOS under top."""
    if top not in cells:
        raise readers.ReaderError(f"no subcircuit {top}")
    found = []
    for fields in cells[top]["body"]:
        name = fields[0].lower()
        if not name.startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        model = positional[-1].lower()
        nodes = positional[:-1]
        if model in DEVICES:
            kind = model.rsplit("__", 1)[1]
            device = f"m.{path}{name}.msky130_fd_pr__{kind}"
            found.append((device, nodes[1].lower(), top))
        elif model in cells:
            found += transistors(cells, model, f"{path}{name}.")
        elif not re.match(r"sky130_fd_pr__", model):
            raise readers.ReaderError(f"{name} in {top} uses unknown subcircuit {model}")
    return found
