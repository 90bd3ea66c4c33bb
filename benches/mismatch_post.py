#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mismatch_post.py   worst delay error of one mismatch sample
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import metrics, readers  # noqa: E402

freq, responses = metrics.code_sweep(readers.read_raw(Path(os.environ["SIGNOFF_DIR"]) / "sweep.raw"))
figures = metrics.channel_figures(freq, responses)
print(f"delay_error_ns = {figures['delay_error_ns']:.4f}")
print(f"worst_code = {figures['worst_code']}")
print(f"gain_spread_db = {figures['gain_spread_db']:.4f}")
