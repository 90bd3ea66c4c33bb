# ----------------------------------------------------------------------
# readers.py   delay, gain, distortion and noise readers
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.signal import get_window


class ReaderError(ValueError):
    pass


# ----------------------------------------------------------------------
# ngspice ascii raw files
# ----------------------------------------------------------------------
def read_raw(path):
    """Read every plot of an ngspice ascii raw file as a list of dicts."""
    path = Path(path)
    if not path.is_file():
        raise ReaderError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        plot, index = _read_plot(path, lines, index)
        plots.append(plot)
    if not plots:
        raise ReaderError(f"{path}: no plot found")
    return plots


def _read_plot(path, lines, index):
    header = {}
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        if not _:
            raise ReaderError(f"{path}:{index + 1}: unparsed header line {lines[index]!r}")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise ReaderError(f"{path}: header lacks variable or point count") from error
    complex_data = "complex" in header.get("Flags", "")
    index += 1
    names = []
    for _ in range(count):
        if index >= len(lines):
            raise ReaderError(f"{path}: truncated variable list")
        fields = lines[index].split()
        if len(fields) < 3:
            raise ReaderError(f"{path}:{index + 1}: unparsed variable line")
        names.append(fields[1].lower())
        index += 1
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise ReaderError(f"{path}: no Values section (binary raw files are not read)")
    index += 1
    data = np.zeros((count, points), dtype=complex if complex_data else float)
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise ReaderError(f"{path}: truncated at point {point} of {points}")
            fields = lines[index].split()
            if variable == 0:
                if len(fields) != 2 or int(fields[0]) != point:
                    raise ReaderError(f"{path}:{index + 1}: expected point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise ReaderError(f"{path}:{index + 1}: unparsed value line")
                text = fields[0]
            data[variable, point] = _parse_value(path, index, text, complex_data)
            index += 1
    plot = {"title": header.get("Plotname", ""), "names": names}
    for name, row in zip(names, data):
        plot[name] = row if complex_data else row.real
    return plot, index


def _parse_value(path, index, text, complex_data):
    try:
        if complex_data:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError as error:
        raise ReaderError(f"{path}:{index + 1}: unparsed value {text!r}") from error


def vector(plot, name):
    key = name.lower()
    if key not in plot:
        raise ReaderError(f"no vector {name!r} in plot {plot.get('title', '')!r}")
    return plot[key]


# ----------------------------------------------------------------------
# frequency domain
# ----------------------------------------------------------------------
def _check_sweep(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 3:
        raise ReaderError("frequency and response must be equal 1-d arrays of 3 or more points")
    if not np.all(np.diff(freq) > 0):
        raise ReaderError("frequencies must rise")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ReaderError("response holds a zero or a non-finite value")
    return freq, response


def unwrapped_phase(freq, response):
    """Phase in rad, unwrapped from the lowest frequency of the sweep."""
    freq, response = _check_sweep(freq, response)
    return np.unwrap(np.angle(response))


def phase_delay(freq, response, reference, f0):
    """Phase delay in s of response against reference at f0."""
    freq, response = _check_sweep(freq, response)
    _, reference = _check_sweep(freq, reference)
    if not freq[0] <= f0 <= freq[-1]:
        raise ReaderError(f"{f0} Hz lies outside the sweep")
    phase = unwrapped_phase(freq, response) - unwrapped_phase(freq, reference)
    return -np.interp(f0, freq, phase) / (2 * math.pi * f0)


def group_delay(freq, response):
    """Group delay in s at every frequency of the sweep."""
    freq, response = _check_sweep(freq, response)
    phase = unwrapped_phase(freq, response)
    return -np.gradient(phase, 2 * math.pi * freq)


def gain_db(freq, response, f0):
    freq, response = _check_sweep(freq, response)
    return float(np.interp(f0, freq, 20 * np.log10(np.abs(response))))


def variation_pct(freq, delay, f_low, f_high, f0):
    """(max - min) of delay over f_low..f_high, in % of its value at f0."""
    freq = np.asarray(freq, dtype=float)
    delay = np.asarray(delay, dtype=float)
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 3:
        raise ReaderError("fewer than 3 points in the band")
    centre = np.interp(f0, freq, delay)
    if centre <= 0:
        raise ReaderError("delay at the centre frequency is not positive")
    return 100 * (delay[band].max() - delay[band].min()) / centre


def worst(values):
    """Largest magnitude and its index, whatever the order."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ReaderError("no finite values to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


# ----------------------------------------------------------------------
# time domain
# ----------------------------------------------------------------------
def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ReaderError("time and signal must be equal 1-d arrays")
    if not np.all(np.diff(time) >= 0):
        raise ReaderError("time must not fall")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ReaderError(f"window {start}..{stop} s lies outside the record")
    return time, signal


def sine_phase(time, signal, f0, start, stop, points=4096):
    """Phase in rad of the f0 component in a Hann-windowed span, as cos(w t + phase)."""
    time, signal = _window(time, signal, start, stop)
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    taper = get_window("hann", points)
    tone = np.sum(samples * taper * np.exp(-2j * math.pi * f0 * grid))
    if abs(tone) == 0:
        raise ReaderError("no f0 component in the window")
    return float(np.angle(tone))


def sine_delay(time, source, output, f0, start, stop):
    """Delay in s of output against source within one period, from windowed sines."""
    lag = sine_phase(time, source, f0, start, stop) - sine_phase(time, output, f0, start, stop)
    period = 1 / f0
    return (lag / (2 * math.pi * f0)) % period


def nearest_branch(delay, period, hint):
    """delay + k period closest to hint."""
    return delay + period * round((hint - delay) / period)


def thd_dbc(time, signal, f0, start, cycles, harmonics=7, points_per_cycle=256):
    """THD in dBc over a whole number of cycles from start, rectangular window."""
    stop = start + cycles / f0
    time, signal = _window(time, signal, start, stop)
    points = cycles * points_per_cycle
    grid = start + np.arange(points) / (f0 * points_per_cycle)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / points
    if harmonics * cycles >= spectrum.size:
        raise ReaderError("too few points per cycle for the harmonics asked")
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise ReaderError("no fundamental")
    power = sum(abs(spectrum[k * cycles]) ** 2 for k in range(2, harmonics + 1))
    return 10 * math.log10(power / fundamental ** 2)


# ----------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------
def rms_noise(freq, density, f_low, f_high):
    """rms in the density's unit times sqrt(Hz), integrated over f_low..f_high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 3:
        raise ReaderError("frequency and density must be equal arrays of 3 or more points")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ReaderError("noise density is negative or not finite")
    if f_low < freq[0] or f_high > freq[-1]:
        raise ReaderError("the band lies outside the sweep")
    grid = np.geomspace(f_low, f_high, 2001)
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return math.sqrt(trapezoid(power, grid))
