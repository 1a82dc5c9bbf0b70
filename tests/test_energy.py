"""Tests of tools/cedar_energy.py: the energy bench's parsing, sum and replay window."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import cedar_energy as energy  # noqa: E402

AFE = {"vdd_afe_pj": 9.0, "vhigh_pj": 17.0, "vlow_pj": 20.0}


def test_figures_reads_each_named_figure():
    log = "noise\nvdd_afe_pj = 12.5\nvhigh_pj =  1.960000e+01\nother = 3\n"
    assert energy.figures(log, ["vdd_afe_pj", "vhigh_pj"]) == {"vdd_afe_pj": 12.5, "vhigh_pj": 19.6}


@pytest.mark.parametrize("log", ["vhigh_pj = 19.6\n", "vdd_afe_pj = abc\nvhigh_pj = 1\n",
                                 "vdd_afe_pj = nan\nvhigh_pj = 1\n",
                                 "vdd_afe_pj = 1\nvdd_afe_pj = 2\nvhigh_pj = 1\n"])
def test_figures_fail_when_missing_garbled_or_twice(log):
    with pytest.raises(energy.EnergyError):
        energy.figures(log, ["vdd_afe_pj", "vhigh_pj"])


def test_combine_sums_every_supply_once():
    # 9 + 6 + 1.5 on VDD, 17 on VHIGH, 20 on VLOW: 53.5 pJ; a factor of 2 or a dropped part shows.
    out = energy.combine(AFE, {"logic_pj": 6.0, "drive_pj": 1.5, "t_end_logic": 2.0e-6}, 2.002e-6)
    assert out["vdd_pj"] == pytest.approx(16.5)
    assert out["total_pj"] == pytest.approx(53.5)


def test_combine_fails_when_the_replay_parts_or_a_supply_gives_back():
    with pytest.raises(energy.EnergyError):
        energy.combine(AFE, {"logic_pj": 6.0, "drive_pj": 1.5, "t_end_logic": 2.05e-6}, 2.0e-6)
    with pytest.raises(energy.EnergyError):
        energy.combine(AFE, {"logic_pj": -0.5, "drive_pj": 1.5, "t_end_logic": 2.0e-6}, 2.0e-6)


def test_replay_starts_lead_before_the_window_with_a_reset():
    t = np.arange(0, 1001e-9, 10e-9)
    rows = np.column_stack([t] + [np.full_like(t, 1.8)] * 11)
    rows[:, 3] = t  # START column carries its own time, to find where the shift put it
    kept, t_from = energy.replay(rows, 500e-9)
    assert t_from == pytest.approx(150e-9)
    assert kept[0, 0] == 0.0
    assert np.interp(150e-9, kept[:, 0], kept[:, 3]) == pytest.approx(500e-9)
    assert np.all(kept[kept[:, 0] < 40e-9, 2] == 0.0)
    assert np.all(kept[kept[:, 0] >= 40e-9, 2] == 1.8)


def test_replay_fails_on_a_wrong_record():
    t = np.arange(0, 1001e-9, 10e-9)
    with pytest.raises(energy.EnergyError):
        energy.replay(np.column_stack([t] * 11), 500e-9)      # a column missing
    with pytest.raises(energy.EnergyError):
        energy.replay(np.column_stack([t] * 12), 2e-6)        # the window after the record's end


def test_deck_puts_the_corner_parameters_after_the_body(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.62\n.include models.spice\n")
    body = tmp_path / "body.sp"
    body.write_text("* title\n.param vdd=1.8\nr1 a 0 1\n.end\n")
    text = energy.deck(body, header, ["cells.spice"], [".csparam t_off=1e-6"]).splitlines()
    assert text[0] == "* title"
    assert text.index(".param vdd=1.62") > text.index(".param vdd=1.8")
    assert text[-1] == ".end" and text.count(".end") == 1
    assert ".include cells.spice" in text and ".csparam t_off=1e-6" in text


def test_simplify_keeps_the_corners_of_an_edge_and_drops_the_flat():
    t = np.linspace(0, 10e-9, 1001)
    v = np.clip((t - 4e-9) / 0.1e-9, 0, 1) * 1.8       # a 100 ps rising edge at 4 ns
    kt, kv = energy.simplify(t, v, 5e-3)
    assert len(kt) <= 6
    assert np.allclose(np.interp(t, kt, kv), v, atol=5e-3)
    assert kt[0] == 0 and kt[-1] == t[-1]


def test_pwl_sources_give_each_pin_its_own_source():
    t = np.linspace(0, 100e-9, 11)
    rows = np.column_stack([t] + [np.full_like(t, 1.8)] * 11)
    text = energy.pwl_sources(rows)
    assert text.count("pwl(") == 11
    assert "vr_clk clk 0 pwl(" in text and "vr_fin_s fin_s 0 pwl(" in text
