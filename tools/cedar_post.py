"""Figures of CEDAR's converter benches, from the table that each deck writes with wrdata.

A deck saves START, DONE, OVF, ERR and CODE[12:0] as the logic drives them (0 to VDD) and runs one
conversion after another. This module finds each conversion (a rising START, then a rising DONE),
reads its code, applies the datasheet's calibration and prints the bench's figures as
"name = number" lines, which signoff reads.

    C  = CREF * (D - Doff) / (Dref - Doff)
    C  = CREF * K * (Dcoarse - Doff,coarse) / (Dref - Doff)           coarse, K = K_SLOPE
    Cs = CREF * (DA + DB - DAB - Doff) / (2 * (Dref - Doff))

Any missing column, unreadable line, conversion without DONE, undecided logic level, ERR or OVF
where none is expected stops it with an error and a non-zero exit: a figure is never guessed.
"""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

CODE_BITS = 13


class BenchError(Exception):
    """The bench's output can't give the figure."""


@dataclasses.dataclass(frozen=True)
class Conversion:
    start: float  # s, START rising
    done: float  # s, DONE rising
    code: int
    ovf: bool
    err: bool

    @property
    def tconv_us(self):
        return (self.done - self.start) * 1e6


def read_table(path):
    """wrdata's table (wr_singlescale, wr_vecnames): a header of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table; did the deck run to its end?")
    lines = path.read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BenchError(f"{path}: the first line is not a header starting with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(names):
            raise BenchError(f"{path}:{number}: {len(row)} numbers where the header names {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise from row to row")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise BenchError(f"the table has no column {name} (it has {', '.join(sorted(table))})")
    return table[name]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (or downwards), interpolated between rows."""
    above = v > level
    where = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return t[where] + (level - v[where]) * (t[where + 1] - t[where]) / (v[where + 1] - v[where])


def level_at(t, v, when, vdd):
    """The logic level of v at time when; a voltage between 20% and 80% of VDD is no level at all."""
    value = float(np.interp(when, t, v))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise BenchError(f"a logic output reads {value:.3f} V at {when * 1e9:.1f} ns, neither 0 nor 1")
    return value > vdd / 2


def conversions(table, vdd, settle=5e-9):
    """Every conversion in the table, in order: a START rise, then the DONE rise that ends it.

    The code and flags are read settle after DONE rises; DONE must still be high then."""
    t = column(table, "time")
    starts = crossings(t, column(table, "start"), vdd / 2)
    dones = crossings(t, column(table, "done"), vdd / 2)
    found = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else np.inf
        done = dones[(dones > start) & (dones < end)]
        if len(done) != 1:
            raise BenchError(f"conversion {number + 1} (START at {start * 1e9:.1f} ns) has {len(done)} DONE rises before the next START")
        when = done[0] + settle
        if when > t[-1] or not level_at(t, table["done"], when, vdd):
            raise BenchError(f"conversion {number + 1}: DONE does not stay high for {settle * 1e9:g} ns")
        code = sum(level_at(t, column(table, f"code{bit}"), when, vdd) << bit for bit in range(CODE_BITS))
        found.append(Conversion(start, done[0], code, level_at(t, column(table, "ovf"), when, vdd),
                                level_at(t, column(table, "err"), when, vdd)))
    return found


def expect(found, names):
    """The conversions by name, in the order the deck runs them; each must be a clean reading."""
    if len(found) != len(names):
        raise BenchError(f"the deck ran {len(found)} conversions where {len(names)} ({', '.join(names)}) were expected")
    for name, one in zip(names, found):
        if one.ovf or one.err:
            raise BenchError(f"conversion {name} ended with {'OVF' if one.ovf else 'ERR'} (code {one.code})")
    return dict(zip(names, found))


def calibrate(code, offset, reference, cref):
    """Capacitance from a code, after offset and ratio calibration against the reference capacitor."""
    if reference <= offset:
        raise BenchError(f"the reference code {reference} is not above the offset code {offset}")
    return cref * (code - offset) / (reference - offset)


def calibrate_coarse(code, offset_coarse, offset, reference, cref, k):
    """Capacitance from a coarse code, stitched to the fine calibration by the slope ratio K."""
    if reference <= offset:
        raise BenchError(f"the reference code {reference} is not above the offset code {offset}")
    if not k > 0:
        raise BenchError(f"the slope ratio K is {k}, not a positive number")
    return cref * k * (code - offset_coarse) / (reference - offset)


def floating(code_a, code_b, code_ab, offset, reference, cref):
    """A floating sensor from three conversions: A with B grounded, B with A grounded, A and B together."""
    if reference <= offset:
        raise BenchError(f"the reference code {reference} is not above the offset code {offset}")
    return cref * (code_a + code_b - code_ab - offset) / (2 * (reference - offset))


def error_pct(measured, true):
    return 100.0 * (measured / true - 1.0)


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise BenchError("no values to take the worst of")
    return max(values, key=abs)


def cref_from_step(t, v, current, low=1.1, high=1.6):
    """A capacitor's value from a constant current step: C = I * (t_high - t_low) / (high - low)."""
    rising = crossings(t, v, low), crossings(t, v, high)
    if not len(rising[0]) or not len(rising[1]) or rising[1][0] <= rising[0][0]:
        raise BenchError(f"the reference capacitor's ramp does not cross {low} V and then {high} V")
    if current <= 0:
        raise BenchError("the current step must be positive")
    return current * (rising[1][0] - rising[0][0]) / (high - low)


def package_real(pkg, name):
    """A real constant (RANGE_RATIO, K_SLOPE) as the logic's package states it."""
    if not Path(pkg).is_file():
        raise BenchError(f"{pkg}: no such package")
    text = Path(pkg).read_text()
    match = re.search(rf"\b{name}\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*;", text)
    if not match:
        raise BenchError(f"{pkg} states no {name}")
    return float(match[1])


def range_ratio(pkg):
    """RANGE_RATIO as the logic's package states it."""
    return package_real(pkg, "RANGE_RATIO")


def measured_cref(table, args):
    """CREF in pF from the deck's second reference capacitor and its current step; printed as cref_pf."""
    cref = cref_from_step(column(table, "time"), column(table, "crefm"), args.step_ua * 1e-6) * 1e12
    show("cref_pf", cref)
    return cref


def show(name, value):
    print(f"{name} = {value:.6g}")


def codes_line(found):
    for name, one in found.items():
        show(f"code_{name}", one.code)


def bench_cal(table, vdd, args):
    found = expect(conversions(table, vdd), ["off", "ref", "5p", "15p", "20p"])
    codes_line(found)
    cref = measured_cref(table, args)
    for name, true in (("5p", 5.0), ("15p", 15.0), ("20p", 20.0)):
        measured = calibrate(found[name].code, found["off"].code, found["ref"].code, cref)
        show(f"c_{name}_pf", measured)
        show(f"err_{name}_pct", error_pct(measured, true))
    show("tconv_10p_us", found["ref"].tconv_us)


def bench_short(table, vdd, args):
    """A shorted pin: one conversion that must end, with its flags read as they are (ERR expected)."""
    found = conversions(table, vdd)
    if len(found) != 1:
        raise BenchError(f"the deck ran {len(found)} conversions where 1 (short) was expected")
    one = found[0]
    show("err_flag", int(one.err))
    show("ovf_flag", int(one.ovf))
    show("code", one.code)
    show("tconv_us", one.tconv_us)


def bench_ratio(table, vdd, args):
    found = expect(conversions(table, vdd), ["fine", "coarse"])
    codes_line(found)
    ratio = found["fine"].code / found["coarse"].code
    show("code_ratio", ratio)
    show("range_ratio", args.range_ratio)
    show("dev_pct", error_pct(ratio, args.range_ratio))


def bench_float(table, vdd, args):
    found = expect(conversions(table, vdd), ["off", "ref", "a", "b", "ab"])
    codes_line(found)
    cref = measured_cref(table, args)
    measured = floating(found["a"].code, found["b"].code, found["ab"].code, found["off"].code, found["ref"].code, cref)
    show("cs_pf", measured)
    show("err_pct", error_pct(measured, args.cs_pf))


def bench_demo(table, vdd, args):
    found = expect(conversions(table, vdd), ["off", "ref", "10p"])
    codes_line(found)
    cref = measured_cref(table, args)
    show("c_10p_pf", calibrate(found["10p"].code, found["off"].code, found["ref"].code, cref))


BOTTOM = (("2p09", 2.09, "fine"), ("8p0", 8.0, "coarse"), ("8p15", 8.15, "coarse"))


def bench_bottom(table, vdd, args):
    """Readings just above the bottom of each range (the SoC side's list 7): offset and reference
    (fine), 2.09 pF fine, the coarse offset, 8.0 and 8.15 pF coarse, the coarse ones stitched to the
    fine calibration with K_SLOPE of the logic's package."""
    found = expect(conversions(table, vdd), ["off", "ref", "2p09", "off_c", "8p0", "8p15"])
    codes_line(found)
    cref = measured_cref(table, args)
    show("k_slope", args.k_slope)
    off, ref = found["off"].code, found["ref"].code
    for name, true, rng in BOTTOM:
        if rng == "fine":
            measured = calibrate(found[name].code, off, ref, cref)
        else:
            measured = calibrate_coarse(found[name].code, found["off_c"].code, off, ref, cref, args.k_slope)
        show(f"c_{name}_pf", measured)
        show(f"err_{name}_pct", error_pct(measured, true))


BENCHES = {"cal": bench_cal, "demo": bench_demo, "ratio": bench_ratio, "float": bench_float,
           "short": bench_short, "bottom": bench_bottom}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--table", default=None, help="wrdata table (default: $SIGNOFF_DIR/codes.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--step-ua", type=float, default=10.0, help="current step into the measured reference capacitor")
    parser.add_argument("--cs-pf", type=float, default=10.0, help="the floating sensor's true value")
    parser.add_argument("--pkg", default="rtl/cedar_pkg.sv", help="the logic's package, for RANGE_RATIO and K_SLOPE")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        table = read_table(args.table or Path(folder, "codes.txt"))
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
        if vdd is None:
            raise BenchError("no VDD: give --vdd or set SIGNOFF_VDD")
        if args.bench == "ratio":
            args.range_ratio = range_ratio(args.pkg)
        if args.bench == "bottom":
            args.k_slope = package_real(args.pkg, "K_SLOPE")
        BENCHES[args.bench](table, vdd, args)
    except BenchError as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        print(f"Error: {args.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
