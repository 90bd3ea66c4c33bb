#!/usr/bin/env python3
# ----------------------------------------------------------------------
# reverse_order.py   THD and noise with the stages in order 1, 2, 4, 8
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, calibration, metrics  # noqa: E402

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


def run(name, pdk, code, reverse):
    """Run a bench deck at a given bias code, in the normal or the reverse order."""
    deck_text = (ROOT / "benches" / f"{name}.sp").read_text()
    core = (ROOT / "benches" / "channel_core.inc").read_text()
    if reverse:
        # the section hints name the stages of the normal order
        core = "\n".join(line for line in core.splitlines() if not (line.startswith(".nodeset") and ".xap" in line))
        channel = (ROOT / "cells" / "ttd_channel.spice").read_text()
        core = core.replace(".include $ROOT/cells/ttd_channel.spice",
                            ".include $ROOT/cells/ttd_channel.spice\n" + reversed_core(channel))
        core = core.replace(" ttd_core\n", " ttd_core_reverse\n")
        name = f"{name}_reverse"
    deck_text = deck_text.replace(".include $ROOT/benches/channel_core.inc", core).replace("$ROOT", str(ROOT))
    title, rest = deck_text.split("\n", 1)
    cells = "\n".join(f".include {ROOT / 'cells' / (leaf + '.spice')}" for leaf in LEAVES)
    rest = rest.replace("thd.raw", f"{name}.raw").replace("noise.raw", f"{name}.raw")
    rest = rest.replace("noise_total.raw", f"{name}_total.raw")
    deck = WORK / f"{name}.sp"
    deck.write_text(f"{title}\n{HEADER.format(pdk=pdk)}.param bias_code = {code}\n{cells}\n{rest}")
    bench_run(deck)
    return WORK / f"{name}.raw"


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

    # both orders at the typical calibrated code
    code = calibration.code_for("tt")
    print(f"bias_code = {code}")
    print(f"thd_dbc = {metrics.output_thd_dbc(run('thd', pdk, code, False)):.3f}")
    print(f"reverse_thd_dbc = {metrics.output_thd_dbc(run('thd', pdk, code, True)):.3f}")
    print(f"noise_uvrms = {metrics.output_noise_uvrms(run('noise', pdk, code, False)):.2f}")
    print(f"reverse_noise_uvrms = {metrics.output_noise_uvrms(run('noise', pdk, code, True)):.2f}")


if __name__ == "__main__":
    main()
