#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise_post.py   rms output noise over 1 to 10 MHz
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import metrics  # noqa: E402

print(f"noise_uvrms = {metrics.output_noise_uvrms(Path(os.environ['SIGNOFF_DIR']) / 'noise.raw'):.2f}")
