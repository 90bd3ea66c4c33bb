#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise_post.py   rms output noise over 1 to 10 MHz
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import readers  # noqa: E402

plot = readers.read_raw(Path(os.environ["SIGNOFF_DIR"]) / "noise.raw")[0]
freq = readers.vector(plot, "frequency").real
density = abs(readers.vector(plot, "onoise_spectrum"))
print(f"noise_uvrms = {1e6 * readers.rms_noise(freq, density, 1e6, 10e6):.2f}")
