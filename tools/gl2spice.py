#!/usr/bin/env python3
"""gl2spice: Yosys JSON netlist of kit cells -> one SPICE subcircuit with the kit's pin order.

Usage (from the repository root):
    python3 tools/gl2spice.py build/logic/cedar_ctrl_gl.json build/logic/cedar_ctrl_gl.spice

Each instance is written as `X<name> <pins in the order of the kit's .subckt line>`, read from the
kit's SPICE library; VGND and VNB go on VGND, VPWR and VPB on VPWR. Vector ports are bit-blasted
as NAME_<bit>, most significant bit first, and the subcircuit's ports are those of cedar_ctrl in
the architecture's order followed by VPWR VGND. Constant 0/1 connections go to VGND/VPWR and
unconnected cell pins get their own node.

With --probe, every cell's VPWR and VPB go instead to its group's rail vg_<group>, fed from VPWR
through a zero-volt source Vg_<group> inside the subcircuit, so that a bench can take each group's
charge (ngspice: i(v.<instance>.vg_<group>), positive into the cells). The groups (cell_groups):
    cg_ctrl    the controller's clock gate u_cg (its clock load, its latch, its output into the
               flops' clock pins)
    cg_wd      the watchdog's clock gate u_cg_to
    ctrl_ff    flops of the controller: state, synchroniser, range, precharge counter, FIN and OVF
    wd         the watchdog's flops, and cells that feed only them
    count      DMAIN (DMAIN_hi), DSUB1 and DSUB2's flops, and cells that feed any of them
    outputs    other cells whose fan-out reaches an output port (decode, arithmetic, output drive)
    ctrl_comb  the rest (next state, clock enables, clears, the OVF comparator)
A flop is named by the register nets on its Q; a flop that matches no group is an error.
"""
import argparse
import json
import os
import re
import sys

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# cedar_ctrl's ports in the architecture's order (inputs, then outputs); P0, P1 (the prescaler's
# bits, lever E1) after FIN.
CEDAR_CTRL_PORTS = ["CLK", "RST_N", "START", "RANGE", "SEL", "CKM", "CK1", "CK2", "FIN", "P0", "P1",
                    "PRE", "SA", "SB", "SR", "SD", "GA", "GB", "RNG", "EN", "RSTC",
                    "CODE", "DONE", "OVF", "ERR"]

RAILS = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}


def read_subckt_pins(text):
    """Map each .subckt name to its pin list, joining '+' continuation lines."""
    pins = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i].strip()
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
                i += 1
                words += lines[i].lstrip()[1:].split()
            pins[words[0]] = [w for w in words[1:] if "=" not in w]
        i += 1
    return pins


def node_name(name):
    """A SPICE-safe node name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


GROUPS = ("cg_ctrl", "cg_wd", "ctrl_ff", "wd", "count", "outputs", "ctrl_comb")
# Flops by the register nets on their Q (prefixes of Yosys's flattened names).
FLOP_GROUPS = (("count", ("u_dmain.", "u_dsub1.", "u_dsub2.")),
               ("wd", ("u_to.", "to_trip")),
               ("ctrl_ff", ("u_pc.", "p_q", "a_q", "u_q", "d_q", "rng_q", "s1_q", "s2_q", "fin_q",
                            "ovf_q", "PRE", "DONE", "RNG")))
CLOCK_GATES = {"u_cg": "cg_ctrl", "u_cg_to": "cg_wd"}
OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "GCLK", "HI", "LO", "COUT", "SUM")


def cell_groups(mod):
    """Map each cell name of a flattened Yosys module to one of GROUPS (see the module's text)."""
    cells = mod["cells"]
    names_of = {}                                   # bit -> public net names on it
    for net, info in mod.get("netnames", {}).items():
        if info.get("hide_name", 0):
            continue
        for b in info["bits"]:
            names_of.setdefault(b, []).append(net)
    out_ports = {b for p in mod["ports"].values() if p["direction"] == "output" for b in p["bits"]}
    driver = {}                                     # bit -> cell that drives it
    loads = {}                                      # bit -> cells with an input on it
    for cname, cell in cells.items():
        for pin, bits in cell["connections"].items():
            for b in bits:
                if isinstance(b, str):
                    continue
                if pin in OUTPUT_PINS:
                    driver[b] = cname
                else:
                    loads.setdefault(b, []).append(cname)
    group = {}
    for cname, cell in cells.items():
        if cname in CLOCK_GATES:
            group[cname] = CLOCK_GATES[cname]
        elif "__df" in cell["type"]:
            q = cell["connections"].get("Q", [None])[0]
            nets = names_of.get(q, [])
            for g, prefixes in FLOP_GROUPS:
                if any(n.startswith(pre) for n in nets for pre in prefixes):
                    group[cname] = g
                    break
            else:
                raise ValueError(f"flop {cname} (Q on {nets or 'no named net'}) is in no group")
    # Combinational cells: by what they feed, through other combinational cells.
    for cname in cells:
        if cname in group:
            continue
        sinks, seen, todo = set(), {cname}, [cname]
        while todo:
            c = todo.pop()
            for pin, bits in cells[c]["connections"].items():
                if pin not in OUTPUT_PINS:
                    continue
                for b in bits:
                    if b in out_ports:
                        sinks.add("outputs")
                    for load in loads.get(b, []):
                        if load in group:
                            sinks.add(group[load])
                        elif load not in seen:
                            seen.add(load)
                            todo.append(load)
        if "count" in sinks:
            group[cname] = "count"
        elif sinks == {"wd"}:
            group[cname] = "wd"
        elif "outputs" in sinks:
            group[cname] = "outputs"
        else:
            group[cname] = "ctrl_comb"
    return group


def convert(netlist, kit_pins, top, port_order=None, subckt_name=None, probe=False):
    """Return the SPICE text of module `top` of a Yosys JSON netlist (a dict). With probe, each
    cell's VPWR and VPB go on its group's rail vg_<group> behind a zero-volt source (cell_groups)."""
    mod = netlist["modules"][top]
    groups = cell_groups(mod) if probe else {}
    ports = mod["ports"]
    order = port_order if port_order else list(ports)
    if set(order) != set(ports):
        raise ValueError(f"port list {sorted(order)} does not match the netlist {sorted(ports)}")

    names = {}          # bit id -> node name
    used = set(RAILS.values())
    port_nodes = []
    aliases = []        # (node, node) pairs of ports that share one net

    for p in order:
        bits = ports[p]["bits"]
        for idx in reversed(range(len(bits))):       # most significant bit first
            node = p if len(bits) == 1 else f"{p}_{idx}"
            port_nodes.append(node)
            used.add(node)
            b = bits[idx]
            if b in ("0", "1"):
                aliases.append((node, "VPWR" if b == "1" else "VGND"))
            elif b in names:
                aliases.append((node, names[b]))
            else:
                names[b] = node

    # Internal nets: a public name when Yosys kept one, else n<id>.
    for net, info in sorted(netnames_items(mod), key=lambda kv: kv[1].get("hide_name", 0)):
        for k, b in enumerate(info["bits"]):
            if isinstance(b, str) or b in names:
                continue
            base = node_name(net if len(info["bits"]) == 1 else f"{net}_{k}")
            if info.get("hide_name", 0) or base in used:
                base = f"n{b}"
            names[b] = base
            used.add(base)

    nc = 0
    out = [f"* {subckt_name or top}: kit-cell netlist of {top}, written by tools/gl2spice.py",
           f"* {len(mod['cells'])} cells; pins in the order of the kit's SPICE library.",
           f".subckt {subckt_name or top} {' '.join(port_nodes)} VPWR VGND"]
    for k, (cname, cell) in enumerate(mod["cells"].items()):
        ctype = cell["type"]
        # Cells Yosys named itself get a short name; named ones (u_cg...) keep theirs.
        iname = f"g{k}" if cell.get("hide_name", 0) else node_name(cname)
        if ctype not in kit_pins:
            raise ValueError(f"cell type {ctype} is not in the kit's SPICE library")
        nodes = []
        for pin in kit_pins[ctype]:
            if pin in RAILS:
                rail = RAILS[pin]
                nodes.append(f"vg_{groups[cname]}" if probe and rail == "VPWR" else rail)
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                nc += 1
                nodes.append(f"nc{nc}")
                continue
            b = bits[0]
            if b == "0":
                nodes.append("VGND")
            elif b == "1":
                nodes.append("VPWR")
            elif isinstance(b, str):
                raise ValueError(f"undefined bit {b!r} on {cname}.{pin}")
            else:
                if b not in names:
                    names[b] = f"n{b}"
                nodes.append(names[b])
        out.append(f"X{iname} {' '.join(nodes)} {ctype}")
    for k, (a, b) in enumerate(aliases):
        out.append(f"Vtie{k} {a} {b} 0")
    if probe:
        for g in GROUPS:
            n = sum(1 for v in groups.values() if v == g)
            out.append(f"Vg_{g} VPWR vg_{g} 0" if n else f"* group {g}: no cells")
            if n:
                out.insert(2, f"* group {g}: {n} cells")
    out.append(f".ends {subckt_name or top}")
    return "\n".join(out) + "\n"


def netnames_items(mod):
    return list(mod.get("netnames", {}).items())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json_in")
    ap.add_argument("spice_out")
    ap.add_argument("--top", default="cedar_ctrl")
    ap.add_argument("--name", default="cedar_ctrl_gl", help="subcircuit name")
    ap.add_argument("--kit", default=KIT_SPICE, help="the kit's standard-cell SPICE library")
    ap.add_argument("--probe", action="store_true",
                    help="each cell group on its own rail behind a zero-volt source")
    args = ap.parse_args(argv)
    with open(args.json_in) as f:
        netlist = json.load(f)
    with open(args.kit) as f:
        kit_pins = read_subckt_pins(f.read())
    order = CEDAR_CTRL_PORTS if args.top == "cedar_ctrl" else None
    text = convert(netlist, kit_pins, args.top, order, args.name, args.probe)
    with open(args.spice_out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
