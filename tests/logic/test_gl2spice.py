"""Tests of tools/gl2spice.py (pytest tests/logic/test_gl2spice.py)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import gl2spice  # noqa: E402

KIT = """* two cells in the kit's style
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
M1 Y A VPWR VPB pfet
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI
+ LO
.ends
"""

NETLIST = {"modules": {"top": {
    "ports": {"Y": {"direction": "output", "bits": [5]},
              "A": {"direction": "input", "bits": [2, 3]},
              "Z": {"direction": "output", "bits": ["0"]}},
    "cells": {"u1": {"type": "sky130_fd_sc_hd__nand2_1",
                     "connections": {"A": [2], "B": [7], "Y": [5]}},
              "$abc$9": {"type": "sky130_fd_sc_hd__conb_1", "hide_name": 1,
                         "connections": {"HI": [7]}}},
    "netnames": {"tie": {"hide_name": 0, "bits": [7]}}}}}


def test_kit_pin_order_with_continuation():
    pins = gl2spice.read_subckt_pins(KIT)
    assert pins["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert pins["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def test_convert():
    text = gl2spice.convert(NETLIST, gl2spice.read_subckt_pins(KIT), "top",
                            ["A", "Y", "Z"], "top_gl")
    lines = text.splitlines()
    # Ports in the given order, vectors bit-blasted most significant bit first, then rails.
    assert ".subckt top_gl A_1 A_0 Y Z VPWR VGND" in lines
    # Kit pin order, body pins on the rails, public net name kept.
    assert "Xu1 A_0 tie VGND VGND VPWR VPWR Y sky130_fd_sc_hd__nand2_1" in lines
    # Unconnected pin gets its own node; a cell Yosys named gets a short name.
    assert "Xg1 VGND VGND VPWR VPWR tie nc1 sky130_fd_sc_hd__conb_1" in lines
    # A constant output port is tied to its rail.
    assert "Vtie0 Z VGND 0" in lines
    assert lines[-1] == ".ends top_gl"


def test_unknown_cell_is_an_error():
    bad = {"modules": {"top": {"ports": {}, "cells": {"u": {"type": "foo", "connections": {}}},
                               "netnames": {}}}}
    try:
        gl2spice.convert(bad, {}, "top")
    except ValueError as e:
        assert "foo" in str(e)
    else:
        raise AssertionError("no error for a cell outside the kit")
