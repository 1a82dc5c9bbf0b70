"""Short tests of the ripple bench's figures: known answers, both orders of a worst, bad input."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cedar_ripple as ripple  # noqa: E402

SKEWS = {"clean": -379.0, "ph0": -379.0, "ph1": -379.0, "ph2": -379.0, "ph3": -379.0}


def test_shift_is_the_worst_phase_against_the_clean_run():
    # clean 200: phases 200, 199, 202, 200 -> +2 codes, 1.0 % (not the -1 of ph1)
    out = ripple.shifts({"clean": 200, "ph0": 200, "ph1": 199, "ph2": 202, "ph3": 200}, SKEWS)
    assert out["shift_pct"] == pytest.approx(1.0)
    assert out["skew_shift_ps"] == 0


def test_worst_in_the_other_order_and_with_its_sign():
    # -3 codes first, +1 later -> 1.5 %; skews -379 clean, -376 and -385 -> -6 ps (not +3)
    skews = dict(SKEWS, ph0=-376.0, ph3=-385.0)
    out = ripple.shifts({"clean": 200, "ph0": 197, "ph1": 200, "ph2": 200, "ph3": 201}, skews)
    assert out["shift_pct"] == pytest.approx(1.5)
    assert out["skew_shift_ps"] == pytest.approx(-6.0)
    assert out["skew_clean_ps"] == pytest.approx(-379.0)


def test_a_missing_run_or_a_zero_clean_code_fails():
    with pytest.raises(ripple.RippleError, match="ph3"):
        ripple.shifts({"clean": 200, "ph0": 200, "ph1": 200, "ph2": 200}, SKEWS)
    with pytest.raises(ripple.RippleError, match="clean code"):
        ripple.shifts({"clean": 0, "ph0": 0, "ph1": 0, "ph2": 0, "ph3": 0}, SKEWS)


def test_command_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ripple.main() == 1
    assert "environment is incomplete" in capsys.readouterr().out
