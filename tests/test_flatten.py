import pytest

from opal_pump.flatten import NetlistError, mosfets, read_subcircuits

LEAF = """* leaf
.subckt leaf A B VSS
XM1 A B mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 mid A B B sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XR1 mid 0 VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends
"""
TOP = """.subckt top IN OUT GND
x1 IN OUT GND leaf
x2 OUT IN GND leaf
.ends
"""


def test_names_follow_ngspice(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF)
    (tmp_path / "top.spice").write_text(TOP)
    subcircuits = read_subcircuits([tmp_path / "leaf.spice", tmp_path / "top.spice"])
    devices = list(mosfets(subcircuits, "top", "xdut", ["a", "y", "0"]))
    assert ("xdut.x1.xm1", "n", "a", "y", "xdut.x1.mid", "0") in devices
    assert ("xdut.x2.xm2", "p", "xdut.x2.mid", "y", "a", "a") in devices
    assert len(devices) == 4


def test_wrong_port_count_fails(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF)
    subcircuits = read_subcircuits([tmp_path / "leaf.spice"])
    with pytest.raises(NetlistError):
        list(mosfets(subcircuits, "leaf", "x", ["a", "b"]))
