# ----------------------------------------------------------------------
# test_flow.py   readers of the OpenROAD flow's reports, and the flow bench's guards
# ----------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from ttd import flow
from ttd.readers import ReaderError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# timing at one corner
def test_corner_slacks_known_answer():
    assert flow.corner_slacks(case("timing_slow.rpt"), "slow") == {"setup_slack_ns": 74.5676,
                                                                    "hold_slack_ns": 0.5572}


def test_corner_slacks_lines_in_either_order():
    assert flow.corner_slacks(case("timing_fast_violated.rpt"), "fast") == {"setup_slack_ns": 12.5,
                                                                             "hold_slack_ns": -0.042}


@pytest.mark.parametrize("name, words", [("timing_garbled.rpt", "unparsed"), ("timing_truncated.rpt", "no hold"),
                                         ("timing_unconstrained.rpt", "no constrained path")])
def test_corner_slacks_bad_report_fails(name, words):
    with pytest.raises(ReaderError, match=words):
        flow.corner_slacks(case(name), "slow")


def test_corner_slacks_wrong_corner_fails():
    with pytest.raises(ReaderError, match="corner fast"):
        flow.corner_slacks(case("timing_fast.rpt"), "slow")


def test_corner_slacks_twice_fails():
    with pytest.raises(ReaderError, match="twice"):
        flow.corner_slacks(case("timing_slow.rpt") * 2, "slow")


def test_corner_slacks_not_a_number_fails():
    with pytest.raises(ReaderError, match="not a number"):
        flow.corner_slacks("ttd_flow corner=slow setup_slack_ns=abc\n", "slow")


def test_corner_slacks_empty_report_fails():
    with pytest.raises(ReaderError, match="no setup_slack_ns, hold_slack_ns"):
        flow.corner_slacks("", "slow")


# worst of the corners
def test_worst_slacks_known_answer():
    # the worst setup is the slow corner's, the worst hold the fast one's
    reports = {"slow": case("timing_slow.rpt"), "fast": case("timing_fast.rpt")}
    assert flow.worst_slacks(reports) == {"setup_slack_ns": 74.5676, "hold_slack_ns": 0.1628}


def test_worst_slacks_in_both_orders():
    slow, fast = case("timing_slow.rpt"), case("timing_fast_violated.rpt")
    expected = {"setup_slack_ns": 12.5, "hold_slack_ns": -0.042}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == expected
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == expected


def test_worst_slacks_missing_corner_fails():
    with pytest.raises(ReaderError, match="corner fast"):
        flow.worst_slacks({"slow": case("timing_slow.rpt")})


# detailed routing
def test_route_violations_final_count():
    assert flow.route_violations(case("route.txt")) == 3


def test_route_violations_after_a_second_route():
    # antenna repair routes again: the last completed count is the final one
    again = case("route.txt") + "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.route_violations(again) == 0


def test_route_violations_unfinished_log_fails():
    with pytest.raises(ReaderError, match="completed"):
        flow.route_violations(case("route_unfinished.txt"))


def test_route_violations_no_count_fails():
    with pytest.raises(ReaderError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# the bench around the readers, with the flow itself stood in for
@pytest.fixture
def flow_bench(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    monkeypatch.setattr(module, "ROOT", tmp_path)
    monkeypatch.setattr(module, "RUN", tmp_path)
    monkeypatch.setattr(module, "REPORTS", reports)
    monkeypatch.setattr(module, "LOGS", logs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    module.exit_code = 0
    monkeypatch.setattr(module.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, module.exit_code))
    shutil.copy(CASES / "timing_slow.rpt", reports / "ttd_timing_slow.rpt")
    shutil.copy(CASES / "timing_fast.rpt", reports / "ttd_timing_fast.rpt")
    shutil.copy(CASES / "route.txt", logs / "5_2_route.log")
    return module, reports, logs


def test_flow_bench_prints_the_figures(flow_bench, capsys):
    module, _, _ = flow_bench
    module.bench.run_main("flow", module.main)
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 74.5676", "hold_slack_ns = 0.1628",
                                                    "route_violations = 3"]


@pytest.mark.parametrize("spoil", ["missing report", "garbled report", "missing route log", "failed flow"])
def test_flow_bench_fails(flow_bench, capsys, spoil):
    module, reports, logs = flow_bench
    if spoil == "missing report":
        (reports / "ttd_timing_fast.rpt").unlink()
    elif spoil == "garbled report":
        shutil.copy(CASES / "timing_garbled.rpt", reports / "ttd_timing_slow.rpt")
    elif spoil == "missing route log":
        (logs / "5_2_route.log").unlink()
    else:
        module.exit_code = 2
    with pytest.raises(SystemExit) as stop:
        module.bench.run_main("flow", module.main)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("flow: ")
