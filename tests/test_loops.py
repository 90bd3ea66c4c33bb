# ----------------------------------------------------------------------
# test_loops.py   loop gain and phase margin tests
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from ttd import loops, readers

FREQ = np.geomspace(1e3, 1e10, 2001)


def two_pole(dc_gain, f1, f2):
    s = 2j * math.pi * FREQ
    return dc_gain / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))


def test_phase_margin_of_two_pole_loop():
    loop = two_pole(1000, 1e5, 1e8)
    unity = 1e8 * math.sqrt((math.sqrt(1 + 4 * (1000 * 1e5 / 1e8) ** 2) - 1) / 2) * 1
    expected = 180 - math.degrees(math.atan(unity / 1e5) + math.atan(unity / 1e8))
    assert loops.phase_margin(FREQ, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_falls_when_second_pole_moves_in():
    wide = loops.phase_margin(FREQ, two_pole(1000, 1e5, 1e9))
    narrow = loops.phase_margin(FREQ, two_pole(1000, 1e5, 3e7))
    assert wide > 80 > narrow


def test_middlebrook_recovers_loop_gain():
    # return side a, forward side b, transconductance g
    s = 2j * math.pi * FREQ
    a = 1 / (1 / 7e3 + s * 1e-12)
    b = 1 / (1 / 50e3 + s * 2e-12)
    g = 1e-3
    tv = a * (g + 1 / b)
    ti = b * (g + 1 / a)
    expected = g * a * b / (a + b)
    assert np.allclose(loops.middlebrook(tv, ti), expected)


def test_positive_feedback_fails():
    with pytest.raises(readers.ReaderError, match="positive feedback"):
        loops.phase_margin(FREQ, -two_pole(1000, 1e5, 1e8))


def test_loop_without_crossing_fails():
    with pytest.raises(readers.ReaderError):
        loops.phase_margin(FREQ, 0.5 * two_pole(1, 1e5, 1e8))


CELL = """.subckt demo a b c vdd vss
xm1 c b a vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm2 c c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends demo
"""


def test_broken_copy_moves_only_listed_gates():
    text = loops.subckt_text("* top\n" + CELL + "* tail\n", "demo")
    copy = loops.broken_copy(text, "demo", "demo_open", {"xm2": "cf"}, ["n1", "cf"])
    assert copy.splitlines()[0] == ".subckt demo_open a b c vdd vss n1 cf"
    assert "xm2 c cf vdd vdd" in copy
    assert "xm1 c b a vss" in copy
    assert copy.rstrip().endswith(".ends demo_open")


def test_broken_copy_keeps_parameters_last():
    text = CELL.replace(".subckt demo a b c vdd vss", ".subckt demo a b c vdd vss g=1")
    copy = loops.broken_copy(text, "demo", "demo_open", {"xm2": "cf"}, ["n1", "cf"])
    assert copy.splitlines()[0] == ".subckt demo_open a b c vdd vss n1 cf g=1"


def test_broken_copy_of_absent_device_fails():
    with pytest.raises(readers.ReaderError, match="not found"):
        loops.broken_copy(CELL, "demo", "demo_open", {"xm9": "cf"}, [])
