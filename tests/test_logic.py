# ----------------------------------------------------------------------
# test_logic.py   Icarus run of the calibration logic testbench
# ----------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_testbench(tmp_path):
    binary = tmp_path / "ttd_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests" / "cases" / "ttd_cal_tb.sv"),
                    str(ROOT / "rtl" / "ttd_cal.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    assert len(found) == 1, f"{name} not printed once by the testbench:\n{text}"
    return int(found[0])


def test_calibration_sequence(tmp_path):
    text = run_testbench(tmp_path)
    assert figure(text, "failures") == 0, text
    assert "c1 30 c2 29 expected 30 got 30" in text


def test_trial_settles_before_its_sample(tmp_path):
    text = run_testbench(tmp_path)
    assert figure(text, "decisions") > 100, text
    assert figure(text, "short_settles") == 0, text


def test_no_unknown_output_after_reset(tmp_path):
    assert figure(run_testbench(tmp_path), "reset_x_outputs") == 0
