"""`make sweep` (outside CI): transistor readings across both ranges at one corner, the model's beside.

A command bench (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD). Runs
benches/sweep.sp once a capacitance, side by side (at most as many at once as the machine has cores),
each run with its own sensor on pin A and its own offset and reference conversions (review of the
first cut, RV6: no reading is checked only at the calibration points):

    fine_Cp     list 5: offset, reference, A in the fine range, for C = 2, 4, 8, 16, 20 and 30 pF
    coarse_Cp   list 6: offset, reference, the coarse offset, A in the coarse range, for C = 8, 32
                and 120 pF

Fine readings are calibrated on their run's offset and reference and its measured CREF; coarse
readings (in fine units since the handover to slice 0: K about 1) are stitched to their run's fine
calibration with the slope ratio K of rtl/cedar_pkg.sv, C = CREF K (D - Doff,coarse) / (Dref - Doff).
The model (model/cedar.py) gets its tables from the same block benches as the model bench
(corner_tables of tools/cedar_model.py, both ranges, with the handover's delay) and reads the same
capacitances through the same arithmetic, the coarse offset conversion on slice 0 alone as the
circuit runs it. Prints, for each point, the transistor code and reading,
the model's, and their errors in %.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import cedar  # noqa: E402
import cedar_energy  # noqa: E402
import cedar_model  # noqa: E402
import cedar_post  # noqa: E402

ROOT = cedar_model.ROOT
TIMEOUT = 7800   # s a run: the longest (120 pF coarse) took 2,516 s by hand with eight runs at once; three times that
FINE = (2, 4, 8, 16, 20, 30)
COARSE = (8, 32, 120)
RUNS = {**{f"fine_{c}p": (5, c, ["off", "ref", "a"]) for c in FINE},
        **{f"coarse_{c}p": (6, c, ["off", "ref", "off_c", "a"]) for c in COARSE}}


def package_k(path=ROOT / "rtl/cedar_pkg.sv"):
    """K_SLOPE as rtl/cedar_pkg.sv publishes it."""
    return cedar_post.package_real(path, "K_SLOPE")


def run_one(folder, header, includes, name):
    listing, cap, _ = RUNS[name]
    extra = [f".param csens={cap}p list={listing}"]
    sub, _ = cedar_model.run_deck(folder, name, ROOT / "benches/sweep.sp", header, includes, extra, TIMEOUT)
    return cedar_post.read_table(sub / "codes.txt")


def readings(tables, vdd, k):
    """Each point's (range, C in pF, code, reading in pF) from the runs' tables, with each run's CREF
    and conversions."""
    out, found, crefs = [], {}, {}
    for name, table in tables.items():
        _, cap, keys = RUNS[name]
        f = found[name] = cedar_post.expect(cedar_post.conversions(table, vdd), keys)
        cref = crefs[name] = cedar_post.cref_from_step(cedar_post.column(table, "time"),
                                                       cedar_post.column(table, "crefm"), 10e-6) * 1e12
        if "off_c" in f:
            reading = cedar.calibrate_coarse(f["a"].code, f["off_c"].code, f["off"].code, f["ref"].code, cref, k)
            out.append(("coarse", cap, f["a"].code, reading))
        else:
            out.append(("fine", cap, f["a"].code, cedar_post.calibrate(f["a"].code, f["off"].code, f["ref"].code, cref)))
    return out, crefs, found


def main():
    try:
        folder, header, netlist, vdd, kit = cedar_energy.signoff_env()
        params = cedar_model.header_params(header)
        includes = [netlist, kit]
        k = package_k()
        workers = max(1, min(len(RUNS) + 1, os.cpu_count() or 1))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            model_job = pool.submit(cedar_model.corner_tables, folder, header, includes, vdd, params, True)
            jobs = {name: pool.submit(run_one, folder, header, includes, name) for name in RUNS}
            tables = {name: job.result() for name, job in jobs.items()}
            model, _ = model_job.result()
        points, crefs, found = readings(tables, vdd, k)
        m_off = cedar.convert(model, 0.0, "off")["code"]
        m_ref = cedar.convert(model, 0.0, "ref")["code"]
        m_off_c = cedar.convert(model, 0.0, "off", "coarse")["code"]
    except (cedar_model.ModelBenchError, cedar.ModelError, cedar_energy.EnergyError,
            cedar_post.BenchError, OSError) as error:
        print(f"Error: sweep: {error}")
        return 1
    show = cedar_post.show
    show("k_slope", k)
    for name in RUNS:
        show(f"cref_{name}_pf", crefs[name])
        for key, one in found[name].items():
            show(f"code_{name}_{key}", one.code)
    show("model_code_off", m_off)
    show("model_code_ref", m_ref)
    show("model_code_off_coarse", m_off_c)
    for rng, cap, code, reading in points:
        tag = f"{rng}_{cap}p"
        show(f"code_{tag}", code)
        show(f"c_{tag}_pf", reading)
        show(f"err_{tag}_pct", 100.0 * (reading / cap - 1))
        m_code = cedar.convert(model, cap * 1e-12, "a", rng)["code"]
        cref = crefs[tag] * 1e-12   # the run's own measured CREF
        if rng == "fine":
            m_read = cedar.calibrate(m_code, m_off, m_ref, cref) * 1e12
        else:
            m_read = cedar.calibrate_coarse(m_code, m_off_c, m_off, m_ref, cref, k) * 1e12
        show(f"model_code_{tag}", m_code)
        show(f"model_err_{tag}_pct", 100.0 * (m_read / cap - 1))
    for name, seconds in cedar_model.SECONDS.items():
        print(f"run_{name}_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
