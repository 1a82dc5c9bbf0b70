# Readings across both ranges (`make sweep`)

Review of the first cut, RV6: no reading is checked only at the calibration points. `make sweep`
(bench sweep of signoff/cedar.toml, tools/cedar_sweep.py) runs benches/sweep.sp once a capacitance
at typical (tt, 27 C, VDD 1.8 V, VHIGH 1.6 V, VLOW 1.1 V), on the race core extracted from its
layout with the schematic leaves around it and the logic co-simulated, at reltol 1e-4. Each run
holds its sensor on pin A behind 10 ohm and converts the offset (SEL 0), the reference (SEL 1) and
the sensor; a coarse run also converts the coarse offset (SEL 0, RANGE 1) before the sensor in the
coarse range. Fine readings are calibrated on their run's offset, reference and measured CREF;
coarse readings are stitched to that fine calibration with K (K_SLOPE, rtl/cedar_pkg.sv),
C = CREF K (D - Doff,coarse) / (Dref - Doff). The model's codes come from its tables taken in the same
bench from the same extracted race (tools/cedar_model.py's block benches), read through the same
arithmetic with the model's own offset and reference codes.

Run: `make sweep` on this machine on 2026-12-24, circuits and layout of commit 89ca099 (the same as
cdb3b91's), before the prescaler and before the coarse range's handover: the coarse codes below count
loop cycles of four slices, with K = 3.98931 as the package then held; 62 minutes with eight runs at
once on 8 cores. The sweep has not run on the converter with the handover (K_SLOPE now 0.99714). Every run read offset 14, reference 169
and CREF 10.000 pF; the model reads offset 15 and reference 169.

| range | C, pF | code | reading, pF | error, % | model code | model error, % |
|---|---|---|---|---|---|---|
| fine | 2 | 45 | 2.000 | 0.00 | 45 | -2.60 |
| fine | 4 | 76 | 4.000 | 0.00 | 77 | +0.65 |
| fine | 8 | 137 | 7.935 | -0.81 | 139 | +0.65 |
| fine | 16 | 262 | 16.000 | 0.00 | 262 | +0.24 |
| fine | 20 | 324 | 20.000 | 0.00 | 324 | +0.32 |
| fine | 30 | 478 | 29.935 | -0.22 | 479 | +0.43 |
| coarse | 8 | 42 | 7.979 | -0.27 | 42 | +0.38 |
| coarse | 32 | 135 | 31.915 | -0.27 | 135 | +0.38 |
| coarse | 120 | 476 | 119.679 | -0.27 | 477 | +0.60 |

The coarse offset is 11 codes in every coarse run, the model's 11.

What it shows:

- At the nine capacitances measured (2, 4, 8, 16, 20 and 30 pF fine; 8, 32 and 120 pF coarse) every
  transistor reading is within -0.81 % to 0.00 % of its capacitor at typical, with K from the model;
  the worst, 8 pF fine, is one code low (one code is 0.65 % of that reading). Between these points,
  readings a little above the bottom of the fine range fail +-1.5 %: one code is 3.2 % of the reading
  there (0.065 pF). On these circuits the coarse range's did too (0.26 pF once stitched); since the
  handover a coarse code is 0.065 pF stitched, and the bottom bench's coarse rows are met (README,
  Results).
- The model's codes are within two codes of the transistors' at every point (8 pF fine: 139
  against 137), and equal at five of the nine. Its readings are off by more at 2 pF (-2.6 %), where
  its offset code, one above the transistors', is 3 % of the reading.
- The 20 pF fine code here is 324; the ratio bench, also at reltol 1e-4, reads 323, with the same
  sensor converted first in its run (doc/failures.md F30): two decks at reltol 1e-4 can still
  differ by a code.
- The reference reads 169 here, as the model reads it (and the model bench's 10 pF conversion on
  pin A), against 166 in the cal bench at the default tolerance (README, Results); the cal bench
  takes its offset and reference from runs that carry the same kind of numerical error as its
  readings.

Not run: the sweep at slow and fast, and under mismatch.
