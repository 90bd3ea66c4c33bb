# ----------------------------------------------------------------------
# test_power.py   supply split of an operating point
# ----------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from ttd import power, readers

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def pair_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    work = tmp_path_factory.mktemp("power")
    shutil.copy(CASES / "power_pair.sp", work)
    subprocess.run(["ngspice", "-b", "power_pair.sp"], cwd=work, check=True, capture_output=True)
    return work


def test_blocks_add_up_to_the_source(pair_run):
    split = power.supply_split(pair_run / "listing.txt", pair_run / "op.raw")
    assert split["total"] > 0
    assert split["bias"] > 0 and split["b1"] > 0 and split["s8"] == 0
    assert sum(value for block, value in split.items() if block != "total") == pytest.approx(split["total"], rel=1e-3)


def test_divider_current_by_hand(pair_run):
    # 0.9 V on the divider, so 90 uA in it, plus the follower's own current
    plot = readers.read_raw(pair_run / "op.raw")[0]
    follower = abs(float(readers.vector(plot, "i(@m.xcore.xb1.mfol[id])")[0].real))
    split = power.supply_split(pair_run / "listing.txt", pair_run / "op.raw")
    assert split["b1"] == pytest.approx(90 + 1e6 * follower, rel=1e-3)


def test_devices_between_supplies_only(pair_run):
    devices = dict(power.supply_terminals(pair_run / "listing.txt"))
    assert devices["xcore.xbias.mref"] == "m"
    assert devices["xcore.xb1.rtop"] == "r"
    assert "xcore.xb1.rbot" not in devices and "xcore.rload" not in devices


def test_missing_share_fails(pair_run, tmp_path):
    listing = (pair_run / "listing.txt").read_text()
    kept = "\n".join(line for line in listing.splitlines() if "xcore.xb1.rtop" not in line)
    (tmp_path / "listing.txt").write_text(kept)
    with pytest.raises(readers.ReaderError, match="carry"):
        power.supply_split(tmp_path / "listing.txt", pair_run / "op.raw")


def test_no_listing_fails(tmp_path):
    with pytest.raises(readers.ReaderError, match="no expanded listing"):
        power.supply_terminals(tmp_path / "listing.txt")
