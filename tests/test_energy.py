"""Tests of tools/cedar_energy.py: the energy bench's parsing, sum and replay window."""
import subprocess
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



def test_combine_takes_a_replay_one_clk_late_but_not_two():
    # FIN asynchronous to CLK: the kit cells may see the wake one CLK (31.25 ns) after the model
    out = energy.combine(AFE, {"logic_pj": 6.0, "drive_pj": 1.5, "t_end_logic": 2.0319e-6}, 2.0e-6)
    assert out["logic_pj"] == 6.0
    with pytest.raises(energy.EnergyError):
        energy.combine(AFE, {"logic_pj": 6.0, "drive_pj": 1.5, "t_end_logic": 2.0625e-6}, 2.0e-6)
    with pytest.raises(energy.EnergyError):
        energy.combine(AFE, {"logic_pj": 6.0, "drive_pj": 1.5, "t_end_logic": 1.9375e-6}, 2.0e-6)

def test_replay_starts_lead_before_the_window_with_a_reset():
    t = np.arange(0, 1001e-9, 10e-9)
    rows = np.column_stack([t] + [np.full_like(t, 1.8)] * 13)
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
        energy.replay(np.column_stack([t] * 13), 500e-9)      # a column missing
    with pytest.raises(energy.EnergyError):
        energy.replay(np.column_stack([t] * 14), 2e-6)        # the window after the record's end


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
    rows = np.column_stack([t] + [np.full_like(t, 1.8)] * 13)
    text = energy.pwl_sources(rows)
    assert text.count("pwl(") == 13
    assert "vr_clk clk 0 pwl(" in text and "vr_fin_s fin_s 0 pwl(" in text


# ---------------------------------------------------------------- the table by block

def write_raw(path, names, rows):
    """An ngspice binary raw file of one real analysis (time first), as `write` leaves it."""
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'current'}" for k, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())


PROBES = [energy.Probe("i(v.xafe.vq_x1_vdd)", "vdd", "vdd_buffers_pj", "x1"),
          energy.Probe("i(v.xafe.vq_x2_vdd)", "vdd", "vdd_upshifters_pj", "x2")]


def test_two_probes_on_a_constant_current_give_their_charges(tmp_path):
    # 1 mA and 3 mA from 1.5 V over 25-85 ns (ends between table points): 90 pJ and 270 pJ. A swapped
    # column, a sign or a factor of 2 shows; the window's ends fall between the table's points.
    t = np.linspace(0, 100e-9, 11)
    rows = np.column_stack([t, np.full_like(t, 1.5), np.full_like(t, 1e-3), np.full_like(t, 3e-3)])
    write_raw(tmp_path / "p.raw", ["time", "v(vdd_s)", PROBES[0].column, PROBES[1].column], rows)
    names, data = energy.read_raw(tmp_path / "p.raw")
    blocks, by_probe = energy.block_energies(names, data, PROBES, {"vdd": "v(vdd_s)"}, 25e-9, 85e-9)
    assert blocks["vdd_buffers_pj"] == pytest.approx(90.0, rel=1e-9)
    assert blocks["vdd_upshifters_pj"] == pytest.approx(270.0, rel=1e-9)
    assert by_probe["x2"] == ("vdd", "vdd_upshifters_pj", pytest.approx(270.0, rel=1e-9))


def test_a_block_sums_its_probes_and_a_ramp_integrates_exactly():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    i = np.array([0.0, 1e-3, 3e-3, 4e-3])                # a ramp: 1 mA/ns
    names = ["time", "v(vdd_s)", "a", "b"]
    data = np.column_stack([t, np.full_like(t, 2.0), i, 2 * i])
    probes = [energy.Probe("a", "vdd", "vdd_x_pj", "a"), energy.Probe("b", "vdd", "vdd_x_pj", "b")]
    blocks, _ = energy.block_energies(names, data, probes, {"vdd": "v(vdd_s)"}, 0.5e-9, 3.5e-9)
    # the ramp's charge from 0.5 to 3.5 ns: (3.5^2 - 0.5^2) / 2 ns x 1 mA/ns = 6 pC; a and 2a at 2 V: 36 pJ
    assert blocks["vdd_x_pj"] == pytest.approx(36.0, rel=1e-9)


def test_a_missing_probe_column_fails(tmp_path):
    t = np.linspace(0, 100e-9, 11)
    rows = np.column_stack([t, np.full_like(t, 1.5), np.full_like(t, 1e-3)])
    write_raw(tmp_path / "p.raw", ["time", "v(vdd_s)", PROBES[0].column], rows)
    names, data = energy.read_raw(tmp_path / "p.raw")
    with pytest.raises(energy.EnergyError, match="no column"):
        energy.block_energies(names, data, PROBES, {"vdd": "v(vdd_s)"}, 25e-9, 85e-9)


def test_a_garbled_table_or_window_fails(tmp_path):
    t = np.linspace(0, 100e-9, 11)
    rows = np.column_stack([t, np.full_like(t, 1.5), np.full_like(t, 1e-3)])
    write_raw(tmp_path / "p.raw", ["time", "v(vdd_s)", "a"], rows)
    cut = (tmp_path / "p.raw").read_bytes()[:-8]                   # a point short
    (tmp_path / "short.raw").write_bytes(cut)
    with pytest.raises(energy.EnergyError):
        energy.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(energy.EnergyError):
        energy.read_raw(tmp_path / "text.raw")
    names, data = energy.read_raw(tmp_path / "p.raw")
    probe = [energy.Probe("a", "vdd", "vdd_x_pj", "a")]
    with pytest.raises(energy.EnergyError):                         # the window past the table
        energy.block_energies(names, data, probe, {"vdd": "v(vdd_s)"}, 50e-9, 150e-9)
    data = data.copy()
    data[3, 2] = np.nan
    with pytest.raises(energy.EnergyError):
        energy.block_energies(names, data, probe, {"vdd": "v(vdd_s)"}, 10e-9, 90e-9)


def test_blocks_add_up_to_their_supplies_within_one_percent():
    blocks = {"vdd_a_pj": 2.0, "vdd_b_pj": 1.0, "vlow_c_pj": 10.0}
    offs = energy.check_sums(blocks, {"vdd": (["vdd_a_pj", "vdd_b_pj"], 3.02), "vlow": (["vlow_c_pj"], 10.05)})
    assert offs["vdd"] == pytest.approx(-0.02 / 3.02)
    with pytest.raises(energy.EnergyError, match="vdd"):            # 1.3% short: a probe missing
        energy.check_sums(blocks, {"vdd": (["vdd_a_pj", "vdd_b_pj"], 3.04)})
    with pytest.raises(energy.EnergyError):                         # a block left out of the sum
        energy.check_sums(blocks, {"vdd": (["vdd_a_pj"], 3.0)})


@pytest.mark.parametrize("order", [("vdd", "vlow"), ("vlow", "vdd")])
def test_the_sum_check_names_the_supply_furthest_off_in_either_order(order):
    blocks = {"vdd_a_pj": 2.0, "vlow_c_pj": 10.0}
    table = {"vdd": (["vdd_a_pj"], 2.1), "vlow": (["vlow_c_pj"], 10.3)}   # 4.8% and 2.9% off
    with pytest.raises(energy.EnergyError, match=r"blocks of vdd add up to 2 pJ"):
        energy.check_sums(blocks, {name: table[name] for name in order})


@pytest.mark.parametrize("values", [(0.001, -0.004), (-0.004, 0.001)])
def test_worst_off_takes_the_largest_by_size_in_either_order(values):
    assert energy.worst_off(dict(zip("ab", values))) == -0.004


LEVEL = """* a level above
.subckt cedar_afe vdd vhigh vlow vss a b
xb a vss vss vdd vdd ab sky130_fd_sc_hd__buf_2
xd ab al vlow vss cedar_lsdn
xu al b vlow vdd vss cedar_lsup
xc b vss cedar_cref
xdec vlow vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends cedar_afe
"""
DEFINITIONS = energy.subckts("""
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
.subckt cedar_lsdn in out vlow vss
.ends
.subckt cedar_lsup in out vlow vdd vss
.ends
.subckt cedar_cref top vss
.ends
.subckt cedar_pscl ck clr rd q0 q1 co vlow vss
.ends
""")


def test_the_level_gets_one_probe_an_instance_and_supply():
    text, probes = energy.probe_level(LEVEL, DEFINITIONS)
    assert [(p.where, p.supply, p.figure) for p in probes] == [
        ("xb", "vdd", "vdd_buffers_pj"), ("xd", "vlow", "vlow_downshifters_pj"),
        ("xu", "vdd", "vdd_upshifters_pj"), ("xu", "vlow", "vlow_upshifters_pj"),
        ("xdec", "vlow", "vlow_decoupling_pj")]
    assert "vq_xb_vdd vdd q_xb_vdd 0" in text
    assert "xb a vss vss q_xb_vdd q_xb_vdd ab sky130_fd_sc_hd__buf_2" in text
    assert "xu al b q_xu_vlow q_xu_vdd vss cedar_lsup" in text
    assert "xc b vss cedar_cref" in text                              # no supply: no probe
    assert probes[0].column == "i(v.xafe.vq_xb_vdd)"
    assert ".subckt cedar_afe_probed vdd vhigh vlow vss a b" in text


def test_a_new_leaf_needs_one_entry_and_an_unknown_one_fails():
    level = LEVEL.replace(".ends cedar_afe", "xp ck clr rd q0 q1 co vlow vss cedar_pscl\n.ends cedar_afe")
    _, probes = energy.probe_level(level, DEFINITIONS)
    assert probes[-1].figure == "vlow_prescaler_pj"
    level = LEVEL.replace(".ends cedar_afe", "xn a b vlow vss cedar_new\n.ends cedar_afe")
    with pytest.raises(energy.EnergyError, match="no entry for cedar_new"):
        energy.probe_level(level, DEFINITIONS)
    level = LEVEL.replace(".ends cedar_afe", "cx vlow vss 1p\n.ends cedar_afe")
    with pytest.raises(energy.EnergyError, match="outside any block"):
        energy.probe_level(level, DEFINITIONS)


def test_a_leaf_whose_pins_moved_fails():
    moved = dict(DEFINITIONS)
    moved["cedar_lsup"] = (["in", "out", "vdd", "vlow", "vss"], [])
    with pytest.raises(energy.EnergyError, match="pins"):
        energy.probe_level(LEVEL, moved)
    missing = {k: v for k, v in DEFINITIONS.items() if k != "cedar_lsdn"}
    with pytest.raises(energy.EnergyError, match="not defined"):
        energy.probe_level(LEVEL, missing)


def test_the_mux_copy_splits_its_vhigh_between_recharge_and_drivers():
    body = ["XMPR vct0 gpre vhigh vhigh sky130_fd_pr__pfet_01v8 l=0.17 w=24",
            "XMNPR vhigh npre vct0 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5",
            "XMPI gpre pre vhigh vhigh sky130_fd_pr__pfet_01v8 l=0.15 w=3.36",
            "XML ina gsa0 vct0 vct0 sky130_fd_pr__pfet_01v8 l=0.17 w=144"]
    text = energy.split_copy("cedar_mux", body, ["vct0", "vhigh", "ina", "pre", "vss"], "vhigh",
                             energy.mux_part, ("mux_drivers", "mux_recharge"))
    lines = text.splitlines()
    assert "XMPR vct0 gpre q_mux_recharge q_mux_recharge sky130_fd_pr__pfet_01v8 l=0.17 w=24" in lines
    assert "XMNPR q_mux_recharge npre vct0 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5" in lines
    assert "XMPI gpre pre q_mux_drivers q_mux_drivers sky130_fd_pr__pfet_01v8 l=0.15 w=3.36" in lines
    assert body[3] in lines
    assert "vq_mux_recharge vhigh q_mux_recharge 0" in lines
    with pytest.raises(energy.EnergyError, match="no device"):      # a part with nothing in it
        energy.split_copy("cedar_mux", body[2:], ["vct0", "vhigh", "ina", "pre", "vss"], "vhigh",
                          energy.mux_part, ("mux_drivers", "mux_recharge"))


KIT = {"sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
       "sky130_fd_sc_hd__clkinv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "sky130_fd_sc_hd__dlclkp_1": ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]}
GL = """* logic
.subckt cedar_ctrl_gl CLK CKM CODE_0 VPWR VGND
Xg0 CKM n5 VPWR VGND VGND VPWR VPWR u_dmain_g_bit_0__b sky130_fd_sc_hd__dfrtp_1
Xg1 u_dmain_g_bit_0__b VGND VGND VPWR VPWR n5 sky130_fd_sc_hd__clkinv_1
Xg2 u_dmain_g_bit_0__b a_q VGND VGND VPWR VPWR n6 sky130_fd_sc_hd__nand2_1
Xg3 n6 VGND VGND VPWR VPWR CODE_0 sky130_fd_sc_hd__clkinv_1
Xg4 gclk n6 VPWR VGND VGND VPWR VPWR a_q sky130_fd_sc_hd__dfrtp_1
Xu_cg CLK a_q VGND VGND VPWR VPWR gclk sky130_fd_sc_hd__dlclkp_1
.ends cedar_ctrl_gl
"""


def test_the_logic_is_grouped_by_clock_and_driven_net():
    text, probes, groups = energy.probe_logic(GL, KIT)
    # Xg2's net n6 feeds CODE_0 (outputs) and a flop on gclk (controller): the controller's
    assert groups == {"Xg0": "dmain", "Xg1": "dmain", "Xg2": "controller", "Xg3": "outputs",
                      "Xg4": "controller", "Xu_cg": "watchdog_gates"}
    assert [p.figure for p in probes] == ["logic_dmain_pj", "logic_watchdog_gates_pj", "logic_controller_pj",
                                          "logic_outputs_pj"]
    lines = text.splitlines()
    # only the rail pins move; the flop's RESET_B tied to VPWR stays on VPWR
    assert "Xg0 CKM n5 VPWR VGND VGND VPWR_dmain VPWR_dmain u_dmain_g_bit_0__b sky130_fd_sc_hd__dfrtp_1" in lines
    assert "vq_outputs VPWR VPWR_outputs 0" in lines


def test_a_logic_net_in_no_group_fails():
    with pytest.raises(energy.EnergyError, match="no group"):
        energy.probe_logic(GL.replace("CODE_0 sky130", "new_net sky130"), KIT)


BENCH = """* bench
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
xafe vdd vhigh vlow 0 a
+ b cedar_afe
.control
save v(a) i(vvdd)
tran 1n 10n
.endc
.end
"""


def test_the_bench_copy_includes_the_probed_level_and_writes_the_table(tmp_path):
    text = energy.probed_bench(BENCH, "cedar_afe", ["v(vdd_s)", "i(v.xafe.vq_x_vdd)"], "probes_afe.raw",
                               tmp_path, ("../spice/cedar_afe.spice", "cedar_afe_probed.spice")).splitlines()
    assert ".include cedar_afe_probed.spice" in text
    assert f".include {(tmp_path / 'cedar_tb.inc').resolve()}" in text
    assert "xafe vdd vhigh vlow 0 a b cedar_afe_probed" in text
    assert "save v(a) i(vvdd) v(vdd_s) i(v.xafe.vq_x_vdd)" in text
    assert text.index("write probes_afe.raw v(vdd_s) i(v.xafe.vq_x_vdd)") == text.index(".endc") - 1
    with pytest.raises(energy.EnergyError):                          # no instance of the cell
        energy.probed_bench(BENCH.replace("b cedar_afe", "b other"), "cedar_afe", ["x"], "p.raw", tmp_path,
                            ("../spice/cedar_afe.spice", "p.spice"))


def test_the_shared_level_and_bench_are_left_alone():
    root = Path(__file__).resolve().parent.parent
    assert "vq_" not in (root / "spice/cedar_afe.spice").read_text()
    assert ".include ../spice/cedar_afe.spice" in (root / "benches/energy_afe.sp").read_text()


def test_ngspice_gives_two_probes_on_constant_currents_their_charges(tmp_path, monkeypatch):
    # The whole chain on a small level: probe_level's copy, ngspice's names and signs for the probes,
    # the binary table and the split. 1 mA and 3 mA from 1.5 V over 20-80 ns: 90 pJ and 270 pJ.
    monkeypatch.setitem(energy.CELLS, "t_one", energy.Cell("one", ("vdd", "vss"), ("vdd",)))
    monkeypatch.setitem(energy.CELLS, "t_three", energy.Cell("three", ("vdd", "vss"), ("vdd",)))
    leaves = ".subckt t_one vdd vss\ni1 vdd vss 1m\n.ends t_one\n.subckt t_three vdd vss\ni1 vdd vss 3m\n.ends t_three\n"
    level = ".subckt cedar_afe vdd vhigh vlow vss\nx1 vdd vss t_one\nx3 vdd vss t_three\n.ends cedar_afe\n"
    text, probes = energy.probe_level(level, energy.subckts(leaves))
    columns = ["v(vdd_s)"] + [probe.column for probe in probes]
    (tmp_path / "t.sp").write_text("* probes\n" + leaves + text + "vvdd vdd_s 0 1.5\nrvdd vdd_s vdd 1\n"
                                   "xafe vdd 0 0 0 cedar_afe_probed\n.control\nset num_threads=1\n"
                                   f"save {' '.join(columns)}\ntran 1n 100n\nset filetype=binary\n"
                                   f"write p.raw {' '.join(columns)}\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    names, data = energy.read_raw(tmp_path / "p.raw")
    blocks, _ = energy.block_energies(names, data, probes, {"vdd": "v(vdd_s)"}, 20e-9, 80e-9)
    assert blocks == {"vdd_one_pj": pytest.approx(90.0, rel=1e-6), "vdd_three_pj": pytest.approx(270.0, rel=1e-6)}
