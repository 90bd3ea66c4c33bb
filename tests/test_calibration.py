# ----------------------------------------------------------------------
# test_calibration.py   calibrated-code file and noise breakdown
# ----------------------------------------------------------------------
import math

import pytest

from ttd import calibration, readers

CODES = """# generated
tt          24
ss_1v7_0c   53   # slow
ff_1v9_85c  22
"""


def write(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return path


# calibrated codes
def test_codes_are_read_by_corner(tmp_path):
    path = write(tmp_path, CODES)
    assert calibration.read_codes(path) == {"tt": 24, "ss_1v7_0c": 53, "ff_1v9_85c": 22}
    assert calibration.code_for("ss_1v7_0c", path) == 53


def test_committed_file_has_the_locked_corners():
    codes = calibration.read_codes()
    assert {"tt", "ss_1v7_0c", "ff_1v9_85c"} <= set(codes)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(readers.ReaderError, match="nokit_corner"):
        calibration.code_for("nokit_corner", write(tmp_path, CODES))


@pytest.mark.parametrize("text", ["tt 24 25\n", "tt twenty\n", "tt 64\n", "tt 24\ntt 25\n", "# only a comment\n"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(readers.ReaderError):
        calibration.read_codes(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(readers.ReaderError):
        calibration.read_codes(tmp_path / "absent.txt")


# noise breakdown
def plot(contributions, total=None):
    names = ["v(onoise_total)"]
    values = {}
    power = 0.0
    for path, volts in contributions.items():
        device = f"v(onoise_total.m.{path}.msky130_fd_pr__nfet_01v8)"
        names += [device, device[:-1] + ".1overf)"]
        values[device] = [volts]
        values[device[:-1] + ".1overf)"] = [volts / 2]
        power += volts ** 2
    values["v(onoise_total)"] = [math.sqrt(power) if total is None else total]
    result = {"title": "Integrated Noise", "names": names}
    result.update(values)
    return result


def test_breakdown_by_block():
    breakdown = calibration.noise_breakdown(plot({
        "xcore.xs8.xap1.xm1a": 3e-6, "xcore.xs8.xap2.xm1a": 4e-6,
        "xcore.xs8.xsip.xpa": 1e-6, "xcore.xb1.xi1": 2e-6, "xcore.xsf.xf1": 6e-6}))
    assert breakdown["s8"] == pytest.approx(math.sqrt(25 + 1))
    assert breakdown["b1"] == pytest.approx(2.0)
    assert breakdown["followers"] == pytest.approx(6.0)
    assert breakdown["total"] == pytest.approx(math.sqrt(25 + 1 + 4 + 36))
    assert breakdown["s4"] == 0


def test_breakdown_resistor_names():
    result = plot({"xcore.xs4.xap1.xm1a": 3e-6})
    result["names"].append("v(onoise_total_r.xcore.xs4.xap1.xr1.rbody)")
    result["v(onoise_total_r.xcore.xs4.xap1.xr1.rbody)"] = [4e-6]
    result["v(onoise_total)"] = [5e-6]
    assert calibration.noise_breakdown(result)["s4"] == pytest.approx(5.0)


def test_breakdown_missing_share_fails():
    with pytest.raises(readers.ReaderError, match="device contributions"):
        calibration.noise_breakdown(plot({"xcore.xb0.xi1": 1e-6}, total=2e-6))


def test_breakdown_without_total_fails():
    result = plot({"xcore.xb0.xi1": 1e-6})
    result["names"].remove("v(onoise_total)")
    with pytest.raises(readers.ReaderError, match="onoise_total"):
        calibration.noise_breakdown(result)
