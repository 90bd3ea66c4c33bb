#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py   stock OpenROAD flow of ttd_cal on sky130hd: slack and routing
# ----------------------------------------------------------------------
# Runs flow/ttd_cal.sh (results in build/flow), then reads the timing that
# flow/report.tcl wrote at the slow and fast corners (5% derate, one corner a
# session) and the detailed router's log.
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ttd import bench, flow  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "flow"
REPORTS = RUN / "reports" / "sky130hd" / "ttd_cal" / "base"
LOGS = RUN / "logs" / "sky130hd" / "ttd_cal" / "base"
TIMEOUT = 1800


def read(path):
    if not path.is_file():
        raise bench.BenchError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", RUN))
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["bash", str(ROOT / "flow" / "ttd_cal.sh")], cwd=ROOT, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise bench.BenchError(f"the flow ran past {TIMEOUT} s; see {log}") from None
    if result.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-1:] or ["no output"]
        raise bench.BenchError(f"flow/ttd_cal.sh exit {result.returncode}: {tail[0]}")

    reports = {corner: read(REPORTS / f"ttd_timing_{corner}.rpt") for corner in flow.CORNERS}
    slacks = flow.worst_slacks(reports)
    violations = flow.route_violations(read(LOGS / "5_2_route.log"))
    # keep the reports beside the run's log
    if work != RUN:
        for corner in flow.CORNERS:
            shutil.copy(REPORTS / f"ttd_timing_{corner}.rpt", work)

    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    bench.run_main("flow", main)
