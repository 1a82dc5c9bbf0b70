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


# A small flattened netlist for the probe groups: a DMAIN bit with its toggle inverter, a watchdog
# bit with its own, a state flop, a clock gate, a NAND that feeds an output port and a NAND that
# feeds the state flop's D.
KIT_G = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
.ends
"""
NET_G = {"modules": {"top": {
    "ports": {"CLK": {"direction": "input", "bits": [2]},
              "CKM": {"direction": "input", "bits": [3]},
              "Y": {"direction": "output", "bits": [4]}},
    "cells": {
        "$d1": {"type": "sky130_fd_sc_hd__dfrtp_1", "hide_name": 1,
                "connections": {"CLK": [3], "D": [11], "RESET_B": [2], "Q": [10]}},
        "$i1": {"type": "sky130_fd_sc_hd__clkinv_1", "hide_name": 1,
                "connections": {"A": [10], "Y": [11]}},
        "$d2": {"type": "sky130_fd_sc_hd__dfrtp_1", "hide_name": 1,
                "connections": {"CLK": [21], "D": [23], "RESET_B": [2], "Q": [22]}},
        "$i2": {"type": "sky130_fd_sc_hd__clkinv_1", "hide_name": 1,
                "connections": {"A": [22], "Y": [23]}},
        "$d3": {"type": "sky130_fd_sc_hd__dfrtp_1", "hide_name": 1,
                "connections": {"CLK": [20], "D": [31], "RESET_B": [2], "Q": [30]}},
        "$n1": {"type": "sky130_fd_sc_hd__nand2_1", "hide_name": 1,
                "connections": {"A": [30], "B": [10], "Y": [4]}},
        "$n2": {"type": "sky130_fd_sc_hd__nand2_1", "hide_name": 1,
                "connections": {"A": [30], "B": [22], "Y": [31]}},
        "u_cg": {"type": "sky130_fd_sc_hd__dlclkp_1",
                 "connections": {"CLK": [2], "GATE": [30], "GCLK": [20]}},
        "u_cg_to": {"type": "sky130_fd_sc_hd__dlclkp_1",
                    "connections": {"CLK": [2], "GATE": [30], "GCLK": [21]}}},
    "netnames": {"u_dmain.g_bit[0].b": {"hide_name": 0, "bits": [10]},
                 "u_to.g_bit[0].b": {"hide_name": 0, "bits": [22]},
                 "u_q": {"hide_name": 0, "bits": [30]}}}}}


def test_cell_groups():
    groups = gl2spice.cell_groups(NET_G["modules"]["top"])
    assert groups == {"$d1": "count", "$i1": "count", "$d2": "wd", "$i2": "wd", "$d3": "ctrl_ff",
                      "$n1": "outputs", "$n2": "ctrl_comb", "u_cg": "cg_ctrl", "u_cg_to": "cg_wd"}


def test_probe_rails():
    text = gl2spice.convert(NET_G, gl2spice.read_subckt_pins(KIT_G), "top", None, "top_p", probe=True)
    lines = text.splitlines()
    # A DMAIN flop on the count rail (VPWR and VPB), ground pins untouched.
    assert "Xg0 CKM n11 CLK VGND VGND vg_count vg_count u_dmain_g_bit_0__b sky130_fd_sc_hd__dfrtp_1" in lines
    # One zero-volt source a group, from VPWR into the group's rail.
    for g in gl2spice.GROUPS:
        assert f"Vg_{g} VPWR vg_{g} 0" in lines
    # Without probe nothing moves off VPWR.
    plain = gl2spice.convert(NET_G, gl2spice.read_subckt_pins(KIT_G), "top", None, "top_p")
    assert "vg_" not in plain


def test_unnamed_flop_is_an_error():
    bad = {"modules": {"top": {"ports": {}, "netnames": {"mystery": {"hide_name": 0, "bits": [5]}},
                               "cells": {"$d": {"type": "sky130_fd_sc_hd__dfrtp_1",
                                                "connections": {"Q": [5]}}}}}}
    try:
        gl2spice.cell_groups(bad["modules"]["top"])
    except ValueError as e:
        assert "no group" in str(e)
    else:
        raise AssertionError("a flop outside every group was accepted")
