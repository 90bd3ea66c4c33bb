# ----------------------------------------------------------------------
# test_datasheet_plots.py   datasheet curves from small run folders
# ----------------------------------------------------------------------
import importlib.util
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from ttd import readers

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_1v7_0c", "ff_1v9_85c")
FREQ = np.geomspace(1e5, 2e7, 70)


def datasheet_plots():
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_noise_raw(path, freq, density, name="onoise_spectrum"):
    """A one-plot ascii raw file as ngspice writes it after .noise."""
    lines = ["Title: * noise case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 2", f"No. Points: {len(freq)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", f"\t1\t{name}\tvoltage-density", "Values:"]
    for index, (f, value) in enumerate(zip(freq, density)):
        lines += [f" {index}\t{f:.15e}", f"\t{value:.15e}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def allpass(freq, f_pole=25e6):
    s = 2j * math.pi * freq / (2 * math.pi * f_pole)
    return (1 - s) / (1 + s)


# noise from a raw file
def test_noise_curve_from_a_raw_file(tmp_path):
    plots = datasheet_plots()
    freq = np.geomspace(1e6, 10e6, 11)
    for corner in CORNERS:
        write_noise_raw(tmp_path / "run" / "spec" / "noise" / corner / "noise.raw", freq, np.full(11, 200e-9))
    spectra = {corner: plots.load_noise(tmp_path / "run", corner) for corner in CORNERS}

    # 200 nV/sqrt(Hz) flat over 9 MHz is 600 uVrms
    assert spectra["tt"][2] == pytest.approx(600, rel=1e-6)
    path = plots.plot_noise(spectra, "commit 0000000", tmp_path / "out" / "noise_density.png")
    assert png_size(path) == (600, 400)
    assert 5_000 < path.stat().st_size < 200_000


def test_missing_noise_vector_names_the_file(tmp_path):
    plots = datasheet_plots()
    path = tmp_path / "spec" / "noise" / "tt" / "noise.raw"
    write_noise_raw(path, np.geomspace(1e6, 10e6, 5), np.full(5, 1e-7), name="inoise_spectrum")
    with pytest.raises(readers.ReaderError, match="onoise_spectrum") as error:
        plots.load_noise(tmp_path, "tt")
    assert str(path) in str(error.value)


# curves from arrays
def test_every_other_curve_is_drawn(tmp_path):
    plots = datasheet_plots()
    responses = [0.4 * allpass(FREQ) ** (2 * code) for code in range(16)]
    delays = {corner: list(12.5 * np.arange(16) + offset) for corner, offset in zip(CORNERS, (0.3, -0.9, 5))}
    gains = {corner: list(-8 + 0.02 * np.arange(16) * sign) for corner, sign in zip(CORNERS, (1, 2, -3))}
    time = np.linspace(0, 12e-6, 601)
    trace = {"time": time, "code": np.where(time < 5e-6, 32, 18), "rst_n": 1.8 * (time > 1e-6),
             "cal_done": 1.8 * (time > 8.5e-6), "released": 1e-6, "done": 8.5e-6, "final": 18, "vdd": 1.8}
    written = [
        plots.plot_delay(delays, "commit 0000000", tmp_path / "delay_code.png"),
        plots.plot_gain(gains, "commit 0000000", tmp_path / "gain_code.png"),
        plots.plot_group_delay(FREQ, responses, "tt", "commit 0000000", tmp_path / "group_delay_tt.png"),
        plots.plot_calibration(trace, "tt", "commit 0000000", tmp_path / "calibration_tt.png"),
    ]
    for path in written:
        assert png_size(path) == (600, 400)


# bias code from the six bits
def bits_plot(codes, vdd=1.8):
    plot = {"time": np.arange(len(codes), dtype=float)}
    for position, name in enumerate(("b5", "b4", "b3", "b2", "b1", "b0")):
        plot[f"v(xch.xcore.{name})"] = np.array([vdd * ((code >> (5 - position)) & 1) for code in codes])
    return plot


def test_bias_code_is_decoded_most_significant_bit_first():
    plots = datasheet_plots()
    assert list(plots.bias_code_trace(bits_plot([37, 26, 1, 32]), 1.8)) == [37, 26, 1, 32]


def test_bias_code_is_held_while_a_bit_is_mid_edge():
    plots = datasheet_plots()
    plot = bits_plot([32, 32, 16, 16])
    plot["v(xch.xcore.b4)"][1] = 1.2
    assert list(plots.bias_code_trace(plot, 1.8)) == [32, 32, 16, 16]

    # a first point mid-edge takes the first settled code
    plot = bits_plot([32, 32, 16, 16])
    plot["v(xch.xcore.b5)"][0] = 0.9
    assert list(plots.bias_code_trace(plot, 1.8)) == [32, 32, 16, 16]


# run folder
def test_run_name_comes_from_the_folder_or_the_option():
    plots = datasheet_plots()
    assert plots.run_name("/work/runs/run_f452b78_ttd") == "f452b78"
    assert plots.run_name("/work/runs/run_f452b78_ttd", "abc1234") == "abc1234"


def test_missing_raw_file_fails_with_one_line(tmp_path, capsys):
    plots = datasheet_plots()
    (tmp_path / "spec").mkdir()
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "out"), "--commit", "0000000"]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert "sweep.raw" in error
    assert not (tmp_path / "out").exists()


def test_folder_without_a_run_fails(tmp_path, capsys):
    plots = datasheet_plots()
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "out"), "--commit", "0000000"]) == 1
    assert "not a sign-off run folder" in capsys.readouterr().err
