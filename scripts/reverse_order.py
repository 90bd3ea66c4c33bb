#!/usr/bin/env python3
# ----------------------------------------------------------------------
# reverse_order.py   THD and noise with the stages in order 1, 2, 4, 8
# ----------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import readers  # noqa: E402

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


def run(bench, pdk):
    deck_text = (ROOT / "benches" / f"{bench}.sp").read_text()
    channel = (ROOT / "cells" / "ttd_channel.spice").read_text()
    deck_text = deck_text.replace(".include $ROOT/cells/ttd_channel.spice",
                                  ".include $ROOT/cells/ttd_channel.spice\n" + reversed_core(channel))
    deck_text = deck_text.replace("$ROOT", str(ROOT)).replace("ttd_core\n", "ttd_core_reverse\n")
    # the search still watches the 8-unit stage, which now sits last
    deck_text = deck_text.replace(".include " + str(ROOT / "benches" / "bias_search.inc"),
                                  (ROOT / "benches" / "bias_search.inc").read_text()
                                  .replace("xcore.l1p", "xcore.l7p").replace("xcore.l1n", "xcore.l7n"))
    title, rest = deck_text.split("\n", 1)
    cells = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in LEAVES)
    deck = WORK / f"{bench}.sp"
    deck.write_text(f"{title}\n{HEADER.format(pdk=pdk)}{cells}\n{rest}")
    with open(deck.with_suffix(".log"), "w") as log:
        subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, stdout=log, stderr=subprocess.STDOUT, check=True)


def main():
    import os
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("reverse_order: PDK_ROOT is not set")
    WORK.mkdir(parents=True, exist_ok=True)
    run("thd", pdk)
    plot = readers.read_raw(WORK / "thd.raw")[0]
    output = readers.vector(plot, "v(outp)") - readers.vector(plot, "v(outn)")
    print(f"reverse_thd_dbc = {readers.thd_dbc(readers.vector(plot, 'time'), output, 5e6, 1.2e-6, 10):.3f}")
    run("noise", pdk)
    plot = readers.read_raw(WORK / "noise.raw")[0]
    density = abs(readers.vector(plot, "onoise_spectrum"))
    print(f"reverse_noise_uvrms = {1e6 * readers.rms_noise(readers.vector(plot, 'frequency').real, density, 1e6, 10e6):.2f}")


if __name__ == "__main__":
    main()
