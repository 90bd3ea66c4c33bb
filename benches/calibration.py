#!/usr/bin/env python3
# ----------------------------------------------------------------------
# calibration.py   calibration and code delays in one mismatch draw
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, metrics, readers, transient  # noqa: E402

ROOT = Path.cwd()
COSIM = ROOT / "build" / "ttd_cal_cosim.vvp"

# After calibration the codes 0, 8, 4, 2 and 1 are held in turn. The stages are
# separated by buffers, so a code's delay is the sum of its stages' delays.
FIRST = 8.8e-6
STEP = 0.9e-6
SETTLE = 0.5e-6
CODES = (0, 8, 4, 2, 1)
STOP = FIRST + STEP * len(CODES)


def pass_codes(plot, vdd):
    """Codes of the two search passes, from the last trial of each and the latch decision on it."""
    time = readers.vector(plot, "time")
    swap = readers.vector(plot, "v(xch.swap_l)")
    decision = readers.vector(plot, "v(xch.dec_l)")
    _, done = transient.calibration_times(plot, vdd)
    swapped = transient.crossing(time, swap, vdd / 2)
    if swapped is None:
        raise readers.ReaderError("the second pass never started (swap never rose)")
    codes = []
    for end, invert in ((swapped, False), (done, True)):
        at = end - 5e-9
        trial = transient.bias_code_at(plot, vdd, at)
        keep = decision[int(np.searchsorted(time, at))] > vdd / 2
        codes.append((trial & ~1) | int(keep != invert))
    return codes


def main():
    header, netlist, work, vdd = bench.environment()
    if not COSIM.is_file():
        raise bench.BenchError(f"{COSIM} is missing; run make build")
    schedule = [(FIRST + STEP * index, code) for index, code in enumerate(CODES)]
    deck = work / "transient.sp"
    deck.write_text(transient.deck(header, netlist, ROOT, COSIM, vdd, schedule, STOP,
                                   saves=("v(xch.swap_l)", "v(xch.dec_l)")))
    bench.run_ngspice(deck, work, 3600)
    plot = readers.read_raw(work / "transient.raw")[0]

    _, done = transient.calibration_times(plot, vdd)
    if done > FIRST - 0.2e-6:
        raise bench.BenchError(f"calibration finished at {done * 1e6:.2f} us, after the first code")
    first, second = pass_codes(plot, vdd)
    applied = transient.bias_code_at(plot, vdd)

    windows = {code: transient.window_delay(plot, start + SETTLE, start + STEP) for start, code in schedule}
    stages = {code: readers.nearest_branch((windows[code] - windows[0]) % transient.PERIOD,
                                           transient.PERIOD, code * metrics.UNIT_DELAY)
              for code in (8, 4, 2, 1)}
    errors = [sum(stages[bit] for bit in (8, 4, 2, 1) if code & bit) - code * metrics.UNIT_DELAY
              for code in range(metrics.CODES)]
    worst, worst_code = readers.worst(errors)

    print(f"first_pass_code = {first}")
    print(f"second_pass_code = {second}")
    print(f"applied_code = {applied}")
    for code in (8, 4, 2, 1):
        print(f"stage{code}_delay_ns = {1e9 * stages[code]:.4f}")
    print(f"worst_code = {worst_code}")
    print(f"calibrated_delay_error_ns = {1e9 * worst:.4f}")


if __name__ == "__main__":
    bench.run_main("calibration", main)
