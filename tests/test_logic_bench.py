# ----------------------------------------------------------------------
# test_logic_bench.py   reader and runs of the logic bench (benches/logic.py)
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ttd import logic, readers

ROOT = Path(__file__).resolve().parents[1]

KNOWN = """case ideal_code_tt PASS ideal 18.30 error -0.30 steps
case odd_passes_round_up MISS difference 1, half-down 17
case polarity_swap MISS swap low for 6 trials, high for 6
case reset_test_watched PASS 6314 edges checked after reset was first asserted
test reset_no_unknown MISS 6314 edges checked, 3 with an unknown output
failures = 2
reset_x_outputs = 3
benches/logic_tb.sv:643: $finish called at 372100000 (1ps)
"""


def test_known_text_gives_its_figures():
    assert logic.read_figures(KNOWN) == {"failures": 2, "reset_x_outputs": 3}


def test_miss_lines_are_the_missed_cases_and_tests():
    assert [line.split()[1] for line in logic.miss_lines(KNOWN)] == [
        "odd_passes_round_up", "polarity_swap", "reset_no_unknown"]


@pytest.mark.parametrize("text, message", [
    (KNOWN.replace("failures = 2\n", ""), "failures is not printed"),
    (KNOWN.replace("reset_x_outputs = 3\n", ""), "reset_x_outputs is not printed"),
    (KNOWN + "failures = 2\n", "printed 2 times"),
    (KNOWN + "reset_x_outputs = 0\n", "printed 2 times"),
    (KNOWN.replace("failures = 2", "failures = 2x"), "not a count"),
    (KNOWN.replace("reset_x_outputs = 3", "reset_x_outputs = -3"), "not a count"),
    (KNOWN.replace("reset_x_outputs = 3", "reset_x_outputs = "), "not a count"),
    (KNOWN.replace("failures = 2", "failures = 1.0"), "not a count"),
    (KNOWN.replace("failures = 2", "failures = 1"), "2 cases printed MISS"),
    ("failures = 0\nreset_x_outputs = 0\n", "no case"),
])
def test_bad_text_fails(text, message):
    with pytest.raises(readers.ReaderError, match=message):
        logic.read_figures(text)


def run_bench(project, work, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=300)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


@needs_icarus
def test_bench_meets_both_figures_on_the_rtl(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_x_outputs = 0"]
    assert result.stderr == ""


@needs_icarus
def test_bench_catches_the_planted_fault(tmp_path):
    project = tmp_path / "project"
    (project / "rtl").mkdir(parents=True)
    shutil.copytree(ROOT / "benches", project / "benches")
    shutil.copy(ROOT / "rtl" / "ttd_cal.sv", project / "rtl")
    patch = ROOT / "tests" / "faults" / "second_pass_not_inverted.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, capture_output=True)
    result = run_bench(project, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and lines[0].startswith("failures = ") and lines[0] != "failures = 0", lines
    assert lines[1] == "reset_x_outputs = 0"
    assert "case polarity_swap MISS" in result.stderr


def test_bench_fails_without_icarus(tmp_path):
    result = run_bench(ROOT, tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog is not on the path" in result.stderr
