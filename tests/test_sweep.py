"""Tests of the sweep's measurement code (tools/cedar_sweep.py): readings calibrated and stitched to a
known answer, a wrong count of conversions failing (K read from the package: tests/test_post.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import cedar_post  # noqa: E402
import cedar_sweep  # noqa: E402
from test_post import table_with  # noqa: E402


def with_cref(table, cref=10e-12):
    """The reference capacitor's ramp: 10 uA into cref from 0 V."""
    table["crefm"] = np.minimum(10e-6 * table["time"] / cref, 1.8)
    return table


def run(*codes, cref=10e-12):
    """One run's table: its conversions' codes in order, one a microsecond, and CREF's ramp."""
    return with_cref(table_with([((n + 1) * 1e-6, (n + 1.5) * 1e-6, code, 0, 0) for n, code in enumerate(codes)]), cref)


def test_readings_known_answer_fine_and_stitched_coarse():
    # fine: offset 14, reference 166 for 10 pF: 15.2 codes a pF; coarse: offset 10, and with K = 4
    # 3.8 codes a pF; 8 pF coarse reads 10 + 30.4 -> 40 codes, 7.89 pF. Each run has its own CREF.
    tables = {f"fine_{c}p": run(14, 166, 14 + round(15.2 * c)) for c in cedar_sweep.FINE}
    tables.update({f"coarse_{c}p": run(14, 166, 10, 10 + round(3.8 * c)) for c in cedar_sweep.COARSE})
    tables["fine_2p"] = run(14, 166, 44, cref=12e-12)
    points, crefs, _ = cedar_sweep.readings(tables, 1.8, 4.0)
    got = {(rng, cap): reading for rng, cap, _, reading in points}
    assert crefs["fine_4p"] == pytest.approx(10.0, rel=1e-3)
    assert crefs["fine_2p"] == pytest.approx(12.0, rel=1e-3)
    assert got[("fine", 2)] == pytest.approx(12.0 * 30 / 152, rel=1e-3)
    assert got[("fine", 30)] == pytest.approx(10.0 * 456 / 152, rel=1e-3)
    assert got[("coarse", 8)] == pytest.approx(10.0 * 4.0 * 30 / 152, rel=1e-3)
    assert got[("coarse", 120)] == pytest.approx(10.0 * 4.0 * 456 / 152, rel=1e-3)
    assert sorted(got) == sorted([("fine", c) for c in cedar_sweep.FINE] + [("coarse", c) for c in cedar_sweep.COARSE])


def test_readings_coarse_offset_is_the_coarse_one():
    # the coarse run's third conversion is its coarse offset: swapping it with the fine offset
    # (14 against 10) moves the 32 pF reading by 4 codes of 122, about 3 %
    right = cedar_sweep.readings({"coarse_32p": run(14, 166, 10, 132)}, 1.8, 4.0)[0][0][3]
    swapped = cedar_sweep.readings({"coarse_32p": run(10, 166, 14, 132)}, 1.8, 4.0)[0][0][3]
    assert right == pytest.approx(10.0 * 4.0 * 122 / 152, rel=1e-3)
    assert swapped < right * 0.98


def test_readings_fail_on_a_missing_conversion():
    with pytest.raises(cedar_post.BenchError):
        cedar_sweep.readings({"fine_8p": run(14, 166)}, 1.8, 4.0)
    with pytest.raises(cedar_post.BenchError):
        cedar_sweep.readings({"coarse_8p": run(14, 166, 44)}, 1.8, 4.0)
