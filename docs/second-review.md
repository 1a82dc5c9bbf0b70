# Second review of the plan

Cases found by reading the plan and the specification, before or beside simulation (issue "Cases
from a second review of the plan"). Each entry says what the case is, how this build answers it,
and what shows it. The first review's findings (DR1-DR11) and the review of the first cut (RV1-RV15) are in the
project's review table (docs/review.md).

## 1. Finish stops the loop in a race with the next launch

*Case.* If Finish stopped the edge generator at once, its decision (slowest near a tie) would race
the launch that the same slice-0 edge starts, and the last cycle would end with one or two
comparisons: the code could move by one between otherwise equal runs.

*Answer: fixed.* `cedar_edgegen` latches the first Finish pulse; the latch, like EN low, blocks only
the rising launch, which begins a new cycle. A falling launch already due still goes out, so every
run ends on a whole cycle with launch low, and the latch has half a cycle to resolve before the next
rising launch. The same holds when EN drops on overflow.

*Shown by.* The `finish` bench, which prints `launch_end_v`, the launch node at the end of the
run (low when the run ended on a whole cycle), at every corner in CI.

## 2. Rising and falling decisions that flip in the same cycle double the step

*Case.* Near Vbal one edge moves VCT by a few mV. The rising and falling comparisons use different
comparators and different devices; if their balance points differ by about one edge's step, both
flip in the same cycle and the code moves in steps of two, worth up to 1.76% at 5 pF. A bench
without mismatch cannot show it.

*Answer: shown, remedy not built, listed.* The 5 pF reading over 10 mismatch samples at tt stays
within -0.38% to +1.23% (docs/mismatch.md, `make mismatch-5p`). The balance points do part under
mismatch: the finish bench prints its run's counts, and over its 20 mismatch samples at tt
(finish_mc) DSUB1 - DSUB2 runs from +1 to -5, so in most samples the two comparators stop winning
one to five cycles apart (docs/mismatch.md). The suggested remedy (a reading as the mean of two
conversions started on opposite edges) is not built; the case is on `signoff/pending` as
`mismatch_read_5p`. The rule for that work: the 5 pF reading must be checked on mismatch samples,
not on the typical run alone.

## 3. RANGE_RATIO taken from raw codes is no stitching constant

*Case.* The ratio bench's raw codes include each range's offset (about 1.5 pF on one VCT in the
fine range, four in the coarse range), so the raw ratio at 20 pF is not the slope ratio; stitching
a coarse reading with it is wrong by several percent away from 20 pF.

*Answer: not built yet.* `RANGE_RATIO` stays the raw ratio that the `range_ratio` row reads
(provisional, from one typical run, said so in `rtl/cedar_pkg.sv`). The slope ratio K, from
offset-free, unquantised model codes, with C = CREF K (Dcoarse - Doff,coarse) / (Dref - Doff), comes
with the model; it is on `signoff/pending` as `slope_ratio_k`.

## 4. After an overflow or without VHIGH, RUN never ends

*Case.* With the clock gated off during RUN, a run that never sees Finish (an overflow stops the
loop above Vbal; a missing VHIGH launches nothing) has no clock to count a timeout with, and never
reaches DONE.

*Answer: fixed.* `cedar_ctrl` latches Finish on its own edge and overflow on its comparator, and
counts RUN on a ripple watchdog clocked by CLK through a second kit clock gate open in RUN only. Any
of the three reopens the controller's clock gate; two flops synchronise it and RUN ends in DONE,
with OVF or ERR set as fitting (ERR after 512 CLK).

*Shown by.* The `logic` bench (`tests/logic/tb_cedar_ctrl.sv`): over-range at and past both
thresholds reaches DONE through the reopened gate with OVF and CODE 8191; the watchdog case reaches
DONE with ERR after 512-518 CLK of RUN, in both ranges.
