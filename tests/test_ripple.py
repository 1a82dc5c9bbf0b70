"""Short tests of the ripple bench's figures: known answers, both orders of a worst, bad input."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cedar_ripple as ripple  # noqa: E402

NAMES = ripple.runs((0, 10, 20, 30))
SKEWS = {"clean": -379.0, "ph0": -379.0, "ph10": -379.0, "ph20": -379.0, "ph30": -379.0}


def test_runs_are_clean_then_each_phase_in_seconds():
    assert ripple.runs(ripple.PHASES_NS) == {"clean": (0, 0.0), "ph0": (1, 0.0), "ph20": (1, 20e-9)}
    assert list(NAMES) == ["clean", "ph0", "ph10", "ph20", "ph30"]


def test_shift_is_the_worst_phase_against_the_clean_run():
    # clean 200: phases 200, 199, 202, 200 -> +2 codes, 1.0 % (not the -1 of ph10)
    out = ripple.shifts({"clean": 200, "ph0": 200, "ph10": 199, "ph20": 202, "ph30": 200}, SKEWS, NAMES)
    assert out["shift_pct"] == pytest.approx(1.0)
    assert out["skew_shift_ps"] == 0


def test_worst_in_the_other_order_and_with_its_sign():
    # -3 codes first, +1 later -> 1.5 %; skews -379 clean, -376 and -385 -> -6 ps (not +3)
    skews = dict(SKEWS, ph0=-376.0, ph30=-385.0)
    out = ripple.shifts({"clean": 200, "ph0": 197, "ph10": 200, "ph20": 200, "ph30": 201}, skews, NAMES)
    assert out["shift_pct"] == pytest.approx(1.5)
    assert out["skew_shift_ps"] == pytest.approx(-6.0)
    assert out["skew_clean_ps"] == pytest.approx(-379.0)


def test_a_missing_run_or_a_zero_clean_code_fails():
    with pytest.raises(ripple.RippleError, match="ph30"):
        ripple.shifts({"clean": 200, "ph0": 200, "ph10": 200, "ph20": 200}, SKEWS, NAMES)
    with pytest.raises(ripple.RippleError, match="clean code"):
        ripple.shifts({"clean": 0, "ph0": 0, "ph10": 0, "ph20": 0, "ph30": 0}, SKEWS, NAMES)


def test_phases_from_the_command_line_and_bad_ones_fail():
    assert ripple.parse_phases([]) == ripple.PHASES_NS
    assert ripple.parse_phases(["--phases", "0,10,20,30"]) == (0, 10, 20, 30)
    with pytest.raises(ripple.RippleError, match="not numbers"):
        ripple.parse_phases(["--phases", "0,ten"])
    with pytest.raises(ripple.RippleError, match="usage"):
        ripple.parse_phases(["--phase", "0"])
    with pytest.raises(ripple.RippleError, match="period"):
        ripple.runs((0, 40))
    with pytest.raises(ripple.RippleError, match="no ripple phase"):
        ripple.runs(())


def test_command_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ripple.main() == 1
    assert "environment is incomplete" in capsys.readouterr().out
