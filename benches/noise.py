#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py   output noise at code 15 and its breakdown by block
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, calibration, metrics, readers  # noqa: E402


def main():
    work, code = bench.run_at_calibrated_code("noise")
    total = metrics.output_noise_uvrms(work / "noise.raw")
    breakdown = calibration.noise_breakdown(readers.read_raw(work / "noise_total.raw")[0])
    print(f"bias_code = {code}")
    print(f"noise_uvrms = {total:.2f}")
    for block, value in breakdown.items():
        if block != "total":
            print(f"noise_{block}_uvrms = {value:.2f}")


if __name__ == "__main__":
    bench.run_main("noise", main)
