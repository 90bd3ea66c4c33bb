#!/usr/bin/env python3
# ----------------------------------------------------------------------
# power_split.py   supply current of each block at the calibrated code
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, power  # noqa: E402


def main():
    work, code = bench.run_at_calibrated_code("power_split")
    vdd = bench.environment()[3]
    split = power.supply_split(work / "listing.txt", work / "op.raw")
    print(f"bias_code = {code}")
    for block, value in split.items():
        if block != "total":
            print(f"supply_{block}_ua = {value:.2f}")
    print(f"supply_total_ua = {split['total']:.2f}")
    print(f"power_op_mw = {1e-3 * vdd * split['total']:.4f}")


if __name__ == "__main__":
    bench.run_main("power_split", main)
