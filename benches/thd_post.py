#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd_post.py   THD of the code-15 transient
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import readers  # noqa: E402

plot = readers.read_raw(Path(os.environ["SIGNOFF_DIR"]) / "thd.raw")[0]
output = readers.vector(plot, "v(outp)") - readers.vector(plot, "v(outn)")
print(f"thd_dbc = {readers.thd_dbc(readers.vector(plot, 'time'), output, 5e6, 1.2e-6, 10):.3f}")
