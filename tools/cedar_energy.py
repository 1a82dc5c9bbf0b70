"""CEDAR's energy bench (row energy): two simulations in the run's own folder, then their sum.

1. benches/energy_afe.sp: the analog front end with the logic co-simulated, which draws nothing;
   it prints the front end's VDD, VHIGH and VLOW energy over the window (the offset run's START to
   the 10 pF run's DONE) and records the logic's input waveforms (logic_in.txt).
2. benches/energy_logic.sp: the logic as its kit-cell netlist alone, replaying those inputs from
   150 ns before the window (after a reset; the priming conversion is not replayed, see replay()),
   loaded as in the front end; it prints the logic's VDD energy over the same window and the
   up-shifters' charge into its pins (drive_pj).

The total is vdd_afe_pj + logic_pj + drive_pj + vhigh_pj + vlow_pj, all at typical (one 10 pF
conversion with its offset conversion, steady operation). Signoff runs this as a command bench: it
sets SIGNOFF_DIR, SIGNOFF_HEADER (models and corner parameters), SIGNOFF_NETLIST (the leaf cells)
and SIGNOFF_VDD. Any missing file, failed simulation, missing or garbled figure, or a replay whose
DONE parts from the first run's stops it with an error and a non-zero exit.

The table by block (architecture, "Energy, second design"; review findings RV22 and ER5): both
simulations run on probed copies written into the run folder, never on the level that the other
benches include. The front end's copy (cedar_afe_probed.spice) puts each instance's supply nodes
through a zero-volt source of its own, one for each supply it touches; which block an instance
belongs to comes from the cell it is of (CELLS: one entry a cell, with its pins in order), and an
instance of a cell not in CELLS that touches a supply stops the bench. The mux's VHIGH feeds both
its gate drivers and PRE's recharge of the sensor: a copy of the mux (cedar_mux_probed) probes the
two apart inside. The logic's copy (cedar_ctrl_gl_probed.spice) puts each group of kit cells
(LOGIC_GROUPS) on its own VPWR probe. Both simulations write their probes' currents and the supply
voltages to a binary table (probes_afe.raw, probes_logic.raw); each block's energy is the integral
of supply voltage times probe current over the window (numpy's trapezoid), printed as
<supply>_<block>_pj and logic_<group>_pj, and the blocks of each supply must add up to the
supply's own figure within 1% (SUM_TOLERANCE), else the bench fails. The table by instance is
written to blocks.txt.
"""

import math
import os
from dataclasses import dataclass
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cedar_post  # noqa: E402  (the converter benches' table reader and checks)
import gl2spice    # noqa: E402  (the kit's pin order, as the logic's netlist was written)

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# s: the kit-cell logic must raise the last DONE within this of the first run. FIN is asynchronous
# to CLK: where it falls near a CLK edge, the kit cells (real delays) and the co-simulated model
# (none) may see the wake one CLK apart, so one CLK period (31.25 ns) and 10 ns more; CI of 32f9253
# saw the kit-cell logic's DONE 31.9 ns after the model's. Each simulation's energy runs to its
# own DONE.
REPLAY_TOLERANCE = 31.25e-9 + 10e-9
REPLAY_TAIL = 80e-9       # s the replay runs past the first run's DONE, so a DONE one CLK later is seen
LEAD = 150e-9             # s of the record replayed before the window (the logic is reset in it)
RESET = 40e-9             # s: RST_N held low at the start of the replay
RST_COLUMN = 2            # logic_in.txt: time, CLK, RST_N, START, RANGE, SEL2, SEL1, SEL0, CKM, CK1, CK2, FIN, P0, P1
SECONDS = {}              # wall time of each simulation of this process, by name (s)
# Time-outs of the two simulations (s), each at least three times its run alone: the longest of the
# whole sign-off runs of this build (bench energy: by hand, CI of 40c50f3 and of ef79431, each with
# eight or more simulations at once on 8 cores, which is no faster than a run alone) took 433 s for
# the front end and 1,463 s for the kit-cell replay; in the by-hand CI of 89ca099 (eight at once,
# with eight more of a by-hand sweep beside them for a while) 524 s and 1,528 s; in the by-hand CI of
# 45cc689 (eight at once) 714 s and 1,925 s.
AFE_TIMEOUT = 3000
LOGIC_TIMEOUT = 6000
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class EnergyError(Exception):
    """The bench can't give its figures."""


def figures(text, names):
    """The named 'name = number' figures of an ngspice log; each must be there once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise EnergyError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise EnergyError(f"figure {match.group(1)} is {value}")
            if match.group(1) in found and found[match.group(1)] != value:
                raise EnergyError(f"figure {match.group(1)} printed twice with different values")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise EnergyError(f"no figure {', '.join(missing)} in the log")
    return found


def combine(afe, logic, t_end):
    """The row's figures from the two runs' figures (pJ); the replay must end where the first run did."""
    if abs(logic["t_end_logic"] - t_end) > REPLAY_TOLERANCE:
        raise EnergyError(f"the kit-cell logic raised DONE at {logic['t_end_logic'] * 1e9:.1f} ns, "
                          f"the first run at {t_end * 1e9:.1f} ns: the replay parted from the run")
    parts = {"vdd_afe_pj": afe["vdd_afe_pj"], "logic_pj": logic["logic_pj"], "drive_pj": logic["drive_pj"],
             "vhigh_pj": afe["vhigh_pj"], "vlow_pj": afe["vlow_pj"]}
    for name, value in parts.items():
        if value < 0:
            raise EnergyError(f"{name} is negative ({value:.4g} pJ): a supply gave energy back over the window")
    out = dict(parts)
    out["vdd_pj"] = parts["vdd_afe_pj"] + parts["logic_pj"] + parts["drive_pj"]
    out["total_pj"] = out["vdd_pj"] + parts["vhigh_pj"] + parts["vlow_pj"]
    return out


def replay(rows, t_off):
    """The second run's inputs: the first run's record from LEAD before the window on, shifted to start
    at 0, with RST_N low for RESET, then as recorded. The priming conversion before the window is
    not replayed: the logic starts the offset run from IDLE after a reset instead of from DONE after
    the priming run (its counters are cleared in PRECHARGE either way). Returns the rows and the
    window's start in the replay's time."""
    start = t_off - LEAD
    if start <= RESET or rows.shape[1] != 1 + len(PINS):
        raise EnergyError(f"the record can't be replayed: {rows.shape[1]} columns, window at {t_off * 1e9:.1f} ns")
    kept = rows[rows[:, 0] >= start].copy()
    if len(kept) < 2:
        raise EnergyError("the record ends before the window")
    first = rows[rows[:, 0] < start][-1:].copy()
    first[:, 0] = start
    kept = np.vstack([first, kept])
    kept[:, 0] -= start
    kept[kept[:, 0] < RESET, RST_COLUMN] = 0.0   # released towards the next row's recorded level
    return kept, LEAD


def simplify(t, v, tol):
    """The corners of a waveform: the fewest of its points whose straight segments stay within tol
    of every point between them (Ramer-Douglas-Peucker, iterative). Both ends are kept."""
    keep = np.zeros(len(t), dtype=bool)
    keep[[0, -1]] = True
    stack = [(0, len(t) - 1)]
    while stack:
        a, b = stack.pop()
        if b - a < 2:
            continue
        line = v[a] + (v[b] - v[a]) * (t[a + 1:b] - t[a]) / (t[b] - t[a])
        worst = int(np.argmax(np.abs(v[a + 1:b] - line)))
        if abs(v[a + 1 + worst] - line[worst]) > tol:
            mid = a + 1 + worst
            keep[mid] = True
            stack += [(a, mid), (mid, b)]
    return t[keep], v[keep]


PINS = ["clk", "rst_n", "start", "range", "sel2", "sel1", "sel0", "ckm_s", "ck1_s", "ck2_s", "fin_s", "p0_s", "p1_s"]


def pwl_sources(rows, tol=5e-3):
    """The replay as one PWL voltage source a pin (node names of benches/energy_logic.sp), each with
    the corners of its recorded waveform: a PWL source makes each corner a breakpoint of the
    solver, so no recorded edge is stepped over."""
    lines = []
    for column, pin in enumerate(PINS, 1):
        t, v = simplify(rows[:, 0], rows[:, column], tol)
        pairs = " ".join(f"{a:.6e} {b:.5f}" for a, b in zip(t, v))
        lines.append(f"vr_{pin} {pin} 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def inline(path, root, drop=()):
    """A deck's text with its .include lines replaced by the files' text (paths from the deck's
    folder) and $ROOT by the project's root, as signoff lays out a plain deck. An .include whose
    path contains one of drop is left out (the cells that the caller gives instead)."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and any(part in match.group(1) for part in drop):
            lines.append(f"* {line.strip()}: given by the caller")
        elif match:
            lines.append(inline(Path(path).parent / match.group(1), root, drop))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def deck(body_path, header, includes, extra=(), drop=()):
    """A deck for ngspice: the corner's header, the cells, the body, the header's parameters again
    (so the corner's values win over the body's defaults), then any extra lines, and .end."""
    header_text = Path(header).read_text()
    params = [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    body = inline(body_path, ROOT, drop).splitlines()
    title, rest = body[0], body[1:]
    while rest and rest[-1].strip().lower() in ("", ".end"):
        rest.pop()
    parts = [title, f".include {header}"] + [f".include {name}" for name in includes]
    return "\n".join(parts + rest + params + list(extra) + [".end", ""])


def simulate(folder, name, text, timeout):
    """Runs one deck in folder with ngspice (one run at a time); its exit must be clean and its log
    show no error. Returns the log's text; the run's wall time goes to SECONDS[name]."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    began = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise EnergyError(f"{name}: ngspice ran past {timeout} s") from None
    SECONDS[name] = time.monotonic() - began
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise EnergyError(f"{name}: ngspice exited with {code} (see {folder / name}.log)")
    check_log(name, text)
    return text


def check_log(name, text):
    """An ngspice log must hold no error line and no failed measure."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|error:)", line) or "measure failed" in line.lower() or "failed!" in line.lower():
            raise EnergyError(f"{name}: {line.strip()}")


# ---------------------------------------------------------------------------------------------
# The table by block: probed copies of the level above and of the kit-cell logic, the probes'
# table, and the split.

SUPPLIES = ("vdd", "vhigh", "vlow")   # the level's supply ports (cedar_afe), as the deck ties them
SUM_TOLERANCE = 0.01                  # the blocks of a supply add up to the supply within 1%
AFE_CELL = "cedar_afe"
AFE_PROBED = "cedar_afe_probed"


@dataclass(frozen=True)
class Cell:
    """What the table needs of a cell used in the level above: its block, its pins in order (the
    instance's nodes are matched to them, and they are checked against the cell's own .subckt
    line where that is read), its supply pins, and where its definition is read ("netlist":
    signoff's leaf cells, "kit": the kit's standard cells, "device": a device of the kit's
    models, not read). split names the parts of a supply that feeds two things the table wants
    apart: {supply: (function(device nodes, ports) -> part name, parts in print order)}."""
    block: str
    pins: tuple
    supplies: tuple
    defined_in: str = "netlist"
    split: dict = None


def mux_part(nodes, ports):
    """The mux's VHIGH devices: PRE's recharge switches (a device whose channel joins VHIGH to one
    of the VCT nodes, with its body) recharge the sensor and Cpar, every other one is the gate
    drivers'."""
    channel = (nodes[0], nodes[2]) if len(nodes) >= 3 else tuple(nodes)
    if "vhigh" in channel and any(re.fullmatch(r"vct\d+", node) for node in channel):
        return "mux_recharge"
    return "mux_drivers"


def _pins(text):
    return tuple(text.split())


# One entry a cell of the level above (spice/cedar_afe.spice). A new leaf needs one entry here;
# an instance of a cell not listed that touches vdd, vhigh or vlow stops the bench.
CELLS = {
    "sky130_fd_sc_hd__buf_2": Cell("buffers", _pins("A VGND VNB VPB VPWR X"), ("VPB", "VPWR"), "kit"),
    "cedar_lsdn": Cell("downshifters", _pins("in out vlow vss"), ("vlow",)),
    "cedar_mux": Cell("mux", _pins("vct0 vct1 vct2 vct3 vhigh ina inb cref dum pre sa sb sr sd ga gb rng vss"),
                      ("vhigh",), split={"vhigh": (mux_part, ("mux_drivers", "mux_recharge"))}),
    "cedar_cref": Cell("cref", _pins("top vss"), ()),
    "cedar_lshi": Cell("launch", _pins("in en out vlow vhigh vss"), ("vlow", "vhigh")),
    "cedar_edgegen": Cell("edgegen", _pins("s r en fin launch vlow vss"), ("vlow",)),
    "cedar_core": Cell("core", _pins("in0 in1 in2 in3 inr vct0 vct1 vct2 vct3 rst s0s rs ck1 ck2 fin vlow vss"),
                       ("vlow",)),
    "cedar_lsup": Cell("upshifters", _pins("in out vlow vdd vss"), ("vlow", "vdd")),
    "cedar_pscl": Cell("prescaler", _pins("ck clr rd q0 q1 co vlow vss"), ("vlow",)),   # E1
    # the coarse range's handover: its control, its delay and its comparator (one block)
    "cedar_hov": Cell("handover", _pins("s r h rng sd pre launch co sg rg en clr ckm vlow vss"), ("vlow",)),
    "cedar_fdly": Cell("handover", _pins("in out vlow vss"), ("vlow",)),
    "cedar_dcomp": Cell("handover", _pins("a b rst q vlow vss"), ("vlow",)),
    "sky130_fd_pr__cap_mim_m3_1": Cell("decoupling", _pins("c0 c1"), (), "device"),
}


@dataclass(frozen=True)
class Probe:
    """One zero-volt source: the column of the probes' table, the supply it sits on, the figure
    it adds to (<supply>_<block>_pj) and the instance (or instance/part) it measures."""
    column: str
    supply: str
    figure: str
    where: str


def statements(text):
    """A netlist's statements: '+' continuation lines joined, comments and blank lines dropped."""
    out = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            out.append(stripped)
    return out


def subckts(text):
    """{name: (ports, statements of its body)} of every .subckt in a netlist (names lower case)."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def element(line):
    """(name, nodes, cell or model, the rest) of an instance line X... (nodes up to the cell: the
    words before the first parameter)."""
    words = line.split()
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise EnergyError(f"can't read the instance line {line!r}")
    return words[0], words[1:end - 1], words[end - 1], words[end:]


def device_nodes(line):
    """(nodes, rebuild) of a device line inside a leaf: X lines as element(), R/C/L/V/I/D lines
    their first two nodes, M lines four. rebuild(new nodes) gives the line back."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        name, nodes, cell, rest = element(line)
        return nodes, lambda new: " ".join([name] + list(new) + [cell] + rest)
    count = {"m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2}.get(kind)
    if count is None or len(words) < count + 2:
        raise EnergyError(f"can't read the device line {line!r} of a split cell")
    return words[1:1 + count], lambda new: " ".join([words[0]] + list(new) + words[1 + count:])


def check_pins(cell, entry, definitions):
    """The table's pins against the cell's own .subckt line, where it is read."""
    if entry.defined_in == "device":
        return
    ports = definitions.get(cell.lower())
    if ports is None:
        raise EnergyError(f"cell {cell} is used in the level above but not defined in the "
                          f"{'kit cells' if entry.defined_in == 'kit' else 'leaf cells'}")
    if [p.lower() for p in ports[0]] != [p.lower() for p in entry.pins]:
        raise EnergyError(f"cell {cell}: the energy table's pins ({' '.join(entry.pins)}) are not the "
                          f"cell's ({' '.join(ports[0])}): correct CELLS in tools/cedar_energy.py")


def split_copy(cell, body, ports, supply, rule, parts):
    """A copy of a leaf whose supply feeds two things: each device's supply node goes through the
    zero-volt source of its part (named vq_<part>). Returns the copy's text (cell <cell>_probed)."""
    lines = [f".subckt {cell}_probed {' '.join(ports)}"]
    lines += [f"vq_{part} {supply} q_{part} 0" for part in parts]
    seen = set()
    for line in body:
        if line.startswith("."):
            lines.append(line)
            continue
        nodes, rebuild = device_nodes(line)
        if supply not in nodes:
            lines.append(line)
            continue
        part = rule(nodes, ports)
        if part not in parts:
            raise EnergyError(f"cell {cell}: a device falls in no part of {supply} ({line.split()[0]})")
        seen.add(part)
        lines.append(rebuild([f"q_{part}" if node == supply else node for node in nodes]))
    missing = [part for part in parts if part not in seen]
    if missing:
        raise EnergyError(f"cell {cell}: no device in the part {', '.join(missing)} of {supply}")
    lines.append(f".ends {cell}_probed")
    return "\n".join(lines)


def probe_level(level_text, definitions, instance="xafe"):
    """The probed copy of the level above: cedar_afe as cedar_afe_probed, each instance's nodes on
    a supply through a zero-volt source of its own (vq_<instance>_<supply>; every node of the
    instance on that supply, supply pin or tied input, shares it), and split cells as their own
    probed copies. definitions: the .subckt ports and bodies of the leaf and kit cells. Returns
    (text, probes)."""
    found = subckts(level_text)
    if AFE_CELL not in found:
        raise EnergyError(f"no .subckt {AFE_CELL} in the level above")
    ports, body = found[AFE_CELL]
    missing = [s for s in SUPPLIES if s not in ports]
    if missing:
        raise EnergyError(f"the level above has no supply port {', '.join(missing)}")
    out = [f"* {AFE_PROBED}: {AFE_CELL} with a zero-volt probe on each instance's supply nodes, "
           "written by tools/cedar_energy.py for the energy bench only (ER5)",
           f".subckt {AFE_PROBED} {' '.join(ports)}"]
    probes, copies = [], {}
    for line in body:
        words = line.split()
        if line.startswith("."):
            raise EnergyError(f"the level above holds {words[0]}, which the probed copy can't carry")
        if words[0][0].lower() != "x":
            if any(node in SUPPLIES for node in words[1:3]):
                raise EnergyError(f"element {words[0]} of the level above sits on a supply outside any "
                                  "block: give it a cell and an entry in CELLS")
            out.append(line)
            continue
        name, nodes, cell, rest = element(line)
        on = [s for s in SUPPLIES if s in nodes]
        entry = CELLS.get(cell)
        if entry is None:
            if on:
                raise EnergyError(f"instance {name} of {cell} is on {', '.join(on)}, but the energy table "
                                  f"has no entry for {cell}: add it to CELLS in tools/cedar_energy.py")
            out.append(line)
            continue
        if len(nodes) != len(entry.pins):
            raise EnergyError(f"instance {name} of {cell} has {len(nodes)} nodes, the table's cell {len(entry.pins)}")
        check_pins(cell, entry, definitions)
        for pin in entry.supplies:
            if nodes[entry.pins.index(pin)] not in SUPPLIES:
                raise EnergyError(f"instance {name}: supply pin {pin} of {cell} is on "
                                  f"{nodes[entry.pins.index(pin)]}, not on a supply")
        new_nodes, new_cell = list(nodes), cell
        for supply in on:
            if entry.split and supply in entry.split:
                rule, parts = entry.split[supply]
                if cell not in copies:
                    cports, cbody = definitions[cell.lower()]
                    copies[cell] = split_copy(cell, cbody, cports, supply, rule, parts)
                new_cell = f"{cell}_probed"
                probes += [Probe(f"i(v.{instance}.{name}.vq_{part})", supply, f"{supply}_{part}_pj",
                                 f"{name}/{part}") for part in parts]
                continue
            out.append(f"vq_{name}_{supply} {supply} q_{name}_{supply} 0")
            new_nodes = [f"q_{name}_{supply}" if node == supply else node for node in new_nodes]
            probes.append(Probe(f"i(v.{instance}.vq_{name}_{supply})", supply,
                                f"{supply}_{entry.block}_pj", name))
        out.append(" ".join([name] + new_nodes + [new_cell] + rest))
    out.append(f".ends {AFE_PROBED}")
    return "\n".join(out + list(copies.values())) + "\n", probes


# The kit-cell logic by group. Yosys keeps the names of the two clock gates only; every other cell
# is grouped by the nets that it drives (a flop by its clock): a net that Yosys kept by LOGIC_NETS,
# a net it named itself by the groups of the cells it feeds, the first of LOGIC_GROUPS where they
# are several (the shared decoding goes to the group nearest the clocks).
LOGIC_GROUPS = ("dmain", "dsub1", "dsub2", "watchdog_gates", "controller", "outputs")
LOGIC_INSTANCES = {"u_cg": "watchdog_gates", "u_cg_to": "watchdog_gates"}
LOGIC_NETS = [   # (pattern of a net that Yosys kept, group), the first that matches
    (r"CKM|u_dmain_.*", "dmain"), (r"CK1|u_dsub1_.*", "dsub1"), (r"CK2|u_dsub2_.*", "dsub2"),
    (r"tclk|to_trip|u_to_.*", "watchdog_gates"),
    (r"CODE_\d+|OVF|ERR", "outputs"),
    (r"gclk|FIN|u_pc_.*|PRE|SA|SB|SR|SD|GA|GB|RNG|EN|RSTC|DONE|a_q|u_q|s1_q|s2_q|wake|clr_n|pc_clr_n|gate_en"
     r"|fin_q|ovf_q|ovf_hit", "controller"),
]
KIT_OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}
KIT_CLOCKS = ("CLK", "CLK_N")
KIT_RAILS = ("VPWR", "VPB")
HIDDEN_NET = re.compile(r"n\d+|nc\d+")


def net_group(net):
    for pattern, group in LOGIC_NETS:
        if re.fullmatch(pattern, net):
            return group
    raise EnergyError(f"the logic's net {net} is in no group: add it to LOGIC_NETS in tools/cedar_energy.py")


def logic_groups(cells, kit_pins):
    """{instance: group} of the kit-cell logic. cells: [(instance, nodes, cell type)]."""
    pins = {}
    for name, nodes, ctype in cells:
        if ctype not in kit_pins or len(kit_pins[ctype]) != len(nodes):
            raise EnergyError(f"logic cell {name}: {ctype} is not a kit cell with {len(nodes)} pins")
        pins[name] = dict(zip(kit_pins[ctype], nodes))
        if not any(pin in KIT_OUTPUTS for pin in pins[name]):
            raise EnergyError(f"logic cell {name}: {ctype} has no output pin known to the energy tool")
    sinks = {}
    for name, pin_nodes in pins.items():
        for pin, node in pin_nodes.items():
            if pin not in KIT_OUTPUTS and pin not in ("VPWR", "VPB", "VGND", "VNB"):
                sinks.setdefault(node, []).append(name)
    groups = {}

    def of(name, stack=()):
        if name in groups:
            return {groups[name]}
        if name in stack:
            return set()
        short = name[1:] if name[:1] in "Xx" else name
        if short in LOGIC_INSTANCES:
            return {LOGIC_INSTANCES[short]}
        clock = [pins[name][pin] for pin in KIT_CLOCKS if pin in pins[name]]
        if clock:
            return {net_group(clock[0])}
        found = set()
        for pin, node in pins[name].items():
            if pin not in KIT_OUTPUTS or re.fullmatch(r"nc\d+", node):
                continue
            if not HIDDEN_NET.fullmatch(node):
                found.add(net_group(node))
                continue
            for sink in sinks.get(node, []):
                found |= of(sink, stack + (name,))
        return found

    for name in pins:
        found = of(name)
        if not found:
            raise EnergyError(f"logic cell {name} drives nothing that the energy tool can group")
        groups[name] = next(group for group in LOGIC_GROUPS if group in found)
    return groups


def probe_logic(gl_text, kit_pins, name="cedar_ctrl_gl", instance="xlogic"):
    """The probed copy of the kit-cell logic (cell <name>_probed): each group's cells take VPWR and
    VPB through the group's zero-volt source (vq_<group>). Returns (text, probes, groups)."""
    found = subckts(gl_text)
    if name.lower() not in found:
        raise EnergyError(f"no .subckt {name} in the kit-cell logic")
    ports, body = found[name.lower()]
    cells = []
    for line in body:   # gl2spice writes X<name> <nodes> <cell>, no parameters
        words = line.split()
        if words[0][0].lower() == "x":
            cells.append((words[0], words[1:-1], words[-1]))
    groups = logic_groups(cells, kit_pins)
    present = [group for group in LOGIC_GROUPS if group in groups.values()]
    out = [f"* {name}_probed: {name} with a zero-volt probe on each group's VPWR, written by "
           "tools/cedar_energy.py for the energy bench only", f".subckt {name}_probed {' '.join(ports)}"]
    out += [f"vq_{group} VPWR VPWR_{group} 0" for group in present]
    for line in body:
        if line[0].lower() != "x":
            out.append(line)
            continue
        words = line.split()
        ctype = words[-1]
        nodes = words[1:-1]
        group = groups[words[0]]
        nodes = [f"VPWR_{group}" if pin in KIT_RAILS and node == "VPWR" else node
                 for pin, node in zip(kit_pins[ctype], nodes)]
        out.append(" ".join([words[0]] + nodes + [ctype]))
    out.append(f".ends {name}_probed")
    probes = [Probe(f"i(v.{instance}.vq_{group})", "vdd", f"logic_{group}_pj", group) for group in present]
    return "\n".join(out) + "\n", probes, groups


def read_raw(path):
    """(names, data) of an ngspice binary raw file of one real analysis: data has one row a time
    point and one column a vector, in the file's order (time first)."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise EnergyError(f"{path} is not an ngspice binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names, in_vars = [], False
    for line in header:
        if in_vars:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1])
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EnergyError(f"{path}: no variable or point count in its header") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise EnergyError(f"{path}: {len(names)} variables read of {count}, flags {fields.get('Flags')!r}")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise EnergyError(f"{path}: {data.size} numbers, {count} x {points} expected")
    return names, data.reshape(points, count)


def column(names, data, name):
    """One named column; a missing one fails."""
    wanted = name.lower()
    matches = [k for k, one in enumerate(names) if one.lower() == wanted]
    if len(matches) != 1:
        raise EnergyError(f"the probes' table has {'no' if not matches else 'more than one'} column {name}")
    values = data[:, matches[0]]
    if not np.all(np.isfinite(values)):
        raise EnergyError(f"column {name} of the probes' table is not finite")
    return values


def window_integral(t, y, t0, t1):
    """The integral of y over [t0, t1] (trapezoid on the table's points, the ends interpolated)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise EnergyError(f"the window {t0:.4g}-{t1:.4g} s is not inside the table ({t[0]:.4g}-{t[-1]:.4g} s)")
    if np.any(np.diff(t) < 0):
        raise EnergyError("the probes' table goes back in time")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt))


def block_energies(names, data, probes, voltages, t0, t1):
    """Each probe's energy over [t0, t1] (pJ): the integral of its supply's voltage (the column
    voltages[supply]) times its current. Returns ({figure: pJ} summed over the block's probes,
    {where: pJ} a probe)."""
    t = column(names, data, "time")
    by_probe, by_figure = {}, {}
    for probe in probes:
        energy = window_integral(t, column(names, data, voltages[probe.supply]) * column(names, data, probe.column),
                                 t0, t1) * 1e12
        by_probe[probe.where] = (probe.supply, probe.figure, energy)
        by_figure[probe.figure] = by_figure.get(probe.figure, 0.0) + energy
    return by_figure, by_probe


def check_sums(blocks, supplies):
    """The blocks of each supply add up to the supply's own figure within SUM_TOLERANCE, else an
    error naming the supply furthest off. blocks: {figure: pJ}; supplies: {label: (the figures of
    its blocks, the supply's pJ)}. Returns {label: relative difference}."""
    offs = {}
    worst = None
    for label, (figures_of, total) in supplies.items():
        parts = sum(blocks[figure] for figure in figures_of)
        off = abs(parts - total) / max(abs(total), 1e-30)
        offs[label] = (parts - total) / max(abs(total), 1e-30)
        if off > SUM_TOLERANCE and (worst is None or off > worst[1]):
            worst = (label, off, parts, total)
    if worst:
        label, off, parts, total = worst
        raise EnergyError(f"the blocks of {label} add up to {parts:.4g} pJ, the supply to {total:.4g} pJ "
                          f"({100 * off:.2f}% apart, more than {100 * SUM_TOLERANCE:g}%): a branch has no probe")
    return offs


def probed_bench(text, cell, columns, raw, bench_dir, level=None):
    """A copy of a bench deck for the run folder: its instance of cell on <cell>_probed, the probes'
    columns saved beside its own, and the table of the probes (time, then columns) written to raw
    in binary at the end of its control section. level: the .include of the level above that the
    copy replaces by the probed copy's file name; every other relative .include is made absolute
    (from bench_dir). Each of these lines must be in the deck once, else it fails."""
    lines, hits = [], {"instance": 0, "save": 0, "endc": 0, "level": 0}
    joined = []
    for line in text.splitlines():   # continuation lines joined to their statement
        if line.lstrip().startswith("+") and joined and not joined[-1].lstrip().startswith("*"):
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and level and Path(include.group(1)).name == Path(level[0]).name:
            lines.append(f".include {level[1]}")
            hits["level"] += 1
        elif include and not Path(include.group(1)).is_absolute() and "$ROOT" not in include.group(1):
            lines.append(f".include {(Path(bench_dir) / include.group(1)).resolve()}")
        elif words and words[0][0].lower() == "x" and words[-1] == cell:
            lines.append(" ".join(words[:-1] + [f"{cell}_probed"]))
            hits["instance"] += 1
        elif words and words[0].lower() == "save":
            lines.append(line + " " + " ".join(columns))
            hits["save"] += 1
        elif words and words[0].lower() == ".endc":
            lines += ["* the probes' table for tools/cedar_energy.py (the table by block)", "set filetype=binary",
                      f"write {raw} {' '.join(columns)}", line]
            hits["endc"] += 1
        else:
            lines.append(line)
    if not level:
        hits.pop("level")
    wrong = [f"{name} ({count} times)" for name, count in hits.items() if count != 1]
    if wrong:
        raise EnergyError(f"the bench can't be probed: it must hold each once of the instance of {cell}, "
                          f"its save line, .endc{' and the level above' if level else ''}; found {', '.join(wrong)}")
    return "\n".join(lines) + "\n"


def signoff_env():
    """What signoff gives a command bench: its folder, header, netlist and VDD, and the kit's cells."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS)
    except (KeyError, ValueError) as error:
        raise EnergyError(f"the signoff environment is incomplete ({error})") from None


AFE_VOLTAGES = {"vdd": "v(vdd_s)", "vhigh": "v(vhigh_s)", "vlow": "v(vlow_s)"}   # energy_afe.sp's sources
LOGIC_VOLTAGES = {"vdd": "v(vdd_s)"}                                             # energy_logic.sp's


def prepare(folder, netlist, kit):
    """The probed copies in the run folder: the level above and its bench, the kit-cell logic and
    its bench. Returns (afe deck body, afe probes, logic netlist, logic deck body, logic probes,
    logic groups)."""
    kit_text = Path(kit).read_text()
    definitions = subckts(kit_text)
    definitions.update(subckts(Path(netlist).read_text()))
    level, afe_probes = probe_level((ROOT / "spice/cedar_afe.spice").read_text(), definitions)
    (folder / f"{AFE_PROBED}.spice").write_text(level)
    columns = list(AFE_VOLTAGES.values()) + [probe.column for probe in afe_probes]
    afe_body = folder / "energy_afe_probed.sp"
    afe_body.write_text(probed_bench((ROOT / "benches/energy_afe.sp").read_text(), AFE_CELL, columns,
                                     "probes_afe.raw", ROOT / "benches",
                                     ("../spice/cedar_afe.spice", f"{AFE_PROBED}.spice")))
    gl, logic_probes, groups = probe_logic((ROOT / "build/logic/cedar_ctrl_gl.spice").read_text(),
                                           gl2spice.read_subckt_pins(kit_text))
    gl_path = folder / "cedar_ctrl_gl_probed.spice"
    gl_path.write_text(gl)
    columns = list(LOGIC_VOLTAGES.values()) + [probe.column for probe in logic_probes]
    logic_body = folder / "energy_logic_probed.sp"
    logic_body.write_text(probed_bench((ROOT / "benches/energy_logic.sp").read_text(), "cedar_ctrl_gl", columns,
                                       "probes_logic.raw", ROOT / "benches"))
    return afe_body, afe_probes, gl_path, logic_body, logic_probes, groups


def table_by_block(folder, afe, logic, afe_probes, logic_probes, afe_window, logic_window):
    """Each block's energy from the two probes' tables, checked against the supplies' figures;
    the table by instance goes to blocks.txt. Returns {figure: pJ} in print order."""
    names, data = read_raw(folder / "probes_afe.raw")
    blocks, by_probe = block_energies(names, data, afe_probes, AFE_VOLTAGES, *afe_window)
    names, data = read_raw(folder / "probes_logic.raw")
    logic_blocks, logic_by_probe = block_energies(names, data, logic_probes, LOGIC_VOLTAGES, *logic_window)
    del names, data
    supplies = {}
    for supply, total in (("vdd", afe["vdd_afe_pj"]), ("vhigh", afe["vhigh_pj"]), ("vlow", afe["vlow_pj"])):
        supplies[f"{supply} (front end)"] = ([f for f in blocks if f.startswith(f"{supply}_")], total)
    supplies["vdd (kit-cell logic)"] = (list(logic_blocks), logic["logic_pj"])
    blocks.update(logic_blocks)
    offs = check_sums(blocks, supplies)
    rows = ["# the energy bench's table by instance: supply, figure it adds to, instance, pJ over the window"]
    for where, (supply, figure, energy) in list(by_probe.items()) + list(logic_by_probe.items()):
        rows.append(f"{supply:6s} {figure:28s} {where:24s} {energy:.6g}")
    rows += [f"# {label}: blocks minus supply {100 * off:+.4f}%" for label, off in offs.items()]
    (folder / "blocks.txt").write_text("\n".join(rows) + "\n")
    order = [f for prefix in SUPPLIES for f in blocks if f.startswith(f"{prefix}_")]
    order += [f for f in blocks if f not in order]
    return {f: blocks[f] for f in order}, offs


def worst_off(offs):
    """The largest difference (by size, with its sign) of check_sums' differences."""
    if not offs:
        raise EnergyError("no supply to check the blocks against")
    return max(offs.values(), key=abs)


def main():
    try:
        folder, header, netlist, vdd, kit = signoff_env()
    except EnergyError as error:
        print(f"Error: energy: {error}")
        return 1
    try:
        for path in (header, netlist, kit, ROOT / "build/logic/cedar_ctrl_gl.spice", ROOT / "build/logic/cedar_tb_cosim.so"):
            if not Path(path).is_file():
                raise EnergyError(f"{path} is missing (make builds the logic)")
        folder.mkdir(parents=True, exist_ok=True)
        afe_body, afe_probes, gl_path, logic_body, logic_probes, _ = prepare(folder, netlist, kit)
        afe_log = simulate(folder, "afe", deck(afe_body, header, [netlist, kit]), AFE_TIMEOUT)
        afe = figures(afe_log, ["t_off", "t_10p_done", "vdd_afe_pj", "vhigh_pj", "vlow_pj", "afe_cold_pj"])
        codes = cedar_post.expect(cedar_post.conversions(cedar_post.read_table(folder / "codes.txt"), vdd),
                                  ["prime", "off", "10p"])
        if not (folder / "logic_in.txt").is_file():
            raise EnergyError("the first simulation wrote no logic_in.txt")
        rows, t_from = replay(np.loadtxt(folder / "logic_in.txt", ndmin=2), afe["t_off"])
        (folder / "logic_replay.inc").write_text(pwl_sources(rows))
        t_to = afe["t_10p_done"] - afe["t_off"] + t_from
        extra = [f".include {folder / 'logic_replay.inc'}", f".csparam t_off={t_from:.6e}", f".csparam t_end={t_to:.6e}",
                 f".csparam t_stop={t_to + REPLAY_TAIL:.6e}", f".csparam vdd_s_v={vdd}"]
        logic_log = simulate(folder, "logic", deck(logic_body, header, [kit, gl_path], extra), LOGIC_TIMEOUT)
        logic = figures(logic_log, ["logic_pj", "drive_pj", "t_end_logic"])
        out = combine(afe, logic, t_to)
        blocks, offs = table_by_block(folder, afe, logic, afe_probes, logic_probes,
                                      (afe["t_off"], afe["t_10p_done"]), (t_from, logic["t_end_logic"]))
    except (EnergyError, cedar_post.BenchError, OSError) as error:
        print(f"Error: energy: {error}")
        return 1
    for name, one in codes.items():
        print(f"code_{name} = {one.code}")
    for name in ("vdd_afe_pj", "logic_pj", "drive_pj", "vdd_pj", "vhigh_pj", "vlow_pj", "total_pj"):
        print(f"{name} = {out[name]:.6g}")
    print(f"afe_cold_pj = {afe['afe_cold_pj']:.6g}")
    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_off_pct = {100 * worst_off(offs):.4g}")
    for name, seconds in SECONDS.items():
        print(f"run_{name}_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
