# ----------------------------------------------------------------------
# test_model_records.py   readers of the model's long records
# ----------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ttd import metrics, readers

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.geomspace(5e5, 2e7, 65)


def model_records():
    spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ac_plot(delays, gain=0.5):
    """A plot as read_raw gives it: pure delays of DELAYS s on a reference of 20 ns."""
    plot = {"frequency": FREQ.astype(complex), "v(sp)": np.full(FREQ.size, 0.5 + 0j),
            "v(sn)": np.full(FREQ.size, -0.5 + 0j)}
    for code, delay in enumerate(delays):
        response = gain * np.exp(-2j * math.pi * FREQ * (20e-9 + delay))
        plot[f"v(o{code}p)"] = response / 2
        plot[f"v(o{code}n)"] = -response / 2
    return plot


def test_delay_tables_read_known_delays():
    records = model_records()
    delays = [code * 12.5e-9 for code in range(metrics.CODES)]
    freq, responses = records.code_responses(ac_plot(delays))
    phase, group = records.delay_tables(freq, responses)
    assert phase.shape == (metrics.CODES, len(records.TABLE_FREQS))
    assert np.allclose(phase, np.array(delays)[:, None], atol=1e-12)
    assert np.allclose(group, np.array(delays)[:, None], atol=2e-11)


def test_delay_tables_catch_a_factor_of_two_and_a_sign():
    records = model_records()
    delays = [code * 12.5e-9 for code in range(metrics.CODES)]
    freq, responses = records.code_responses(ac_plot([2 * delay for delay in delays]))
    phase, _ = records.delay_tables(freq, responses)
    assert phase[15, 3] == pytest.approx(2 * 187.5e-9, rel=1e-6)
    freq, responses = records.code_responses(ac_plot([-delay for delay in delays]))
    phase, _ = records.delay_tables(freq, responses)
    assert phase[15, 3] == pytest.approx(-187.5e-9, rel=1e-6)


def test_a_missing_code_fails():
    records = model_records()
    plot = ac_plot([0.0] * metrics.CODES)
    del plot["v(o9n)"]
    with pytest.raises(readers.ReaderError):
        records.code_responses(plot)


def test_level_at_a_cubic_law():
    records = model_records()
    levels = np.array(records.LEVELS_MVPP, dtype=float)
    # HD3 of a cubic rises 40 dB a decade of level; -36 dBc at 300 mVpp
    thd = -36 + 40 * np.log10(levels / 300)
    assert records.level_at(levels, thd) == pytest.approx(300, rel=1e-9)
    assert records.level_at(levels, thd - 20) is None
    with pytest.raises(readers.ReaderError):
        records.level_at(levels, thd + 80)
    with pytest.raises(readers.ReaderError):
        records.level_at(levels[::-1], thd)
    garbled = thd.copy()
    garbled[3] = math.nan
    with pytest.raises(readers.ReaderError):
        records.level_at(levels, garbled)


def test_thd_table_of_known_distortion():
    records = model_records()
    time = np.linspace(0, 3.2e-6, 32001)
    plot = {"time": time}
    for code in records.THD_CODES:
        for level in records.LEVELS_MVPP:
            # third harmonic at -40 dBc for code 0, -60 dBc for the others
            hd3 = 0.01 if code == 0 else 0.001
            signal = np.cos(2 * math.pi * 5e6 * time) + hd3 * np.cos(6 * math.pi * 5e6 * time)
            plot[f"v(h{code}_{level}p)"] = signal / 2
            plot[f"v(h{code}_{level}n)"] = -signal / 2
    thd = records.thd_table(plot)
    assert thd.shape == (len(records.THD_CODES), len(records.LEVELS_MVPP))
    assert np.allclose(thd[0], -40, atol=0.01)
    assert np.allclose(thd[1:], -60, atol=0.01)


def test_range_db_scales_with_level():
    records = model_records()
    assert records.range_db(400, 1.0, 1e-3) - records.range_db(200, 1.0, 1e-3) == pytest.approx(
        20 * math.log10(2))
    # 200 mVpp differential is 70.7 mVrms
    assert records.range_db(200, 1.0, 70.71e-3 / 100) == pytest.approx(40, abs=0.01)


def test_a_run_folder_without_model_parameters_fails(tmp_path, capsys):
    records = model_records()
    (tmp_path / "spec").mkdir()
    assert records.main([str(tmp_path), "--work", str(tmp_path / "work"), "--doc", str(tmp_path / "r.rst"),
                         "--plot", str(tmp_path / "t.png"), "--commit", "abc1234"]) == 1
    assert "model_params.inc" in capsys.readouterr().err
    assert not (tmp_path / "r.rst").exists()


def test_a_folder_that_is_no_run_fails(tmp_path, capsys):
    records = model_records()
    assert records.main([str(tmp_path), "--commit", "abc1234"]) == 1
    assert "not a sign-off run folder" in capsys.readouterr().err
