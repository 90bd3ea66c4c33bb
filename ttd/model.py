# ----------------------------------------------------------------------
# model.py   parameters of the channel's Verilog-A model from block runs
# ----------------------------------------------------------------------
# Section:   H(s) = a0 (1 - s/wz) / (1 + s/wp), on u
# Buffer:    H(s) = g / (1 + s/wp),             on u
# Followers: H(s) = g / (1 + s/wp)
# u = x + a3 x^3 + b3 d(x^3)/dt / (3 w0): the cubic in phase and in quadrature at 5 MHz
# Each block adds output noise of density nw + nf/f (V^2/Hz, differential).
import math
import re
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ttd import readers

F0 = 5e6
BAND = (1e6, 10e6)


class ModelError(readers.ReaderError):
    """A fit that fails, or an input of the model bench that is missing or garbled."""


def _sweep(freq, response, band):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise ModelError("frequency and response must be equal 1-d arrays")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(response)):
        raise ModelError("the sweep holds a non-finite value")
    if not np.all(np.diff(freq) > 0):
        raise ModelError("frequencies must rise")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"fewer than 5 points of the sweep in {band[0]:g}..{band[1]:g} Hz")
    if np.any(np.abs(response[inside]) == 0):
        raise ModelError("the response is zero in the band")
    return freq[inside], response[inside]


# ----------------------------------------------------------------------
# linear responses
# ----------------------------------------------------------------------
def allpass(freq, a0, fp, fz):
    """a0 (1 - s/wz) / (1 + s/wp) at the frequencies given."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return a0 * (1 - s / (2 * math.pi * fz)) / (1 + s / (2 * math.pi * fp))


def lowpass(freq, gain, fp):
    """gain / (1 + s/wp) at the frequencies given."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return gain / (1 + s / (2 * math.pi * fp))


def _refine(model, start, freq, response, lower, upper):
    """Least squares on the relative complex error, parameters as logarithms."""
    def residual(logs):
        error = model(freq, *np.exp(logs)) / response - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)),
                           x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise ModelError(f"the fit did not converge: {result.message}")
    values = np.exp(result.x)
    if np.any(np.isclose(result.x, np.log(lower), rtol=0, atol=1e-6)) or \
            np.any(np.isclose(result.x, np.log(upper), rtol=0, atol=1e-6)):
        raise ModelError(f"a fitted value lies on its bound: {values}")
    worst = float(np.max(np.abs(model(freq, *values) / response - 1)))
    return values, worst


def fit_allpass(freq, response, band=BAND, tolerance=0.02):
    """a0, pole fp and right-half-plane zero fz (Hz) of a first-order all-pass.

    A linear start (H (1 + s/wp) = a0 - (a0/wz) s, solved for a0, a0/wz and
    1/wp) is refined on the relative error over the band. The fit fails when
    the response is no all-pass with its zero in the right half plane, or
    when the first-order shape misses the sweep by more than the tolerance.
    """
    freq, response = _sweep(freq, response, band)
    s = 2j * math.pi * freq
    matrix = np.column_stack([np.ones_like(s), s, -response * s])
    rows = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([response.real, response.imag])
    (a0, b1, a1), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if not a0 > 0:
        raise ModelError(f"the gain at DC comes out {a0:.4g}, not positive")
    if not a1 > 0:
        raise ModelError("the pole comes out in the right half plane")
    if not b1 < 0:
        raise ModelError("the zero comes out in the left half plane: no all-pass")
    start = (a0, 1 / (2 * math.pi * a1), a0 / (-b1 * 2 * math.pi))
    lower = (start[0] / 4, start[1] / 10, start[2] / 10)
    upper = (start[0] * 4, start[1] * 10, start[2] * 10)
    (a0, fp, fz), worst = _refine(allpass, start, freq, response, lower, upper)
    if worst > tolerance:
        raise ModelError(f"the all-pass misses the sweep by {100 * worst:.2f} % in the band")
    return {"a0": float(a0), "fp_hz": float(fp), "fz_hz": float(fz), "fit_error": worst}


def fit_lowpass(freq, response, band=BAND, tolerance=0.02, highest=1e11):
    """gain and pole fp (Hz) of g / (1 + s/wp); the gain must be positive."""
    freq, response = _sweep(freq, response, band)
    s = 2j * math.pi * freq
    matrix = np.column_stack([np.ones_like(s), -response * s])
    rows = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([response.real, response.imag])
    (gain, a1), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if not gain > 0:
        raise ModelError(f"the gain comes out {gain:.4g}, not positive")
    if not a1 > 0:
        raise ModelError("the pole comes out in the right half plane")
    start = (gain, min(1 / (2 * math.pi * a1), highest / 10))
    (gain, fp), worst = _refine(lowpass, start, freq, response,
                                (start[0] / 4, 1e5), (start[0] * 4, highest))
    if worst > tolerance:
        raise ModelError(f"the one-pole response misses the sweep by {100 * worst:.2f} % in the band")
    return {"gain": float(gain), "fp_hz": float(fp), "fit_error": worst}


# ----------------------------------------------------------------------
# third-order term
# ----------------------------------------------------------------------
def harmonic(time, signal, f0, start, cycles, order):
    """Complex amplitude of harmonic ORDER over whole cycles from start: signal ~ Re(A e^(j k w t))."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ModelError("time and signal must be equal 1-d arrays")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) >= 0):
        raise ModelError("the record is not finite or its time falls")
    stop = start + cycles / f0
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ModelError(f"the window {start:g}..{stop:g} s lies outside the record")
    points = 256 * cycles
    grid = start + np.arange(points) / (256 * f0)
    samples = np.interp(grid, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * order * f0 * grid))


def fit_cubic(x1, x3, y1, y3, h1, h3):
    """a3 and b3 (1/V^2) of y = H (x + a3 x^3 + b3 d(x^3)/dt / (3 w)) from the harmonic phasors.

    x1, x3 and y1, y3 are the input's and output's phasors; h1 and h3 the
    block's linear response at f0 and 3 f0. The input's own third harmonic is
    taken out, so a driving block's distortion does not count. x^3 of
    Re(X e^(jwt)) has the third harmonic X^3/4 and the fundamental 3|X|^2 X/4,
    and d/dt / (3 w) turns the third harmonic by j.
    """
    values = np.array([x1, x3, y1, y3, h1, h3], dtype=complex)
    if not np.all(np.isfinite(values)) or abs(x1) == 0 or abs(h1) == 0 or abs(h3) == 0:
        raise ModelError("the harmonics hold a zero or a non-finite value")
    # fundamental of u, with its own compression, then the third harmonic of u
    u1 = y1 / h1
    u3 = y3 / h3
    # u3 = x3 + (a3 + j b3) x1^3/4 and u1 = x1 (1 + 3 a3 |x1|^2/4), to first order
    cubic = (u3 - x3) / (x1 ** 3 / 4)
    return {"a3": float(cubic.real), "b3": float(cubic.imag),
            "hd3_dbc": 20 * math.log10(max(abs(cubic) * abs(x1) ** 2 / 4, 1e-30)),
            "a3_phase_deg": math.degrees(math.atan2(cubic.imag, cubic.real)),
            "u1_over_x1": abs(u1 / x1)}


# ----------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------
def own_noise(freq, out_density, in_density, ac_freq, response):
    """A block's own output noise power (V^2/Hz): output less the input's through the block."""
    freq = np.asarray(freq, dtype=float)
    out_density = np.abs(np.asarray(out_density))
    in_density = np.abs(np.asarray(in_density))
    if freq.shape != out_density.shape or freq.shape != in_density.shape or freq.size < 5:
        raise ModelError("noise frequency and densities must be equal arrays of 5 or more points")
    ac_freq, response = np.asarray(ac_freq, dtype=float), np.asarray(response, dtype=complex)
    if freq[0] < ac_freq[0] * (1 - 1e-9) or freq[-1] > ac_freq[-1] * (1 + 1e-9):
        raise ModelError("the noise sweep lies outside the ac sweep")
    gain2 = np.interp(np.log(freq), np.log(ac_freq), np.abs(response) ** 2)
    power = out_density ** 2 - gain2 * in_density ** 2
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise ModelError("the block's own noise comes out zero or negative")
    return power


def fit_noise(freq, power, band=BAND):
    """White (V^2/Hz) and flicker (V^2, density nf/f) parts of a noise power density.

    Least squares on a uniform grid over the band, so that the fit holds the
    band's integrated power; a negative flicker part is set to zero.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if freq.shape != power.shape or freq.size < 5 or np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise ModelError("noise power must be positive and finite, 5 points or more")
    if band[0] < freq[0] * (1 - 1e-9) or band[1] > freq[-1] * (1 + 1e-9):
        raise ModelError("the band lies outside the noise sweep")
    grid = np.linspace(band[0], band[1], 901)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(power)))
    basis = np.column_stack([np.ones_like(grid), 1 / grid])
    (white, flicker), *_ = np.linalg.lstsq(basis, values, rcond=None)
    if flicker < 0:
        white, flicker = float(np.mean(values)), 0.0
    if not white > 0:
        raise ModelError("the white noise comes out zero or negative")
    rms = math.sqrt(white * (band[1] - band[0]) + flicker * math.log(band[1] / band[0]))
    measured = readers.rms_noise(freq, np.sqrt(power), *band)
    return {"nw": float(white), "nf": float(flicker), "rms": rms, "measured_rms": measured}


# ----------------------------------------------------------------------
# the drawn section's wiring
# ----------------------------------------------------------------------
RAILS = ("vss", "vdd", "vcm", "vtune")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _farads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)", text)
    if match is None:
        raise ModelError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2)[:1].lower(), 1.0)


def subcircuit(text, name):
    """The body of subcircuit NAME in a netlist's text."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ModelError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def section_wiring(stage_text, instance="xdut", sample=4,
                   nets=(("inp", "dinp"), ("inn", "dinn"), ("outp", "op"), ("outn", "on"))):
    """Capacitor lines that put the wiring of inner section SAMPLE of the drawn stage on INSTANCE.

    As scripts/wire_estimates.py reads the extraction: each capacitor that
    touches the section's own nets or its output nets, with nets of other
    sections taken to vss.
    """
    names = dict(nets)

    def role(net):
        if net in RAILS:
            return net
        if net in (f"dp{sample}", f"dn{sample}"):
            return names["out" + net[1]]
        if net in (f"dp{sample - 1}", f"dn{sample - 1}"):
            return names["in" + net[1]]
        if net.startswith(f"xap{sample}_"):
            return f"{instance}.{net[len(f'xap{sample}_'):]}"
        return None

    own = {names["outp"], names["outn"]}
    loads = defaultdict(float)
    for line in stage_text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ModelError(f"unparsed capacitor line {line!r}")
        roles = [role(fields[1]), role(fields[2])]
        if not any(name and (name in own or name.startswith(instance + ".")) for name in roles):
            continue
        roles = [name if name else "vss" for name in roles]
        if roles[0] != roles[1]:
            loads[tuple(sorted(roles))] += _farads(fields[3])
    return [f"cwm{number} {first} {second} {farads * 1e15:.3f}f"
            for number, ((first, second), farads) in enumerate(sorted(loads.items()), 1)]


# ----------------------------------------------------------------------
# operating-point hints of the blocks deck
# ----------------------------------------------------------------------
def operating_point_deck(text):
    """A deck's netlist with an operating point alone, written by wrnodev as .ic lines."""
    netlist, separator, control = text.partition("\n.control\n")
    if not separator or "\n.endc" not in control:
        raise ModelError("the deck has no whole control block")
    return netlist + "\n.control\nset num_threads=1\nop\nwrnodev model_op.ic\n.endc\n.end\n"


def nodesets(path):
    """.nodeset lines of the subcircuits' nodes from the .ic lines that wrnodev writes.

    The deck's own hints cover its top-level nodes; some of those touch only
    sources, and a nodeset there stops KLU ("cannot create a new element").
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no operating point was written")
    found = [re.fullmatch(r"\.ic\s+v\(([^)]*)\)\s*=\s*([-+0-9.eE]+)\s*", line)
             for line in path.read_text().splitlines() if line.startswith(".ic")]
    if not found or not all(found):
        raise ModelError(f"{path}: no node voltages, or an unparsed .ic line")
    return [f".nodeset v({match.group(1)})={match.group(2)}" for match in found if "." in match.group(1)]


# ----------------------------------------------------------------------
# the block runs of benches/model_blocks.sp
# ----------------------------------------------------------------------
# noise plots in the deck's order: each block's input, then its output
NOISE_PLOTS = ("section_in", "section_out", "b0_in", "b0_out", "b1_in", "b1_out", "followers_in", "followers_out")
# the nets of each block's input and output
NETS = {"section": ("dinp", "dinn", "op", "on"), "b0": ("inp", "inn", "l0p", "l0n"),
        "b1": ("l1p", "l1n", "l2p", "l2n"), "followers": ("l3p", "l3n", "outp", "outn")}
# one settled period of the transient
TRAN_START = 200e-9
TRAN_CYCLES = 1


def _difference(plot, first, second):
    return readers.vector(plot, f"v({first})") - readers.vector(plot, f"v({second})")


def _at(freq, response, f):
    if not freq[0] <= f <= freq[-1]:
        raise ModelError(f"{f:g} Hz lies outside the ac sweep")
    return complex(np.interp(f, freq, response.real), np.interp(f, freq, response.imag))


def block_responses(section_plot, chain_plot):
    """Frequencies and each block's differential response, output over input."""
    freq = readers.vector(section_plot, "frequency").real
    if not np.array_equal(readers.vector(chain_plot, "frequency").real, freq):
        raise ModelError("the section and chain sweeps use different frequencies")
    responses = {}
    for block, (inp, inn, outp, outn) in NETS.items():
        plot = section_plot if block == "section" else chain_plot
        source = _difference(plot, inp, inn)
        if np.any(np.abs(source) == 0):
            raise ModelError(f"the {block} input is zero in the sweep")
        responses[block] = _difference(plot, outp, outn) / source
    return freq, responses


def fit_blocks(section_plot, chain_plot, noise_plots, tran_plot):
    """Every block's model parameters from the ac, noise and transient plots."""
    freq, responses = block_responses(section_plot, chain_plot)
    fits = {"section": fit_allpass(freq, responses["section"])}
    for block in ("b0", "b1", "followers"):
        fits[block] = fit_lowpass(freq, responses[block])
    for block, fit in fits.items():
        # the model's gain at 5 MHz follows from its parameters; the block's is beside it
        if "a0" in fit:
            fitted = allpass(F0, fit["a0"], fit["fp_hz"], fit["fz_hz"])
        else:
            fitted = lowpass(F0, fit["gain"], fit["fp_hz"])
        fit["gain5_db"] = 20 * math.log10(abs(fitted))
        fit["gain5_measured_db"] = 20 * math.log10(abs(_at(freq, responses[block], F0)))

    if len(noise_plots) != len(NOISE_PLOTS):
        raise ModelError(f"expected {len(NOISE_PLOTS)} noise plots, found {len(noise_plots)}")
    noise = dict(zip(NOISE_PLOTS, noise_plots))
    for block, fit in fits.items():
        inside, outside = noise[block + "_in"], noise[block + "_out"]
        noise_freq = readers.vector(outside, "frequency").real
        if not np.array_equal(readers.vector(inside, "frequency").real, noise_freq):
            raise ModelError(f"the {block} noise runs use different frequencies")
        power = own_noise(noise_freq, readers.vector(outside, "onoise_spectrum"),
                          readers.vector(inside, "onoise_spectrum"), freq, responses[block])
        fit.update(fit_noise(noise_freq, power))

    time = readers.vector(tran_plot, "time")
    for block in ("section", "b0", "b1"):
        inp, inn, outp, outn = NETS[block]
        phasors = [harmonic(time, signal, F0, TRAN_START, TRAN_CYCLES, order)
                   for signal in (_difference(tran_plot, inp, inn), _difference(tran_plot, outp, outn))
                   for order in (1, 3)]
        fits[block].update(fit_cubic(*phasors, _at(freq, responses[block], F0),
                                     _at(freq, responses[block], 3 * F0)))
        fits[block]["swing_mvpp"] = 2e3 * abs(phasors[0])
    return fits


def model_cards(fits, temp):
    """The model deck's parameter sets: .model cards of the fitted blocks and the temperature."""
    section, b0, b1, followers = (fits[name] for name in ("section", "b0", "b1", "followers"))

    def cubic(fit):
        return f"a3={fit['a3']:.6g} b3={fit['b3']:.6g} f3={F0:g}"

    def noise(fit):
        return f"noise_white={fit['nw']:.6e} noise_flicker={fit['nf']:.6e}"

    return "\n".join([
        "* fitted parameters of the model's blocks, generated by benches/model.py",
        f".temp {temp}",
        f".model ap_unit ttd_ap_model a0={section['a0']:.8g} fp={section['fp_hz']:.8g} "
        f"fz={section['fz_hz']:.8g} {cubic(section)} {noise(section)}",
        f".model buf_b0 ttd_buf_model gain={b0['gain']:.8g} fp={b0['fp_hz']:.8g} {cubic(b0)} {noise(b0)}",
        f".model buf_line ttd_buf_model gain={b1['gain']:.8g} fp={b1['fp_hz']:.8g} {cubic(b1)} {noise(b1)}",
        f".model sf_pair ttd_sf_model gain={followers['gain']:.8g} fp={followers['fp_hz']:.8g} {noise(followers)}",
        ""])


def printed_parameters(fits):
    """name = value lines of the fitted parameters, in readable units."""
    lines = []
    for block, fit in fits.items():
        if "a0" in fit:
            lines += [f"{block}_a0 = {fit['a0']:.6f}", f"{block}_fz_mhz = {fit['fz_hz'] / 1e6:.4f}"]
        else:
            lines.append(f"{block}_gain = {fit['gain']:.6f}")
        lines += [f"{block}_fp_mhz = {fit['fp_hz'] / 1e6:.4f}", f"{block}_gain5_db = {fit['gain5_db']:.4f}",
                  f"{block}_gain5_measured_db = {fit['gain5_measured_db']:.4f}",
                  f"{block}_fit_error_pct = {100 * fit['fit_error']:.4f}"]
        if "a3" in fit:
            lines += [f"{block}_a3_per_v2 = {fit['a3']:.5f}", f"{block}_b3_per_v2 = {fit['b3']:.5f}",
                      f"{block}_hd3_dbc = {fit['hd3_dbc']:.3f}",
                      f"{block}_swing_mvpp = {fit['swing_mvpp']:.2f}"]
        lines += [f"{block}_noise_white_nv_rthz = {1e9 * math.sqrt(fit['nw']):.3f}",
                  f"{block}_noise_flicker_corner_mhz = {fit['nf'] / fit['nw'] / 1e6:.4f}",
                  f"{block}_noise_uvrms = {1e6 * fit['rms']:.3f}"]
    return lines


# ----------------------------------------------------------------------
# channel figures
# ----------------------------------------------------------------------
def code_pair(entries):
    """Frequencies and differential responses against the source, one (plot, outp, outn) a code."""
    freq = readers.vector(entries[0][0], "frequency").real
    responses = []
    for plot, outp, outn in entries:
        if not np.array_equal(readers.vector(plot, "frequency").real, freq):
            raise ModelError("the code sweeps use different frequencies")
        responses.append(_difference(plot, outp, outn) / _difference(plot, "sp", "sn"))
    return freq, responses


def transistor_responses(plots):
    """Code 0 and code 15 of the transistor channel: one plot each, in that order."""
    if len(plots) != 2:
        raise ModelError(f"expected 2 ac plots of the transistor channel, found {len(plots)}")
    return code_pair([(plot, "outp", "outn") for plot in plots])


def model_responses(plot):
    """Code 0 and code 15 of the model channel, both in one plot."""
    return code_pair([(plot, "o0p", "o0n"), (plot, "o15p", "o15n")])


def delay15(freq, responses):
    """Phase delay at 5 MHz of code 15 against code 0, in s."""
    return readers.phase_delay(freq, responses[1], responses[0], F0)


def delay_error_pct(model_delay, transistor_delay):
    if not transistor_delay > 0 or not math.isfinite(model_delay):
        raise ModelError(f"the delays {model_delay:g} s (model) and {transistor_delay:g} s (transistors) "
                       "give no error")
    return 100 * abs(model_delay - transistor_delay) / transistor_delay


def dynamic_range_db(gain15, noise_rms, swing_rms=0.1 / math.sqrt(2)):
    """200 mVpp differential at the input, through the code-15 gain, over the output noise."""
    if not gain15 > 0 or not noise_rms > 0:
        raise ModelError("the code-15 gain and the noise must be positive")
    return 20 * math.log10(swing_rms * gain15 / noise_rms)
