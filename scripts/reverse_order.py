#!/usr/bin/env python3
# ----------------------------------------------------------------------
# reverse_order.py   THD and noise with the stages in order 1, 2, 4, 8
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, metrics  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "reverse_order"
LEAVES = ("ttd_ap", "ttd_spdt", "ttd_buf", "ttd_sf", "ttd_bias", "ttd_dac", "ttd_latch", "ttd_digif")
HEADER = """.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
"""


def reversed_core(text):
    """ttd_core with the stage instances in order 1, 2, 4, 8 and the latch on the last stage."""
    core = re.search(r"^\.subckt ttd_core\b.*?^\.ends ttd_core\s*$", text, re.MULTILINE | re.DOTALL).group(0)
    swaps = {"ttd_stage8": "ttd_stageA", "ttd_stage1": "ttd_stage8", "ttd_stageA": "ttd_stage1",
             "sel3 vcm": "selA vcm", "sel0 vcm": "sel3 vcm", "selA vcm": "sel0 vcm",
             "ttd_stage4": "ttd_stageB", "ttd_stage2": "ttd_stage4", "ttd_stageB": "ttd_stage2",
             "sel2 vcm": "selB vcm", "sel1 vcm": "sel2 vcm", "selB vcm": "sel1 vcm"}
    for old, new in swaps.items():
        core = core.replace(old, new)
    core = core.replace("xlatch l1p  l1n", "xlatch l7p  l7n")
    return core.replace("ttd_core", "ttd_core_reverse")


def fixed_code(code):
    """Control lines that apply one bias code, in place of the search."""
    lines = ["op", "let vsupply = v(vdd)", 'set vs = "$&vsupply"']
    for bit in range(5, -1, -1):
        lines.append(f"alter vbb{bit} dc = {'$vs' if (code >> bit) & 1 else '0'}")
    lines.append(f'echo "bias_code = {code}"')
    return "\n".join(lines) + "\n"


def run(name, pdk, code=None):
    """Run a bench deck, in the reverse order at a given bias code when one is given."""
    deck_text = (ROOT / "benches" / f"{name}.sp").read_text()
    search = ".include $ROOT/benches/bias_search.inc"
    if code is not None:
        channel = (ROOT / "cells" / "ttd_channel.spice").read_text()
        deck_text = deck_text.replace(".include $ROOT/cells/ttd_channel.spice",
                                      ".include $ROOT/cells/ttd_channel.spice\n" + reversed_core(channel))
        deck_text = deck_text.replace("ttd_core\n", "ttd_core_reverse\n").replace(search, fixed_code(code))
        name = f"{name}_reverse"
    else:
        deck_text = deck_text.replace(search, (ROOT / "benches" / "bias_search.inc").read_text())
    deck_text = deck_text.replace("$ROOT", str(ROOT))
    title, rest = deck_text.split("\n", 1)
    cells = "\n".join(f".include {ROOT / 'cells' / (leaf + '.spice')}" for leaf in LEAVES)
    rest = rest.replace("thd.raw", f"{name}.raw").replace("noise.raw", f"{name}.raw")
    deck = WORK / f"{name}.sp"
    deck.write_text(f"{title}\n{HEADER.format(pdk=pdk)}{cells}\n{rest}")
    log = bench_run(deck)
    found = re.search(r"^bias_code = (\d+)", log, re.MULTILINE)
    if found is None:
        sys.exit(f"reverse_order: {deck.name} printed no bias code")
    return int(found.group(1)), WORK / f"{name}.raw"


def bench_run(deck):
    try:
        return bench.run_ngspice(deck, WORK, 3000)
    except bench.BenchError as error:
        sys.exit(f"reverse_order: {error}")


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("reverse_order: PDK_ROOT is not set")
    WORK.mkdir(parents=True, exist_ok=True)

    # the normal order finds the code, and the reverse order runs at the same code
    code, raw = run("thd", pdk)
    print(f"bias_code = {code}")
    print(f"thd_dbc = {metrics.output_thd_dbc(raw):.3f}")
    _, raw = run("thd", pdk, code)
    print(f"reverse_thd_dbc = {metrics.output_thd_dbc(raw):.3f}")
    _, raw = run("noise", pdk)
    print(f"noise_uvrms = {metrics.output_noise_uvrms(raw):.2f}")
    _, raw = run("noise", pdk, code)
    print(f"reverse_noise_uvrms = {metrics.output_noise_uvrms(raw):.2f}")


if __name__ == "__main__":
    main()
