#!/usr/bin/env python3
# ----------------------------------------------------------------------
# channel.py   whole channel: calibration, transients, code sweep
# ----------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, calibration, decks, metrics, readers, transient  # noqa: E402

ROOT = Path.cwd()
PERIOD = transient.PERIOD
CODE0_WINDOW = (9.6e-6, 10.8e-6)
CODE15_AT = 10.8e-6
CODE15_WINDOW = (11.6e-6, 12.8e-6)
STOP = 12.8e-6
COSIM = ROOT / "build" / "ttd_cal_cosim.vvp"


# ----------------------------------------------------------------------
# calibration and transients
# ----------------------------------------------------------------------
def transient_figures(plot, vdd):
    released, done = transient.calibration_times(plot, vdd)
    if done > CODE0_WINDOW[0] - 0.4e-6:
        raise bench.BenchError(f"calibration finished at {done * 1e6:.2f} us, too late for the code-0 window")
    delay0 = transient.window_delay(plot, *CODE0_WINDOW)
    delay15 = transient.window_delay(plot, *CODE15_WINDOW)
    time_axis = readers.vector(plot, "time")
    window = (time_axis >= CODE0_WINDOW[0]) & (time_axis <= CODE0_WINDOW[1])
    supply = -readers.vector(plot, "i(vdd)")
    power = vdd * np.trapezoid(supply[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    return {"cal_time_us": 1e6 * (done - released), "calibrated_code": transient.bias_code_at(plot, vdd),
            "tran_relative": (delay15 - delay0) % PERIOD, "power_mw": 1e3 * power}


# ----------------------------------------------------------------------
# code sweep at the calibrated code
# ----------------------------------------------------------------------
def sweep_deck(header, netlist, code):
    """The mismatch bench's code sweep at this run's calibrated code, 30 points a decade."""
    try:
        return decks.code_sweep(ROOT, header, netlist, code, [("set points = 10\n", "set points = 30\n")])
    except ValueError as error:
        raise bench.BenchError(str(error)) from None


def main():
    header, netlist, work, vdd = bench.environment()
    if not COSIM.is_file():
        raise bench.BenchError(f"{COSIM} is missing; run make build")
    started = time.time()

    deck = work / "transient.sp"
    deck.write_text(transient.deck(header, netlist, ROOT, COSIM, vdd, [(CODE15_AT, 15)], STOP))
    bench.run_ngspice(deck, work, 3000)
    tran = transient_figures(readers.read_raw(work / "transient.raw")[0], vdd)

    deck = work / "sweep.sp"
    deck.write_text(sweep_deck(header, netlist, tran["calibrated_code"]))
    bench.run_ngspice(deck, work, 3000)
    freq, responses = metrics.code_sweep(readers.read_raw(work / "sweep.raw"))
    ac = metrics.channel_figures(freq, responses)

    relative = readers.nearest_branch(tran["tran_relative"], PERIOD, ac["delays_ns"][15] * 1e-9)
    print(f"calibrated_code = {tran['calibrated_code']}")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in calibration.read_codes():
        print(f"code_drift = {abs(tran['calibrated_code'] - calibration.code_for(corner))}")
    else:
        print(f"channel: no calibrated code for {corner} in the code file, so no code_drift", file=sys.stderr)
    print(f"cal_time_us = {tran['cal_time_us']:.4f}")
    print(f"tran_delay15_ns = {1e9 * relative:.4f}")
    print(f"tran_delay15_error_ns = {abs(1e9 * relative - 15 * 12.5):.4f}")
    print(f"power_mw = {tran['power_mw']:.4f}")
    for code, (delay, gain) in enumerate(zip(ac["delays_ns"], ac["gains_db"])):
        print(f"delay_code{code}_ns = {delay:.4f}")
        print(f"gain_code{code}_db = {gain:.4f}")
    for stage in (1, 2, 4):
        error = ac["delays_ns"][stage] - stage / 8 * ac["delays_ns"][8]
        print(f"stage{stage}_error_ns = {error:.4f}")
    print(f"delay_error_ns = {ac['delay_error_ns']:.4f}")
    print(f"worst_code = {ac['worst_code']}")
    print(f"rms_delay_error_pct_of_step = {ac['rms_error_pct_of_step']:.3f}")
    print(f"gain_spread_db = {ac['gain_spread_db']:.4f}")
    print(f"gd15_variation_pct = {ac['gd15_variation_pct']:.4f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    bench.run_main("channel", main)
