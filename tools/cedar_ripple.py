"""CEDAR's ripple bench (row ripple): five one-conversion runs of benches/ripple.sp, side by side.

Each run is the 10 pF conversion of benches/ripple.sp in its own folder and its own ngspice (one
thread each): "clean" with no ripple, and "ph0" to "ph3" with 100 mVpp 25 MHz square ripple on VDD
delayed by 0, 10, 20 and 30 ns against the clock. The deck solves at reltol 1e-4 (docs/failures.md
F12); five short runs at once take about the time of one, where six conversions one after another
in one run took three times as long at that tolerance. They run niced (NICE), on the cores that
the sign-off's other runs leave. It prints each run's code, shift_pct (the
worst absolute shift of a rippled code from the clean one, % of the clean code), and the race skew
at the 40th cycle: skew_clean_ps and skew_shift_ps (the rippled run's skew minus the clean one's,
the largest in magnitude, with its sign).

Signoff runs it as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD). A
missing file, a failed run, a missing or garbled figure, or a run that is not one clean conversion
stops it with an error and a non-zero exit.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cedar_energy  # noqa: E402  (deck layout, running ngspice, the figure reader)
import cedar_post  # noqa: E402  (the converter benches' table reader and checks)

ROOT = Path(__file__).resolve().parent.parent
RUNS = {"clean": (0, 0.0), "ph0": (1, 0.0), "ph1": (1, 10e-9), "ph2": (1, 20e-9), "ph3": (1, 30e-9)}
TIMEOUT = 3000  # s a run
# The five runs go at a lower priority: with three corners they are fifteen processes beside
# signoff's other runs, and at equal priority they slowed the float and energy runs, the longest
# of the sign-off, by 1.7 times (CI of ffc7213: 48 minutes in all); niced, they take the cores
# those leave.
NICE = 10


class RippleError(Exception):
    """The bench can't give its figures."""


def shifts(codes, skews):
    """The row's figures from each run's code and skew (ps); the clean run is the reference."""
    for name in RUNS:
        if name not in codes or name not in skews:
            raise RippleError(f"no code or skew for run {name}")
    clean = codes["clean"]
    if clean <= 0:
        raise RippleError(f"the clean code is {clean}")
    rippled = [name for name in RUNS if name != "clean"]
    shift = cedar_post.worst_abs(100.0 * (codes[name] - clean) / clean for name in rippled)
    skew = cedar_post.worst_abs(skews[name] - skews["clean"] for name in rippled)
    return {"shift_pct": abs(shift), "skew_clean_ps": skews["clean"], "skew_shift_ps": skew}


def main():
    try:
        folder, header, netlist, vdd, kit = cedar_energy.signoff_env()
    except cedar_energy.EnergyError as error:
        print(f"Error: ripple: {error}")
        return 1
    running = {}
    try:
        for path in (header, netlist, kit, ROOT / "build/logic/cedar_tb_cosim.so"):
            if not Path(path).is_file():
                raise RippleError(f"{path} is missing (make builds the logic)")
        for name, (amp, td) in RUNS.items():
            text = cedar_energy.deck(ROOT / "benches/ripple.sp", header, [netlist, kit],
                                     [f".param amp={amp} td={td:.3e}"])
            running[name] = cedar_energy.start(folder / name, name, text, nice=NICE)
        logs = {}
        for name, (process, log) in list(running.items()):
            logs[name] = cedar_energy.finish(name, folder / name, process, log, TIMEOUT)
            del running[name]
        codes, skews = {}, {}
        for name, text in logs.items():
            skews[name] = cedar_energy.figures(text, ["skew_ps"])["skew_ps"]
            table = cedar_post.read_table(folder / name / "codes.txt")
            codes[name] = cedar_post.expect(cedar_post.conversions(table, vdd), [name])[name].code
        out = shifts(codes, skews)
    except (RippleError, cedar_energy.EnergyError, cedar_post.BenchError, OSError) as error:
        for process, log in running.values():
            process.kill()
            log.close()
        print(f"Error: ripple: {error}")
        return 1
    for name in RUNS:
        print(f"code_{name} = {codes[name]}")
        print(f"skew_{name}_ps = {skews[name]:.6g}")
    for name in ("shift_pct", "skew_clean_ps", "skew_shift_ps"):
        print(f"{name} = {out[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
