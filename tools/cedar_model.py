"""CEDAR's model bench (rows model_agree, inl, noise): block benches, the model, one transistor run.

At the corner that signoff sets (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD), one ngspice run at a time, in this run's own folder, with no cache and nothing shared
with another bench:

1. benches/model/race.sp: the front end with the race core as signoff gives it (extracted), pin A
   held at 15 levels from 0.95 to 1.65 V: Q(V) (the charge an edge from the pin), slice 0's and the
   reference's launch-to-output delays, rising and falling (race_point). In the coarse range only
   the 4x cycles count (those launched while en4 is high, before the handover to slice 0 alone),
   and the same runs give the handover's delay D_h: (t(s0d) - t(s0s)) - (t(rg) - t(rs)) at each
   rising launch, the mean over the levels above the handover (hov_delay).
2. benches/model/cpar.sp, once for each mux setting: Cpar(V) of the node and PRE's injected charge
   (node_table).
   The deck runs a second time with pin A ramped slowly down through the balance point (the race's
   skew from -80 to +120 ps over 40 loop cycles), the slice having won every comparison before, as
   in a conversion: the first rising and falling comparisons that the reference wins give the
   comparators' flip points as a conversion meets them (ramp_flips).
3. benches/blocks/fdly.sp (the finish delay D) and benches/blocks/noise.sp (the race's and a
   comparator's timing noise from .noise: an estimate).
4. The model (model/cedar.py) on those tables, and benches/ripple.sp's clean run (one 10 pF
   conversion of the whole converter on transistors, the logic co-simulated, at reltol 3e-4 as the
   calibration and ratio benches solve: 169 at tt as at 1e-4, in 699 s where a run at 1e-4 beside it
   had not ended after 980 s; doc/failures.md F43).

It prints err_10p_pct (the model's code against the transistor code at 10 pF, row model_agree),
inl_fs_pct (the model's end-point nonlinearity over 2 to 30 pF in 0.5 pF steps, 57 points, row inl),
noise_rms_pct (row noise, stretch; "estimate from .noise"), and the tables' main figures. With
--coarse it also runs the coarse range's tables (no ramp: a coarse conversion meets the comparators'
ties on slice 0 alone, after the handover) and prints D_h (d_hov_ps), the slope ratio K (both
ranges' codes in fine units), both ranges' 20 pF codes and the OVF thresholds (DMAIN in fine cycles;
`make range-ratio`), and skips the transistor run unless --with-tran.
Any missing file, failed simulation, missing or garbled figure stops it with a non-zero exit.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import cedar  # noqa: E402  (the behavioural model)
import cedar_energy  # noqa: E402  (deck layout, running ngspice, the figure reader)
import cedar_post  # noqa: E402  (table reader, crossings, the conversions of a run)

ROOT = Path(__file__).resolve().parent.parent
CORE_DRV = ROOT / "build/layout/cedar_core_drivers.spice"
# Time-outs (s), each at least three times its run (in the fresh-clone CI of b75411b, eight
# simulations at once on 8 cores, no faster than a run alone: the race deck at most 424 s, its ramp
# 564 s at slow, the 10 pF conversion at reltol 3e-4 542 s; the block benches under 50 s; the ratio
# bench, which only --coarse runs, at most 1,156 s in that CI's ratio runs, at tt).
TIMEOUT_RACE = 1800
TIMEOUT_BLOCK = 900
TIMEOUT_TRAN = 2700
TIMEOUT_RATIO = 4500
INL_CAPS = np.arange(2.0, 30.0 + 1e-9, 0.5) * 1e-12   # 57 points, 2 to 30 pF
C_AGREE = 10e-12
# The node's mux settings: name -> (legs sa, sr, sd; the model's setting; the sink's current (A) and
# length (s) in the fine range, sized for a ramp from VHIGH to below 0.9 V with the node's expected
# capacitance: about 1.5 pF, and 11.5 pF with the reference capacitor). The coarse range has four
# nodes: four times the current.
# The reference's 20 uA drops 5 mV across its leg, whose resistance moves with the node: a slow ramp.
SETTINGS = {"sd": ((0, 0, 1), "off", 10e-6, 160e-9), "sr": ((0, 1, 0), "ref", 20e-6, 520e-9),
            "sa": ((1, 0, 0), "a", 10e-6, 160e-9)}
T_SINK = 65e-9       # s: benches/model/cpar.sp's sink starts here
T_HOLD = 61.25e-9    # s: 1 CLK after PRE opens at 30 ns, where RUN would start
CPAR_TOP = 1.50      # V: Cpar is read from 0.95 V up to here (PRE's injection leaves the node below
                     # VHIGH, and the ramp needs 25 mV either side); above it the model holds it
SECONDS = cedar_energy.SECONDS


class ModelBenchError(Exception):
    """The bench can't give its figures."""


def race_point(table, vdd, vlow, four=False):
    """One level of the race deck: the charge an edge (C) and the mean launch-to-output delays (s) of
    slice 0 and of the reference, rising and falling, with the number of edges whose charge was
    counted. Each launch edge after EN rises must reach both outputs (VLOW/2, same direction) before
    the next launch edge; only the last may be cut off by the table's end. A free-running loop's
    charge is taken over its whole cycles (first to last launch rise); a loop that Finish stopped
    (quiet for the table's last quarter) over all its edges, to the table's end.
    A coarse run (four) counts only its 4x cycles, those whose rising launch comes while en4 is high
    (handover): the charge an edge, the delays and the decisions; where the handover fired (hov),
    the 4x cycles end at the next rising launch, whole. Where it did not, d_hov is the handover's
    delay as the rising comparison sees it, (t(s0d) - t(s0s)) - (t(rg) - t(rs)) at VLOW/2, the mean
    over the rising launches."""
    t = cedar_post.column(table, "time")
    en = cedar_post.crossings(t, cedar_post.column(table, "en"), vdd / 2)
    if len(en) != 1:
        raise ModelBenchError(f"EN rises {len(en)} times in a race run")
    launch, s0s, rs = (cedar_post.column(table, name) for name in ("xafe.launch", "xafe.s0s", "xafe.rs"))
    everything = sorted([(a, True) for a in cedar_post.crossings(t, launch, vlow / 2, True) if a > en[0]] +
                        [(a, False) for a in cedar_post.crossings(t, launch, vlow / 2, False) if a > en[0]])
    if not everything or not everything[0][1]:
        raise ModelBenchError("the loop's first edge after EN rises is not a rising launch")
    hov = handover_fired(table, t, en[0], everything[0][0], vlow) if four else False
    cut = handover_cut(table, t, everything, vlow) if hov else None
    events = [e for e in everything if cut is None or e[0] < cut]
    end_of = cut if cut is not None else t[-1]
    outputs = {rising: (cedar_post.crossings(t, s0s, vlow / 2, rising), cedar_post.crossings(t, rs, vlow / 2, rising))
               for rising in (True, False)}
    delays = {True: ([], []), False: ([], [])}
    for k, (a, rising) in enumerate(events):
        nxt = events[k + 1][0] if k + 1 < len(events) else end_of
        t_s, t_r = outputs[rising]
        s = t_s[(t_s > a) & (t_s <= nxt)]
        r = t_r[(t_r > a) & (t_r <= nxt)]
        if len(s) == 1 and len(r) == 1:
            delays[rising][0].append(s[0] - a)
            delays[rising][1].append(r[0] - a)
        elif k + 1 < len(events) or cut is not None or len(s) > 1 or len(r) > 1:
            raise ModelBenchError(f"a launch edge at {a * 1e9:.2f} ns reaches slice 0 {len(s)} times and the "
                                  f"reference {len(r)} times before the next launch edge")
    out = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        if not delays[rising][0]:
            raise ModelBenchError(f"no whole {name} edge after EN rises")
        out[f"t_slice_{name}"] = float(np.mean(delays[rising][0]))
        out[f"t_ref_{name}"] = float(np.mean(delays[rising][1]))
    rises = [a for a, rising in events if rising]
    if cut is not None:
        # the 4x cycles, each whole up to the next rising launch (the first on slice 0 alone)
        stopped = False
        start, end, count = rises[0], cut, 2 * len(rises)
        rises = rises + [cut]
    else:
        stopped = t[-1] - events[-1][0] > 0.25 * (t[-1] - en[0])
        if stopped:
            if len(delays[True][0]) + len(delays[False][0]) != len(events):
                raise ModelBenchError("the loop stopped with an edge that did not reach both outputs")
            start, end, count = rises[0], t[-1], len(events)
        else:
            if len(rises) < 2:
                raise ModelBenchError("the loop ran less than one whole cycle")
            start, end, count = rises[0], rises[-1], 2 * (len(rises) - 1)
    # how often the reference won: CK1 (CK2) pulses between a rising (falling) launch and the next
    # one. A running loop's decisions are counted from its second cycle on (as in a conversion,
    # where the comparator decided an edge before), each up to the next launch of its kind, so the
    # last launch, cut off by the table's end, is not; a stopped loop's one cycle up to the end; a
    # coarse run's 4x cycles only, each up to the next launch of its kind.
    for rising, name, pin in ((True, "rise", "ck1"), (False, "fall", "ck2")):
        launches = [a for a, r in everything if r == rising] + [t[-1]]
        windows = list(zip(launches[:-1], launches[1:]))
        if cut is not None:
            windows = [w for w in windows if w[0] < cut]
        elif not stopped:
            windows = windows[:-1]
        if not stopped:
            windows = windows[1:] if len(windows) > 1 else windows
        if not windows:
            raise ModelBenchError(f"no whole {name} comparison to count")
        pulses = cedar_post.crossings(t, cedar_post.column(table, pin), vdd / 2)
        won = sum(1 for a, b in windows if np.any((pulses >= a) & (pulses < b)))
        out[f"won_{name}"] = won / len(windows)
    keep = (t >= start) & (t <= end)
    current = cedar_post.column(table, "i(vpa)")
    tt = np.r_[start, t[keep], end]
    ii = np.r_[np.interp(start, t, current), current[keep], np.interp(end, t, current)]
    drawn = -float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
    if drawn <= 0:
        raise ModelBenchError(f"the pin's source gave {drawn:.3g} C over the race run")
    out["q"] = drawn / count
    out["edges"] = count
    out["period"] = float(np.mean(np.diff(rises))) if len(rises) > 1 else float("nan")
    out["stopped"] = bool(stopped)
    if four:
        out["hov"] = hov
        out["d_hov"] = float("nan") if hov else handover_delay(table, t, rises, vlow)
    return out


def handover_fired(table, t, t_en, t_first, vlow):
    """Whether en4 fell in a coarse run: en4 high at the first rising launch (PRE cleared the
    handover's latch), falling at most once after it and never rising again, after the handover
    comparator's q (hq) rose, once, after EN."""
    en4 = cedar_post.column(table, "xafe.en4")
    if np.interp(t_first, t, en4) < vlow / 2:
        raise ModelBenchError("en4 is low at a coarse race run's first rising launch: the handover's latch "
                              "was not cleared (PRE) or the range is not coarse")
    falls = cedar_post.crossings(t, en4, vlow / 2, rising=False)
    rises = cedar_post.crossings(t, en4, vlow / 2)
    falls, rises = falls[falls > t_first], rises[rises > t_first]
    fired = cedar_post.crossings(t, cedar_post.column(table, "xafe.hq"), vlow / 2)
    fired = fired[fired > t_en]
    if len(falls) > 1 or len(rises) or len(fired) != len(falls) or (len(falls) and fired[0] > falls[0]):
        raise ModelBenchError(f"en4 falls {len(falls)} and rises {len(rises)} times after the first launch, the "
                              f"handover comparator fires {len(fired)} times: not one handover, after its decision")
    return bool(len(falls))


def handover_cut(table, t, events, vlow):
    """The first rising launch after en4 falls (the first cycle on slice 0 alone), or None if the
    table holds none (Finish stopped the loop on its 4x cycle)."""
    rises = [a for a, rising in events if rising]
    fall = cedar_post.crossings(t, cedar_post.column(table, "xafe.en4"), vlow / 2, rising=False)
    fall = fall[fall > rises[0]][0]
    after = [a for a in rises if a > fall]
    return after[0] if after else None


def handover_delay(table, t, rises, vlow):
    """D_h as the rising comparison sees it (s): for each rising launch, the first rising crossings
    (VLOW/2) of s0s and rs after it, and of s0d and rg after those, before the next rising launch;
    the mean of (t(s0d) - t(s0s)) - (t(rg) - t(rs)). Only the last launch, cut off by the table's
    end, may miss one."""
    cross = {name: cedar_post.crossings(t, cedar_post.column(table, f"xafe.{name}"), vlow / 2)
             for name in ("s0s", "rs", "s0d", "rg")}
    found = []
    for k, a in enumerate(rises):
        b = rises[k + 1] if k + 1 < len(rises) else t[-1]

        def first(name, since):
            hits = cross[name][(cross[name] > since) & (cross[name] < b)] if since is not None else []
            return hits[0] if len(hits) else None

        t_s, t_r = first("s0s", a), first("rs", a)
        t_d, t_g = first("s0d", t_s), first("rg", t_r)
        if None in (t_s, t_r, t_d, t_g):
            if k + 1 < len(rises):
                raise ModelBenchError(f"a rising launch at {a * 1e9:.2f} ns does not reach s0s, rs, s0d and rg "
                                      "before the next one")
            continue
        found.append((t_d - t_s) - (t_g - t_r))
    if not found:
        raise ModelBenchError("no rising launch gave the handover's delay")
    return float(np.mean(found))


def node_table(table, isink, levels):
    """One cpar run: the node's level where RUN would start (vhold), and Cpar (F) at the given
    levels from the sink's ramp, Cpar = isink / (-dV/dt), each on a window of +-25 mV."""
    t = cedar_post.column(table, "time")
    v = cedar_post.column(table, "vct0")
    if t[-1] < T_SINK:
        raise ModelBenchError("the cpar run ends before the sink starts")
    vhold = float(np.interp(T_HOLD, t, v))
    ramp = t > T_SINK + 2e-9
    tr, vr = t[ramp], v[ramp]
    out = []
    for level in levels:
        hi, lo = level + 0.025, level - 0.025
        if not (vr.min() < lo and vr[0] > hi):
            raise ModelBenchError(f"the sink's ramp ({vr[0]:.3f} to {vr.min():.3f} V) does not cross "
                                  f"{level:.3f} V with 25 mV either side")
        t_hi = cedar_post.crossings(tr, vr, hi, rising=False)
        t_lo = cedar_post.crossings(tr, vr, lo, rising=False)
        if len(t_hi) < 1 or len(t_lo) < 1:
            raise ModelBenchError(f"the sink's ramp does not cross {level:.3f} V")
        out.append(isink * (t_lo[0] - t_hi[0]) / (hi - lo))
    return vhold, np.array(out)


def numbered(log, prefix):
    """The figures PREFIXk = number of a log, by k; each k once."""
    found = {}
    for line in log.splitlines():
        match = cedar_energy.FIGURE.match(line)
        if match and match.group(1).startswith(prefix):
            key = match.group(1)[len(prefix):]
            if not key.isdigit() or int(key) in found:
                raise ModelBenchError(f"figure {match.group(1)} is not numbered or comes twice")
            try:
                found[int(key)] = float(match.group(2))
            except ValueError:
                raise ModelBenchError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
    return found


def header_params(header):
    """The corner's .param values (vdd, vhigh, vlow) from signoff's header; each must be there."""
    found = {}
    for line in Path(header).read_text().splitlines():
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line) if line.lower().startswith(".param") else []:
            found[name.lower()] = float(value)
    for name in ("vdd", "vhigh", "vlow"):
        if name not in found:
            raise ModelBenchError(f"the header sets no {name}")
    return found


def run_deck(folder, name, body, header, includes, extra=(), timeout=TIMEOUT_BLOCK):
    """One deck in its own sub-folder; returns the folder and the log's text. A block bench's own
    .include of a leaf netlist under build/cells/ is left out (build/layout/cedar_core_drivers.spice
    gives those leaves) and so is its own .lib of the kit's models (the header gives the corner's),
    as signoff drops a deck's own copies."""
    sub = folder / name
    text = cedar_energy.deck(body, header, includes, extra, drop=("build/cells/",))
    # a block bench's own model library call would load typical models over the corner's
    text = re.sub(r"(?im)^(\.lib\s.*)$", r"* \1: the corner's models come from the header", text)
    log = cedar_energy.simulate(sub, name, text, timeout)
    return sub, log


LEVELS = re.compile(r"^foreach v( [0-9.]+)+$", re.MULTILINE)
RELTOL = re.compile(r"^(\.option reltol=)(\S+)(.*)$", re.MULTILINE)
# The transistor run's tolerance: the converter benches' (benches/cal.sp), not the ripple bench's
# 1e-4, which a code shift of a tenth of an edge needs (doc/failures.md F43).
TRAN_RELTOL = "3e-4"


def race_rows(folder, name, header, includes, vdd, vlow, rng, levels=None, extra=(), points=True):
    """One run of the race deck (its own levels, or these in their place): [(level, race_point)], or
    with points=False the folder of its runs."""
    body = (ROOT / "benches/model/race.sp").read_text()
    if len(LEVELS.findall(body)) != 1:
        raise ModelBenchError("benches/model/race.sp has no single foreach line of levels")
    if levels is not None:
        body = LEVELS.sub("foreach v " + " ".join(f"{v:.4f}" for v in levels), body)
    deck_path = folder / f"{name}_deck.sp"
    folder.mkdir(parents=True, exist_ok=True)
    # the deck's own .include paths count from benches/model/
    deck_path.write_text(body.replace(".include ../../", f".include {ROOT}/"))
    sub, log = run_deck(folder, name, deck_path, header, includes,
                        [f".param rng={vdd if rng == 'coarse' else 0}"] + list(extra), TIMEOUT_RACE)
    found = sorted(numbered(log, "race_point_").items())
    expected = 15 if levels is None else len(levels)
    if len(found) != expected:
        raise ModelBenchError(f"the race deck ran {len(found)} levels, not {expected}")
    if not points:
        return sub
    return [(level, race_point(cedar_post.read_table(sub / f"race_{index}.txt"), vdd, vlow, rng == "coarse"))
            for index, level in found]


RAMP_FROM_PS = -80.0    # the ramp starts where the race's skew is this (slice 0 wins for sure)
RAMP_TO_PS = 120.0      # and ends where it is this
RAMP_CYCLES = 40        # loop cycles over the ramp: about 5 ps of skew a cycle
HISTORY_CYCLES = 3      # cycles at the start level before the ramp


def mean_skew(row):
    return (row["t_slice_rise"] - row["t_ref_rise"] + row["t_slice_fall"] - row["t_ref_fall"]) / 2


def ramp_plan(rows):
    """The ramp's start level, its fall (V), its length and the run's timing (s), from the first
    pass's rows: from where the race's mean skew is RAMP_FROM_PS to where it is RAMP_TO_PS, over
    RAMP_CYCLES loop cycles of the running loop near the balance point."""
    rows = sorted(rows, key=lambda row: row[0])
    v = np.array([row[0] for row in rows])
    skew = np.array([mean_skew(row[1]) for row in rows]) * 1e12
    if np.any(np.diff(skew) >= 0) or not skew[0] > RAMP_TO_PS or not skew[-1] < RAMP_FROM_PS:
        raise ModelBenchError("the race's skew does not fall through the balance point as the level rises")
    start = float(np.interp(RAMP_FROM_PS, skew[::-1], v[::-1]))
    end = float(np.interp(RAMP_TO_PS, skew[::-1], v[::-1]))
    periods = [row[1]["period"] for row in rows if np.isfinite(row[1]["period"])]
    if not periods:
        raise ModelBenchError("no running loop in the first pass to time the ramp by")
    period = max(periods)
    t0 = 3e-9 + HISTORY_CYCLES * period
    tramp = RAMP_CYCLES * period
    return {"vset": start, "dramp": start - end, "t0": t0, "tramp": tramp, "tstop": t0 + tramp + 3 * period}


def ramp_flips(table, vdd, vlow, t0):
    """The comparators' flip points as a conversion meets them, from the ramp's run (s): for each
    kind of comparison, midway between the skew of the last edge that slice 0 won and that of the
    first the reference won (CK1 or CK2 pulsing before the next launch of its kind); before it, from
    EN on, the reference must have won none."""
    t = cedar_post.column(table, "time")
    en = cedar_post.crossings(t, cedar_post.column(table, "en"), vdd / 2)
    if len(en) != 1:
        raise ModelBenchError(f"EN rises {len(en)} times in the ramp's run")
    launch, s0s, rs = (cedar_post.column(table, name) for name in ("xafe.launch", "xafe.s0s", "xafe.rs"))
    out = {}
    for rising, name, pin in ((True, "rise", "ck1"), (False, "fall", "ck2")):
        edges = cedar_post.crossings(t, launch, vlow / 2, rising)
        edges = np.r_[edges[edges > en[0]], t[-1]]
        t_s = cedar_post.crossings(t, s0s, vlow / 2, rising)
        t_r = cedar_post.crossings(t, rs, vlow / 2, rising)
        pulses = cedar_post.crossings(t, cedar_post.column(table, pin), vdd / 2)
        last_won_by_slice = None
        for a, b in zip(edges[:-1], edges[1:]):
            s = t_s[(t_s > a) & (t_s < b)]
            r = t_r[(t_r > a) & (t_r < b)]
            if len(s) != 1 or len(r) != 1:
                break
            skew = s[0] - r[0]
            if np.any((pulses >= a) & (pulses < b)):
                if a < t0 or last_won_by_slice is None:
                    raise ModelBenchError(f"the reference won a {name} comparison before the ramp came near "
                                          f"the balance point (at {a * 1e9:.1f} ns)")
                out[name] = (last_won_by_slice + skew) / 2
                break
            last_won_by_slice = skew
        if name not in out:
            raise ModelBenchError(f"the reference won no {name} comparison over the ramp")
    return out


def race_tables(folder, header, includes, vdd, vlow, rng):
    """The race tables of a range (the deck's 15 levels) with its rows; for the fine range the
    comparators' flip points from the ramp's run (second pass), for the coarse range (whose ties a
    conversion meets on slice 0 alone, after the handover) none."""
    rows = race_rows(folder, f"race_{rng}", header, includes, vdd, vlow, rng)
    flips = None
    if rng == "fine":
        plan = ramp_plan(rows)
        extra = [f".param dramp={plan['dramp']:.5f} t0={plan['t0']:.4g} tramp={plan['tramp']:.4g}",
                 f".csparam tstop={plan['tstop']:.4g}"]
        sub = race_rows(folder, f"ramp_{rng}", header, includes, vdd, vlow, rng, [plan["vset"]], extra, points=False)
        flips = ramp_flips(cedar_post.read_table(sub / "race_0.txt"), vdd, vlow, plan["t0"])
    rows = sorted(rows, key=lambda row: row[0])
    v = np.array([row[0] for row in rows])
    get = lambda key: np.array([row[1][key] for row in rows])  # noqa: E731
    return cedar.Range(v=v, q=get("q"), t_slice_rise=get("t_slice_rise"), t_slice_fall=get("t_slice_fall"),
                       t_ref_rise=get("t_ref_rise"), t_ref_fall=get("t_ref_fall")), rows, flips


def hov_delay(rows):
    """The handover's delay D_h (s): the mean of the coarse race rows' d_hov over the levels above the
    handover (where it did not fire); each of them must give one, and there must be one."""
    above = [row for _, row in rows if not row["hov"]]
    if not above:
        raise ModelBenchError("the handover fired at every level of the coarse race deck: no level above it")
    values = np.array([row["d_hov"] for row in above])
    if not np.all(np.isfinite(values)):
        raise ModelBenchError("a level above the handover gave no handover delay")
    return float(np.mean(values))


def node_tables(folder, header, includes, vhigh, levels, rng):
    nodes = {}
    for name, ((sa, sr, sd), setting, isink, tsink) in SETTINGS.items():
        if rng == "coarse" and setting == "ref":
            continue
        if rng == "coarse":
            isink *= 4
        extra = [f".param lsa={sa} lsr={sr} lsd={sd} lrng={1 if rng == 'coarse' else 0} isink={isink:.4g} tsink={tsink:.4g}",
                 f".csparam tstop={T_SINK + tsink + 10e-9:.4g}"]
        sub, _ = run_deck(folder, f"cpar_{name}_{rng}", ROOT / "benches/model/cpar.sp", header, includes, extra)
        vhold, caps = node_table(cedar_post.read_table(sub / "cpar.txt"), isink, levels)
        c_high = float(np.interp(vhigh, levels, caps))
        nodes[(setting, rng)] = cedar.Node(v=np.array(levels), cpar=caps, qinj=(vhigh - vhold) * c_high)
    return nodes


def block_figures(folder, header, name, body, names, extra=()):
    _, log = run_deck(folder, name, body, header, [CORE_DRV], extra)
    return cedar_energy.figures(log, names)


def corner_tables(folder, header, includes, vdd, params, coarse=False, sigma_t=0.0):
    """The model's tables at the run's corner from its block benches: the fine range (and the
    coarse one with the handover's delay), the node's capacitance for each setting, the comparators'
    flips and the finish delay. Returns the tables and each range's race points, by range."""
    fine, fine_rows, flips = race_tables(folder, header, includes, vdd, params["vlow"], "fine")
    ranges = {"fine": fine}
    levels = [v for v in fine.v if v <= CPAR_TOP]
    nodes = node_tables(folder, header, includes, params["vhigh"], levels, "fine")
    d_hov = None
    rows = {"fine": fine_rows}
    if coarse:
        ranges["coarse"], rows["coarse"], _ = race_tables(folder, header, includes, vdd, params["vlow"], "coarse")
        d_hov = hov_delay(rows["coarse"])
        nodes.update(node_tables(folder, header, includes, params["vhigh"], levels, "coarse"))
    fdly = block_figures(folder, header, "fdly", ROOT / "benches/blocks/fdly.sp", ["d_ps"])
    rise, fall = flips["rise"], flips["fall"]
    # the finish and handover comparators' offsets taken as the rising comparator's flip point: Finish
    # fires past D + rise, the handover past rise - D_h
    tables = cedar.Tables(vhigh=params["vhigh"], ranges=ranges, nodes=nodes, offset_rise=rise, offset_fall=fall,
                          delay_fin=fdly["d_ps"] * 1e-12 + rise, sigma_t=sigma_t,
                          delay_hov=None if d_hov is None else d_hov - rise).check()
    return tables, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--coarse", action="store_true", help="also the coarse range: K, 20 pF codes, OVF")
    parser.add_argument("--with-tran", action="store_true", help="with --coarse, still run the transistor conversion")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, kit = cedar_energy.signoff_env()
        params = header_params(header)
        for path in (header, netlist, kit, CORE_DRV, ROOT / "build/logic/cedar_tb_cosim.so"):
            if not Path(path).is_file():
                raise ModelBenchError(f"{path} is missing (make builds it)")
        includes = [netlist, kit]
        noise = block_figures(folder, header, "noise", ROOT / "benches/blocks/noise.sp",
                              ["race_sigma_fs", "race_sigma_fall_fs", "dcomp_sigma_fs"])
        # one comparison's timing noise: the race's (the rising and falling comparisons' in power)
        # and a comparator's input stage
        race = math.sqrt((noise["race_sigma_fs"] ** 2 + noise["race_sigma_fall_fs"] ** 2) / 2)
        sigma = math.hypot(race, noise["dcomp_sigma_fs"]) * 1e-15
        tables, rows = corner_tables(folder, header, includes, vdd, params, args.coarse, sigma)
        fine, nodes = tables.ranges["fine"], tables.nodes
        rise, fall = tables.offset_rise, tables.offset_fall
        model10 = cedar.convert(tables, C_AGREE)
        off = cedar.convert(tables, 0.0, "off")
        ref = cedar.convert(tables, 0.0, "ref")
        inl, inl_at = cedar.inl_fs_pct(tables, INL_CAPS)
        noise_pct = cedar.noise_rms_pct(tables, C_AGREE)
        tran_code = None
        if not args.coarse or args.with_tran:
            tran_code = transistor_code(folder, header, includes, vdd)
        tran_ratio = ratio_codes(folder, header, includes, vdd) if args.coarse else {}
        record = {"corner": params, "tables": tables_record(tables), "race": [[v, r] for v, r in rows["fine"]]}
        if "coarse" in rows:
            record["race_coarse"] = [[v, r] for v, r in rows["coarse"]]
        (folder / "model_tables.json").write_text(json.dumps(record, indent=1, default=float))
        coarse = coarse_figures(tables) if args.coarse else {}
    except (ModelBenchError, cedar.ModelError, cedar_energy.EnergyError, cedar_post.BenchError, OSError, KeyError) as error:
        print(f"Error: model: {error}")
        return 1
    show = cedar_post.show
    show("model_code_10p", model10["code"])
    show("model_dmain_10p", model10["dmain"])
    show("model_vfinish_v", model10["vfinish"])
    show("model_code_off", off["code"])
    show("model_code_ref", ref["code"])
    show("q_fc_1v35", cedar.charge(fine, 1.35) * 1e15)
    show("cpar_a_pf", cedar.cpar(nodes[("a", "fine")], 1.3) * 1e12)
    show("qinj_a_fc", nodes[("a", "fine")].qinj * 1e15)
    show("offset_rise_ps", rise * 1e12)
    show("offset_fall_ps", fall * 1e12)
    show("d_ps", (tables.delay_fin - rise) * 1e12)
    show("sigma_t_fs", sigma * 1e15)
    show("inl_fs_pct", inl)
    show("inl_worst_pf", inl_at * 1e12)
    print("noise: estimate from .noise (the race's and a comparator's timing noise, drawn per comparison)")
    show("noise_rms_pct", noise_pct)
    if tables.delay_hov is not None:
        show("d_hov_ps", (tables.delay_hov + rise) * 1e12)
    for name, value in coarse.items():
        show(name, value)
    for name, value in tran_ratio.items():
        show(f"tran_code_20p_{name}", value)
        show(f"model_vs_tran_20p_{name}_pct", 100.0 * (coarse[f"model_code_20p_{name}"] - value) / value)
    if tran_code is not None:
        show("tran_code_10p", tran_code)
        show("err_10p_pct", 100.0 * (model10["code"] - tran_code) / tran_code)
    for name, seconds in SECONDS.items():
        print(f"run_{name}_s = {seconds:.0f}")
    return 0


def tran_body(path):
    """The ripple deck's text (its includes inlined) with its one .option reltol line at
    TRAN_RELTOL (any other option on that line kept)."""
    body = cedar_energy.inline(path, ROOT, drop=("build/cells/",))
    if len(RELTOL.findall(body)) != 1:
        raise ModelBenchError(f"{path} has no single .option reltol line")
    return RELTOL.sub(rf"\g<1>{TRAN_RELTOL}\g<3>", body)


def transistor_code(folder, header, includes, vdd):
    """The clean run of benches/ripple.sp, at TRAN_RELTOL: one 10 pF conversion on pin A, fine range."""
    deck_path = folder / "tran_deck.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(tran_body(ROOT / "benches/ripple.sp") + "\n")
    sub, _ = run_deck(folder, "tran", deck_path, header, includes, [".param amp=0 td=0"], TIMEOUT_TRAN)
    found = cedar_post.expect(cedar_post.conversions(cedar_post.read_table(sub / "codes.txt"), vdd), ["10p"])
    return found["10p"].code


def ratio_codes(folder, header, includes, vdd):
    """The ratio bench's two conversions (20 pF on pin A, fine then coarse), as the row reads them."""
    sub, _ = run_deck(folder, "ratio", ROOT / "benches/ratio.sp", header, includes, (), TIMEOUT_RATIO)
    found = cedar_post.expect(cedar_post.conversions(cedar_post.read_table(sub / "codes.txt"), vdd), ["fine", "coarse"])
    return {name: one.code for name, one in found.items()}


def coarse_figures(tables):
    """K (fine over coarse codes a pF, both in fine units), both ranges' 20 pF codes, the offset codes,
    the coarse 20 pF run's 4x cycles and handover level, and the OVF thresholds (DMAIN in fine
    cycles at 60 pF fine and 180 pF coarse)."""
    k = cedar.slope_ratio(tables, 8e-12, 32e-12)
    out = {"k_slope": k}
    for rng in ("fine", "coarse"):
        out[f"model_code_20p_{rng}"] = cedar.convert(tables, 20e-12, rng=rng)["code"]
        out[f"model_expected_20p_{rng}"] = cedar.expected_code(tables, 20e-12, rng=rng)
        out[f"model_code_off_{rng}"] = cedar.convert(tables, 0.0, "off", rng=rng)["code"]
    coarse20 = cedar.convert(tables, 20e-12, rng="coarse")
    out["model_cycles4_20p_coarse"] = coarse20["cycles4"]
    out["model_vhov_20p_coarse_v"] = coarse20["vhov"]
    out["ovf_fine"] = cedar.ovf_threshold(tables, 60e-12, "fine")
    out["ovf_coarse"] = cedar.ovf_threshold(tables, 180e-12, "coarse")
    return out


def tables_record(tables):
    """The tables as plain lists, for the record in the run's folder (read by no other bench)."""
    def arr(a):
        return [float(x) for x in np.atleast_1d(a)]
    return {"vhigh": tables.vhigh, "offset_rise": tables.offset_rise, "offset_fall": tables.offset_fall,
            "delay_fin": tables.delay_fin, "sigma_t": tables.sigma_t, "delay_hov": tables.delay_hov,
            "ranges": {k: {"v": arr(r.v), "q": arr(r.q), "t_slice_rise": arr(r.t_slice_rise),
                           "t_slice_fall": arr(r.t_slice_fall), "t_ref_rise": arr(r.t_ref_rise),
                           "t_ref_fall": arr(r.t_ref_fall)}
                       for k, r in tables.ranges.items()},
            "nodes": {f"{s}_{g}": {"v": arr(n.v), "cpar": arr(n.cpar), "qinj": n.qinj} for (s, g), n in tables.nodes.items()}}


if __name__ == "__main__":
    sys.exit(main())
