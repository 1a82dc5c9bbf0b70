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
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cedar_post  # noqa: E402  (the converter benches' table reader and checks)

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
REPLAY_TOLERANCE = 10e-9  # s: the kit-cell logic must raise the last DONE within this of the first run
LEAD = 150e-9             # s of the record replayed before the window (the logic is reset in it)
RESET = 40e-9             # s: RST_N held low at the start of the replay
RST_COLUMN = 2            # logic_in.txt: time, CLK, RST_N, START, RANGE, SEL2, SEL1, SEL0, CKM, CK1, CK2, FIN
SECONDS = {}              # wall time of each simulation of this process, by name (s)
# Time-outs of the two simulations (s), each at least three times its run alone: the longest of the
# whole sign-off runs of this build (bench energy: by hand, CI of 40c50f3 and of ef79431, each with
# eight or more simulations at once on 8 cores, which is no faster than a run alone) took 433 s for
# the front end and 1,463 s for the kit-cell replay; in the by-hand CI of 89ca099 (eight at once,
# with eight more of a by-hand sweep beside them for a while) 524 s and 1,528 s.
AFE_TIMEOUT = 3000
LOGIC_TIMEOUT = 4800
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
    if start <= RESET or rows.shape[1] != 12:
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


PINS = ["clk", "rst_n", "start", "range", "sel2", "sel1", "sel0", "ckm_s", "ck1_s", "ck2_s", "fin_s"]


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


def signoff_env():
    """What signoff gives a command bench: its folder, header, netlist and VDD, and the kit's cells."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS)
    except (KeyError, ValueError) as error:
        raise EnergyError(f"the signoff environment is incomplete ({error})") from None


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
        afe_log = simulate(folder, "afe", deck(ROOT / "benches/energy_afe.sp", header, [netlist, kit]), AFE_TIMEOUT)
        afe = figures(afe_log, ["t_off", "t_10p_done", "vdd_afe_pj", "vhigh_pj", "vlow_pj", "afe_cold_pj"])
        codes = cedar_post.expect(cedar_post.conversions(cedar_post.read_table(folder / "codes.txt"), vdd),
                                  ["prime", "off", "10p"])
        if not (folder / "logic_in.txt").is_file():
            raise EnergyError("the first simulation wrote no logic_in.txt")
        rows, t_from = replay(np.loadtxt(folder / "logic_in.txt", ndmin=2), afe["t_off"])
        (folder / "logic_replay.inc").write_text(pwl_sources(rows))
        t_to = afe["t_10p_done"] - afe["t_off"] + t_from
        extra = [f".include {folder / 'logic_replay.inc'}", f".csparam t_off={t_from:.6e}", f".csparam t_end={t_to:.6e}",
                 f".csparam t_stop={t_to + 20e-9:.6e}", f".csparam vdd_s_v={vdd}"]
        logic_log = simulate(folder, "logic", deck(ROOT / "benches/energy_logic.sp", header,
                                                   [kit, ROOT / "build/logic/cedar_ctrl_gl.spice"], extra), LOGIC_TIMEOUT)
        logic = figures(logic_log, ["logic_pj", "drive_pj", "t_end_logic"])
        out = combine(afe, logic, t_to)
    except (EnergyError, cedar_post.BenchError, OSError) as error:
        print(f"Error: energy: {error}")
        return 1
    for name, one in codes.items():
        print(f"code_{name} = {one.code}")
    for name in ("vdd_afe_pj", "logic_pj", "drive_pj", "vdd_pj", "vhigh_pj", "vlow_pj", "total_pj"):
        print(f"{name} = {out[name]:.6g}")
    print(f"afe_cold_pj = {afe['afe_cold_pj']:.6g}")
    for name, seconds in SECONDS.items():
        print(f"run_{name}_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
