"""CEDAR's ripple bench (row ripple): one-conversion runs of benches/ripple.sp, one after another.

Each run is the 10 pF conversion of benches/ripple.sp in its own folder and its own ngspice (one
thread): "clean" with the ripple source at zero amplitude, and one run for each phase of the
100 mVpp 25 MHz square ripple on VDD, delayed by that many ns against the clock: by default 0 and
20 ns, the square's two opposite phases (the four phases 0, 10, 20 and 30 ns run outside CI with
--phases 0,10,20,30, `make ripple-phases`; doc/failures.md F15 has what they read). The
runs go one after another, so the bench never runs more than one simulation at a time (review of
the drawn core, RV16). The deck solves at reltol 1e-4 (doc/failures.md F12). It prints each run's
code, shift_pct (the worst absolute shift of a rippled code from the clean one, % of the clean
code), and the race skew at the 40th race cycle after EN rises: skew_clean_ps and skew_shift_ps
(the rippled run's skew minus the clean one's, the largest in magnitude, with its sign).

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
PHASES_NS = (0, 20)  # the square's two opposite phases (period 40 ns)
# s a run: at least three times a run alone (1,158 s at worst, the clean run at slow, in the by-hand
# CI of 45cc689, with eight simulations at once on 8 cores, no faster than a run alone)
TIMEOUT = 3600


class RippleError(Exception):
    """The bench can't give its figures."""


def runs(phases_ns):
    """The runs of the bench, by name: (ripple amplitude 0 or 1, delay of the square in s)."""
    if not phases_ns:
        raise RippleError("no ripple phase to run")
    out = {"clean": (0, 0.0)}
    for phase in phases_ns:
        if not 0 <= phase < 40:
            raise RippleError(f"phase {phase} ns is outside the square's period of 40 ns")
        out[f"ph{phase:g}"] = (1, phase * 1e-9)
    return out


def shifts(codes, skews, names):
    """The row's figures from each run's code and skew (ps); the clean run is the reference."""
    for name in names:
        if name not in codes or name not in skews:
            raise RippleError(f"no code or skew for run {name}")
    clean = codes["clean"]
    if clean <= 0:
        raise RippleError(f"the clean code is {clean}")
    rippled = [name for name in names if name != "clean"]
    if not rippled:
        raise RippleError("no rippled run")
    shift = cedar_post.worst_abs(100.0 * (codes[name] - clean) / clean for name in rippled)
    skew = cedar_post.worst_abs(skews[name] - skews["clean"] for name in rippled)
    return {"shift_pct": abs(shift), "skew_clean_ps": skews["clean"], "skew_shift_ps": skew}


def parse_phases(argv):
    """Phases in ns from `--phases 0,10,20,30`, else PHASES_NS."""
    if not argv:
        return PHASES_NS
    if len(argv) != 2 or argv[0] != "--phases":
        raise RippleError(f"usage: cedar_ripple.py [--phases 0,10,20,30], not {' '.join(argv)}")
    try:
        return tuple(float(text) for text in argv[1].split(","))
    except ValueError:
        raise RippleError(f"phases are not numbers: {argv[1]!r}") from None


def main(argv=()):
    try:
        folder, header, netlist, vdd, kit = cedar_energy.signoff_env()
    except cedar_energy.EnergyError as error:
        print(f"Error: ripple: {error}")
        return 1
    try:
        names = runs(parse_phases(list(argv)))
        for path in (header, netlist, kit, ROOT / "build/logic/cedar_tb_cosim.so"):
            if not Path(path).is_file():
                raise RippleError(f"{path} is missing (make builds the logic)")
        codes, skews = {}, {}
        for name, (amp, td) in names.items():
            text = cedar_energy.deck(ROOT / "benches/ripple.sp", header, [netlist, kit],
                                     [f".param amp={amp} td={td:.3e}"])
            log = cedar_energy.simulate(folder / name, name, text, TIMEOUT)
            skews[name] = cedar_energy.figures(log, ["skew_ps"])["skew_ps"]
            table = cedar_post.read_table(folder / name / "codes.txt")
            codes[name] = cedar_post.expect(cedar_post.conversions(table, vdd), [name])[name].code
        out = shifts(codes, skews, names)
    except (RippleError, cedar_energy.EnergyError, cedar_post.BenchError, OSError) as error:
        print(f"Error: ripple: {error}")
        return 1
    for name in names:
        print(f"code_{name} = {codes[name]}")
        print(f"skew_{name}_ps = {skews[name]:.6g}")
    for name in ("shift_pct", "skew_clean_ps", "skew_shift_ps"):
        print(f"{name} = {out[name]:.6g}")
    for name, seconds in cedar_energy.SECONDS.items():
        print(f"run_{name}_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
