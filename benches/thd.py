#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd.py   THD at code 15 and the calibrated bias code
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, metrics  # noqa: E402


def main():
    work, code = bench.run_at_calibrated_code("thd")
    print(f"bias_code = {code}")
    print(f"thd_dbc = {metrics.output_thd_dbc(work / 'thd.raw'):.3f}")


if __name__ == "__main__":
    bench.run_main("thd", main)
