"""The datasheet's curves (doc/plots/*.png), from a signoff run's folder and the model's tables.

    python3 tools/datasheet_plots.py --run build/signoff/cedar --ratio build/range_ratio/spec/model_coarse/tt \
        --sweep build/sweep/spec/sweep/tt

Reads, and fails if any is missing or garbled:
- RUN/spec/values.csv: the rows' figures at each corner (signoff's own table);
- RUN/spec/cal/CORNER/*.log: the cal bench's codes and CREF at each corner (transistor points);
- RUN/spec/energy/tt/*.log: the energy bench's figure for each supply;
- RUN/spec/model/CORNER/model_tables.json: the model's fine-range tables at each corner, and
  RATIO/model_tables.json: both ranges at typical (`make range-ratio`);
- with --sweep, SWEEP/*.log: `make sweep`'s transistor codes in both ranges at typical.
Writes code_vs_c.png (code against capacitance, both ranges, model curves and transistor points),
error_vs_c.png (calibrated error against capacitance at the three corners: the model's curve and the
transistor rows' points), inl.png (the model's end-point nonlinearity, fine range) and energy.png
(energy by supply at typical). Each figure's title names its source. Generated files: committed
with this generator.
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import cedar  # noqa: E402
import cedar_sweep  # noqa: E402

CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    """An input is missing or garbled."""


def read_values(path):
    """signoff's spec/values.csv: {(row, where): value}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    out = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                out[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, ValueError):
                raise PlotError(f"{path}: a row that is not row, where, value: {row}") from None
    if not out:
        raise PlotError(f"{path} holds no figure")
    return out


def log_figures(folder, names):
    """The named 'name = number' figures from the logs of one bench run's folder, each once."""
    folder = Path(folder)
    found = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise PlotError(f"{log}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{folder}: no {', '.join(missing)}")
    return found


def load_tables(path):
    """The model's Tables from a model bench's record (model_tables.json)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = json.loads(path.read_text())["tables"]
    ranges = {name: cedar.Range(**{k: np.asarray(v) for k, v in r.items()}) for name, r in data["ranges"].items()}
    nodes = {}
    for key, n in data["nodes"].items():
        setting, rng = key.split("_")
        nodes[(setting, rng)] = cedar.Node(v=np.asarray(n["v"]), cpar=np.asarray(n["cpar"]), qinj=n["qinj"])
    return cedar.Tables(vhigh=data["vhigh"], ranges=ranges, nodes=nodes, offset_rise=data["offset_rise"],
                        offset_fall=data["offset_fall"], delay_fin=data["delay_fin"], sigma_t=data["sigma_t"],
                        delay_hov=data.get("delay_hov")).check()


def finish(fig, ax, out, name, xlabel, ylabel, title, legend=7):
    """Labels, grid and legend of one curve's axes, then its PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    if legend:
        ax.legend(fontsize=legend)
    fig.tight_layout()
    fig.savefig(out / f"{name}.png")
    plt.close(fig)


def sweep_codes(folder):
    """`make sweep`'s transistor codes: {(range, C in pF): code}, every point of tools/cedar_sweep.py."""
    names = {(rng, c): f"code_{rng}_{c}p" for rng, caps in (("fine", cedar_sweep.FINE), ("coarse", cedar_sweep.COARSE))
             for c in caps}
    found = log_figures(folder, list(names.values()))
    return {key: found[name] for key, name in names.items()}


def plot_codes(out, tables_tt, ratio_tables, cal, sweep=None):
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    caps = np.arange(0.0, 30.01, 0.5)
    ax.plot(caps, [cedar.convert(tables_tt, c * 1e-12, "a" if c else "off")["code"] for c in caps], "-",
            label="model, fine (tt)")
    if ratio_tables is not None:
        coarse = np.arange(0.0, 120.01, 2.0)
        ax.plot(coarse, [cedar.convert(ratio_tables, c * 1e-12, "a" if c else "off", "coarse")["code"] for c in coarse],
                "-", label="model, coarse (tt)")
    for corner, marker in zip(CORNERS, "osd"):
        points = cal[corner]
        ax.plot([0, 5, 15, 20], [points["code_off"], points["code_5p"], points["code_15p"], points["code_20p"]],
                marker, fillstyle="none", label=f"transistors, fine ({corner})")
    if sweep is not None:
        for rng, marker in (("fine", "x"), ("coarse", "+")):
            points = sorted((c, code) for (r, c), code in sweep.items() if r == rng)
            ax.plot([c for c, _ in points], [code for _, code in points], marker, color="k",
                    label=f"transistors, {rng} (tt, make sweep)")
    finish(fig, ax, out, "code_vs_c", "sensor capacitance (pF)", "CODE",
           "Code against C (model; transistors with the extracted core)")


def plot_errors(out, tables, values, crefs):
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    caps = np.arange(2.0, 30.01, 0.5)
    for corner, marker in zip(CORNERS, "osd"):
        t = tables[corner]
        off = cedar.convert(t, 0.0, "off")["code"]
        ref_c = crefs[corner] * 1e-12
        ref = cedar.convert(t, 0.0, "ref")["code"]
        err = [100 * (cedar.calibrate(cedar.convert(t, c * 1e-12)["code"], off, ref, ref_c) / (c * 1e-12) - 1) for c in caps]
        line, = ax.plot(caps, err, "-", lw=0.8, label=f"model ({corner})")
        points = [(5, values.get(("read_5p", corner))), (15, values.get(("function", corner))),
                  (20, values.get(("read_20p", corner)))]
        ax.plot([c for c, v in points if v is not None], [v for c, v in points if v is not None], marker,
                color=line.get_color(), label=f"transistors ({corner})")
    ax.axhline(1.5, color="k", lw=0.5, ls="--")
    ax.axhline(-1.5, color="k", lw=0.5, ls="--")
    finish(fig, ax, out, "error_vs_c", "sensor capacitance (pF)", "error after calibration (%)",
           "Calibrated error, fine range (model; transistor rows, extracted core)", legend=6)


def plot_inl(out, tables):
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    caps = np.arange(2.0, 30.01, 0.5) * 1e-12
    for corner in CORNERS:
        t = tables[corner]
        codes = np.array([cedar.expected_code(t, c) for c in caps])
        line = codes[0] + (codes[-1] - codes[0]) * (caps - caps[0]) / (caps[-1] - caps[0])
        ax.plot(caps * 1e12, 100 * (codes - line) / (codes[-1] - codes[0]), label=corner)
    finish(fig, ax, out, "inl", "sensor capacitance (pF)", "INL (% of full scale)",
           "End-point nonlinearity, fine range, model (expected codes)")


def plot_energy(out, energy):
    parts = [("VDD, front end", energy["vdd_afe_pj"]), ("VDD, logic", energy["logic_pj"]),
             ("VDD, into logic pins", energy["drive_pj"]), ("VHIGH", energy["vhigh_pj"]), ("VLOW", energy["vlow_pj"])]
    fig, ax = plt.subplots(figsize=(5.5, 2.8), dpi=100)
    ax.barh([p[0] for p in parts], [p[1] for p in parts])
    ax.invert_yaxis()
    finish(fig, ax, out, "energy", "pJ, one 10 pF conversion with its offset conversion", "",
           f"Energy at tt by supply: {energy['total_pj']:.1f} pJ in all (energy bench)", legend=0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="a signoff run's folder (build/signoff/cedar)")
    parser.add_argument("--ratio", help="the model_coarse run folder of `make range-ratio`")
    parser.add_argument("--sweep", help="the sweep bench's run folder of `make sweep`")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args(argv)
    run = Path(args.run)
    out = Path(args.out)
    try:
        values = read_values(run / "spec/values.csv")
        cal = {c: log_figures(run / "spec/cal" / c, ["code_off", "code_ref", "code_5p", "code_15p", "code_20p", "cref_pf"])
               for c in CORNERS}
        tables = {c: load_tables(run / "spec/model" / c / "model_tables.json") for c in CORNERS}
        ratio_tables = load_tables(Path(args.ratio) / "model_tables.json") if args.ratio else None
        sweep = sweep_codes(args.sweep) if args.sweep else None
        energy = log_figures(run / "spec/energy/tt", ["vdd_afe_pj", "logic_pj", "drive_pj", "vhigh_pj", "vlow_pj", "total_pj"])
        out.mkdir(parents=True, exist_ok=True)
        plot_codes(out, tables["tt"], ratio_tables, cal, sweep)
        plot_errors(out, tables, values, {c: cal[c]["cref_pf"] for c in CORNERS})
        plot_inl(out, tables)
        plot_energy(out, energy)
    except (PlotError, cedar.ModelError, OSError, KeyError, ValueError) as error:
        print(f"Error: datasheet_plots: {error}")
        return 1
    for name in ("code_vs_c", "error_vs_c", "inl", "energy"):
        size = (out / f"{name}.png").stat().st_size
        print(f"{name}.png: {size / 1024:.0f} kB")
        if size > 150 * 1024:
            print(f"Error: datasheet_plots: {name}.png is over 150 kB")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
