#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py   self-checking bench of ttd_cal around the channel model
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, logic  # noqa: E402

ROOT = Path.cwd()
# the bench first, so that its timescale holds for the RTL too
SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "rtl" / "ttd_cal.sv"]
TIMEOUT = 300


def run(command, work, what):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise bench.BenchError(f"{what} took over {TIMEOUT} s") from None
    log = work / f"{what}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        # the first error line names the cause; else the last words before the stop
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        errors = [line for line in lines if re.search(r"^(fatal|error)\b|\berror:|syntax error", line, flags=re.IGNORECASE)]
        message = (errors or lines[-1:] or ["no message"])[0]
        raise bench.BenchError(f"{what} failed (exit {result.returncode}): {message}; see {log}")
    return result.stdout


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise bench.BenchError("SIGNOFF_DIR is not set; run under signoff")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise bench.BenchError(f"{tool} is not on the path")
    for source in SOURCES:
        if not source.is_file():
            raise bench.BenchError(f"{source} is missing")
    binary = work / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES], work, "iverilog")
    text = run(["vvp", "-n", str(binary)], work, "vvp")
    figures = logic.read_figures(text)
    for line in logic.miss_lines(text):
        print(line, file=sys.stderr)
    for name in logic.FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    bench.run_main("logic", main)
