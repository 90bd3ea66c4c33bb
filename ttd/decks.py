# ----------------------------------------------------------------------
# decks.py   deck text shared by the channel benches
# ----------------------------------------------------------------------
from pathlib import Path

# the 8-unit stage comes from the sign-off netlist, extracted from its layout
STAGES = ("ttd_stage4", "ttd_stage2", "ttd_stage1")
LOAD_SIDE = "w=31.6 l=31.6"


def upper_levels(root):
    """Include lines for the undrawn stages and the top, which the sign-off netlist leaves out."""
    cells = Path(root) / "cells"
    names = list(STAGES) + ["ttd_channel"]
    return "\n".join(f".include {cells / (name + '.spice')}" for name in names)


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> shift) & 1 for shift in reversed(range(width))]


def source_and_load():
    return """\
* tone source, 1 kOhm a side
rsp   sp   inp  1k
rsn   sn   inn  1k

* sampling capacitors
xclp  outp vss  sky130_fd_pr__cap_mim_m3_1 {load}
xcln  outn vss  sky130_fd_pr__cap_mim_m3_1 {load}
vss   vss  0    0
""".format(load=LOAD_SIDE)


def assemble(template, header, netlist, root, **params):
    """A command bench's deck: the template with the sign-off header, netlist and parameters."""
    text = Path(template).read_text().replace("$ROOT", str(root))
    title, rest = text.split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + rest


def code_sweep(root, header, netlist, code, changes):
    """The mismatch bench's code sweep at a bias code, with its lines changed as (old, new) pairs."""
    root = Path(root)
    text = assemble(root / "benches" / "mismatch.sp", header, netlist, root, typical_code=code)
    for old, new in [(f".include {root}/benches/typical_code.spice\n", "")] + list(changes):
        if old not in text:
            raise ValueError(f"benches/mismatch.sp has no line {old.strip()!r} to replace")
        text = text.replace(old, new)
    return text
