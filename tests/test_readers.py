# ----------------------------------------------------------------------
# test_readers.py   reader tests against an analytic all-pass
# ----------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ttd import readers

F_POLE = 25e6
F0 = 5e6
ROOT = Path(__file__).resolve().parents[1]


def allpass(freq, f_pole=F_POLE):
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f_pole
    return (1 - s / w0) / (1 + s / w0)


def allpass_phase_delay(f, f_pole=F_POLE):
    w = 2 * math.pi * f
    return 2 * math.atan(w / (2 * math.pi * f_pole)) / w


def allpass_group_delay(f, f_pole=F_POLE):
    w0 = 2 * math.pi * f_pole
    return 2 / w0 / (1 + (2 * math.pi * f / w0) ** 2)


FREQ = np.geomspace(1e5, 1e8, 601)


# phase delay
def test_phase_delay_of_allpass():
    measured = readers.phase_delay(FREQ, allpass(FREQ), np.ones_like(FREQ), F0)
    assert measured == pytest.approx(allpass_phase_delay(F0), rel=1e-3)
    assert 12e-9 < measured < 13e-9


def test_phase_delay_sign_follows_order():
    forward = readers.phase_delay(FREQ, allpass(FREQ), np.ones_like(FREQ), F0)
    backward = readers.phase_delay(FREQ, np.ones_like(FREQ), allpass(FREQ), F0)
    assert backward == pytest.approx(-forward, rel=1e-9)


def test_phase_delay_of_fifteen_sections_unwraps():
    chain = allpass(FREQ) ** 15
    measured = readers.phase_delay(FREQ, chain, np.ones_like(FREQ), F0)
    assert measured == pytest.approx(15 * allpass_phase_delay(F0), rel=1e-3)


def test_phase_delay_factor_two_is_seen():
    one = readers.phase_delay(FREQ, allpass(FREQ), np.ones_like(FREQ), F0)
    two = readers.phase_delay(FREQ, allpass(FREQ) ** 2, np.ones_like(FREQ), F0)
    assert two == pytest.approx(2 * one, rel=1e-3)
    assert one != pytest.approx(2 * allpass_phase_delay(F0), rel=0.1)


# group delay
def test_group_delay_of_allpass():
    measured = readers.group_delay(FREQ, allpass(FREQ))
    for f in (2.5e6, 5e6, 7.5e6):
        assert np.interp(f, FREQ, measured) == pytest.approx(allpass_group_delay(f), rel=2e-3)


def test_group_delay_variation_of_allpass():
    delay = readers.group_delay(FREQ, allpass(FREQ))
    expected = 100 * (allpass_group_delay(2.5e6) - allpass_group_delay(7.5e6)) / allpass_group_delay(5e6)
    measured = readers.variation_pct(FREQ, delay, 2.5e6, 7.5e6, 5e6)
    assert measured == pytest.approx(expected, rel=0.02)


# gain and worst case
def test_gain_of_allpass_is_flat_and_factor_two_shows():
    assert readers.gain_db(FREQ, allpass(FREQ), F0) == pytest.approx(0, abs=1e-6)
    assert readers.gain_db(FREQ, 2 * allpass(FREQ), F0) == pytest.approx(6.0206, abs=1e-3)


def test_worst_takes_largest_magnitude_in_both_orders():
    assert readers.worst([1.0, -3.0, 2.0]) == (3.0, 1)
    assert readers.worst([2.0, -3.0, 1.0]) == (3.0, 1)
    assert readers.worst([-3.0, 2.5]) == (3.0, 0)
    assert readers.worst([2.5, -3.0]) == (3.0, 1)


def test_variation_in_both_orders():
    freq = np.array([2e6, 3e6, 5e6, 7e6, 8e6])
    rising = np.array([1.0, 1.1, 1.2, 1.3, 1.4])
    assert readers.variation_pct(freq, rising, 2.5e6, 7.5e6, 5e6) == pytest.approx(100 * 0.2 / 1.2)
    assert readers.variation_pct(freq, rising[::-1], 2.5e6, 7.5e6, 5e6) == pytest.approx(100 * 0.2 / 1.2)


# transient
def tone(time, delay=0.0, amplitude=0.1):
    return amplitude * np.sin(2 * math.pi * F0 * (time - delay))


def test_sine_delay_recovers_known_delay():
    time = np.linspace(0, 2e-6, 20001)
    delay = readers.sine_delay(time, tone(time), tone(time, 37e-9), F0, 0.4e-6, 2e-6)
    assert delay == pytest.approx(37e-9, abs=1e-12)


def test_sine_delay_swapped_inputs_give_the_rest_of_the_period():
    time = np.linspace(0, 2e-6, 20001)
    delay = readers.sine_delay(time, tone(time, 37e-9), tone(time), F0, 0.4e-6, 2e-6)
    assert delay == pytest.approx(200e-9 - 37e-9, abs=1e-12)


def test_sine_delay_ignores_a_step_outside_the_window():
    time = np.linspace(0, 2e-6, 20001)
    output = tone(time, 37e-9) - 0.2 * (time < 0.2e-6)
    delay = readers.sine_delay(time, tone(time), output, F0, 0.4e-6, 2e-6)
    assert delay == pytest.approx(37e-9, abs=1e-12)


def test_nearest_branch():
    assert readers.nearest_branch(10e-9, 200e-9, 190e-9) == pytest.approx(210e-9)
    assert readers.nearest_branch(190e-9, 200e-9, 5e-9) == pytest.approx(-10e-9)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 4e-6, 40001)
    signal = 0.1 * np.sin(2 * math.pi * F0 * time) + 1e-3 * np.sin(2 * math.pi * 3 * F0 * time) \
        + 5e-4 * np.cos(2 * math.pi * 2 * F0 * time)
    expected = 20 * math.log10(math.hypot(1e-3, 5e-4) / 0.1)
    assert readers.thd_dbc(time, signal, F0, 1e-6, 10) == pytest.approx(expected, abs=0.05)


# noise
def test_rms_noise_of_flat_density():
    freq = np.geomspace(1e5, 1e8, 301)
    density = np.full_like(freq, 10e-9)
    assert readers.rms_noise(freq, density, 1e6, 10e6) == pytest.approx(10e-9 * math.sqrt(9e6), rel=1e-3)


def test_rms_noise_doubles_with_density():
    freq = np.geomspace(1e5, 1e8, 301)
    one = readers.rms_noise(freq, np.full_like(freq, 10e-9), 1e6, 10e6)
    two = readers.rms_noise(freq, np.full_like(freq, 20e-9), 1e6, 10e6)
    assert two == pytest.approx(2 * one, rel=1e-6)


# bad input
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(readers.ReaderError, match="no such raw file"):
        readers.read_raw(tmp_path / "absent.raw")


RAW = """Title: test
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(out)\tvoltage
Values:
 0\t1.0e+05,0.0
\t1.0,0.0
 1\t2.0e+05,0.0
\t0.5,-0.5
"""


def test_raw_reader_reads_complex_plot(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_text(RAW)
    plot = readers.read_raw(path)[0]
    assert plot["names"] == ["frequency", "v(out)"]
    assert readers.vector(plot, "V(OUT)")[1] == complex(0.5, -0.5)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(readers.ReaderError, match="truncated"):
        readers.read_raw(path)


def test_garbled_raw_value_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text(RAW.replace("0.5,-0.5", "0.5;x"))
    with pytest.raises(readers.ReaderError, match="unparsed value"):
        readers.read_raw(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "ok.raw"
    path.write_text(RAW)
    with pytest.raises(readers.ReaderError, match="no vector"):
        readers.vector(readers.read_raw(path)[0], "v(absent)")


def test_bad_sweeps_fail():
    with pytest.raises(readers.ReaderError):
        readers.phase_delay(FREQ[::-1], allpass(FREQ), np.ones_like(FREQ), F0)
    with pytest.raises(readers.ReaderError):
        readers.phase_delay(FREQ, allpass(FREQ), np.ones_like(FREQ), 5e9)
    with pytest.raises(readers.ReaderError):
        readers.group_delay(FREQ[:2], allpass(FREQ[:2]))
    with pytest.raises(readers.ReaderError):
        readers.rms_noise(FREQ, -np.ones_like(FREQ), 1e6, 1e7)
    with pytest.raises(readers.ReaderError):
        readers.sine_delay(np.linspace(0, 1e-6, 100), np.zeros(100), np.zeros(100), F0, 0, 2e-6)


# an ngspice raw file
def test_ngspice_allpass_reads_back():
    (ROOT / "build" / "tests").mkdir(parents=True, exist_ok=True)
    subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "cases" / "allpass_ac.sp")],
                   check=True, capture_output=True, cwd=ROOT / "tests" / "cases")
    plot = readers.read_raw(ROOT / "build" / "tests" / "allpass_ac.raw")[0]
    freq = readers.vector(plot, "frequency").real
    measured = readers.phase_delay(freq, readers.vector(plot, "v(out)"), readers.vector(plot, "v(in)"), F0)
    assert measured == pytest.approx(allpass_phase_delay(F0), rel=2e-3)
