# ----------------------------------------------------------------------
# test_netlist.py   transistor listing tests
# ----------------------------------------------------------------------
import pytest

from ttd import netlist, readers

TEXT = """* two levels
.subckt leaf a b vdd vss w=1
xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1   $ note
xp1 a
+ bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends leaf
.subckt top in out vdd vss
x1 in mid vdd vss leaf w=2
x2 mid out vdd vss leaf
xr mid vss vss sky130_fd_pr__res_high_po w=1 l=2
.ends top
"""


def test_transistors_are_listed_with_their_paths_and_gates():
    found = netlist.transistors(netlist.subcircuits(TEXT), "top", "xcore.")
    assert ("m.xcore.x1.xn1.msky130_fd_pr__nfet_01v8", "b", "leaf") in found
    assert ("m.xcore.x2.xp1.msky130_fd_pr__pfet_01v8", "bias", "leaf") in found
    assert len(found) == 4


def test_unknown_subcircuit_fails():
    with pytest.raises(readers.ReaderError, match="unknown subcircuit"):
        netlist.transistors(netlist.subcircuits(TEXT.replace("leaf w=2", "leef w=2")), "top")
