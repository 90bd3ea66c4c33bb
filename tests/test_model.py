# ----------------------------------------------------------------------
# test_model.py   model fits against known answers, the compiled models
# ----------------------------------------------------------------------
import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ttd import bench, model, readers

ROOT = Path(__file__).resolve().parents[1]
F0 = 5e6
FREQ = np.geomspace(1e5, 1e8, 121)      # 40 points a decade, as the blocks deck
A0, FP, FZ = 1.036, 17.2e6, 43.2e6      # a section near tt


def section(freq, a0=A0, fp=FP, fz=FZ):
    """The all-pass written in f, apart from the model's own form in s."""
    freq = np.asarray(freq)
    return a0 * (1 - 1j * freq / fz) / (1 + 1j * freq / fp)


def section_phase_delay(f, fp=FP, fz=FZ):
    return (math.atan(f / fp) + math.atan(f / fz)) / (2 * math.pi * f)


# ----------------------------------------------------------------------
# all-pass and one-pole fits
# ----------------------------------------------------------------------
def test_allpass_form_has_the_known_phase_delay():
    response = model.allpass(FREQ, A0, FP, FZ)
    assert np.allclose(response, section(FREQ), rtol=1e-12)
    delay = readers.phase_delay(FREQ, response, np.ones_like(FREQ), F0)
    assert delay == pytest.approx(section_phase_delay(F0), rel=1e-3)
    assert 12e-9 < delay < 13e-9


def test_allpass_fit_recovers_a_known_section():
    fit = model.fit_allpass(FREQ, section(FREQ))
    assert fit["a0"] == pytest.approx(A0, rel=1e-6)
    assert fit["fp_hz"] == pytest.approx(FP, rel=1e-6)
    assert fit["fz_hz"] == pytest.approx(FZ, rel=1e-6)
    assert fit["fit_error"] < 1e-6


def test_allpass_fit_sees_a_factor_of_two():
    assert model.fit_allpass(FREQ, 2 * section(FREQ))["a0"] == pytest.approx(2 * A0, rel=1e-6)
    doubled = model.fit_allpass(FREQ, section(FREQ, fp=2 * FP, fz=2 * FZ))
    assert doubled["fp_hz"] == pytest.approx(2 * FP, rel=1e-6)
    assert doubled["fz_hz"] == pytest.approx(2 * FZ, rel=1e-6)


def test_allpass_fit_refuses_a_zero_in_the_left_half_plane():
    flipped = A0 * (1 + 1j * FREQ / FZ) / (1 + 1j * FREQ / FP)
    with pytest.raises(model.ModelError, match="left half plane"):
        model.fit_allpass(FREQ, flipped)


def test_allpass_fit_refuses_an_inverted_section():
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_allpass(FREQ, -section(FREQ))


def test_allpass_fit_refuses_a_second_order_response():
    # two sections in one are no first-order all-pass
    with pytest.raises(model.ModelError):
        model.fit_allpass(FREQ, section(FREQ) ** 2)


def test_lowpass_fit_recovers_gain_and_pole_and_sees_factors():
    response = 0.5 / (1 + 1j * FREQ / 190e6)
    fit = model.fit_lowpass(FREQ, response)
    assert fit["gain"] == pytest.approx(0.5, rel=1e-6)
    assert fit["fp_hz"] == pytest.approx(190e6, rel=1e-6)
    assert model.fit_lowpass(FREQ, 2 * response)["gain"] == pytest.approx(1.0, rel=1e-6)
    assert np.allclose(model.lowpass(FREQ, 0.5, 190e6), response, rtol=1e-12)
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_lowpass(FREQ, -response)


def test_fits_refuse_garbled_sweeps():
    broken = section(FREQ)
    broken[60] = np.nan
    with pytest.raises(model.ModelError, match="non-finite"):
        model.fit_allpass(FREQ, broken)
    with pytest.raises(model.ModelError, match="equal"):
        model.fit_allpass(FREQ[:-1], section(FREQ))
    with pytest.raises(model.ModelError, match="fewer than 5"):
        model.fit_allpass(FREQ[:30], section(FREQ[:30]))
    with pytest.raises(model.ModelError, match="rise"):
        model.fit_lowpass(FREQ[::-1], section(FREQ))


# ----------------------------------------------------------------------
# third-order term
# ----------------------------------------------------------------------
TIME = np.arange(0, 400e-9 + 1e-13, 0.25e-9)


def through_block(x_phasors, a3, response):
    """x = sum Re(X_k e^(jkwt)), u = x + Re(a3) x^3 + Im(a3) d(x^3)/dt / (3 w) and y = H u, on TIME."""
    points = 1024
    grid = np.arange(points) / (points * F0)

    def wave(phasors, time):
        return sum((phasor * np.exp(2j * math.pi * order * F0 * time)).real for order, phasor in phasors.items())

    x = wave(x_phasors, grid)
    linear = np.fft.rfft(x) / points * 2
    cubic = np.fft.rfft(x ** 3) / points * 2
    # d/dt / (3 w) multiplies harmonic k by j k / 3
    u = {order: linear[order] + (a3.real + 1j * a3.imag * order / 3) * cubic[order] for order in range(1, 10)}
    y_phasors = {order: u[order] * response(order * F0) for order in range(1, 10)}
    return wave(x_phasors, TIME), wave(y_phasors, TIME)


def fitted_cubic(x, y, response):
    phasors = [model.harmonic(TIME, signal, F0, 200e-9, 1, order) for signal in (x, y) for order in (1, 3)]
    return model.fit_cubic(*phasors, response(F0), response(3 * F0))


@pytest.mark.parametrize("a3", [-1.0, 2.0, -0.1 - 1.0j, 0.3 + 0.5j])
def test_cubic_of_a_known_section_comes_back_with_its_sign(a3):
    a3 = complex(a3)
    x, y = through_block({1: 0.05 * np.exp(0.3j)}, a3, section)
    fit = fitted_cubic(x, y, section)
    assert fit["a3"] == pytest.approx(a3.real, abs=1e-3 * abs(a3))
    assert fit["b3"] == pytest.approx(a3.imag, abs=1e-3 * abs(a3))
    assert fit["hd3_dbc"] == pytest.approx(20 * math.log10(abs(a3) * 0.05 ** 2 / 4), abs=0.01)


def test_cubic_leaves_out_the_input_distortion():
    # a driving block's HD3 of -60 dBc at the input, as the section sees it
    x, y = through_block({1: 0.05, 3: 0.05e-3 * np.exp(1j)}, -1.0 + 0j, section)
    assert fitted_cubic(x, y, section)["a3"] == pytest.approx(-1.0, rel=0.01)
    x, y = through_block({1: 0.05, 3: 0.05e-3 * np.exp(1j)}, 0j, section)
    assert abs(fitted_cubic(x, y, section)["a3"]) < 1e-3
    assert abs(fitted_cubic(x, y, section)["b3"]) < 1e-3


def test_harmonic_reads_amplitude_and_phase():
    signal = 0.3 * np.cos(2 * math.pi * F0 * TIME + 0.4) + 0.01 * np.cos(6 * math.pi * F0 * TIME + 1.0)
    # linear interpolation of the 0.25 ns record costs about 1e-5 of each amplitude
    assert model.harmonic(TIME, signal, F0, 200e-9, 1, 1) == pytest.approx(0.3 * np.exp(0.4j), rel=2e-5)
    assert model.harmonic(TIME, signal, F0, 200e-9, 1, 3) == pytest.approx(0.01 * np.exp(1j), rel=2e-4)
    with pytest.raises(model.ModelError, match="outside the record"):
        model.harmonic(TIME, signal, F0, 300e-9, 1, 1)
    with pytest.raises(model.ModelError, match="zero or a non-finite"):
        model.fit_cubic(0, 0, 1, 1, 1, 1)


# ----------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------
NOISE_FREQ = np.geomspace(1e6, 1e7, 41)


def test_own_noise_and_its_white_and_flicker_parts():
    white, flicker = 1.7e-15, 2.5e-9
    own = white + flicker / NOISE_FREQ
    source = np.full_like(NOISE_FREQ, 40e-9)
    output = np.sqrt(np.abs(section(NOISE_FREQ)) ** 2 * source ** 2 + own)
    power = model.own_noise(NOISE_FREQ, output, source, FREQ, section(FREQ))
    assert np.allclose(power, own, rtol=1e-3, atol=0)
    fit = model.fit_noise(NOISE_FREQ, power)
    assert fit["nw"] == pytest.approx(white, rel=1e-2)
    assert fit["nf"] == pytest.approx(flicker, rel=2e-2)
    expected = math.sqrt(white * 9e6 + flicker * math.log(10))
    assert fit["rms"] == pytest.approx(expected, rel=1e-3)
    assert 2 * fit["rms"] == pytest.approx(model.fit_noise(NOISE_FREQ, 4 * power)["rms"], rel=1e-9)


def test_noise_that_the_input_explains_fails():
    source = np.full_like(NOISE_FREQ, 40e-9)
    with pytest.raises(model.ModelError, match="zero or negative"):
        model.own_noise(NOISE_FREQ, 0.5 * source, source, FREQ, section(FREQ))
    with pytest.raises(model.ModelError, match="outside the ac sweep"):
        model.own_noise(NOISE_FREQ, source, source, FREQ[:60], section(FREQ[:60]))


# ----------------------------------------------------------------------
# channel figures
# ----------------------------------------------------------------------
def test_delay_error_and_dynamic_range():
    assert model.delay_error_pct(190e-9, 187.5e-9) == pytest.approx(100 * 2.5 / 187.5)
    assert model.delay_error_pct(185e-9, 187.5e-9) == pytest.approx(100 * 2.5 / 187.5)
    # 70.7 mV through 0.5 over 707 uV is 50, 34 dB
    assert model.dynamic_range_db(0.5, 0.1 / math.sqrt(2) / 100) == pytest.approx(20 * math.log10(50))
    with pytest.raises(model.ModelError):
        model.delay_error_pct(190e-9, 0.0)
    with pytest.raises(model.ModelError):
        model.dynamic_range_db(0.5, 0.0)


def test_fit_blocks_refuses_missing_noise_plots():
    plot = {"title": "ac", "names": [], "frequency": FREQ.astype(complex)}
    for net in ("dinp", "dinn", "op", "on", "inp", "inn", "l0p", "l0n", "l1p", "l1n",
                "l2p", "l2n", "l3p", "l3n", "outp", "outn"):
        plot[f"v({net})"] = np.zeros_like(FREQ, dtype=complex)
    plot["v(dinp)"], plot["v(op)"] = np.full_like(FREQ, 0.5, dtype=complex), section(FREQ) / 2
    plot["v(dinn)"], plot["v(on)"] = -plot["v(dinp)"], -plot["v(op)"]
    for first, second in (("inp", "l0p"), ("l1p", "l2p"), ("l3p", "outp")):
        plot[f"v({first})"], plot[f"v({second})"] = plot["v(dinp)"], 0.25 / (1 + 1j * FREQ / 100e6)
        plot[f"v({first[:-1]}n)"], plot[f"v({second[:-1]}n)"] = -plot[f"v({first})"], -plot[f"v({second})"]
    with pytest.raises(model.ModelError, match="expected 8 noise plots"):
        model.fit_blocks(plot, plot, [], {"time": TIME})


# ----------------------------------------------------------------------
# deck inputs
# ----------------------------------------------------------------------
STAGE = """.subckt ttd_stage8 inp inn outp outn sel vcm vtune vdd vss
Cw0 dp4 vss 2.0e-15
Cw1 xap4_fa dp4 4.6e-14
Cw2 xap4_fa xap5_fb 1e-15
Cw3 dp2 vss 9.9e-15
Cw4 dn3 xap4_s1b 2.5f
.ends
"""


def test_section_wiring_takes_the_sample_section_only():
    lines = model.section_wiring(model.subcircuit(STAGE, "ttd_stage8"))
    assert lines == ["cwm1 dinn xdut.s1b 2.500f", "cwm2 op vss 2.000f",
                     "cwm3 op xdut.fa 46.000f", "cwm4 vss xdut.fa 1.000f"]


def test_garbled_wiring_and_missing_stage_fail():
    with pytest.raises(model.ModelError, match="unparsed capacitance"):
        model.section_wiring(STAGE.replace("2.0e-15", "2.0x-15"))
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.subcircuit(STAGE, "ttd_stage4")


def test_nodesets_from_wrnodev(tmp_path):
    path = tmp_path / "model_op.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n.ic v(xdut.vpb) = 1.0725\n")
    assert model.nodesets(path) == [".nodeset v(xdut.vpb)=1.0725"]
    path.write_text(".ic v(xdut.vpb) = nan-ish\n")
    with pytest.raises(model.ModelError, match="unparsed"):
        model.nodesets(path)
    with pytest.raises(model.ModelError, match="no operating point"):
        model.nodesets(tmp_path / "absent.ic")
    with pytest.raises(model.ModelError, match="control block"):
        model.operating_point_deck("* title\nr1 a 0 1\n.end\n")


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_transistor_deck_sweeps_codes_0_and_15_at_the_given_code(tmp_path):
    bench_module = model_bench()
    bench_module.ROOT = ROOT
    text = bench_module.transistor_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 58)
    assert "foreach code 0 15\n" in text
    assert ".param typical_code = 58\n" in text
    assert "typical_code.spice" not in text


def test_transistor_deck_without_the_code_loop_fails(tmp_path):
    bench_module = model_bench()
    (tmp_path / "benches").mkdir()
    deck = (ROOT / "benches" / "mismatch.sp").read_text().replace("foreach code 0 1 2", "foreach code 0 2")
    (tmp_path / "benches" / "mismatch.sp").write_text(deck)
    bench_module.ROOT = tmp_path
    with pytest.raises(bench.BenchError, match="foreach code"):
        bench_module.transistor_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 18)


# ----------------------------------------------------------------------
# the compiled Verilog-A models in ngspice
# ----------------------------------------------------------------------
needs_tools = pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                                 reason="openvaf and ngspice are tools of the machine image")


def compiled(tmp_path):
    for name in ("ttd_ap_model", "ttd_buf_model", "ttd_sf_model"):
        subprocess.run(["openvaf", str(ROOT / "models" / f"{name}.va"), "-o", str(tmp_path / f"{name}.osdi")],
                       check=True, capture_output=True)
    return "\n".join(f"pre_osdi {tmp_path / name}.osdi" for name in ("ttd_ap_model", "ttd_buf_model", "ttd_sf_model"))


def simulate(tmp_path, netlist, control):
    deck = tmp_path / "test.sp"
    deck.write_text(f"* model test\n{netlist}\n.control\n{compiled(tmp_path)}\nset filetype=ascii\nset appendwrite\n"
                    f"{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout


SECTION = f"""
.model ap_unit ttd_ap_model a0={A0} fp={FP} fz={FZ} a3=-2 b3=1 noise_white=1e-15 noise_flicker=2e-9
vsp sp 0 dc 1.25 ac 0.5 sin(1.25 0.025 {F0})
vsn sn 0 dc 1.25 ac -0.5 sin(1.25 -0.025 {F0})
n1 sp sn op on ap_unit
"""


@needs_tools
def test_compiled_section_is_its_equation(tmp_path):
    simulate(tmp_path, SECTION,
             "ac dec 40 1e5 1e8\nwrite ac.raw v(sp) v(sn) v(op) v(on)\n"
             "tran 0.25n 400n 0 0.25n\nwrite tran.raw v(sp) v(sn) v(op) v(on)\n"
             "destroy all\nnoise v(op,on) vsp dec 40 1e6 1e7\nsetplot noise1\nwrite noise.raw onoise_spectrum")
    plot = readers.read_raw(tmp_path / "ac.raw")[0]
    freq = plot["frequency"].real
    response = (plot["v(op)"] - plot["v(on)"]) / (plot["v(sp)"] - plot["v(sn)"])
    assert np.allclose(response, section(freq), rtol=1e-6)
    fit = model.fit_allpass(freq, response)
    assert (fit["a0"], fit["fp_hz"], fit["fz_hz"]) == pytest.approx((A0, FP, FZ), rel=1e-5)

    plot = readers.read_raw(tmp_path / "tran.raw")[0]
    x, y = plot["v(sp)"] - plot["v(sn)"], plot["v(op)"] - plot["v(on)"]
    phasors = [model.harmonic(plot["time"], signal, F0, 200e-9, 1, order) for signal in (x, y) for order in (1, 3)]
    fit = model.fit_cubic(*phasors, section(F0), section(3 * F0))
    # the cubic's pole at 1 GHz turns the term by 0.9 degrees at 15 MHz
    assert (fit["a3"], fit["b3"]) == pytest.approx((-2, 1), abs=0.05)

    plot = readers.read_raw(tmp_path / "noise.raw")[0]
    density = abs(plot["onoise_spectrum"])
    assert np.allclose(density ** 2, 1e-15 + 2e-9 / plot["frequency"].real, rtol=1e-3, atol=0)


CHAIN = f"""
.model ap_unit ttd_ap_model a0=1 fp={FP} fz={FZ}
.model buf_b0 ttd_buf_model gain=0.5 fp=1e12
.model buf_line ttd_buf_model gain=1 fp=1e12
.model sf_pair ttd_sf_model gain=0.8 fp=1e12
.include {ROOT / "models" / "ttd_channel_model.spice"}
vsc sc 0 1.2
vsp sp sc dc 0 ac 0.5
esn sn sc sp sc -1
""" + "\n".join(f"x{code} sp sn o{code}p o{code}n ttd_channel_model code={code}" for code in (0, 1, 2, 4, 8, 15))


@needs_tools
def test_model_channel_code_selects_its_sections(tmp_path):
    outputs = " ".join(f"v(o{code}p) v(o{code}n)" for code in (0, 1, 2, 4, 8, 15))
    simulate(tmp_path, CHAIN, f"ac dec 10 1e5 2e7\nwrite ac.raw v(sp) v(sn) {outputs}")
    plot = readers.read_raw(tmp_path / "ac.raw")[0]
    freq = plot["frequency"].real
    source = plot["v(sp)"] - plot["v(sn)"]
    code0 = (plot["v(o0p)"] - plot["v(o0n)"]) / source
    assert readers.gain_db(freq, code0, F0) == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    for code in (1, 2, 4, 8, 15):
        response = (plot[f"v(o{code}p)"] - plot[f"v(o{code}n)"]) / source
        delay = readers.phase_delay(freq, response, code0, F0)
        assert delay == pytest.approx(code * section_phase_delay(F0), rel=2e-3), code


BUFFERS = f"""
.model buf_b0 ttd_buf_model gain=0.5 fp=190e6 a3=0.3 noise_white=9e-16 noise_flicker=3e-9
.model sf_pair ttd_sf_model gain=0.84 fp=62e6 noise_white=1.4e-16 noise_flicker=4e-10
vsp sp 0 dc 1.2 ac 0.5 sin(1.2 0.05 {F0})
vsn sn 0 dc 1.2 ac -0.5 sin(1.2 -0.05 {F0})
nb sp sn bp bn buf_b0
nf sp sn fp fn sf_pair
"""


@needs_tools
def test_compiled_buffer_and_followers_are_their_equations(tmp_path):
    simulate(tmp_path, BUFFERS,
             "ac dec 40 1e5 1e8\nwrite ac.raw v(sp) v(sn) v(bp) v(bn) v(fp) v(fn)\n"
             "tran 0.25n 400n 0 0.25n\nwrite tran.raw v(sp) v(sn) v(bp) v(bn)\n"
             "destroy all\nnoise v(bp,bn) vsp dec 40 1e6 1e7\nsetplot noise1\nwrite noise.raw onoise_spectrum\n"
             "destroy all\nnoise v(fp,fn) vsp dec 40 1e6 1e7\nsetplot noise1\nwrite noise.raw onoise_spectrum")
    plot = readers.read_raw(tmp_path / "ac.raw")[0]
    freq = plot["frequency"].real
    source = plot["v(sp)"] - plot["v(sn)"]
    for outp, outn, gain, pole in (("bp", "bn", 0.5, 190e6), ("fp", "fn", 0.84, 62e6)):
        response = (plot[f"v({outp})"] - plot[f"v({outn})"]) / source
        assert np.allclose(response, gain / (1 + 1j * freq / pole), rtol=1e-6)
        fit = model.fit_lowpass(freq, response)
        assert (fit["gain"], fit["fp_hz"]) == pytest.approx((gain, pole), rel=1e-5)

    plot = readers.read_raw(tmp_path / "tran.raw")[0]
    x, y = plot["v(sp)"] - plot["v(sn)"], plot["v(bp)"] - plot["v(bn)"]
    phasors = [model.harmonic(plot["time"], signal, F0, 200e-9, 1, order) for signal in (x, y) for order in (1, 3)]
    response = model.lowpass([F0, 3 * F0], 0.5, 190e6)
    assert model.fit_cubic(*phasors, *response)["a3"] == pytest.approx(0.3, rel=0.01)

    for plot, white, flicker in zip(readers.read_raw(tmp_path / "noise.raw"), (9e-16, 1.4e-16), (3e-9, 4e-10)):
        density = abs(plot["onoise_spectrum"])
        assert np.allclose(density ** 2, white + flicker / plot["frequency"].real, rtol=1e-3, atol=0)
