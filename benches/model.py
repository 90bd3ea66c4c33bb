#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py   Verilog-A channel model: fitted from block runs, against transistors
# ----------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, calibration, decks, metrics, model, readers  # noqa: E402

ROOT = Path.cwd()
MODELS = ("ttd_ap_model", "ttd_buf_model", "ttd_sf_model")
BUILT = ROOT / "build" / "models"


def compile_models():
    """Compile each Verilog-A model into build/models unless its .osdi is newer.

    The corners run at once, so each compiles to a name of its own and moves
    the result into place: two openvaf runs on one output truncate each other.
    """
    BUILT.mkdir(parents=True, exist_ok=True)
    for name in MODELS:
        source, target = ROOT / "models" / f"{name}.va", BUILT / f"{name}.osdi"
        if not source.is_file():
            raise bench.BenchError(f"{source} is missing")
        if target.is_file() and target.stat().st_mtime >= source.stat().st_mtime:
            continue
        own = BUILT / f".{name}.{os.getpid()}.osdi"
        result = subprocess.run(["openvaf", str(source), "-o", str(own)], capture_output=True, text=True)
        if result.returncode != 0 or not own.is_file():
            own.unlink(missing_ok=True)
            message = re.sub(r"\x1b\[[0-9;]*m", "", result.stderr or result.stdout).strip()
            raise bench.BenchError(f"openvaf failed on {source.name}: {message[-300:]}")
        os.replace(own, target)


def transistor_deck(header, netlist, code):
    """The mismatch bench's code sweep at codes 0 and 15 only, at this corner's calibrated code."""
    try:
        return decks.code_sweep(ROOT, header, netlist, code,
                                [("foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n", "foreach code 0 15\n")])
    except ValueError as error:
        raise bench.BenchError(str(error)) from None


CPU = {}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_name, text, work, timeout):
    """Run one deck in the run folder and keep its CPU time."""
    deck = work / deck_name
    deck.write_text(text)
    before = child_cpu()
    bench.run_ngspice(deck, work, timeout)
    CPU[deck.stem] = child_cpu() - before


def main():
    header, netlist, work, _ = bench.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    code = calibration.code_for(corner)
    started = time.time()
    compile_models()
    for raw in work.glob("*.raw"):
        raw.unlink()

    # blocks, with the wiring of an inner section of the drawn stage on the section
    wiring = model.section_wiring(model.subcircuit(netlist.read_text(), "ttd_stage8"))
    if not wiring:
        print("model: the netlist's ttd_stage8 has no capacitors, so the section runs without wiring",
              file=sys.stderr)
    (work / "model_wiring.inc").write_text("* wiring of section 4 of the drawn stage\n" + "\n".join(wiring) + "\n")
    blocks = decks.assemble(ROOT / "benches" / "model_blocks.sp", header, netlist, ROOT, bias_code=code)
    (work / "model_nodeset.inc").write_text("* none yet\n")
    run("model_op.sp", model.operating_point_deck(blocks), work, 600)
    (work / "model_nodeset.inc").write_text("* operating point of model_op.sp\n" +
                                            "\n".join(model.nodesets(work / "model_op.ic")) + "\n")
    run("model_blocks.sp", blocks, work, 1200)
    fits = model.fit_blocks(readers.read_raw(work / "model_section_ac.raw")[0],
                            readers.read_raw(work / "model_chain_ac.raw")[0],
                            readers.read_raw(work / "model_noise.raw"),
                            readers.read_raw(work / "model_tran.raw")[0])

    # the model channel
    (work / "model_params.inc").write_text(model.model_cards(fits, temp))
    run("model_channel.sp", (ROOT / "benches" / "model_channel.sp").read_text().replace("$ROOT", str(ROOT)),
        work, 300)
    freq, responses = model.model_responses(readers.read_raw(work / "model_ac.raw")[0])
    model_delay = model.delay15(freq, responses)
    model_gain0 = readers.gain_db(freq, responses[0], model.F0)
    model_gain15 = readers.gain_db(freq, responses[1], model.F0)
    noise_plot = readers.read_raw(work / "model_noise.raw")[0]
    model_noise = readers.rms_noise(readers.vector(noise_plot, "frequency").real,
                                    abs(readers.vector(noise_plot, "onoise_spectrum")), *model.BAND)

    # the transistor channel at the same code
    run("model_transistors.sp", transistor_deck(header, netlist, code), work, 1200)
    freq, responses = model.transistor_responses(readers.read_raw(work / "sweep.raw"))
    transistor_delay = model.delay15(freq, responses)
    transistor_gain0 = readers.gain_db(freq, responses[0], metrics.F0)
    transistor_gain15 = readers.gain_db(freq, responses[1], metrics.F0)

    error = model.delay_error_pct(model_delay, transistor_delay)
    dynamic_range = model.dynamic_range_db(10 ** (model_gain15 / 20), model_noise)
    print(f"bias_code = {code}")
    print(f"delay15_error_pct = {error:.4f}")
    print(f"dynamic_range_db = {dynamic_range:.3f}")
    print(f"model_delay15_ns = {1e9 * model_delay:.4f}")
    print(f"transistor_delay15_ns = {1e9 * transistor_delay:.4f}")
    print(f"model_gain0_db = {model_gain0:.4f}")
    print(f"transistor_gain0_db = {transistor_gain0:.4f}")
    print(f"model_gain15_db = {model_gain15:.4f}")
    print(f"transistor_gain15_db = {transistor_gain15:.4f}")
    print(f"model_noise_uvrms = {1e6 * model_noise:.3f}")
    for line in model.printed_parameters(fits):
        print(line)
    for name, seconds in CPU.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"bench_cpu_minutes = {child_cpu() / 60:.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    bench.run_main("model", main)
