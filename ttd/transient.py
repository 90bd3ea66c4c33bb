# ----------------------------------------------------------------------
# transient.py   channel transient with the calibration logic acting
# ----------------------------------------------------------------------
import numpy as np

from ttd import decks, readers

PERIOD = 200e-9
RAMP = 1e-6
BIAS_BITS = ("b5", "b4", "b3", "b2", "b1", "b0")


def code_sources(schedule, vdd, edge=2e-9):
    """PWL sources k3..k0 stepping through (time, code) pairs from code 0."""
    lines = []
    for bit in (3, 2, 1, 0):
        points = ["0 0"]
        level = 0.0
        for start, code in schedule:
            new = vdd * ((code >> bit) & 1)
            if new != level:
                points += [f"{start:g} {level:g}", f"{start + edge:g} {new:g}"]
                level = new
        if len(points) == 1:
            points.append("1 0")
        lines.append(f"vc{bit}   k{bit}   0    pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(header, netlist, root, cosim, vdd, schedule, stop, saves=()):
    """Supply ramp, reset at its end, clock and tone, then the delay codes of the schedule."""
    probes = ["v(sp)", "v(sn)", "v(outp)", "v(outn)", "v(cal_done)", "v(rst_n)", "i(vdd)"]
    probes += [f"v(xch.xcore.{name})" for name in BIAS_BITS] + list(saves)
    return f"""* channel transient: calibration and delay codes
.include {header}
.include {netlist}
{decks.upper_levels(root)}
.model ttd_cal_model d_cosim(simulation="ivlng" sim_args=["{cosim}"])

* supply ramp, reset released at its end
vdd   vdd  0    pwl(0 0 {RAMP:g} {vdd:g})
vrst  rst_n 0   pwl(0 0 {RAMP:g} 0 {RAMP + 2e-9:g} {vdd:g})

* clock rising at the tone's rising zero crossings
vclk  clk  0    pulse(0 {vdd:g} {PERIOD - 1e-9:g} 2n 2n {PERIOD / 2 - 2e-9:g} {PERIOD:g})

* 400 mVpp differential tone at 1.2 V
vsp   sp   0    sin(1.2 0.1 5meg)
vsn   sn   0    sin(1.2 -0.1 5meg)
{decks.source_and_load()}
* delay code
{code_sources(schedule, vdd)}

xch   inp inn outp outn k3 k2 k1 k0 clk rst_n cal_done vdd vss ttd_channel

.control
set num_threads=1
* KLU halves the operating-point time against the default SPARSE (not for .noise)
option klu
* The d_cosim instance makes ngspice cut trtol from 7 to 1 for the whole
* circuit; at 7 the run takes 8073 time points at tt against 9325, to the same
* calibrated code and delays.
set xtrtol=7
set filetype=ascii
save {' '.join(probes)}
tran 2n {stop:g} 0 2n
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


def bias_code_at(plot, vdd, at=None):
    """Bias code on the DAC bits at a time (the last point by default)."""
    time = readers.vector(plot, "time")
    index = -1 if at is None else int(np.searchsorted(time, at))
    code = 0
    for name in BIAS_BITS:
        level = readers.vector(plot, f"v(xch.xcore.{name})")[index]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise readers.ReaderError(f"bias bit {name} sits at {level:.2f} V")
        code = 2 * code + int(level > vdd / 2)
    return code


def calibration_times(plot, vdd):
    """Reset release and end of calibration, in s."""
    time = readers.vector(plot, "time")
    released = crossing(time, readers.vector(plot, "v(rst_n)"), vdd / 2)
    done = crossing(time, readers.vector(plot, "v(cal_done)"), vdd / 2, after=RAMP)
    if released is None or done is None:
        raise readers.ReaderError("calibration did not finish (cal_done never rose)")
    return released, done


def window_delay(plot, start, stop):
    """Delay of the output against the source in a window, modulo a period."""
    time = readers.vector(plot, "time")
    source = readers.vector(plot, "v(sp)") - readers.vector(plot, "v(sn)")
    output = readers.vector(plot, "v(outp)") - readers.vector(plot, "v(outn)")
    return readers.sine_delay(time, source, output, 1 / PERIOD, start, stop)
