"""CEDAR's behavioural model: the sensor node discharged edge by edge (architecture, Principle, Model).

The sensor node, precharged to VHIGH, falls by the charge of each edge that its slice draws:

    V(n+1) = V(n) - Q(V(n)) / (C + Cpar(V(n)))

Each edge races the reference slice on VLOW; the reference wins a rising (falling) comparison when

    t_slice(Ve) - t_ref(Ve) > offset (+ noise),      Ve = V(n) - Q(V(n)) / (2 (C + Cpar))

where Ve is the node's mean level over the edge (the node falls by one step while the edge runs), and
t_ref, the reference's delay on VLOW, is taken in the same edges (in the drawn core it moves where
the two edges run side by side). A
loop cycle is a rising and a falling edge; DMAIN counts cycles, DSUB1 and DSUB2 the rising and
falling comparisons that the reference won, and the loop stops on the first Finish (the reference
delayed by D still leads slice 0), on a whole cycle:

    CODE = 2 DMAIN - (DSUB1 + DSUB2)

The coarse range (RNG high) starts on 4x cycles: slices 0-3 launched, the charge an edge Q4(V) and
the race those of the coarse tables, each cycle counted as four fine cycles (DMAIN += 4). A handover
comparator sees the reference against slice 0 delayed by D_h and fires on the first rising
comparison of a 4x cycle with

    t_slice(Ve) - t_ref(Ve) > -D_h            (coarse tables; D_h as the rising comparison sees it)

That cycle runs to its end on four slices; from the next on slice 0 runs alone, with the fine
tables' Q(V) and race on the coarse node (its Cpar: the four supplies stay on the pin), DMAIN += 1
a cycle, up to Finish as in the fine range. DSUB1, DSUB2 and CODE are counted as above, so a coarse
code is in fine units: with Q4 = 4 Q on one node a 4x cycle moves the node as four fine cycles do
and counts as many, and the coarse code is the fine code (slope ratio K = 1). The coarse range's
offset conversion (SEL 0) runs no 4x cycle: slice 0 alone on the coarse node from the start.
Tables.check refuses a D_h that is not positive (a swapped sign) or that lets Finish come first
(-D_h not below the finish threshold), and convert raises should a coarse run reach Finish before
the handover all the same.

The node starts at VHIGH less the charge that PRE injects as it opens, Qinj / (C + Cpar). The tables
(Q(V), t_slice(V) and t_ref(V) rising and falling of each range, Cpar(V) and Qinj of each mux setting
and range, the comparators' offsets, D, D_h, the race's timing noise) come from block benches at one
corner (tools/cedar_model.py); they carry the errors the model covers: the charge an edge against V
(its leakage over the loop's own period included), the mux leg's droop (the charge is drawn through
the leg and the pin), Cpar and its voltage dependence, PRE's injection and the node's leakage before
the run, the comparators' offsets, and the timing noise as a normal draw for each comparison.

The expected (noise-free, unquantised) code, for INL and K: each comparator counts the cycles that
slice 0 wins before its skew crosses the offset, at fractional cycle x, which is x + 1/2 on the mean
over a start level spread across one cycle:

    E[CODE] = x_rise + x_fall + 1                                                  fine range
    E[CODE] = mean over start levels across one 4x cycle of
              (8 N4 - 4x comparisons the reference won)
              + max(0, x'_rise + 1/2) + max(0, x'_fall + 1/2)                       coarse range

with N4 the 4x cycles counted exactly and x' the crossings of the fine cycles after the handover,
read back (negative) before the first of them where it is already past its tie.

The calibration arithmetic is the SoC's (datasheet):

    C  = CREF (D - Doff) / (Dref - Doff)
    Cs = CREF (DA + DB - DAB - Doff) / (2 (Dref - Doff))
    C  = CREF K (Dcoarse - Doff,coarse) / (Dref - Doff)          coarse reading, slope ratio K
"""

import dataclasses
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

CODE_MAX = 8191           # 13-bit CODE, saturated (and the OVF code)
MAX_EDGES = 100_000       # a conversion that runs longer has no balance point in the tables


class ModelError(Exception):
    """The tables can't give a code."""


@dataclasses.dataclass
class Range:
    """One range's tables: node voltages (V, rising), and at each the charge an edge (C), slice 0's
    launch-to-output delays (s) and the reference's (s, on VLOW), rising and falling, taken in the
    same edges: the reference's delay moves by up to a tenth of a ns where both edges run side by
    side in the drawn core (doc/failures.md F25), so the race is t_slice(V) - t_ref(V). The race is
    read between table points on a monotone cubic (it bends: the slice slows faster as its supply
    falls), the charge on straight lines (Tables.check builds the cubics)."""
    v: np.ndarray
    q: np.ndarray
    t_slice_rise: np.ndarray
    t_slice_fall: np.ndarray
    t_ref_rise: np.ndarray
    t_ref_fall: np.ndarray
    curves: dict = dataclasses.field(default_factory=dict, repr=False)


@dataclasses.dataclass
class Node:
    """One mux setting's node: Cpar (F) against the node's voltage (V), and PRE's injected charge (C)."""
    v: np.ndarray
    cpar: np.ndarray
    qinj: float


@dataclasses.dataclass
class Tables:
    vhigh: float
    ranges: dict          # "fine", "coarse" -> Range
    nodes: dict           # (setting, range) -> Node; settings "a" (SEL 5), "ref" (SEL 1), "off" (SEL 0)
    offset_rise: float    # s: rising comparator's offset (reference wins above it)
    offset_fall: float    # s: falling comparator's
    delay_fin: float      # s: finish delay D plus the finish comparator's offset
    sigma_t: float = 0.0  # s rms: the race's and a comparator's timing noise at one comparison
    delay_hov: float = None  # s: D_h as the rising comparison sees it (the handover delay less the rising
                             # comparator's offset, as delay_fin is D plus it); None: no coarse reading

    def check(self):
        """Every table present, finite, on rising voltages, and of one length; D_h, where given, positive
        and its threshold below Finish's."""
        for name, one in self.ranges.items():
            n = len(one.v)
            columns = (one.q, one.t_slice_rise, one.t_slice_fall, one.t_ref_rise, one.t_ref_fall)
            if n < 4 or any(np.shape(a) != (n,) for a in columns):
                raise ModelError(f"range {name}: tables of unequal length or fewer than 4 points")
            if np.any(np.diff(one.v) <= 0) or not np.all(np.isfinite(np.concatenate(columns))):
                raise ModelError(f"range {name}: voltages not rising or a value not finite")
            if np.any(one.q <= 0):
                raise ModelError(f"range {name}: a charge an edge is not positive")
            rise = one.t_slice_rise - one.t_ref_rise
            fall = one.t_slice_fall - one.t_ref_fall
            if np.any(np.diff(rise) >= 0) or np.any(np.diff(fall) >= 0):
                raise ModelError(f"range {name}: slice 0's lag on the reference does not fall as its supply "
                                 "rises (a swapped sign or a swapped output?)")
            one.curves = {True: PchipInterpolator(one.v, rise, extrapolate=False),
                          False: PchipInterpolator(one.v, fall, extrapolate=False)}
        for key, node in self.nodes.items():
            if len(node.v) < 2 or len(node.v) != len(node.cpar) or np.any(node.cpar <= 0):
                raise ModelError(f"node {key}: Cpar table short, unequal or not positive")
        for name in ("offset_rise", "offset_fall", "delay_fin", "sigma_t", "vhigh"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not finite")
        if self.delay_hov is not None:
            if not math.isfinite(self.delay_hov) or self.delay_hov <= 0:
                raise ModelError(f"the handover delay {self.delay_hov!r} s is not positive: the handover would "
                                 "come at or past the balance point (a swapped sign?)")
            if -self.delay_hov >= self.delay_fin:
                raise ModelError("the handover's threshold is not below Finish's: a coarse run would end "
                                 "before its handover")
        return self


def charge(r, v):
    """Q(V): the charge an edge (C) at node voltage v, linear between table points."""
    return float(np.interp(v, r.v, r.q))


def skew(r, v, rising):
    """t_slice(V) - t_ref(V) (s): positive where slice 0 is the later one."""
    if not r.curves:
        raise ModelError("the tables were not checked (Tables.check)")
    if not r.v[0] <= v <= r.v[-1]:
        raise ModelError(f"the node at {v:.3f} V is outside the tables ({r.v[0]:.2f} to {r.v[-1]:.2f} V)")
    return float(r.curves[rising](v))


def cpar(node, v):
    return float(np.interp(v, node.v, node.cpar))


def start_voltage(tables, node, c):
    """The node when RUN starts: VHIGH less PRE's injected charge shared with C and Cpar."""
    return tables.vhigh - node.qinj / (c + cpar(node, tables.vhigh))


def cycles(tables, c, setting="a", rng="fine", dv0=0.0, rng_draw=None):
    """The loop's cycles from the start, one dict a cycle: four (a 4x cycle), v_rise and v_fall (the
    node's mean level over each edge), v_next (the node after the cycle), rise and fall (the skews
    t_slice - t_ref there, each with a normal timing noise of sigma_t if rng_draw, a numpy
    Generator) and hov (the handover fired on this cycle's rising comparison, which the handover
    comparator shares with the rising one: D_h is hundreds of ps, the noise a fraction of one). A
    coarse run ("a" or "ref") starts on 4x cycles, the coarse tables' charge and race, up to the
    handover; then, as every fine run and the coarse offset run, slice 0 runs alone (the fine tables)
    on the run's node. It runs for as long as it is asked to; dv0 moves the start level."""
    node = tables.nodes[(setting, rng)]
    four = rng == "coarse" and setting != "off"
    if four and tables.delay_hov is None:
        raise ModelError("the tables have no handover delay: no coarse reading")
    r = tables.ranges["coarse" if four else "fine"]
    v = start_voltage(tables, node, c) + dv0
    for _ in range(MAX_EDGES // 2):
        levels = []
        for edge in range(2):
            q = charge(r, v)
            total = c + cpar(node, v)
            levels.append(v - q / (2 * total))
            v -= q / total
            if edge == 0 and v < r.v[0]:
                raise below(v, c, setting, rng)
        rise = skew(r, levels[0], True)
        fall = skew(r, levels[1], False)
        if rng_draw is not None:
            rise += rng_draw.normal(0.0, tables.sigma_t)
            fall += rng_draw.normal(0.0, tables.sigma_t)
        hov = four and rise > -tables.delay_hov
        yield {"four": four, "v_rise": levels[0], "v_fall": levels[1], "v_next": v, "rise": rise, "fall": fall,
               "hov": hov}
        if hov:
            four, r = False, tables.ranges["fine"]
        if v < r.v[0]:
            raise below(v, c, setting, rng)
    raise ModelError(f"no Finish within {MAX_EDGES} edges (C = {c * 1e12:.2f} pF)")


def below(v, c, setting, rng):
    return ModelError(f"the node fell to {v:.3f} V, below the tables, before Finish "
                      f"(C = {c * 1e12:.2f} pF, {setting}, {rng})")


def convert(tables, c, setting="a", rng="fine", rng_draw=None, dv0=0.0):
    """One conversion: dict of dmain (in fine cycles), dsub1, dsub2, code, the node's level at Finish,
    cycles4 (the 4x cycles of a coarse run) and vhov (the mean level of the rising edge on which the
    handover fired, None without one). With rng_draw (a numpy Generator) each comparison
    gets a normal timing noise of sigma_t; dv0 moves the start level."""
    dmain = dsub1 = dsub2 = cycles4 = 0
    vhov = None
    for one in cycles(tables, c, setting, rng, dv0, rng_draw):
        dmain += 4 if one["four"] else 1
        cycles4 += one["four"]
        if one["hov"]:
            vhov = one["v_rise"]
        dsub1 += one["rise"] > tables.offset_rise
        dsub2 += one["fall"] > tables.offset_fall
        if one["rise"] > tables.delay_fin:
            if one["four"] and not one["hov"]:
                raise ModelError(f"Finish came before the handover (C = {c * 1e12:.2f} pF, {setting}, {rng})")
            break
    code = min(max(2 * dmain - dsub1 - dsub2, 0), CODE_MAX)
    return {"dmain": dmain, "dsub1": dsub1, "dsub2": dsub2, "code": code, "vfinish": one["v_rise"],
            "cycles4": cycles4, "vhov": vhov}


def crossing(values, threshold):
    """The fractional index at which a rising sequence first passes threshold, linear between
    neighbours; len(values) if it never does."""
    above = np.flatnonzero(values > threshold)
    if len(above) == 0:
        return float(len(values))
    k = int(above[0])
    if k == 0:
        return 0.0
    return k - 1 + (threshold - values[k - 1]) / (values[k] - values[k - 1])


def settled(tables, c, setting="a", rng="fine", dv0=0.0):
    """The noise-free cycles of a run up to the one whose rising skew passes Finish's threshold by six
    times the timing noise (every cycle that a noisy run may still count)."""
    out = []
    for one in cycles(tables, c, setting, rng, dv0):
        out.append(one)
        if one["rise"] > tables.delay_fin + 6 * tables.sigma_t:
            return out


def expected_code(tables, c, setting="a", rng="fine", phases=8):
    """The unquantised, noise-free code. Each comparator counts the cycles that slice 0 wins before
    its skew crosses the offset, at fractional cycle x: the count is x rounded up, which is x + 1/2
    on the mean over a start level spread evenly across one cycle. A coarse run's 4x cycles are
    counted exactly (8 each, less the comparisons the reference won) and the code is the mean over
    `phases` start levels spread evenly across its first 4x cycle, centred on the start as the fine
    cycles' x + 1/2 is, each with its fine cycles' crossings as above (read back before the first
    where that one is past its tie). With 8 phases it is within 0.1 code of the mean of 256
    quantised codes across the same cycle (tests). INL and the slope ratio K use it."""
    four = rng == "coarse" and setting != "off"
    if not four:
        return counted(tables, settled(tables, c, setting, rng), four)
    first = next(cycles(tables, c, setting, rng))
    step = start_voltage(tables, tables.nodes[(setting, rng)], c) - first["v_next"]
    shifts = step * (0.5 - (np.arange(phases) + 0.5) / phases)
    return float(np.mean([counted(tables, settled(tables, c, setting, rng, dv), four) for dv in shifts]))


def counted(tables, run, four):
    """One run's expected code from its noise-free cycles: the 4x cycles exactly, the fine ones by
    their crossings."""
    exact = sum(8 - (one["rise"] > tables.offset_rise) - (one["fall"] > tables.offset_fall)
                for one in run if one["four"])
    rise = np.array([one["rise"] for one in run if not one["four"]])
    fall = np.array([one["fall"] for one in run if not one["four"]])
    if not four:
        return crossing(rise, tables.offset_rise) + crossing(fall, tables.offset_fall) + 1.0
    if len(rise) < 2:
        raise ModelError("a coarse run reaches Finish within a fine cycle of its handover: no fine cycles to "
                         "place the comparisons' ties on")
    # after the handover the first fine comparison may already be past its tie: x is then read back
    # before it (negative), and the count x + 1/2 is no less than none
    won = [max(0.0, back(values, offset) + 0.5)
           for values, offset in ((rise, tables.offset_rise), (fall, tables.offset_fall))]
    return won[0] + won[1] + exact


def back(values, threshold):
    """crossing(), read back before the first value, on the line through the first two, where that one
    already passes threshold."""
    if values[0] > threshold:
        return -(values[0] - threshold) / (values[1] - values[0])
    return crossing(values, threshold)


def inl_fs_pct(tables, caps):
    """End-point nonlinearity of the fine range's expected codes over caps (F), as a share of full
    scale (the code span between the end points), in %; with the worst point's capacitance."""
    caps = np.asarray(caps, dtype=float)
    codes = np.array([expected_code(tables, c) for c in caps])
    line = codes[0] + (codes[-1] - codes[0]) * (caps - caps[0]) / (caps[-1] - caps[0])
    span = codes[-1] - codes[0]
    if span <= 0:
        raise ModelError("the fine range's code does not rise with C")
    worst = int(np.argmax(np.abs(codes - line)))
    return 100.0 * (codes[worst] - line[worst]) / span, caps[worst]


def noise_rms_pct(tables, c, draws=400, seed=1, phases=8):
    """The rms spread of the code at c from the timing noise alone, as a share of the code above the
    offset run's, in %. A quantised code spreads only where a comparison sits near its tie, so the
    start level is set at `phases` points spread evenly across one step (where a real start falls
    is anywhere), each converted draws / phases times with noise from one fixed seed; the figure is
    the rms over the phases of each phase's spread."""
    if tables.sigma_t <= 0:
        raise ModelError("no timing noise in the tables")
    gen = np.random.default_rng(seed)
    r = tables.ranges["fine"]
    node = tables.nodes[("a", "fine")]
    v0 = start_voltage(tables, node, c)
    step = charge(r, v0) / (c + cpar(node, v0))
    variances = []
    for k in range(phases):
        codes = [convert(tables, c, rng_draw=gen, dv0=-step * k / phases)["code"] for _ in range(draws // phases)]
        variances.append(np.var(codes))
    span = expected_code(tables, c) - expected_code(tables, 0.0, "off")
    return 100.0 * math.sqrt(float(np.mean(variances))) / span


def calibrate(code, offset, reference, cref):
    """C from a fine code, after offset and ratio calibration against the reference capacitor."""
    if reference <= offset:
        raise ModelError(f"the reference code {reference} is not above the offset code {offset}")
    return cref * (code - offset) / (reference - offset)


def calibrate_coarse(code, offset_coarse, offset, reference, cref, k):
    """C from a coarse code, stitched to the fine calibration by the slope ratio K."""
    if reference <= offset:
        raise ModelError(f"the reference code {reference} is not above the offset code {offset}")
    return cref * k * (code - offset_coarse) / (reference - offset)


def slope_ratio(tables, c1, c2):
    """K: the fine range's code slope over the coarse range's, from expected codes at c1 and c2. Both
    codes are in fine units, so K is 1 where Q4 = 4 Q and moves as the 4x phase's charge does."""
    fine = expected_code(tables, c2) - expected_code(tables, c1)
    coarse = expected_code(tables, c2, rng="coarse") - expected_code(tables, c1, rng="coarse")
    if coarse <= 0 or fine <= 0:
        raise ModelError("a range's code does not rise with C")
    return fine / coarse


def ovf_threshold(tables, c, rng):
    """DMAIN at C, the over-range threshold of a range, in fine cycles (a 4x cycle counts four)."""
    return convert(tables, c, rng=rng)["dmain"]
