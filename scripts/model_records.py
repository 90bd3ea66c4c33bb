#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_records.py   the Verilog-A channel's long records at each corner
# ----------------------------------------------------------------------
import argparse
import importlib.util
import math
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ttd import bench, metrics, model, readers  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "ttd"
DEFAULT_WORK = ROOT / "build" / "model_records"
DEFAULT_DOC = ROOT / "doc" / "model_records.rst"
DEFAULT_PLOT = ROOT / "doc" / "datasheet" / "thd_level.png"
OSDI = ("ttd_ap_model", "ttd_buf_model", "ttd_sf_model")

# the records of benches/model_records.sp
LEVELS_MVPP = (20, 50, 100, 150, 200, 250, 300, 400)
THD_CODES = (0, 8, 15)
TABLE_FREQS = (0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6)
THD_START = 1.2e-6
THD_CYCLES = 10
# the THD row's limit, and the level of the dynamic-range row
THD_LIMIT_DBC = -36.0
SWING_MVPP = 200.0


def datasheet_plots():
    """scripts/datasheet_plots.py, for its run-folder readers."""
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SHEET = datasheet_plots()
CORNERS = SHEET.CORNERS


# ----------------------------------------------------------------------
# figures from the model's raw files
# ----------------------------------------------------------------------
def code_responses(plot):
    """Frequencies and the differential responses of the 16 codes against the source."""
    freq = readers.vector(plot, "frequency").real
    source = readers.vector(plot, "v(sp)") - readers.vector(plot, "v(sn)")
    if np.any(np.abs(source) == 0):
        raise readers.ReaderError("the source is zero in the sweep")
    responses = [(readers.vector(plot, f"v(o{code}p)") - readers.vector(plot, f"v(o{code}n)")) / source
                 for code in range(metrics.CODES)]
    return freq, responses


def delay_tables(freq, responses, at=TABLE_FREQS):
    """Phase delay and group delay of each code against code 0 at the frequencies AT, in s."""
    if not freq[0] <= min(at) or not max(at) <= freq[-1] * (1 + 1e-9):
        raise readers.ReaderError("a table frequency lies outside the sweep")
    at = np.minimum(np.asarray(at, dtype=float), freq[-1])
    reference_phase = readers.unwrapped_phase(freq, responses[0])
    reference_group = readers.group_delay(freq, responses[0])
    phase, group = [], []
    for response in responses:
        lag = reference_phase - readers.unwrapped_phase(freq, response)
        phase.append(np.interp(at, freq, lag) / (2 * math.pi * at))
        group.append(np.interp(at, freq, readers.group_delay(freq, response) - reference_group))
    return np.array(phase), np.array(group)


def thd_table(plot, codes=THD_CODES, levels=LEVELS_MVPP):
    """THD in dBc of each code (rows) at each input level (columns)."""
    time = readers.vector(plot, "time")
    return np.array([[readers.thd_dbc(time, readers.vector(plot, f"v(h{code}_{level}p)") -
                                      readers.vector(plot, f"v(h{code}_{level}n)"),
                                      metrics.F0, THD_START, THD_CYCLES) for level in levels]
                     for code in codes])


def level_at(levels, thd, limit=THD_LIMIT_DBC):
    """Input level (mVpp) at which THD rises through LIMIT, in log level; None if it stays below."""
    levels = np.asarray(levels, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if levels.shape != thd.shape or levels.size < 2 or not np.all(np.diff(levels) > 0):
        raise readers.ReaderError("levels must rise, one THD figure each")
    if not np.all(np.isfinite(thd)):
        raise readers.ReaderError("a THD figure is not finite")
    if thd[0] >= limit:
        raise readers.ReaderError(f"THD is already {thd[0]:.1f} dBc at the lowest level")
    for index in range(1, levels.size):
        if thd[index] >= limit:
            low, high = np.log(levels[index - 1]), np.log(levels[index])
            share = (limit - thd[index - 1]) / (thd[index] - thd[index - 1])
            return float(np.exp(low + share * (high - low)))
    return None


def range_db(level_mvpp, gain, noise_rms):
    """Dynamic range of a differential input level (mVpp) through GAIN over the output noise."""
    return model.dynamic_range_db(gain, noise_rms, swing_rms=level_mvpp / 2e3 / math.sqrt(2))


# ----------------------------------------------------------------------
# one corner
# ----------------------------------------------------------------------
def simulate(run, corner, work):
    """Run benches/model_records.sp with the corner's fitted parameters from the run folder."""
    params = SHEET.bench_file(run, "model", corner, "model_params.inc")
    if not params.is_file():
        raise readers.ReaderError(f"{params}: no fitted parameters, so the model bench did not run there")
    for name in OSDI:
        if not (ROOT / "build" / "models" / f"{name}.osdi").is_file():
            raise readers.ReaderError(f"build/models/{name}.osdi is missing; run make models")
    work.mkdir(parents=True, exist_ok=True)
    for raw in work.glob("*.raw"):
        raw.unlink()
    shutil.copyfile(params, work / "model_params.inc")
    deck = work / "model_records.sp"
    deck.write_text((ROOT / "benches" / "model_records.sp").read_text().replace("$ROOT", str(ROOT)))
    try:
        bench.run_ngspice(deck, work, 900)
    except (bench.BenchError, subprocess.TimeoutExpired) as error:
        raise readers.ReaderError(f"{corner}: {error}") from None


def read_corner(run, corner, work):
    """Every record of one corner, with the transistors' figures of the run beside them."""
    ac = readers.read_raw(work / "model_records_ac.raw")[0]
    freq, responses = code_responses(ac)
    phase, group = delay_tables(freq, responses)
    gains = [readers.gain_db(freq, response, metrics.F0) for response in responses]
    noise_plots = readers.read_raw(work / "model_records_noise.raw")
    if len(noise_plots) != len(THD_CODES):
        raise readers.ReaderError(f"expected {len(THD_CODES)} noise plots, found {len(noise_plots)}")
    noise = {}
    for code, plot in zip(THD_CODES, noise_plots):
        noise_freq = readers.vector(plot, "frequency").real
        density = np.abs(readers.vector(plot, "onoise_spectrum"))
        noise[code] = (noise_freq, density, readers.rms_noise(noise_freq, density, *model.BAND))
    thd = thd_table(readers.read_raw(work / "model_records_tran.raw")[0])

    sweep = SHEET.load_sweep(run, corner)
    transistor_delays = sweep[2]["delays_ns"]
    transistor_code0_group = np.interp(TABLE_FREQS[0], sweep[0], readers.group_delay(sweep[0], sweep[1][0]))
    thd_path = SHEET.bench_file(run, "thd", corner, "thd.raw")
    transistor_thd = SHEET.with_path(thd_path, lambda: metrics.output_thd_dbc(thd_path))
    transistor_noise = SHEET.load_noise(run, corner)[2]
    return {"freq": freq, "phase": phase, "group": group, "gains": gains, "noise": noise, "thd": thd,
            "code0_group": readers.group_delay(freq, responses[0]),
            "transistor_delays_ns": transistor_delays, "transistor_code0_group": transistor_code0_group, "transistor_thd_dbc": transistor_thd,
            "transistor_noise_uvrms": transistor_noise}


# ----------------------------------------------------------------------
# the record
# ----------------------------------------------------------------------
def table(intro, header, rows, widths=None):
    """An rst list-table introduced by a sentence."""
    lines = [textwrap.fill(intro, 78), "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def nanoseconds(value):
    """ns with two decimals, without a sign on a zero."""
    return f"{0.0 if abs(value) < 0.005 else value:.2f}"


def megahertz(freq):
    return f"{freq / 1e6:g} MHz"


def write_record(records, names, path):
    """doc/model_records.rst from the records of the three corners."""
    lines = [".. generated by scripts/model_records.py (make model-records); not edited by hand", ""]
    title = "Model records of the delay channel"
    lines += ["=" * len(title), title, "=" * len(title), ""]
    lines += heading("1 Run", "=")
    lines += [textwrap.fill(f"These records come from the Verilog-A channel model (models/), run by ``make model-records`` "
              f"at {names['checkout']} with the fitted block parameters that the model bench wrote at each "
              f"corner's calibrated bias code in the run folder of {names['run']}. The transistor figures "
              f"beside them come from the channel, thd and noise benches of the same run. The deck is "
              f"benches/model_records.sp: an .ac of all 16 codes over 0.5 to 20 MHz (40 points a decade), "
              f".noise of codes 0, 8 and 15, and a transient of codes 0, 8 and 15 at 5 MHz and "
              f"{LEVELS_MVPP[0]} to {LEVELS_MVPP[-1]} mVpp differential, read over ten periods from 1.2 us as "
              f"the thd bench reads its own. The block noise was fitted over 1 to 10 MHz, so the noise "
              f"densities outside that band extend the fit.", 78), ""]

    lines += heading("2 Dynamic range at each corner", "=")
    rows = []
    for corner, record in records.items():
        noise = record["noise"][15][2]
        gain = 10 ** (record["gains"][15] / 20)
        limit_level = level_at(LEVELS_MVPP, record["thd"][THD_CODES.index(15)])
        rows.append([corner, f"{record['gains'][15]:.2f}", f"{1e6 * noise:.1f}",
                     f"{record['transistor_noise_uvrms']:.1f}", f"{range_db(SWING_MVPP, gain, noise):.1f}",
                     f"{limit_level:.0f}" if limit_level else f"over {LEVELS_MVPP[-1]}",
                     f"{range_db(limit_level, gain, noise):.1f}" if limit_level else "-"])
    lines += table("The table below gives, at code 15, the model's gain at 5 MHz, its output noise over 1 to "
                   "10 MHz beside the transistors' (noise bench), the dynamic range from 200 mVpp "
                   "differential at the input to that noise (the stretch row, at least 44 dB), the input "
                   "level at which the model's THD reaches the THD row's -36 dBc, and the dynamic range from "
                   "that level.",
                   ["Corner", "Gain (dB)", "Noise, model (uVrms)", "Noise, transistors (uVrms)",
                    "Range at 200 mVpp (dB)", "Level at -36 dBc (mVpp)", "Range at that level (dB)"], rows)

    lines += heading("3 Delay and group delay against frequency", "=")
    freq_header = [megahertz(freq) for freq in TABLE_FREQS]
    for number, (corner, record) in enumerate(records.items(), 1):
        lines += heading(f"3.{number} {corner}", "-")
        rows = [[str(code)] + [nanoseconds(1e9 * value) for value in record["phase"][code]] +
                [nanoseconds(record["transistor_delays_ns"][code])] for code in range(metrics.CODES)]
        lines += table(f"The table below gives the model's phase delay of each code against code 0 at "
                       f"{corner}, in ns, with the transistors' at 5 MHz (channel bench) in the last column.",
                       ["Code"] + freq_header + ["5 MHz, transistors"], rows)
        rows = [[str(code)] + [nanoseconds(1e9 * value) for value in record["group"][code]]
                for code in range(metrics.CODES)]
        code0 = np.interp(TABLE_FREQS[0], record["freq"], record["code0_group"])
        lines += table(f"The table below gives the model's group delay of each code against code 0 at "
                       f"{corner}, in ns. Code 0 itself has a group delay of {1e9 * code0:.1f} ns at "
                       f"{megahertz(TABLE_FREQS[0])} in the model and {1e9 * record['transistor_code0_group']:.1f} "
                       f"ns in the transistors (channel bench): the model selects a stage's path with "
                       f"controlled sources, so the delay of the switches and the reference paths is not in "
                       f"it.", ["Code"] + freq_header, rows)

    lines += heading("4 THD against input level", "=")
    for number, (corner, record) in enumerate(records.items(), 1):
        rows = [[str(code)] + [f"{value:.1f}" for value in record["thd"][index]]
                for index, code in enumerate(THD_CODES)]
        lines += table(f"The table below gives the model's THD at {corner}, in dBc, at 5 MHz against the "
                       f"differential input level in mVpp. The transistors give "
                       f"{record['transistor_thd_dbc']:.1f} dBc at code 15 and 200 mVpp (thd bench).",
                       ["Code"] + [str(level) for level in LEVELS_MVPP], rows)

    lines += heading("5 Output noise spectrum", "=")
    for corner, record in records.items():
        rows = []
        for code in THD_CODES:
            freq, density, total = record["noise"][code]
            rows.append([str(code)] + [f"{1e9 * np.interp(f, freq, density):.1f}" for f in TABLE_FREQS] +
                        [f"{1e6 * total:.1f}"])
        lines += table(f"The table below gives the model's differential output noise density at {corner}, "
                       f"in nV/sqrt(Hz), and its integral over 1 to 10 MHz.",
                       ["Code"] + freq_header + ["1 to 10 MHz (uVrms)"], rows)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path


def plot_thd(records, name, path):
    """THD against input level at codes 0, 8 and 15 and the three corners, with the transistors' point."""
    figure, axes = plt.subplots(figsize=SHEET.SIZE)
    styles = {0: ":", 8: "--", 15: "-"}
    for corner, record in records.items():
        for index, code in enumerate(THD_CODES):
            axes.semilogx(LEVELS_MVPP, record["thd"][index], styles[code], marker="o", ms=2.5,
                          color=SHEET.COLOURS.get(corner), label=f"{corner}, code {code}")
        axes.semilogx([SWING_MVPP], [record["transistor_thd_dbc"]], "x", ms=8, mew=2, color=SHEET.COLOURS.get(corner))
    axes.axhline(THD_LIMIT_DBC, color="tab:red", ls="--", lw=1)
    ticks = [level for level in LEVELS_MVPP if level != 250]
    axes.set_xticks(ticks, [str(level) for level in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("input level (mVpp differential)")
    axes.set_ylabel("THD at 5 MHz (dBc)")
    axes.legend(fontsize=6, ncol=3, loc="lower right")
    axes.grid(alpha=0.3)
    axes.set_title(f"THD of the model (lines) and the transistors (x), {name}", fontsize=9)
    return SHEET.save(figure, path)


def checkout_name():
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise readers.ReaderError("the checkout's commit is unknown")
    return f"commit {result.stdout.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's long records from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN),
                        help="run folder that signoff run signoff/ttd.toml leaves (default build/signoff/ttd)")
    parser.add_argument("--work", default=str(DEFAULT_WORK), help="folder of the model runs")
    parser.add_argument("--doc", default=str(DEFAULT_DOC), help="the record (default doc/model_records.rst)")
    parser.add_argument("--plot", default=str(DEFAULT_PLOT), help="the THD curve (default doc/datasheet)")
    parser.add_argument("--commit", help="commit that made the run folder, for the record")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        if not (run / "spec").is_dir():
            raise readers.ReaderError(f"{run}: no spec folder, so not a sign-off run folder")
        names = {"run": f"commit {SHEET.run_name(run, arguments.commit)}", "checkout": checkout_name()}
        records = {}
        for corner in CORNERS:
            work = Path(arguments.work) / corner
            simulate(run, corner, work)
            records[corner] = read_corner(run, corner, work)
        written = [write_record(records, names, arguments.doc),
                   plot_thd(records, f"run of {names['run']}", arguments.plot)]
    except readers.ReaderError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"model_records: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
