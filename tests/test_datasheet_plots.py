"""Tests of the datasheet generator's readers (tools/datasheet_plots.py): a known answer, and a
missing or garbled input, which must fail."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_plots as dp  # noqa: E402


def test_read_values_known_answer_and_garble(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nread_5p,fast,-1.28395,%,schematic\nread_5p,tt,1.2,%,schematic\n")
    values = dp.read_values(path)
    assert values[("read_5p", "fast")] == pytest.approx(-1.28395)
    assert values[("read_5p", "tt")] == pytest.approx(1.2)
    path.write_text("row,where,value,unit,netlist\nread_5p,fast,abc,%,schematic\n")
    with pytest.raises(dp.PlotError):
        dp.read_values(path)
    with pytest.raises(dp.PlotError):
        dp.read_values(tmp_path / "none.csv")


def test_log_figures_reads_each_and_fails_on_a_missing_one(tmp_path):
    (tmp_path / "run.log").write_text("code_off = 14\nnoise\ncode_ref = 166\n")
    assert dp.log_figures(tmp_path, ["code_off", "code_ref"]) == {"code_off": 14.0, "code_ref": 166.0}
    with pytest.raises(dp.PlotError):
        dp.log_figures(tmp_path, ["code_off", "code_5p"])


def test_sweep_codes_known_answer_and_a_missing_point(tmp_path):
    # the sweep's command.log as it prints: each point's code beside its run's other figures
    lines = [f"code_fine_{c}p_off = 14\ncode_fine_{c}p = {10 + c}" for c in (2, 4, 8, 16, 20, 30)]
    lines += [f"code_coarse_{c}p = {100 + c}" for c in (8, 32, 120)]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    codes = dp.sweep_codes(tmp_path)
    assert codes[("fine", 30)] == 40 and codes[("coarse", 120)] == 220 and codes[("coarse", 8)] == 108
    assert len(codes) == 9
    (tmp_path / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(dp.PlotError):
        dp.sweep_codes(tmp_path)
