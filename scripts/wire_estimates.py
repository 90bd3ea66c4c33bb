#!/usr/bin/env python3
# ----------------------------------------------------------------------
# wire_estimates.py   undrawn stages' wire loads from the drawn stage
# ----------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ttd_stage8.spice"
STAGES = {4: "ttd_stage4", 2: "ttd_stage2", 1: "ttd_stage1"}
SAMPLE = 4
RAILS = {"vss", "vdd", "vcm", "vtune"}
STAGE_NETS = ("rp", "rn", "selb")
LEAST = 1e-15
BEGIN = "* wire loads, generated"
END = "* end of generated wire loads"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if match is None:
        sys.exit(f"wire_estimates: unparsed capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2)[:1].lower(), 1.0)


def capacitors(path):
    if not path.is_file():
        sys.exit(f"wire_estimates: {path} is missing; run signoff extract signoff/ttd_stage8.toml ttd_stage8")
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC":
            if len(fields) < 4:
                sys.exit(f"wire_estimates: unparsed line {line!r}")
            found.append((fields[1], fields[2], value(fields[3])))
    if not found:
        sys.exit(f"wire_estimates: no capacitor in {path}")
    return found


def role(net):
    """A net of the sample section as a role, or None when it belongs elsewhere."""
    if net in RAILS:
        return net
    if net in (f"dp{SAMPLE}", f"dn{SAMPLE}"):
        return "out" + net[1]
    if net in (f"dp{SAMPLE - 1}", f"dn{SAMPLE - 1}"):
        return "in" + net[1]
    if net.startswith(f"xap{SAMPLE}_"):
        return "." + net[len(f"xap{SAMPLE}_"):]
    return None


def section_loads(found):
    """Capacitance between roles, for every capacitor that touches the sample section."""
    loads = defaultdict(float)
    for first, second, farads in found:
        roles = [role(first), role(second)]
        if not any(name and (name.startswith(("out", ".")))for name in roles):
            continue
        roles = [name if name else "vss" for name in roles]
        if roles[0] == roles[1]:
            continue
        loads[tuple(sorted(roles))] += farads
    return loads


def node(name, index):
    if name in RAILS:
        return name
    if name.startswith("out"):
        return f"d{name[-1]}{index}"
    if name.startswith("in"):
        return f"d{name[-1]}{index - 1}"
    return f"xap{index}{name}"


def stage_block(count, loads, stage_totals):
    lines = [BEGIN + " by scripts/wire_estimates.py from the extraction of ttd_stage8; do not edit"]
    for index in range(1, count + 1):
        number = 0
        for (first, second), farads in sorted(loads.items()):
            if farads < LEAST:
                continue
            number += 1
            lines.append(f"cw{index}_{number:<3d} {node(first, index):12s} {node(second, index):12s} "
                         f"{farads * 1e15:.1f}f")
    for net in STAGE_NETS:
        lines.append(f"cw_{net:<6s} {net:12s} {'vss':12s} {stage_totals[net] * count / 8 * 1e15:.1f}f")
    lines.append(END)
    return "\n".join(lines)


def main():
    found = capacitors(EXTRACTED)
    loads = section_loads(found)
    totals = defaultdict(float)
    for first, second, farads in found:
        totals[first] += farads
        totals[second] += farads
    for count, name in STAGES.items():
        path = ROOT / "cells" / f"{name}.spice"
        text = path.read_text()
        block = stage_block(count, loads, totals)
        if BEGIN in text:
            text = re.sub(re.escape(BEGIN) + r".*?" + re.escape(END), lambda _: block, text, flags=re.DOTALL)
        else:
            text = text.replace(f".ends {name}", block + f"\n.ends {name}")
        path.write_text(text)
        print(f"{path.relative_to(ROOT)}: {sum(1 for line in block.splitlines() if line.startswith('cw'))} capacitors")


if __name__ == "__main__":
    main()
