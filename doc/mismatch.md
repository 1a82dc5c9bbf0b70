# The 5 pF reading under mismatch

## On the extracted core

`make mismatch-5p` (benches/extra/mismatch.toml: the cal bench at typical over 10 fixed-seed
mismatch samples, the race core extracted from its layout with the schematic leaves around it,
outside CI; second review, case 2), run on this machine on 2026-12-24 with the circuits and layout
of commit cdb3b91 (`signoff sim benches/extra/mismatch.toml cal --corner tt --samples 10 -j 3`; the
cal bench at ngspice's default tolerance, as in CI).

| sample | Doff | Dref | D 5 pF | 5 pF, % | 15 pF, % | 20 pF, % |
|---|---|---|---|---|---|---|
| 1 | 13 | 156 | 86 | +2.09 | -0.24 | -0.00 |
| 2 | 13 | 167 | 90 | +0.00 | -0.43 | -0.64 |
| 3 | 13 | 169 | 92 | +1.29 | +0.86 | +0.32 |
| 4 | 14 | 162 | 90 | +2.71 | +0.91 | +1.36 |
| 5 | 14 | 169 | 92 | +0.64 | -0.65 | -0.65 |
| 6 | 14 | 167 | 91 | +0.65 | +0.22 | +0.65 |
| 7 | 14 | 161 | 87 | -0.66 | -0.66 | -0.32 |
| 8 | 14 | 162 | 88 | +0.01 | -0.90 | -0.67 |
| 9 | 13 | 160 | 87 | +0.68 | +0.23 | +0.34 |
| 10 | 15 | 174 | 95 | +0.63 | +0.63 | -0.31 |

Two samples of ten read 5 pF outside the specification's +-1.5 %: +2.09 % (sample 1) and +2.71 %
(sample 4); the others read -0.66 % to +1.29 %, mean of all ten +0.80 %. On the drawn step one code
is about 1.3 % of the 5 pF reading (73-80 codes above the offset), so +-1.5 % is about one code
either way, and the two misses are 1.5 and 2 codes high. The 15 and 20 pF readings stay within
-0.90 % to +1.36 %. Dref - Doff spreads from 143 to 159 codes; the calibration takes it out. Not
examined: how much of the spread is the rising and falling balance points parting (the run saved
no inner node) and how much the default tolerance's numerical error of a code or two (doc/failures.md
F29). The case's remedy (a reading as the mean of two conversions started on opposite edges) is
not built (signoff/pending, mismatch_read_5p).

## On the schematic core (earlier)

These figures are of the schematic core, from before the converter was judged on its extracted
core.

`make mismatch-5p` (benches/extra/mismatch.toml): the cal bench at typical (tt, 27 C, VDD 1.8 V)
over 10 fixed-seed mismatch samples, schematic, outside CI (second review, case 2). Run on this
machine on 2026-12-23 with the design of commit 5694389 (`signoff sim benches/extra/mismatch.toml
cal --corner tt --samples 10`).

| sample | Doff | Dref | D 5 pF | 5 pF, % | 15 pF, % | 20 pF, % |
|---|---|---|---|---|---|---|
| 1 | 22 | 265 | 145 | +1.23 | +0.13 | -0.42 |
| 2 | 23 | 288 | 156 | +0.38 | -0.62 | -0.37 |
| 3 | 23 | 286 | 154 | -0.38 | +0.64 | +0.19 |
| 4 | 22 | 283 | 153 | +0.39 | -0.38 | -0.57 |
| 5 | 23 | 287 | 156 | +0.75 | +0.50 | -0.19 |
| 6 | 24 | 285 | 155 | +0.38 | +0.38 | +0.58 |
| 7 | 21 | 269 | 146 | +0.82 | +0.02 | +0.02 |
| 8 | 23 | 283 | 154 | +0.77 | -0.51 | -0.96 |
| 9 | 23 | 285 | 155 | +0.77 | +0.00 | +0.19 |
| 10 | 22 | 279 | 151 | +0.39 | +0.91 | -0.19 |

Every sample reads 5 pF within the specification's +-1.5%: from -0.38% to +1.23%, mean +0.55%. One
code is about 0.76% of the 5 pF code, so the spread is about two codes. Whether the rising and
falling balance points part by about a step in any sample was not examined (the run saved no inner
node), and the case's remedy (a reading as the mean of two conversions started on opposite edges)
is not built. Dref - Doff spreads from 243 to 265 codes across the samples; the calibration takes
it out.

## Where the rising and falling balance points lie

The finish bench (benches/finish.sp, 2 pF) prints the counts the logic gets in its run: DMAIN,
DSUB1 (rising comparator won by the reference), DSUB2 (falling) and their difference. Over its 20
fixed-seed mismatch samples at tt (`signoff sim signoff/cedar.toml finish --corner tt --samples 20`,
schematic, design of commit ffc7213, run on this machine on 2026-12-23), DSUB1 - DSUB2 reads:

| split | 1 | 0 | -1 | -2 | -3 | -4 | -5 |
|---|---|---|---|---|---|---|---|
| samples | 1 | 5 | 4 | 3 | 2 | 4 | 1 |

The typical run reads 0 (DMAIN 41, DSUB1 3, DSUB2 3). So under mismatch the two comparators stop
winning up to five cycles apart; four of the five samples with a split of -4 or -5 fire Finish at
1.028-1.058 V (the fifth at 1.080 V), the other fifteen at 1.038-1.091 V. Where the split leaves both comparisons flipping
in one cycle the code moves in steps of two near the end (second review, case 2); the remedy is not
built (signoff/pending, mismatch_read_5p).

