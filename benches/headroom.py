#!/usr/bin/env python3
# ----------------------------------------------------------------------
# headroom.py   Vds above Vdsat of every current source in the core
# ----------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, decks, netlist  # noqa: E402

ROOT = Path.cwd()
# gates of current sources and cascodes: the bias nets of each cell
BIAS_GATES = {"vtune", "vbias", "vpb", "vcasn", "vcasp", "y", "iref", "pcore", "ncore"}
# the calibration tone at its peaks, 400 mVpp differential at the pins
PEAKS = ((1.3, 1.1), (1.1, 1.3))
# the highest code draws the most current, so it leaves the least headroom
BIAS_CODE = 63


def fail(message):
    print(f"headroom: {message}", file=sys.stderr)
    sys.exit(1)


def deck_text(header, netlist_path, devices):
    body = decks.assemble(ROOT / "benches" / "noise.sp", header, netlist_path, ROOT, bias_code=BIAS_CODE)
    body = body.split(".control", 1)[0].replace(".options sparse\n", "")
    core = (ROOT / "benches" / "channel_core.inc").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(f".include {ROOT}/benches/channel_core.inc", core)
    lines = [body, ".control", "set num_threads=1"]
    for index, (plus, minus) in enumerate(PEAKS):
        lines += [f"alter vsp dc = {plus}", f"alter vsn dc = {minus}", "op", f"echo \"peak {index}\""]
        lines += [f"print @{device}[vds] @{device}[vdsat]" for device in devices]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header, netlist_path, work, _ = bench.environment()
    except bench.BenchError as error:
        fail(str(error))

    text = netlist_path.read_text() + (ROOT / "cells" / "ttd_channel.spice").read_text()
    for stage in decks.STAGES:
        text += (ROOT / "cells" / f"{stage}.spice").read_text()
    found = netlist.transistors(netlist.subcircuits(text), "ttd_core", "xcore.")
    sources = [(device, cell) for device, gate, cell in found if gate in BIAS_GATES]
    if not sources:
        fail("no current source found in ttd_core")

    deck = work / "headroom.sp"
    deck.write_text(deck_text(header, netlist_path, [device for device, _ in sources]))
    # notes go to stderr and can land inside a printed line, so the streams stay apart
    log = work / "headroom.log"
    with open(log, "w") as stream, open(work / "headroom.err", "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=stream, stderr=errors)
    output = log.read_text(errors="replace")
    messages = output + (work / "headroom.err").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^error", messages, re.MULTILINE | re.IGNORECASE):
        fail(f"ngspice failed, see {log}")

    values = {}
    for match in re.finditer(r"^(@\S+)\[(vds|vdsat)\] = (\S+)", output, re.MULTILINE):
        values.setdefault(match.group(1)[1:], {}).setdefault(match.group(2), []).append(float(match.group(3)))
    margins = []
    for device, cell in sources:
        entry = values.get(device)
        if not entry or len(entry.get("vds", [])) != 2 or len(entry.get("vdsat", [])) != 2:
            fail(f"no operating point printed for {device}")
        worst = min(abs(vds) - abs(vdsat) for vds, vdsat in zip(entry["vds"], entry["vdsat"]))
        margins.append((worst, device, cell))
    margins.sort()
    with open(work / "headroom_report.txt", "w") as report:
        for worst, device, cell in margins:
            report.write(f"{1e3 * worst:8.1f} mV  {cell:10s} {device}\n")
    short = [entry for entry in margins if entry[0] < 0.05]
    print(f"bias_code = {BIAS_CODE}")
    print(f"headroom_sources = {len(margins)}")
    print(f"headroom_min_mv = {1e3 * margins[0][0]:.1f}")
    print(f"headroom_short_count = {len(short)}")
    for worst, device, cell in short[:10]:
        print(f"# short: {1e3 * worst:.1f} mV {cell} {device}")


if __name__ == "__main__":
    main()
