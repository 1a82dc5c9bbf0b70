"""Tests of the behavioural model (model/cedar.py) and of the model bench's measurements
(tools/cedar_model.py): known answers, a factor of 2, a swapped sign, and missing or garbled tables."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import cedar  # noqa: E402
import cedar_model  # noqa: E402
import cedar_post  # noqa: E402

V = np.linspace(0.95, 1.65, 15)
VB = 1.2        # balance point of the made-up tables: slice 0 as fast as the reference
SLOPE = 5e-9    # s/V: slice 0's delay grows by 5 ps a mV below VB


DH = 500e-12    # s: the handover's delay; 500 ps at 5 ps/mV hands over at 1.30 V, 100 mV above VB


def tables(q=40e-15, cpar=0.0, qinj=0.0, slope=SLOPE, offset=0.0, sigma=0.0, q4=None, cpar_coarse=None,
           delay_hov=DH):
    """Made-up tables: a constant charge an edge (four times it on the coarse range's 4x cycles unless
    q4 is given), a linear delay, no Cpar unless asked (the coarse node's own with cpar_coarse)."""
    t_ref = 3e-9
    t_slice = t_ref + slope * (VB - V)
    rng = cedar.Range(v=V, q=np.full(15, q), t_slice_rise=t_slice, t_slice_fall=t_slice.copy(),
                      t_ref_rise=np.full(15, t_ref), t_ref_fall=np.full(15, t_ref))
    node = cedar.Node(v=V, cpar=np.full(15, max(cpar, 1e-18)), qinj=qinj)
    node_c = node if cpar_coarse is None else cedar.Node(v=V, cpar=np.full(15, cpar_coarse), qinj=qinj)
    nodes = {("a", "fine"): node, ("off", "fine"): node, ("ref", "fine"): node,
             ("a", "coarse"): node_c, ("off", "coarse"): node_c}
    coarse = cedar.Range(v=V, q=np.full(15, 4 * q if q4 is None else q4), t_slice_rise=t_slice,
                         t_slice_fall=t_slice.copy(), t_ref_rise=np.full(15, t_ref), t_ref_fall=np.full(15, t_ref))
    return cedar.Tables(vhigh=1.6, ranges={"fine": rng, "coarse": coarse}, nodes=nodes, offset_rise=offset,
                        offset_fall=offset, delay_fin=150e-12, sigma_t=sigma, delay_hov=delay_hov).check()


def test_constant_charge_gives_a_code_in_proportion_to_c():
    # (1.6 - 1.2) V x 10 pF / 40 fC = 100 edges above the balance point: code 100; 20 pF: 200.
    t = tables()
    assert cedar.convert(t, 10e-12)["code"] == 100
    assert cedar.convert(t, 20e-12)["code"] == 200
    assert cedar.expected_code(t, 10e-12) == pytest.approx(100.0, abs=0.51)


def test_twice_the_charge_halves_the_code():
    assert cedar.convert(tables(q=80e-15), 10e-12)["code"] == 50


def test_cpar_and_injection_enter_as_the_equation_says():
    # Cpar 1 pF adds 10 edges at 40 fC over 0.4 V; 40 fC injected at 11 pF lowers the start by
    # 3.6 mV: one edge fewer.
    assert cedar.convert(tables(cpar=1e-12), 10e-12)["code"] == 110
    assert cedar.convert(tables(cpar=1e-12, qinj=40e-15), 10e-12)["code"] == 109


def test_finish_fires_past_the_balance_point_and_the_code_stays():
    out = cedar.convert(tables(), 10e-12)
    # D = 150 ps is 30 mV below VB at 5 ps/mV
    assert 1.165 < out["vfinish"] < 1.175
    assert out["dsub1"] > 0 and out["dsub2"] > 0


def test_a_comparator_offset_moves_the_balance_point():
    # +50 ps: the reference wins only 10 mV below VB: 0.41 V x 10 pF / 40 fC = 102.5 -> 103 edges
    assert cedar.convert(tables(offset=50e-12), 10e-12)["code"] == 103


def test_a_swapped_sign_is_caught():
    # slice 0 faster as its supply falls (the skew's sign swapped, or its outputs swapped): refused
    with pytest.raises(cedar.ModelError):
        tables(slope=-SLOPE)
    # the comparison's own sign: with the reference winning below the offset instead, 10 pF would
    # read about 2 x DMAIN - DMAIN, not 100
    out = cedar.convert(tables(), 10e-12)
    assert 2 * out["dmain"] - out["dsub1"] - out["dsub2"] == 100
    assert out["dsub1"] + out["dsub2"] < out["dmain"]


def test_missing_or_garbled_tables_fail():
    t = tables()
    t.ranges["fine"].q = t.ranges["fine"].q[:-1]
    with pytest.raises(cedar.ModelError):
        t.check()
    t = tables()
    t.ranges["fine"].t_slice_rise[3] = np.nan
    with pytest.raises(cedar.ModelError):
        t.check()
    t = tables()
    t.ranges["fine"].v = t.ranges["fine"].v[::-1].copy()
    with pytest.raises(cedar.ModelError):
        t.check()


def test_inl_of_a_linear_model_is_small_and_a_bent_one_shows(monkeypatch):
    t = tables(cpar=1e-12, qinj=2e-13)
    inl, _ = cedar.inl_fs_pct(t, np.arange(2, 30.5, 0.5) * 1e-12)
    assert abs(inl) < 0.05
    # a made-up bent transfer, code = c + k c^2 (c in pF): over 2-30 pF the chord misses the curve
    # by k (28)^2 / 4 at 16 pF, of a span of 28 + k (900 - 4)
    k = 0.01
    monkeypatch.setattr(cedar, "expected_code", lambda tab, c, *a, **kw: c * 1e12 + k * (c * 1e12) ** 2)
    inl, at = cedar.inl_fs_pct(t, np.arange(2, 30.5, 0.5) * 1e-12)
    assert inl == pytest.approx(-100 * k * 28 ** 2 / 4 / (28 + k * 896), rel=1e-6)
    assert at == pytest.approx(16e-12)


def test_slope_ratio_and_calibration():
    t = tables()
    # the coarse code is in fine units since the handover (Q4 = 4 Q: K = 1; it was 4.0 before it)
    assert cedar.slope_ratio(t, 8e-12, 32e-12) == pytest.approx(1.0, rel=1e-3)
    assert cedar.calibrate(110, 10, 210, 10e-12) == pytest.approx(5e-12)
    assert cedar.calibrate_coarse(35, 10, 10, 210, 10e-12, 4.0) == pytest.approx(5e-12)
    with pytest.raises(cedar.ModelError):
        cedar.calibrate(110, 210, 10, 10e-12)


def test_noise_spreads_the_code_and_the_seed_fixes_it():
    t = tables(sigma=20e-12, cpar=1e-12)
    a = cedar.noise_rms_pct(t, 10e-12, draws=100)
    assert a > 0
    assert cedar.noise_rms_pct(t, 10e-12, draws=100) == a
    with pytest.raises(cedar.ModelError):
        cedar.noise_rms_pct(tables(), 10e-12)


# --- the coarse range's handover to slice 0

def test_coarse_code_with_four_times_the_charge_is_the_fine_code():
    # Q4 = 4 Q on one node: a 4x cycle moves the node as four fine cycles and counts as many, so the
    # coarse code is the fine code of the same C, quantised or not
    t = tables(cpar=1e-12, qinj=40e-15)
    for c in (8e-12, 10e-12, 20e-12, 33.3e-12, 100e-12):
        fine, coarse = cedar.convert(t, c), cedar.convert(t, c, rng="coarse")
        assert abs(coarse["code"] - fine["code"]) <= 1
        assert coarse["cycles4"] > 0 and fine["cycles4"] == 0
        assert abs(coarse["dmain"] - fine["dmain"]) <= 4          # DMAIN in fine cycles, not 4x ones
        assert cedar.expected_code(t, c, rng="coarse") == pytest.approx(cedar.expected_code(t, c), abs=0.01)


def test_the_handover_fires_at_its_level():
    # -D_h = -500 ps is passed below 1.30 V: the rising edge it fires on has its mean level within one
    # 4x cycle (two 4x steps, 2 x 160 fC / 10 pF = 32 mV) below 1.30 V
    out = cedar.convert(tables(), 10e-12, rng="coarse")
    assert 1.30 - 0.032 < out["vhov"] <= 1.30
    # the rising edges' mean levels are 1.592 V - k x 32 mV: the first below 1.30 V is k = 10, the
    # eleventh 4x cycle
    assert out["cycles4"] == 11
    # half the delay hands over below 1.25 V, 50 mV lower: k = 11, twelve 4x cycles
    assert cedar.convert(tables(delay_hov=DH / 2), 10e-12, rng="coarse")["cycles4"] == 12


def test_less_than_four_times_the_charge_gives_the_gain_the_arithmetic_says():
    # Q4 = 3.6 Q: the 4x phase, from VHIGH down to the handover at 1.30 V, counts 4 / 3.6 times too
    # many; the fine phase below it, to VB, counts right. K = 0.4 / (0.3 / 0.9 + 0.1) = 0.92308
    t = tables(q4=3.6 * 40e-15)
    assert cedar.slope_ratio(t, 8e-12, 32e-12) == pytest.approx(0.4 / (0.3 / 0.9 + 0.1), rel=1e-3)
    # at 10 pF: 10 pF x (0.3 V x 4 / 144 fC + 0.1 V / 40 fC) = 108.33, plus the handover cycle's own
    # 4x edges past 1.30 V, 2.5 steps on the mean: 2.5 x (4 - 3.6) = 1 code
    assert cedar.expected_code(t, 10e-12, rng="coarse") == pytest.approx(109.33, abs=0.1)
    assert abs(cedar.convert(t, 10e-12, rng="coarse")["code"] - 109.33) < 2
    # a factor of 2 in the 4x charge (Q4 = 8 Q) shows: K = 0.4 / (0.3 / 2 + 0.1) = 1.6
    assert cedar.slope_ratio(tables(q4=8 * 40e-15), 20e-12, 40e-12) == pytest.approx(1.6, rel=1e-3)


def test_the_coarse_offset_conversion_runs_no_4x_cycle():
    # slice 0 alone on the coarse node (4 pF here against the fine node's 1 pF): 0.4 V x 4 pF / 40 fC
    # = 40 codes whatever Q4 is; 4x cycles of 3.6 Q would read about 44
    t = tables(cpar=1e-12, cpar_coarse=4e-12, q4=3.6 * 40e-15)
    out = cedar.convert(t, 0.0, "off", "coarse")
    assert out["code"] == 40 and out["cycles4"] == 0 and out["vhov"] is None
    assert cedar.convert(t, 0.0, "off")["code"] == 10
    assert cedar.expected_code(t, 0.0, "off", "coarse") == pytest.approx(40.0, abs=0.51)


def test_a_handover_that_does_not_come_before_finish_is_refused():
    # a swapped sign of D_h would hand over past the balance point: Tables.check refuses it
    with pytest.raises(cedar.ModelError):
        tables(delay_hov=-DH)
    with pytest.raises(cedar.ModelError):
        tables(delay_hov=0.0)
    with pytest.raises(cedar.ModelError):
        tables(delay_hov=float("nan"))
    # tables changed after their check: a coarse run that reaches Finish (150 ps) still on 4x cycles,
    # its handover's threshold at +200 ps, raises (at 40 pF a 4x cycle moves the skew by 40 ps, so
    # one lands between the two)
    t = tables()
    t.delay_hov = -200e-12
    with pytest.raises(cedar.ModelError, match="before the handover"):
        cedar.convert(t, 40e-12, rng="coarse")
    # no handover delay: no coarse reading, while the fine range reads as before
    t = tables()
    t.delay_hov = None
    with pytest.raises(cedar.ModelError):
        cedar.convert(t, 20e-12, rng="coarse")
    assert cedar.convert(t, 20e-12)["code"] == 200


def quantised_mean(t, c, n=256):
    """The mean of n noise-free coarse codes with start levels spread evenly across one 4x cycle."""
    first = next(cedar.cycles(t, c, "a", "coarse"))
    step = cedar.start_voltage(t, t.nodes[("a", "coarse")], c) - first["v_next"]
    return np.mean([cedar.convert(t, c, rng="coarse", dv0=step * (0.5 - (k + 0.5) / n))["code"] for k in range(n)])


@pytest.mark.parametrize("q4,delay_hov", [(4.0, 300e-12), (3.6, 300e-12), (3.6, 250e-12), (4.2, 400e-12)])
def test_expected_coarse_code_is_the_mean_of_the_quantised_ones(q4, delay_hov):
    # at 8 pF a 4x cycle is 40 mV, so with the handover 50 to 80 mV above VB the fine phase starts
    # within a fine cycle of the ties at some start levels (its first comparisons read back)
    t = tables(q4=q4 * 40e-15, delay_hov=delay_hov, cpar=0.5e-12)
    assert cedar.expected_code(t, 8e-12, rng="coarse") == pytest.approx(quantised_mean(t, 8e-12), abs=0.1)


def test_a_coarse_run_that_ends_at_its_handover_has_no_expected_code():
    # D_h = 50 ps hands over 10 mV above VB, and Finish (150 ps) is 30 mV below it; at 8 pF a 4x
    # cycle is 40 mV: no fine cycles to place the ties on
    with pytest.raises(cedar.ModelError, match="within a fine cycle"):
        cedar.expected_code(tables(delay_hov=50e-12), 8e-12, rng="coarse")


def test_coarse_noise_and_ovf_in_fine_cycles():
    t = tables(sigma=20e-12, cpar=1e-12)
    gen = np.random.default_rng(3)
    codes = [cedar.convert(t, 20e-12, rng="coarse", rng_draw=gen)["code"] for _ in range(20)]
    assert abs(np.mean(codes) - 210) < 3
    # DMAIN at 180 pF coarse in fine cycles: 0.4 V x 180 pF / 40 fC / 2 = 900 cycles above VB, and
    # 30 mV to Finish: about 67 more; in 4x cycles it would be about a quarter
    dmain = cedar.ovf_threshold(tables(), 180e-12, "coarse")
    assert abs(dmain - cedar.ovf_threshold(tables(), 180e-12, "fine")) <= 4
    assert 900 < dmain < 1000


# --- the bench's measurements on made-up waveforms

def race_table(q=30e-15, ds=1.5e-9, dr=1.0e-9, stop_after=None, period=8e-9, t_end=40e-9):
    """A race run: EN at 3 ns, launch toggling every period/2 from 4 ns (whole cycles, or one cycle
    and quiet when stop_after=1), slice 0 and the reference following after ds and dr, and a
    current pulse of q for every launch edge, 0.4 ns wide, 0.2 ns after it."""
    t = np.arange(0, t_end, 5e-12)
    en = np.where(t > 3e-9, 1.8, 0.0)
    edges = np.arange(4e-9, t_end, period / 2)
    if stop_after:
        edges = edges[:2 * stop_after]
    def square(delay):
        level = np.zeros_like(t)
        for k, a in enumerate(edges):
            level[t >= a + delay] = 1.1 if k % 2 == 0 else 0.0
        return level
    current = np.zeros_like(t)
    for a in edges:
        current[(t >= a + 0.2e-9) & (t < a + 0.6e-9)] -= q / 0.4e-9
    # the reference wins where it leads: a 0.3 ns pulse on CK1 (rising) or CK2 (falling)
    ck1, ck2 = np.zeros_like(t), np.zeros_like(t)
    if dr < ds:
        for k, a in enumerate(edges):
            pin = ck1 if k % 2 == 0 else ck2
            pin[(t >= a + ds + 0.1e-9) & (t < a + ds + 0.4e-9)] = 1.8
    return {"time": t, "en": en, "xafe.launch": square(0.0), "xafe.s0s": square(ds), "xafe.rs": square(dr),
            "i(vpa)": current, "ck1": ck1, "ck2": ck2}


def test_race_point_known_answer_and_order():
    one = cedar_model.race_point(race_table(), 1.8, 1.1)
    assert one["q"] == pytest.approx(30e-15, rel=0.01)
    assert one["t_slice_rise"] == pytest.approx(1.5e-9, abs=10e-12)
    assert one["t_ref_fall"] == pytest.approx(1.0e-9, abs=10e-12)
    assert not one["stopped"]
    assert one["won_rise"] == 1.0 and one["won_fall"] == 1.0
    # the other way round: the reference the later one
    two = cedar_model.race_point(race_table(ds=1.0e-9, dr=1.5e-9), 1.8, 1.1)
    assert two["t_slice_rise"] - two["t_ref_rise"] == pytest.approx(-0.5e-9, abs=10e-12)
    assert two["won_rise"] == 0.0 and two["won_fall"] == 0.0


def ramp_table(rise_flip_ps, fall_flip_ps, step_ps=10.0, start_ps=-50.0, cycles=12, period=8e-9):
    """A ramp run: EN at 3 ns, launch toggling every period/2 from 4 ns, the reference's outputs 1 ns
    after each launch edge, slice 0's 1 ns + skew, the skew growing by step_ps a cycle from start_ps;
    CK1 (CK2) pulses 0.5 ns after the later output where the skew passes the rising (falling) flip."""
    t = np.arange(0, 4e-9 + cycles * period, 2e-12)
    table = {"time": t, "en": np.where(t > 3e-9, 1.8, 0.0)}
    launch, s0s, rs, ck1, ck2 = (np.zeros_like(t) for _ in range(5))
    for k in range(2 * cycles):
        a = 4e-9 + k * period / 2
        skew = (start_ps + step_ps * (k // 2)) * 1e-12
        level = 1.1 if k % 2 == 0 else 0.0
        launch[t >= a] = level
        rs[t >= a + 1e-9] = level
        s0s[t >= a + 1e-9 + skew] = level
        flip = rise_flip_ps if k % 2 == 0 else fall_flip_ps
        if skew * 1e12 > flip:
            pin = ck1 if k % 2 == 0 else ck2
            late = a + 1e-9 + max(skew, 0.0) + 0.5e-9
            pin[(t >= late) & (t < late + 0.3e-9)] = 1.8
    table.update({"xafe.launch": launch, "xafe.s0s": s0s, "xafe.rs": rs, "ck1": ck1, "ck2": ck2})
    return table


def test_ramp_flips_known_answer_both_ways():
    # skews -50, -40, ... ps: the rising flip at 15 ps lies between 10 and 20 (15), the falling at
    # -5 between -10 and 0 (-5)
    flips = cedar_model.ramp_flips(ramp_table(15, -5), 1.8, 1.1, 10e-9)
    assert flips["rise"] == pytest.approx(15e-12, abs=0.5e-12)
    assert flips["fall"] == pytest.approx(-5e-12, abs=0.5e-12)
    flips = cedar_model.ramp_flips(ramp_table(-5, 15), 1.8, 1.1, 10e-9)
    assert flips["rise"] == pytest.approx(-5e-12, abs=0.5e-12)
    assert flips["fall"] == pytest.approx(15e-12, abs=0.5e-12)


def test_ramp_flips_fail_without_a_flip_or_with_an_early_one():
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.ramp_flips(ramp_table(500, 0), 1.8, 1.1, 10e-9)     # the reference never wins
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.ramp_flips(ramp_table(-100, 0), 1.8, 1.1, 10e-9)    # it wins before the ramp


def test_ramp_plan_spans_the_skews():
    rows = [(v, {"t_slice_rise": 3e-9 + (1.2 - v) * 5e-9, "t_ref_rise": 3e-9, "period": 8e-9,
                 "t_slice_fall": 3e-9 + (1.2 - v) * 5e-9, "t_ref_fall": 3e-9}) for v in np.linspace(0.95, 1.65, 15)]
    plan = cedar_model.ramp_plan(rows)
    # 5 ps a mV: -80 ps at 1.216 V, +120 ps at 1.176 V; 40 cycles of 8 ns
    assert plan["vset"] == pytest.approx(1.216, abs=1e-4)
    assert plan["dramp"] == pytest.approx(0.040, abs=1e-4)
    assert plan["tramp"] == pytest.approx(320e-9)


def test_node_table_known_answer():
    # 1.2 pF below 1.6 V pulled by 10 uA from 65 ns: 1.2 pF at every level; 3 mV injected
    t = np.arange(0, 300e-9, 0.1e-9)
    v = np.where(t < 30e-9, 1.6, 1.597)
    ramp = t > cedar_model.T_SINK
    v = np.where(ramp, 1.597 - 10e-6 * (t - cedar_model.T_SINK) / 1.2e-12, v)
    vhold, caps = cedar_model.node_table({"time": t, "vct0": v}, 10e-6, [1.0, 1.3, 1.5])
    assert vhold == pytest.approx(1.597)
    assert caps == pytest.approx([1.2e-12] * 3, rel=0.01)
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.node_table({"time": t, "vct0": v}, 10e-6, [1.7])   # above the ramp's start


def test_numbered_figures_and_header():
    log = "race_point_1 = 1.6\nrace_point_0 = 1.65\nother = 2\n"
    assert cedar_model.numbered(log, "race_point_") == {0: 1.65, 1: 1.6}
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.numbered("race_point_1 = 1.6\nrace_point_1 = 1.5\n", "race_point_")
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.numbered("race_point_x = 1.6\n", "race_point_")


# --- the coarse race runs: the 4x cycles only, and the handover's delay

def coarse_race_table(q4=120e-15, q1=30e-15, ds4=1.6e-9, dr4=1.0e-9, ds1=1.2e-9, dr1=1.1e-9, hov_cycle=None,
                      stop=False, dd=0.30e-9, dd_fall=0.50e-9, dg=0.05e-9, period=8e-9, t_end=40e-9, en4=True,
                      hq=True):
    """A coarse race run: EN at 3 ns, launch toggling every period/2 from 4 ns. Cycles up to
    hov_cycle (all without one) are 4x: q4 an edge, slice 0 and the reference following after ds4 and
    dr4; the handover comparator's q (hq) pulses 0.5 ns after the later rising output of cycle
    hov_cycle and en4 falls 0.3 ns after it, before that cycle's falling launch; later cycles are on
    slice 0 alone: q1 an edge, ds1 and dr1. While en4 is high s0d follows s0s after dd rising and
    dd_fall falling, rg follows rs after dg; low after. stop: Finish stops the loop after the
    handover's cycle."""
    t = np.arange(0, t_end, 5e-12)
    edges = np.arange(4e-9, t_end, period / 2)
    if stop:
        edges = edges[:2 * (hov_cycle + 1)]
    last4 = len(edges) if hov_cycle is None else 2 * (hov_cycle + 1)
    table = {"time": t, "en": np.where(t > 3e-9, 1.8, 0.0)}
    launch, s0s, rs, s0d, rg, ck1, ck2, hqv = (np.zeros_like(t) for _ in range(8))
    current = np.zeros_like(t)
    en4v = np.full_like(t, 1.1 if en4 else 0.0)
    for k, a in enumerate(edges):
        four = k < last4
        ds, dr, q = (ds4, dr4, q4) if four else (ds1, dr1, q1)
        level = 1.1 if k % 2 == 0 else 0.0
        launch[t >= a] = level
        s0s[t >= a + ds] = level
        rs[t >= a + dr] = level
        if four:
            s0d[t >= a + ds + (dd if k % 2 == 0 else dd_fall)] = level
            rg[t >= a + dr + dg] = level
        current[(t >= a + 0.2e-9) & (t < a + 0.6e-9)] -= q / 0.4e-9
        if dr < ds:
            pin = ck1 if k % 2 == 0 else ck2
            pin[(t >= a + ds + 0.1e-9) & (t < a + ds + 0.4e-9)] = 1.8
        if hov_cycle is not None and k == 2 * hov_cycle:
            fire = a + max(ds, dr) + 0.5e-9
            if hq:
                hqv[(t >= fire) & (t < fire + 0.3e-9)] = 1.1
            en4v[t >= fire + 0.3e-9] = 0.0
    table.update({"xafe.launch": launch, "xafe.s0s": s0s, "xafe.rs": rs, "i(vpa)": current, "ck1": ck1,
                  "ck2": ck2, "xafe.en4": en4v, "xafe.s0d": s0d, "xafe.rg": rg, "xafe.hq": hqv})
    return table


def test_coarse_race_point_above_the_handover():
    # every cycle 4x: the charge and delays as a fine run's, and D_h = (0.30 - 0.05) ns from the
    # rising edges (the falling ones would give 0.45 ns)
    one = cedar_model.race_point(coarse_race_table(), 1.8, 1.1, four=True)
    assert one["q"] == pytest.approx(120e-15, rel=0.01)
    assert one["t_slice_rise"] == pytest.approx(1.6e-9, abs=10e-12)
    assert one["t_ref_fall"] == pytest.approx(1.0e-9, abs=10e-12)
    assert not one["hov"] and not one["stopped"]
    assert one["d_hov"] == pytest.approx(0.25e-9, abs=10e-12)
    # the other way round: s0d before rg gives a negative delay, not its size
    two = cedar_model.race_point(coarse_race_table(dd=0.05e-9, dg=0.30e-9), 1.8, 1.1, four=True)
    assert two["d_hov"] == pytest.approx(-0.25e-9, abs=10e-12)


@pytest.mark.parametrize("hov_cycle", [0, 2])
def test_coarse_race_point_takes_only_the_4x_cycles(hov_cycle):
    # the handover on cycle 0 (a level below it) or 2: the charge, delays and decisions of the 4x
    # cycles only (a mix with the later cycles' 30 fC and 1.2 ns would show), up to the next rising
    # launch
    one = cedar_model.race_point(coarse_race_table(hov_cycle=hov_cycle), 1.8, 1.1, four=True)
    assert one["hov"] and not one["stopped"]
    assert one["edges"] == 2 * (hov_cycle + 1)
    assert one["q"] == pytest.approx(120e-15, rel=0.01)
    assert one["t_slice_rise"] == pytest.approx(1.6e-9, abs=10e-12)
    assert one["t_slice_fall"] == pytest.approx(1.6e-9, abs=10e-12)
    assert one["t_ref_rise"] == pytest.approx(1.0e-9, abs=10e-12)
    assert one["period"] == pytest.approx(8e-9, rel=1e-3)
    assert one["won_rise"] == 1.0 and one["won_fall"] == 1.0
    assert np.isnan(one["d_hov"])
    # the same run read as a fine one mixes in the later cycles
    assert cedar_model.race_point(coarse_race_table(hov_cycle=hov_cycle), 1.8, 1.1)["q"] < 100e-15


def test_coarse_race_point_stopped_after_the_handover():
    one = cedar_model.race_point(coarse_race_table(hov_cycle=0, stop=True), 1.8, 1.1, four=True)
    assert one["hov"] and one["stopped"] and one["edges"] == 2
    assert one["q"] == pytest.approx(120e-15, rel=0.01)


def test_coarse_race_point_fails_on_missing_or_garbled_handover_nets():
    table = coarse_race_table()
    del table["xafe.en4"]
    with pytest.raises(cedar_post.BenchError):
        cedar_model.race_point(table, 1.8, 1.1, four=True)
    table = coarse_race_table()
    del table["xafe.s0d"]
    with pytest.raises(cedar_post.BenchError):
        cedar_model.race_point(table, 1.8, 1.1, four=True)
    # en4 rising with EN, before the first launch, is a coarse run's start
    table = coarse_race_table(hov_cycle=1)
    table["xafe.en4"][table["time"] < 3.5e-9] = 0.0
    assert cedar_model.race_point(table, 1.8, 1.1, four=True)["edges"] == 4
    # en4 low from the start (the handover's latch not cleared by PRE)
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.race_point(coarse_race_table(en4=False), 1.8, 1.1, four=True)
    # en4 falls with no decision of the handover comparator
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.race_point(coarse_race_table(hov_cycle=1, hq=False), 1.8, 1.1, four=True)
    # s0d never rises above the handover: no delay
    table = coarse_race_table()
    table["xafe.s0d"] = np.zeros_like(table["time"])
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.race_point(table, 1.8, 1.1, four=True)


def test_hov_delay_over_the_levels_above_the_handover():
    rows = [(1.6, {"hov": False, "d_hov": 250e-12}), (1.5, {"hov": False, "d_hov": 270e-12}),
            (1.2, {"hov": True, "d_hov": float("nan")})]
    assert cedar_model.hov_delay(rows) == pytest.approx(260e-12)
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.hov_delay([(1.2, {"hov": True, "d_hov": float("nan")})])
    with pytest.raises(cedar_model.ModelBenchError):
        cedar_model.hov_delay([(1.6, {"hov": False, "d_hov": float("nan")})])


def test_the_race_deck_writes_the_handover_nets_in_the_coarse_range_only():
    # the coarse range's table holds every net race_point reads there; the fine range's none of the
    # handover's (they do not exist in a front end without one), and PRE clears the latch first
    deck = (ROOT / "benches/model/race.sp").read_text()
    lines = [line.split() for line in deck.splitlines() if line.strip().startswith("wrdata")]
    assert len(lines) == 2
    coarse, fine = ({w[2:-1] if w.startswith("v(") else w for w in line[2:]} for line in lines)
    assert {"en", "xafe.launch", "xafe.s0s", "xafe.rs", "ck1", "ck2", "i(vpa)", "xafe.en4", "xafe.s0d", "xafe.rg",
            "xafe.hq"} <= coarse
    assert not {"xafe.en4", "xafe.s0d", "xafe.rg", "xafe.hq"} & fine
    assert "vpre pre 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" in deck


def test_coarse_figures_in_fine_units():
    # the figures `make range-ratio` prints, on made-up tables with Q4 = 4 Q: K = 1, the 20 pF codes
    # alike, DMAIN at 180 pF coarse the fine range's at 180 pF within a 4x cycle (in 4x cycles it
    # would be a quarter of it), the handover at 1.30 V less at most a 4x cycle (15 mV at 21 pF)
    t = tables(cpar=1e-12)
    out = cedar_model.coarse_figures(t)
    assert out["k_slope"] == pytest.approx(1.0, rel=1e-3)
    assert abs(out["model_code_20p_coarse"] - out["model_code_20p_fine"]) <= 1
    assert out["model_expected_20p_coarse"] == pytest.approx(out["model_expected_20p_fine"], abs=0.01)
    assert out["model_code_off_coarse"] == out["model_code_off_fine"]
    assert abs(out["ovf_coarse"] - cedar.convert(t, 180e-12)["dmain"]) <= 4
    assert out["ovf_fine"] == cedar.convert(t, 60e-12)["dmain"]
    assert 1.30 - 0.016 < out["model_vhov_20p_coarse_v"] <= 1.30
    assert all(np.isfinite(float(value)) for value in out.values())


def test_the_transistor_run_takes_the_ripple_deck_at_its_own_tolerance(tmp_path):
    # the model's 10 pF conversion: the ripple deck with reltol at TRAN_RELTOL (3e-4), not 1e-4, its
    # other lines as they are; a deck with no reltol line, or two, fails
    body = cedar_model.tran_body(ROOT / "benches/ripple.sp")
    options = [line for line in body.splitlines() if line.lower().startswith(".option")]
    assert options == [".option reltol=3e-4"]
    assert cedar_model.TRAN_RELTOL == "3e-4"
    assert ".include" not in body and "vrip " in body
    for text in ("* no tolerance\n.param amp=0\n", ".option reltol=1e-4\n.option reltol=1e-3\n"):
        (tmp_path / "deck.sp").write_text(text)
        with pytest.raises(cedar_model.ModelBenchError):
            cedar_model.tran_body(tmp_path / "deck.sp")
