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
from ttd import bench, calibration, decks, metrics, readers  # noqa: E402

ROOT = Path.cwd()
PERIOD = 200e-9
RAMP = 1e-6
CODE0_WINDOW = (9.6e-6, 10.8e-6)
CODE15_AT = 10.8e-6
CODE15_WINDOW = (11.6e-6, 12.8e-6)
STOP = 12.8e-6
COSIM = ROOT / "build" / "ttd_cal_cosim.vvp"


def fail(message):
    print(f"channel: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------
# calibration and transients
# ----------------------------------------------------------------------
def transient_deck(header, netlist, vdd):
    code15 = f"{CODE15_AT:g} 0 {CODE15_AT + 2e-9:g} {vdd:g}"
    return f"""* channel transient: calibration, code 0, code 15
.include {header}
.include {netlist}
{decks.upper_levels(ROOT)}
.model ttd_cal_model d_cosim(simulation="ivlng" sim_args=["{COSIM}"])

* supply ramp, reset released at its end
vdd   vdd  0    pwl(0 0 {RAMP:g} {vdd:g})
vrst  rst_n 0   pwl(0 0 {RAMP:g} 0 {RAMP + 2e-9:g} {vdd:g})

* clock rising at the tone's rising zero crossings
vclk  clk  0    pulse(0 {vdd:g} {PERIOD - 1e-9:g} 2n 2n {PERIOD / 2 - 2e-9:g} {PERIOD:g})

* 400 mVpp differential tone at 1.2 V
vsp   sp   0    sin(1.2 0.1 5meg)
vsn   sn   0    sin(1.2 -0.1 5meg)
{decks.source_and_load()}
* delay code 0, then 15
vc3   k3   0    pwl(0 0 {code15})
vc2   k2   0    pwl(0 0 {code15})
vc1   k1   0    pwl(0 0 {code15})
vc0   k0   0    pwl(0 0 {code15})

xch   inp inn outp outn k3 k2 k1 k0 clk rst_n cal_done vdd vss ttd_channel

.control
set num_threads=1
set filetype=ascii
save v(sp) v(sn) v(outp) v(outn) v(cal_done) v(rst_n) i(vdd) v(xch.xcore.b5) v(xch.xcore.b4) v(xch.xcore.b3) v(xch.xcore.b2) v(xch.xcore.b1) v(xch.xcore.b0)
tran 2n {STOP:g} 0 2n
write transient.raw
.endc
.end
"""


def crossing(time, signal, level, after=0.0):
    above = (signal > level) & (time > after)
    index = np.flatnonzero(above)
    if index.size == 0 or index[0] == 0:
        return None
    k = index[0]
    return float(np.interp(level, [signal[k - 1], signal[k]], [time[k - 1], time[k]]))


def transient_figures(plot, vdd):
    time_axis = readers.vector(plot, "time")
    source = readers.vector(plot, "v(sp)") - readers.vector(plot, "v(sn)")
    output = readers.vector(plot, "v(outp)") - readers.vector(plot, "v(outn)")
    released = crossing(time_axis, readers.vector(plot, "v(rst_n)"), vdd / 2)
    done = crossing(time_axis, readers.vector(plot, "v(cal_done)"), vdd / 2, after=RAMP)
    if released is None or done is None:
        fail("calibration did not finish (cal_done never rose)")
    if done > CODE0_WINDOW[0] - 0.4e-6:
        fail(f"calibration finished at {done * 1e6:.2f} us, too late for the code-0 window")
    code = 0
    for name in ("b5", "b4", "b3", "b2", "b1", "b0"):
        level = readers.vector(plot, f"v(xch.xcore.{name})")[-1]
        if 0.2 * vdd < level < 0.8 * vdd:
            fail(f"bias bit {name} sits at {level:.2f} V")
        code = 2 * code + int(level > vdd / 2)
    delay0 = readers.sine_delay(time_axis, source, output, metrics.F0, *CODE0_WINDOW)
    delay15 = readers.sine_delay(time_axis, source, output, metrics.F0, *CODE15_WINDOW)
    window = (time_axis >= CODE0_WINDOW[0]) & (time_axis <= CODE0_WINDOW[1])
    supply = -readers.vector(plot, "i(vdd)")
    power = vdd * np.trapezoid(supply[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    return {"cal_time_us": 1e6 * (done - released), "calibrated_code": code,
            "tran_relative": (delay15 - delay0) % PERIOD, "power_mw": 1e3 * power}


# ----------------------------------------------------------------------
# code sweep at the calibrated code
# ----------------------------------------------------------------------
def sweep_deck(header, netlist, code):
    """The mismatch bench's code sweep, at this run's calibrated code."""
    text = decks.assemble(ROOT / "benches" / "mismatch.sp", header, netlist, ROOT, typical_code=code)
    return text.replace(f".include {ROOT}/benches/typical_code.spice\n", "")


def main():
    header, netlist, work, vdd = bench.environment()
    if not COSIM.is_file():
        fail(f"{COSIM} is missing; run make build")
    started = time.time()

    deck = work / "transient.sp"
    deck.write_text(transient_deck(header, netlist, vdd))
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
    print(f"gain_spread_db = {ac['gain_spread_db']:.4f}")
    print(f"gd15_variation_pct = {ac['gd15_variation_pct']:.4f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, readers.ReaderError) as error:
        fail(str(error))
