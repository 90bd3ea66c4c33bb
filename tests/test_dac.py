# ----------------------------------------------------------------------
# test_dac.py   dac transfer reader and figures
# ----------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ttd import dac, readers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def geometric(step=0.037, first=2e-6):
    return [first * (1 + step) ** code for code in range(dac.CODES)]


# figures
def test_geometric_transfer():
    result = dac.figures(geometric())
    assert result["span"] == pytest.approx(1.037 ** 63)
    assert result["step_min_pct"] == pytest.approx(3.7)
    assert result["step_max_pct"] == pytest.approx(3.7)
    assert result["monotonic"]


def test_smallest_and_largest_step_are_located():
    currents = geometric()
    currents[40] *= 1.01
    result = dac.figures(currents)
    assert result["step_max_code"] == 39
    assert result["step_min_code"] == 40
    assert result["step_max_pct"] == pytest.approx(100 * (1.037 * 1.01 - 1))


def test_figures_need_every_code():
    with pytest.raises(dac.DacError):
        dac.figures(geometric()[:63])


# reader
def test_typical_transfer_file():
    result = dac.figures(dac.read_transfer(CASES / "dac_transfer_tt.txt"))
    assert 9 <= result["span"] <= 12
    assert 3 <= result["step_min_pct"] <= result["step_max_pct"] <= 4
    assert result["monotonic"]


def test_dip_is_not_monotonic():
    result = dac.figures(dac.read_transfer(CASES / "dac_transfer_dip.txt"))
    assert not result["monotonic"]
    assert result["step_min_code"] == 20
    assert result["step_min_pct"] < 0


@pytest.mark.parametrize("name", ["dac_transfer_short.txt", "dac_transfer_garbled.txt", "no_such_file.txt"])
def test_bad_files_raise(name):
    with pytest.raises(dac.DacError):
        dac.read_transfer(CASES / name)


def test_error_is_a_reader_error():
    assert issubclass(dac.DacError, readers.ReaderError)


def test_skipped_code_raises(tmp_path):
    lines = (CASES / "dac_transfer_tt.txt").read_text().splitlines()
    del lines[5]
    path = tmp_path / "transfer.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dac.DacError, match="expected"):
        dac.read_transfer(path)


# post script
def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "ttd.dac"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    (tmp_path / dac.FILE).write_text((CASES / "dac_transfer_tt.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"dac_span", "dac_step_min_pct", "dac_step_min_code",
                            "dac_step_max_pct", "dac_step_max_code", "dac_monotonic"}
    assert printed["dac_monotonic"] == "1"


@pytest.mark.parametrize("name", ["dac_transfer_short.txt", None])
def test_post_fails_without_a_whole_sweep(tmp_path, name):
    if name:
        (tmp_path / dac.FILE).write_text((CASES / name).read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
