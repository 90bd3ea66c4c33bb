#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stability.py   phase margins of the section and buffer loops
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, decks, loops, readers  # noqa: E402

BIAS_ENDS = (0, 63)

# Each loop opens at the gates of the devices it names. The return side keeps
# the original net and the forward side gets a new one; both become pins.
LOOPS = {
    "section_cmfb": {
        "cell": "ttd_ap",
        "gates": {f"{trim}_{finger}": "vpbf" for trim in ("xk1a", "xk1b", "xk2a", "xk2b") for finger in range(4)},
        "pins": ["vpb", "vpbf"], "break": [("rp", "fp", 1)],
    },
    "buffer": {
        "cell": "ttd_buf", "gates": {"xf1": "fbn", "xf2": "fbp"},
        "pins": ["fbp", "fbn"], "break": [("bop", "fbp", 0.5), ("bon", "fbn", -0.5)],
    },
    "buffer_cmfb": {
        "cell": "ttd_buf", "gates": {"xl1": "yf", "xl2": "yf"},
        "pins": ["y", "yf"], "break": [("rp", "fp", 1)],
    },
}


def fail(message):
    print(f"stability: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------
# test circuits around each opened copy
# ----------------------------------------------------------------------
def reference_lines(code, vdd):
    lines = ["xbias iref vbias vcm vdd vss ttd_bias",
             "xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac",
             "cw_vtune vtune vss 6p"]
    for name, bit in zip(("b5", "b4", "b3", "b2", "b1", "b0"), decks.bits(code, 6)):
        lines.append(f"v{name} {name} vss {vdd * bit:g}")
    # vtune is close to linear in the code, because the dac is exponential
    lines.append(f".nodeset v(vtune)={0.62 + 0.0035 * code:.4f} v(iref)={vdd - 1.17:.4f}")
    lines.append(f".nodeset v(xbias.ncore)={vdd - 0.8:.4f} v(xbias.pcore)={vdd - 1.28:.4f} v(xbias.pleg)={vdd - 1.15:.4f}")
    return "\n".join(lines)


def section_circuit():
    return """* driven from a section, loaded by a section
vip  ip  vss dc 1.25
vin  in  vss dc 1.25
xa   ip  in  ap  an  vcm vtune vdd vss ttd_ap
xdut ap  an  op  on  vcm vtune vdd vss rp fp ttd_ap_open
xb   op  on  bp  bn  vcm vtune vdd vss ttd_ap"""


def buffer_circuit(gain, pins):
    common_mode = 1.2 if gain < 1 else 1.25
    return f"""* driven through 1 kOhm a side, loaded by a stage input
vip  sp  vss dc {common_mode}
vin  sn  vss dc {common_mode}
rip  sp  ip  1k
rin  sn  in  1k
xdut ip  in  bop bon vss vcm vbias vdd vss {pins} ttd_buf_open g={gain}
xs   bop bon op  on  vss vcm vtune vdd vss ttd_stage8"""


def loop_deck(header, netlist_path, root, vdd, code, name, circuit, raw):
    spec = LOOPS[name]
    netlist = netlist_path.read_text()
    opened = loops.broken_copy(loops.subckt_text(netlist, spec["cell"]), spec["cell"],
                               spec["cell"] + "_open", spec["gates"], spec["pins"])
    injection = []
    for index, (ret, fwd, weight) in enumerate(spec["break"]):
        injection.append(f"vz{index} {fwd} {ret} dc 0 ac {weight}")
        injection.append(f"iz{index} vss {ret} dc 0 ac 0")
    (ret0, fwd0, _), = spec["break"][:1]
    if len(spec["break"]) == 2:
        (ret1, fwd1, _) = spec["break"][1]
        forward, back = f"(v({fwd0}) - v({fwd1}))", f"(v({ret0}) - v({ret1}))"
        into_return = "((0.5 + i(vz0)) - (-0.5 + i(vz1)))"
        into_forward = "((-i(vz0)) - (-i(vz1)))"
        current_on = ["alter iz0 ac = 0.5", "alter iz1 ac = -0.5", "alter vz0 ac = 0", "alter vz1 ac = 0"]
    else:
        forward, back = f"v({fwd0})", f"v({ret0})"
        into_return, into_forward = "(1 + i(vz0))", "(-i(vz0))"
        current_on = ["alter iz0 ac = 1", "alter vz0 ac = 0"]
    current = "\n".join(current_on)
    return f"""* {name} loop at bias code {code}
.include {header}
.include {netlist_path}
{decks.upper_levels(root)}
{opened}
vdd  vdd 0   {vdd:g}
vss  vss 0   0
{reference_lines(code, vdd)}
{circuit}

* injection at the break
{chr(10).join(injection)}

.control
set num_threads=1
* KLU halves the operating-point time against the default SPARSE (not for .noise)
option klu
op
ac dec 40 1e3 1e10
let tv = -{back}/{forward}
{current}
ac dec 40 1e3 1e10
let ti = {into_return}/{into_forward}
let tvr = real(ac1.tv)
let tvi = imag(ac1.tv)
let tir = real(ti)
let tii = imag(ti)
wrdata {raw} tvr tvi tir tii
.endc
.end
"""


def margin_from(path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if table.ndim != 2 or table.shape[1] != 8:
        fail(f"{path} does not hold four vectors")
    tv = table[:, 1] + 1j * table[:, 3]
    ti = table[:, 5] + 1j * table[:, 7]
    try:
        return loops.phase_margin(table[:, 0], loops.middlebrook(tv, ti))
    except readers.ReaderError as error:
        fail(f"{path}: {error}")


def main():
    header, netlist, work, vdd = bench.environment()
    root = Path.cwd()

    cases = []
    for code in BIAS_ENDS:
        cases.append(("section_cmfb", f"code{code}", code, section_circuit()))
        for gain, label in ((0.5, "b0"), (1, "b1")):
            cases.append(("buffer", f"{label}_code{code}", code, buffer_circuit(gain, "fbp fbn")))
            cases.append(("buffer_cmfb", f"{label}_code{code}", code, buffer_circuit(gain, "rp fp")))

    worst = {}
    for name, label, code, circuit in cases:
        stem = f"{name}_{label}"
        deck = work / f"{stem}.sp"
        deck.write_text(loop_deck(header, netlist, root, vdd, code, name, circuit, f"{stem}.txt"))
        bench.run_ngspice(deck, work, 1200)
        margin = margin_from(work / f"{stem}.txt")
        print(f"{stem}_pm_deg = {margin:.2f}")
        worst[name] = min(margin, worst.get(name, margin))
    for name, margin in worst.items():
        print(f"{name}_pm_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, readers.ReaderError) as error:
        fail(str(error))
