"""The leaves' netlists, as `make` writes them, against the architecture's ports and the house rules."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Ports in order, as the architecture's table of blocks gives them.
PORTS = {
    "cedar_chain": "in out vsup vss",
    "cedar_lshi": "in en out vlow vhigh vss",
    "cedar_dcomp": "a b rst q vlow vss",
    "cedar_fdly": "in out vlow vss",
    "cedar_edgegen": "s r en fin launch vlow vss",
    "cedar_lsup": "in out vlow vdd vss",
    "cedar_lsdn": "in out vlow vss",
    "cedar_mux": "vct0 vct1 vct2 vct3 vhigh ina inb cref dum pre sa sb sr sd ga gb rng vss",
    "cedar_cref": "top vss",
    "cedar_pscl": "ck clr rd q0 q1 co vlow vss",
    "cedar_hov": "s r h rng sd pre launch co sg rg en clr ckm vlow vss",
}
KIT_DEVICE = re.compile(r"sky130_fd_pr__(nfet_01v8(_lvt)?|pfet_01v8(_lvt|_hvt)?)$|sky130_fd_pr__cap_mim_m3_1$")


def netlist(cell):
    path = ROOT / "build" / "cells" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return path.read_text()


def elements(text):
    """Whole element lines (continuations joined) of the netlist, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    return [line for line in joined.split("\n") if line and line[0] in "xXmMcCrRvViIeEgGfFhHbBaA"]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_ports_in_the_architectures_order(cell):
    head = re.search(r"(?m)^\*\*\.subckt (\S+)(.*)$", netlist(cell))
    assert head and head[1] == cell
    assert head[2].split() == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_kit_devices_only_with_junctions(cell):
    lines = elements(netlist(cell))
    assert lines, f"{cell} has no devices"
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        assert model and KIT_DEVICE.match(model), f"{cell}: not a kit MOS or MIM: {line[:80]}"
        if "fet" in model:
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=\S+", line), f"{cell}: {words[0]} has no {key}"


def test_a_wrong_port_order_is_caught(tmp_path):
    # The check itself: a netlist with two ports swapped must not pass.
    text = "**.subckt cedar_fdly out in vlow vss\n"
    head = re.search(r"(?m)^\*\*\.subckt (\S+)(.*)$", text)
    assert head[2].split() != PORTS["cedar_fdly"].split()
