"""Short tests of the benches' measurement code: known answers, both orders of a worst, bad input."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cedar_post as post  # noqa: E402

VDD = 1.8


def table_with(conversions, step=1e-9, tail=200e-9, vdd=VDD):
    """A table as a deck writes it: each conversion (start s, done s, code, ovf, err) on a 1 ns grid."""
    end = max(done for _, done, *_ in conversions) + tail
    t = np.arange(0.0, end, step)
    table = {"time": t, "start": np.zeros_like(t), "done": np.zeros_like(t), "ovf": np.zeros_like(t), "err": np.zeros_like(t)}
    for bit in range(post.CODE_BITS):
        table[f"code{bit}"] = np.zeros_like(t)
    for number, (start, done, code, ovf, err) in enumerate(conversions):
        until = conversions[number + 1][0] if number + 1 < len(conversions) else end
        table["start"][(t >= start) & (t < start + 30e-9)] = vdd
        table["done"][(t >= done) & (t < until)] = vdd
        for bit in range(post.CODE_BITS):
            table[f"code{bit}"][(t >= done - 10e-9) & (t < until)] = vdd * ((code >> bit) & 1)
        table["ovf"][(t >= done) & (t < until)] = vdd * ovf
        table["err"][(t >= done) & (t < until)] = vdd * err
    return table


def write(table, path):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    header = " ".join("time" if name == "time" else f"v({name})" for name in names)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")
    return path


def test_codes_and_times_read_back():
    table = table_with([(100e-9, 700e-9, 27, 0, 0), (1000e-9, 1900e-9, 4321, 0, 0)])
    found = post.conversions(table, VDD)
    assert [one.code for one in found] == [27, 4321]
    assert found[1].tconv_us == pytest.approx(0.9, abs=2e-3)
    assert found[0].start == pytest.approx(100e-9, abs=1e-9)


def test_flags_read_back():
    found = post.conversions(table_with([(100e-9, 700e-9, 8191, 1, 0), (1000e-9, 1300e-9, 0, 0, 1)]), VDD)
    assert (found[0].ovf, found[0].err, found[1].ovf, found[1].err) == (True, False, False, True)
    with pytest.raises(post.BenchError, match="OVF"):
        post.expect(found, ["a", "b"])


def test_missing_done_fails():
    table = table_with([(100e-9, 700e-9, 27, 0, 0)])
    table["done"][:] = 0
    with pytest.raises(post.BenchError, match="DONE"):
        post.conversions(table, VDD)


def test_undecided_level_fails():
    table = table_with([(100e-9, 700e-9, 27, 0, 0)])
    table["code3"][:] = 0.9
    with pytest.raises(post.BenchError, match="neither 0 nor 1"):
        post.conversions(table, VDD)


def test_missing_column_fails():
    table = table_with([(100e-9, 700e-9, 27, 0, 0)])
    del table["code12"]
    with pytest.raises(post.BenchError, match="code12"):
        post.conversions(table, VDD)


def test_wrong_count_fails():
    found = post.conversions(table_with([(100e-9, 700e-9, 27, 0, 0)]), VDD)
    with pytest.raises(post.BenchError, match="1 conversions"):
        post.expect(found, ["off", "ref"])


def test_calibration_known_answer():
    # 10 pF gives 220 codes over an offset of 20: 15 pF must give 320.
    assert post.calibrate(320, 20, 220, 10.0) == pytest.approx(15.0)
    # A swapped offset and reference is no calibration.
    with pytest.raises(post.BenchError):
        post.calibrate(320, 220, 20, 10.0)


def test_floating_known_answer():
    # 10 codes/pF, offset 20, 10 pF floating with 20 pF from each node: A and B read 30 pF, A and B together 40 pF.
    assert post.floating(320, 320, 420, 20, 120, 10.0) == pytest.approx(10.0)


def test_error_sign():
    assert post.error_pct(10.1, 10.0) == pytest.approx(1.0)
    assert post.error_pct(9.9, 10.0) == pytest.approx(-1.0)


def test_worst_abs_both_orders():
    assert post.worst_abs([0.2, -0.6, 0.5]) == -0.6
    assert post.worst_abs([0.5, -0.6, 0.2]) == -0.6
    assert post.worst_abs([0.7, -0.6]) == 0.7
    assert post.worst_abs([-0.6, 0.7]) == 0.7
    with pytest.raises(post.BenchError):
        post.worst_abs([])


def test_cref_from_step_known_answer():
    t = np.linspace(0, 1e-6, 1001)
    v = 2.0 * t / 1e-6  # 10 uA into 5 pF: 2 V/us
    assert post.cref_from_step(t, v, 10e-6) == pytest.approx(5e-12, rel=1e-3)
    with pytest.raises(post.BenchError):
        post.cref_from_step(t, v * 0.5, 10e-6, low=1.1, high=1.6)  # never reaches 1.6 V


def test_package_constants_read_by_name(tmp_path):
    # RANGE_RATIO and K_SLOPE side by side: each name gets its own value, a missing one fails
    pkg = tmp_path / "pkg.sv"
    pkg.write_text("package p;\n  localparam real RANGE_RATIO = 3.31;\n  localparam real K_SLOPE = 3.912;\nendpackage\n")
    assert post.range_ratio(pkg) == pytest.approx(3.31)
    assert post.package_real(pkg, "K_SLOPE") == pytest.approx(3.912)
    pkg.write_text("package p;\n  localparam real K_SLOPE = 3.912;\nendpackage\n")
    with pytest.raises(post.BenchError):
        post.range_ratio(pkg)
    pkg.write_text("package p;\n  localparam real RANGE_RATIO = 3.31;\nendpackage\n")
    with pytest.raises(post.BenchError):
        post.package_real(pkg, "K_SLOPE")


def test_read_table_round_trip_and_garble(tmp_path):
    table = table_with([(100e-9, 700e-9, 300, 0, 0)])
    path = write(table, tmp_path / "codes.txt")
    again = post.read_table(path)
    assert post.conversions(again, VDD)[0].code == 300
    path.write_text(path.read_text().replace("e-07", "e-0x", 1))
    with pytest.raises(post.BenchError, match="not a row of numbers"):
        post.read_table(path)
    with pytest.raises(post.BenchError, match="no such table"):
        post.read_table(tmp_path / "absent.txt")


def test_cal_command_prints_figures(tmp_path, capsys):
    # offset 27, 10 pF reference 227 (20 codes/pF), 5 pF 127, 15 pF 327, 20 pF 427: every error 0 with CREF = 10 pF.
    times = [(100e-9 + k * 2e-6, 900e-9 + k * 2e-6) for k in range(5)]
    codes = [27, 227, 127, 327, 427]
    table = table_with([(s, d, c, 0, 0) for (s, d), c in zip(times, codes)])
    table["crefm"] = np.clip(table["time"] / 1e-6, 0, 2.0)  # 10 uA into 10 pF: 1 V/us
    path = write(table, tmp_path / "codes.txt")
    assert post.main(["cal", "--table", str(path), "--vdd", "1.8"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["cref_pf"]) == pytest.approx(10.0, rel=1e-3)
    assert float(out["err_5p_pct"]) == pytest.approx(0.0, abs=0.05)
    assert float(out["err_15p_pct"]) == pytest.approx(0.0, abs=0.05)
    assert float(out["tconv_10p_us"]) == pytest.approx(0.8, abs=2e-3)
    assert out["code_ref"] == "227"


def test_command_fails_without_vdd(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write(table_with([(100e-9, 700e-9, 300, 0, 0)]), tmp_path / "codes.txt")
    assert post.main(["cal", "--table", str(path)]) == 1


def test_short_reads_err_and_code_as_they_are(tmp_path, capsys):
    # A shorted pin: one conversion of 16.5 us that ends with ERR and code 0.
    path = write(table_with([(100e-9, 16.6e-6, 0, 0, 1)]), tmp_path / "codes.txt")
    assert post.main(["short", "--table", str(path), "--vdd", "1.8"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert out["err_flag"] == "1" and out["ovf_flag"] == "0" and out["code"] == "0"
    assert float(out["tconv_us"]) == pytest.approx(16.5, abs=2e-3)


def test_short_without_err_says_so(tmp_path, capsys):
    # The same run without ERR, and with a plausible code: the flag must read 0, not be assumed.
    path = write(table_with([(100e-9, 700e-9, 5, 0, 0)]), tmp_path / "codes.txt")
    assert post.main(["short", "--table", str(path), "--vdd", "1.8"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert out["err_flag"] == "0" and out["code"] == "5"


def test_short_fails_on_a_missing_done_or_two_runs(tmp_path):
    table = table_with([(100e-9, 700e-9, 5, 0, 1)])
    table["done"][:] = 0.0
    assert post.main(["short", "--table", str(write(table, tmp_path / "a.txt")), "--vdd", "1.8"]) == 1
    two = table_with([(100e-9, 700e-9, 5, 0, 1), (1e-6, 1.6e-6, 5, 0, 1)])
    assert post.main(["short", "--table", str(write(two, tmp_path / "b.txt")), "--vdd", "1.8"]) == 1


# --- the bottom-of-range readings (bottom): offset, reference, 2.09 pF fine, coarse offset, 8.0 and
# 8.15 pF coarse, in one deck

def bottom_table(codes, cref_pf=10.0):
    """A deck's table: its conversions' codes in order, one every 2 us, and CREF's ramp (10 uA)."""
    table = table_with([(100e-9 + k * 2e-6, 900e-9 + k * 2e-6, code, 0, 0) for k, code in enumerate(codes)])
    table["crefm"] = np.clip(table["time"] * 10e-6 / (cref_pf * 1e-12), 0, 2.0)
    return table


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def k_package(path, k=0.99714):
    path.write_text(f"package p;\n  localparam real RANGE_RATIO = 0.9178;\n  localparam real K_SLOPE = {k};\nendpackage\n")
    return path


def test_bottom_known_answer(tmp_path, capsys):
    # offset 14, reference 169 (155 codes for CREF 10 pF), 2.09 pF fine reads 47: 10 x 33 / 155 =
    # 2.1290 pF, +1.866 %; coarse offset 45, 8.0 pF reads 168 and 8.15 pF 170, K 0.99714:
    # 10 x 0.99714 x 123 / 155 = 7.9129 pF (-1.089 %) and x 125 / 155 = 8.0415 pF (-1.331 %)
    pkg = k_package(tmp_path / "pkg.sv")
    path = write(bottom_table([14, 169, 47, 45, 168, 170]), tmp_path / "codes.txt")
    assert post.main(["bottom", "--table", str(path), "--vdd", "1.8", "--pkg", str(pkg)]) == 0
    out = figures(capsys)
    assert [out[f"code_{n}"] for n in ("off", "ref", "2p09", "off_c", "8p0", "8p15")] == [14, 169, 47, 45, 168, 170]
    assert out["cref_pf"] == pytest.approx(10.0, rel=1e-3)
    assert out["k_slope"] == pytest.approx(0.99714)
    assert out["c_2p09_pf"] == pytest.approx(10.0 * 33 / 155, rel=1e-3)
    assert out["err_2p09_pct"] == pytest.approx(100 * (10.0 * 33 / 155 / 2.09 - 1), abs=0.02)
    assert out["c_8p0_pf"] == pytest.approx(10.0 * 0.99714 * 123 / 155, rel=1e-3)
    assert out["err_8p0_pct"] == pytest.approx(-1.089, abs=0.02)
    assert out["err_8p15_pct"] == pytest.approx(-1.331, abs=0.02)
    # CREF and K are read, not assumed: CREF 11 pF and K 2 move the readings as the arithmetic says
    path = write(bottom_table([14, 169, 47, 45, 168, 170], cref_pf=11.0), tmp_path / "codes11.txt")
    assert post.main(["bottom", "--table", str(path), "--vdd", "1.8", "--pkg", str(k_package(tmp_path / "k2.sv", 2.0))]) == 0
    out = figures(capsys)
    assert out["c_2p09_pf"] == pytest.approx(11.0 * 33 / 155, rel=1e-3)
    assert out["c_8p0_pf"] == pytest.approx(11.0 * 2.0 * 123 / 155, rel=1e-3)


def test_bottom_offsets_and_readings_not_swapped(tmp_path, capsys):
    # unequal codes, each pair both ways round: each gives its own answer
    pkg = k_package(tmp_path / "pkg.sv", 1.0)
    cases = (([14, 169, 47, 45, 168, 170], 10.0 * 33 / 155, 10.0 * 123 / 155),
             ([47, 169, 14, 45, 168, 170], 10.0 * -33 / 122, 10.0 * 123 / 122),     # fine offset and reading
             ([14, 169, 47, 168, 45, 170], 10.0 * 33 / 155, 10.0 * -123 / 155),     # coarse offset and reading
             ([45, 169, 47, 14, 168, 170], 10.0 * 2 / 124, 10.0 * 154 / 124))       # the two offsets
    for number, (codes, fine, coarse) in enumerate(cases):
        path = write(bottom_table(codes), tmp_path / f"codes{number}.txt")
        assert post.main(["bottom", "--table", str(path), "--vdd", "1.8", "--pkg", str(pkg)]) == 0
        out = figures(capsys)
        assert out["c_2p09_pf"] == pytest.approx(fine, rel=1e-4)
        assert out["c_8p0_pf"] == pytest.approx(coarse, rel=1e-4)


def bottom_deck_sensors(deck):
    """The sensor each of the bench's switches k0, k1, k2 puts on pin A, in pF, from the deck's text:
    switch sNAME pa NODE kN, then the capacitor on NODE, or behind one resistor from NODE."""
    lines = [line.split() for line in deck.splitlines() if line and line[0] in "src"]
    caps = {w[1]: float(w[3].rstrip("p")) for w in lines if w[0].startswith("c") and w[2] == "0"}
    through = {w[1]: w[2] for w in lines if w[0].startswith("r")}
    found = {}
    for w in lines:
        if w[0].startswith("s") and w[1] == "pa":
            node = w[2]
            found[w[3]] = caps.get(node, caps.get(through.get(node)))
    return [found[k] for k in ("k0", "k1", "k2")]


def test_bottom_post_names_the_deck_s_own_sensors():
    # the post's true values are the capacitors that the deck switches on for its conversions 3, 5
    # and 6 (k0, k1, k2), in that order; a deck with two sensors swapped would read another figure
    deck = (Path(__file__).resolve().parents[1] / "benches/bottom.sp").read_text()
    assert bottom_deck_sensors(deck) == [true for _, true, _ in post.BOTTOM]
    swapped = deck.replace("c800 p800 0 8.0p", "c800 p800 0 8.15p").replace("c815 p815 0 8.15p", "c815 p815 0 8.0p")
    assert bottom_deck_sensors(swapped) != [true for _, true, _ in post.BOTTOM]


def test_bottom_missing_or_garbled_input_fails(tmp_path, capsys):
    pkg = k_package(tmp_path / "pkg.sv")
    good = write(bottom_table([14, 169, 47, 45, 168, 170]), tmp_path / "good.txt")
    args = ["--vdd", "1.8", "--pkg", str(pkg)]
    # no table, a garbled table, a table without CREF's ramp
    assert post.main(["bottom", "--table", str(tmp_path / "absent.txt")] + args) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-07", "e-0x", 1))
    assert post.main(["bottom", "--table", str(garbled)] + args) == 1
    table = bottom_table([14, 169, 47, 45, 168, 170])
    del table["crefm"]
    assert post.main(["bottom", "--table", str(write(table, tmp_path / "nocref.txt"))] + args) == 1
    # five conversions where six are expected
    five = write(bottom_table([14, 169, 47, 45, 168]), tmp_path / "five.txt")
    assert post.main(["bottom", "--table", str(five)] + args) == 1
    # a package without K_SLOPE, or none at all
    pkg.write_text("package p;\n  localparam real RANGE_RATIO = 0.9178;\nendpackage\n")
    assert post.main(["bottom", "--table", str(good)] + args) == 1
    assert post.main(["bottom", "--table", str(good), "--vdd", "1.8", "--pkg", str(tmp_path / "absent.sv")]) == 1
    # a conversion that ended with ERR is no reading
    codes = [14, 169, 47, 45, 168, 170]
    table = table_with([(100e-9 + k * 2e-6, 900e-9 + k * 2e-6, code, 0, int(k == 4)) for k, code in enumerate(codes)])
    table["crefm"] = bottom_table(codes)["crefm"]
    assert post.main(["bottom", "--table", str(write(table, tmp_path / "err.txt")), "--pkg", str(k_package(tmp_path / "p2.sv"))] + args[:2]) == 1
    capsys.readouterr()


def test_calibrate_coarse_rejects_a_bad_reference_or_k():
    assert post.calibrate_coarse(42, 11, 14, 169, 10.0, 4.0) == pytest.approx(10.0 * 4.0 * 31 / 155)
    with pytest.raises(post.BenchError):
        post.calibrate_coarse(42, 11, 169, 14, 10.0, 4.0)
    with pytest.raises(post.BenchError):
        post.calibrate_coarse(42, 11, 14, 169, 10.0, 0.0)


