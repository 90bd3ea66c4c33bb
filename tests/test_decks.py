# ----------------------------------------------------------------------
# test_decks.py   code-sweep deck of the channel bench
# ----------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

from ttd import bench

ROOT = Path(__file__).resolve().parents[1]


def channel_bench():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_mismatch_deck_sweeps_every_code_at_ten_points():
    text = (ROOT / "benches" / "mismatch.sp").read_text()
    codes = re.search(r"^foreach code (.*)$", text, flags=re.MULTILINE).group(1).split()
    assert codes == [str(code) for code in range(16)]
    assert re.search(r"^set points = 10$", text, flags=re.MULTILINE)
    assert "ac dec $points 1e5 2e7" in text


def test_channel_sweep_runs_thirty_points_at_its_own_code(tmp_path):
    channel = channel_bench()
    channel.ROOT = ROOT
    text = channel.sweep_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 42)
    assert "set points = 30\n" in text
    assert "set points = 10\n" not in text
    assert ".param typical_code = 42\n" in text
    assert "typical_code.spice" not in text


def test_channel_sweep_without_the_points_line_fails(tmp_path):
    channel = channel_bench()
    (tmp_path / "benches").mkdir()
    deck = (ROOT / "benches" / "mismatch.sp").read_text().replace("set points = 10\n", "")
    (tmp_path / "benches" / "mismatch.sp").write_text(deck)
    channel.ROOT = tmp_path
    with pytest.raises(bench.BenchError, match="set points = 10"):
        channel.sweep_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 18)
