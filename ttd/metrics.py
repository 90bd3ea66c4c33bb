# ----------------------------------------------------------------------
# metrics.py   channel figures from code sweeps
# ----------------------------------------------------------------------
import numpy as np

from ttd import readers

F0 = 5e6
UNIT_DELAY = 12.5e-9
CODES = 16


def code_sweep(plots):
    """Differential responses of the 16 ac plots, in code order."""
    if len(plots) != CODES:
        raise readers.ReaderError(f"expected {CODES} ac plots, found {len(plots)}")
    freq = readers.vector(plots[0], "frequency").real
    responses = []
    for plot in plots:
        if not np.array_equal(readers.vector(plot, "frequency").real, freq):
            raise readers.ReaderError("the code sweeps use different frequencies")
        source = readers.vector(plot, "v(sp)") - readers.vector(plot, "v(sn)")
        output = readers.vector(plot, "v(outp)") - readers.vector(plot, "v(outn)")
        responses.append(output / source)
    return freq, responses


def channel_figures(freq, responses):
    """Delay error, gain spread and code-15 group-delay variation."""
    reference = responses[0]
    delays = [readers.phase_delay(freq, response, reference, F0) for response in responses]
    errors = [delay - code * UNIT_DELAY for code, delay in enumerate(delays)]
    worst_error, worst_code = readers.worst(errors)
    rms_error = float(np.sqrt(np.mean(np.square(errors))))
    gains = [readers.gain_db(freq, response, F0) for response in responses]
    relative = readers.group_delay(freq, responses[15]) - readers.group_delay(freq, reference)
    return {
        "delays_ns": [1e9 * delay for delay in delays],
        "gains_db": gains,
        "delay_error_ns": 1e9 * worst_error,
        "worst_code": worst_code,
        "rms_error_pct_of_step": 100 * rms_error / UNIT_DELAY,
        "gain_spread_db": max(gains) - min(gains),
        "gd15_variation_pct": readers.variation_pct(freq, relative, 2.5e6, 7.5e6, F0),
    }


def output_thd_dbc(raw):
    """THD of the differential output in a code-15 transient, ten periods from 1.2 us."""
    plot = readers.read_raw(raw)[0]
    output = readers.vector(plot, "v(outp)") - readers.vector(plot, "v(outn)")
    return readers.thd_dbc(readers.vector(plot, "time"), output, F0, 1.2e-6, 10)


def output_noise_uvrms(raw):
    """rms of the differential output noise density over 1 to 10 MHz, in uV."""
    plot = readers.read_raw(raw)[0]
    density = abs(readers.vector(plot, "onoise_spectrum"))
    return 1e6 * readers.rms_noise(readers.vector(plot, "frequency").real, density, 1e6, 10e6)
