# ----------------------------------------------------------------------
# test_metrics.py   channel figures from code sweeps
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from ttd import metrics, readers

FREQ = np.geomspace(1e5, 2e7, 70)


def responses(errors):
    """Pure delays of 12.5 ns x code plus ERRORS (s) on a reference of 20 ns, gain 0.4."""
    return [0.4 * np.exp(-2j * math.pi * FREQ * (20e-9 + code * metrics.UNIT_DELAY + error))
            for code, error in enumerate(errors)]


def test_ideal_channel():
    figures = metrics.channel_figures(FREQ, responses([0.0] * metrics.CODES))
    assert figures["delay_error_ns"] == pytest.approx(0, abs=1e-6)
    assert figures["rms_error_pct_of_step"] == pytest.approx(0, abs=1e-4)
    assert figures["delays_ns"][15] == pytest.approx(187.5, abs=1e-6)
    assert figures["gain_spread_db"] == pytest.approx(0, abs=1e-9)


def test_rms_error_of_known_errors():
    # one code 2.5 ns long, one 1.25 ns short: rms of 16 codes
    errors = [0.0] * metrics.CODES
    errors[7], errors[12] = 2.5e-9, -1.25e-9
    figures = metrics.channel_figures(FREQ, responses(errors))
    expected = 100 * math.sqrt((2.5e-9 ** 2 + 1.25e-9 ** 2) / 16) / metrics.UNIT_DELAY
    assert figures["rms_error_pct_of_step"] == pytest.approx(expected, rel=1e-4)
    assert figures["delay_error_ns"] == pytest.approx(2.5, rel=1e-4)
    assert figures["worst_code"] == 7


def test_worst_error_in_both_orders():
    errors = [0.0] * metrics.CODES
    errors[3], errors[9] = -3e-9, 2e-9
    assert metrics.channel_figures(FREQ, responses(errors))["worst_code"] == 3
    errors[3], errors[9] = 2e-9, -3e-9
    assert metrics.channel_figures(FREQ, responses(errors))["worst_code"] == 9


def test_doubled_delays_are_caught():
    swept = [0.4 * np.exp(-2j * math.pi * FREQ * (20e-9 + 2 * code * metrics.UNIT_DELAY))
             for code in range(metrics.CODES)]
    figures = metrics.channel_figures(FREQ, swept)
    assert figures["delay_error_ns"] == pytest.approx(187.5, rel=1e-4)


def test_a_zero_response_fails():
    swept = responses([0.0] * metrics.CODES)
    swept[4] = np.zeros_like(FREQ, dtype=complex)
    with pytest.raises(readers.ReaderError):
        metrics.channel_figures(FREQ, swept)
