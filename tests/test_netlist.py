import pytest

from opal_pump.netlist import read_kit_cells, to_spice

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(cells):
    return {"modules": {
        "top": {"ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
                "cells": cells},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}}}}


def test_pins_follow_the_kit_order(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    text = to_spice(netlist({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}}}),
                    read_kit_cells(path), "top")
    assert "x0 a VSS VSS VCCD VCCD y sky130_fd_sc_hd__inv_1" in text
    assert ".subckt top a y VCCD VSS" in text
    assert text.count(".subckt sky130_fd_sc_hd__inv_1") == 1


def test_open_output_and_missing_input(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    kit = read_kit_cells(path)
    text = to_spice(netlist({"u1": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [3]}}}), kit, "top")
    assert "open0_lo" in text
    with pytest.raises(ValueError):
        to_spice(netlist({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3]}}}), kit, "top")
    with pytest.raises(ValueError):
        to_spice(netlist({"u1": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}}), kit, "top")
    with pytest.raises(ValueError):
        to_spice(netlist({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["0"], "Y": [3]}}}), kit, "top")
