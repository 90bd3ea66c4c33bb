#!/usr/bin/env python3
# ----------------------------------------------------------------------
# thd_post.py   THD of the code-15 transient
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import metrics  # noqa: E402

print(f"thd_dbc = {metrics.output_thd_dbc(Path(os.environ['SIGNOFF_DIR']) / 'thd.raw'):.3f}")
