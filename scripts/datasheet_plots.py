#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_plots.py   typical curves of the datasheet from a run
# ----------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ttd import metrics, readers, transient  # noqa: E402

CORNERS = ("tt", "ss_1v7_0c", "ff_1v9_85c")
COLOURS = {"tt": "tab:blue", "ss_1v7_0c": "tab:orange", "ff_1v9_85c": "tab:green"}
DEFAULT_RUN = ROOT / "build" / "signoff" / "ttd"
DEFAULT_OUT = ROOT / "doc" / "datasheet"
SIZE = (6, 4)
DPI = 100
GROUP_BAND = (0.5e6, 20e6)
NOISE_BAND = (1e6, 10e6)
CAL_SPAN = 10e-6


# ----------------------------------------------------------------------
# run folder
# ----------------------------------------------------------------------
def run_name(run, commit=None):
    """Commit of the run: given, from a folder named run_COMMIT..., or the checkout's own."""
    if commit:
        return commit
    match = re.match(r"run_([0-9a-f]{7,40})(_|$)", Path(run).name)
    if match:
        return match.group(1)
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise readers.ReaderError("the run's commit is unknown; give it with --commit")
    return result.stdout.strip()


def bench_file(run, bench, corner, name):
    return Path(run) / "spec" / bench / corner / name


def with_path(path, action):
    """Run a reader on one file, so that its error names the file."""
    try:
        return action()
    except readers.ReaderError as error:
        if str(path) in str(error):
            raise
        raise readers.ReaderError(f"{path}: {error}") from None


def corner_supply(run, corner):
    """Supply of a corner, from the .param vdd line of the bench's header."""
    path = bench_file(run, "channel", corner, "header.spice")
    if not path.is_file():
        raise readers.ReaderError(f"{path}: no such header")
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", path.read_text(), re.MULTILINE)
    if match is None:
        raise readers.ReaderError(f"{path}: no .param vdd line")
    return float(match.group(1))


def load_sweep(run, corner):
    """Frequencies, the 16 differential responses and their figures at one corner."""
    path = bench_file(run, "channel", corner, "sweep.raw")

    def read():
        freq, responses = metrics.code_sweep(readers.read_raw(path))
        return freq, responses, metrics.channel_figures(freq, responses)

    return with_path(path, read)


def load_noise(run, corner):
    """Frequencies, output noise density in V/sqrt(Hz) and its rms over 1 to 10 MHz in uV."""
    path = bench_file(run, "noise", corner, "noise.raw")

    def read():
        plot = readers.read_raw(path)[0]
        freq = readers.vector(plot, "frequency").real
        density = np.abs(readers.vector(plot, "onoise_spectrum"))
        return freq, density, metrics.output_noise_uvrms(path)

    return with_path(path, read)


def bias_code_trace(plot, vdd):
    """Bias code at every time point, held while a bit is between 20 and 80% of the supply."""
    levels = np.array([readers.vector(plot, f"v(xch.xcore.{name})") for name in transient.BIAS_BITS])
    weights = 2 ** np.arange(len(transient.BIAS_BITS) - 1, -1, -1)
    code = weights @ (levels > vdd / 2)

    # the six bits cross half the supply at slightly different times, so a code
    # read while one is mid-edge is a glitch, not a trial
    settled = np.all((levels <= 0.2 * vdd) | (levels >= 0.8 * vdd), axis=0)
    if not settled.any():
        raise readers.ReaderError("no time point has every bias bit settled")
    last = np.maximum.accumulate(np.where(settled, np.arange(code.size), 0))
    last[: np.argmax(settled)] = np.argmax(settled)
    return code[last]


def load_calibration(run, corner):
    """Time, bias code, rst_n and cal_done of the channel transient, with its timing."""
    path = bench_file(run, "channel", corner, "transient.raw")
    vdd = corner_supply(run, corner)

    def read():
        plot = readers.read_raw(path)[0]
        released, done = transient.calibration_times(plot, vdd)
        return {"time": readers.vector(plot, "time"), "code": bias_code_trace(plot, vdd),
                "rst_n": readers.vector(plot, "v(rst_n)"), "cal_done": readers.vector(plot, "v(cal_done)"),
                "released": released, "done": done, "final": transient.bias_code_at(plot, vdd),
                "vdd": vdd}

    return with_path(path, read)


# ----------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------
def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def megahertz(axes, band, ticks):
    axes.set_xlim(1e-6 * band[0], 1e-6 * band[1])
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("frequency (MHz)")


def plot_delay(delays, name, path):
    """Delay at 5 MHz against code at each corner, with the ideal line and the error."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    codes = np.arange(metrics.CODES)
    upper.plot(codes, 1e9 * metrics.UNIT_DELAY * codes, color="0.6", lw=3, label="12.5 ns x code")
    for corner, values in delays.items():
        upper.plot(codes, values, "o-", ms=3, color=COLOURS.get(corner), label=corner)
        lower.plot(codes, np.asarray(values) - 1e9 * metrics.UNIT_DELAY * codes, "o-", ms=3,
                   color=COLOURS.get(corner))
    for limit in (-5, 5):
        lower.axhline(limit, color="tab:red", ls="--", lw=1)
    upper.set_ylabel("delay at 5 MHz (ns)")
    lower.set_ylabel("error (ns)")
    lower.set_xlabel("delay code")
    lower.set_xticks(codes)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.grid(alpha=0.3)
    upper.set_title(f"Phase delay against code 0, run of {name}", fontsize=10)
    return save(figure, path)


def plot_group_delay(freq, responses, corner, name, path):
    """Group delay of every code against code 0 over 0.5 to 20 MHz."""
    figure, axes = plt.subplots(figsize=SIZE)
    band = (freq >= GROUP_BAND[0] * 0.999) & (freq <= GROUP_BAND[1] * 1.001)
    reference = readers.group_delay(freq, responses[0])
    colours = plt.get_cmap("viridis")
    for code, response in enumerate(responses):
        relative = readers.group_delay(freq, response) - reference
        axes.semilogx(1e-6 * freq[band], 1e9 * relative[band], color=colours(code / (len(responses) - 1)), lw=1.2)
    axes.axvspan(2.5, 7.5, color="0.9", zorder=0, label="2.5 to 7.5 MHz")
    mappable = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, len(responses) - 1))
    figure.colorbar(mappable, ax=axes, label="delay code", ticks=[0, 3, 6, 9, 12, 15])
    megahertz(axes, GROUP_BAND, (0.5, 1, 2, 5, 10, 20))
    axes.set_ylabel("group delay against code 0 (ns)")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    axes.set_title(f"Group delay of the 16 codes, run of {name}, {corner}", fontsize=10)
    return save(figure, path)


def plot_gain(gains, name, path):
    """Gain at 5 MHz against code at each corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(metrics.CODES)
    for corner, values in gains.items():
        spread = max(values) - min(values)
        axes.plot(codes, values, "o-", ms=3, color=COLOURS.get(corner), label=f"{corner} (spread {spread:.2f} dB)")
    axes.set_xticks(codes)
    axes.set_xlabel("delay code")
    axes.set_ylabel("gain at 5 MHz (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(f"Gain against code, run of {name}", fontsize=10)
    return save(figure, path)


def plot_noise(spectra, name, path):
    """Differential output noise density at code 15 over 1 to 10 MHz at each corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (freq, density, total) in spectra.items():
        band = (freq >= NOISE_BAND[0] * 0.999) & (freq <= NOISE_BAND[1] * 1.001)
        axes.semilogx(1e-6 * freq[band], 1e9 * density[band], color=COLOURS.get(corner),
                      label=f"{corner} ({total:.2f} uVrms, 1 to 10 MHz)")
    megahertz(axes, NOISE_BAND, (1, 2, 3, 5, 7, 10))
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(f"Output noise density at code 15, run of {name}", fontsize=10)
    return save(figure, path)


def plot_calibration(trace, corner, name, path):
    """Bias code from reset release, with rst_n and cal_done from the start of the supply ramp."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 1))
    time_us = 1e6 * trace["time"]
    searched = (trace["time"] >= trace["released"]) & (trace["time"] <= CAL_SPAN)
    upper.step(time_us[searched], trace["code"][searched], where="post", color="tab:blue", lw=1.2)
    upper.annotate(f"code {trace['final']}", (1e6 * trace["done"], trace["final"]), xytext=(6, 6),
                   textcoords="offset points", fontsize=8)
    shown = trace["time"] <= CAL_SPAN
    lower.plot(time_us[shown], trace["rst_n"][shown], color="0.4", lw=1, label="rst_n")
    lower.plot(time_us[shown], trace["cal_done"][shown], color="tab:red", lw=1.2, label="cal_done")
    for axes in (upper, lower):
        axes.axvspan(0, 1e6 * transient.RAMP, color="0.92", zorder=0)
        for moment in (trace["released"], trace["done"]):
            axes.axvline(1e6 * moment, color="0.5", ls="--", lw=0.8)
        axes.grid(alpha=0.3)
    upper.text(0.5e6 * transient.RAMP, 56, "supply\nramp", ha="center", fontsize=8, color="0.4")
    upper.set_ylim(-2, 65)
    upper.set_yticks([0, 8, 16, 24, 32, 40, 48, 56, 63])
    upper.set_ylabel("bias code")
    lower.set_ylabel("V")
    lower.set_ylim(-0.2, trace["vdd"] + 0.3)
    lower.set_xlabel("time (us)")
    lower.set_xlim(0, 1e6 * CAL_SPAN)
    lower.legend(fontsize=7, loc="center left", ncol=2)
    calibration_us = 1e6 * (trace["done"] - trace["released"])
    upper.set_title(f"Calibration, run of {name}, {corner} ({calibration_us:.2f} us)", fontsize=10)
    return save(figure, path)


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
def draw(run, out, name):
    """Read every input first, then draw, so that a missing file leaves no partial set."""
    run = Path(run)
    if not (run / "spec").is_dir():
        raise readers.ReaderError(f"{run}: no spec folder, so not a sign-off run folder")
    sweeps = {corner: load_sweep(run, corner) for corner in CORNERS}
    spectra = {corner: load_noise(run, corner) for corner in CORNERS}
    trace = load_calibration(run, "tt")

    out = Path(out)
    written = [
        plot_delay({c: s[2]["delays_ns"] for c, s in sweeps.items()}, name, out / "delay_code.png"),
        plot_group_delay(sweeps["tt"][0], sweeps["tt"][1], "tt", name, out / "group_delay_tt.png"),
        plot_gain({c: s[2]["gains_db"] for c, s in sweeps.items()}, name, out / "gain_code.png"),
        plot_noise(spectra, name, out / "noise_density.png"),
        plot_calibration(trace, "tt", name, out / "calibration_tt.png"),
    ]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's typical curves from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN),
                        help="run folder that signoff run signoff/ttd.toml leaves (default build/signoff/ttd)")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the PNG files (default doc/datasheet)")
    parser.add_argument("--commit", help="commit that made the run, for the titles")
    arguments = parser.parse_args(argv)
    try:
        name = f"commit {run_name(arguments.run, arguments.commit)}"
        written = draw(arguments.run, arguments.out, name)
    except readers.ReaderError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
        print(f"datasheet_plots: wrote {shown} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
