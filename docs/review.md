# Review table

Each finding of the design review of the architecture (DR1-DR11, "CEDAR design review of the
architecture"), with the bench, test or run that shows how this build handles it, and its status.
Figures are schematic-level transistor runs of `signoff run signoff/cedar.toml` or `signoff sim`
(named per row); "not built yet" rows are on `signoff/pending` with their reason.

| id | finding (short) | shown by | status in this build |
|---|---|---|---|
| DR1 | a synchronous counter and an ungated controller cost about 130 pJ | RTL: DMAIN, DSUB1, DSUB2 are ripple counters (rtl/cedar_ripple.sv, two flop clocks a count); CLK gated by the kit clock gate in RUN (rtl/cedar_ctrl.sv); energy bench, per-supply figures | logic built as planned; **energy row not met yet**: the kit-cell logic does not fit one CI run (see `signoff/pending`, docs/failures.md F6); the energy bench prints the analog front end's supplies alone |
| DR2 | one flipped code is 0.5-0.57% at 10 pF; ratio from one quantised run up to 1.15% | ripple, cal and ratio benches | quantisation shows, as predicted: ripple moves a 10 pF code by one code (0.56-0.58%) in some phases at tt and fast (pending); the coarse code of the ratio bench flips between 91 and 92 with the solver's step setting alone, so RANGE_RATIO is the midpoint estimate 3.847 until the model gives the unquantised ratio |
| DR3 | mux gates from VDD put VDD ripple on VCT | cells/cedar_mux.sch: every leg and PRE gate driven 0-VHIGH by VHIGH inverters and NANDs; no VDD device on VCT, VLOW or a slice; ripple bench at 4 phases, 3 corners | built; ripple row: 0 codes at slow, one code in some phases at tt and fast, where identical clean runs also differ by a code (pending, with figures) |
| DR4 | slices 1-3 behind slice 0's leg droop 4 I Ron in coarse | each slice on its own VCTk and its own leg (cells/cedar_mux.sch; spice/cedar_core.spice); legs 1-3 close only with RNG; ratio bench; benches/blocks/droop.sp (`signoff sim signoff/cedar.toml droop --corner tt`, schematic) | built; **still open**: the droop bench shows slice 0's dip during an edge at 6.6 mV fine and 12.0 mV coarse (ratio 1.8, tt): the legs are separate, but all four meet on the shared pin bus and its 10 ohm pin, which sag 4x in coarse. Listed on `signoff/pending` (droop_coarse) |
| DR5 | the offset run has every switch open, readings close one | SD (dummy leg) closed in the offset run, SR and SD copies of SA (cells/cedar_mux.sch); benches/blocks/mux_cap.sp prints the leg capacitance seen by VCT0 (`signoff sim signoff/cedar.toml mux_cap --corner tt`, schematic, the present mux: dc_sa_sd_ff = dc_sr_sd_ff = 0 fF by construction, 0.435 pF of mux on VCT0); cal bench at 5 pF | built; read_5p met at every corner on the schematic (worst +0.26% at fast, commit 7d1325e; +1.40% at slow in the run of ffa3bc2, before the decks' step setting changed) |
| DR6 | CODE wraps near 180 pF with no OVF | 13-bit saturating CODE, OVF at 560 (fine) and 420 (coarse) DMAIN counts (rtl/cedar_pkg.sv, provisional); logic bench cases at and over both thresholds; float bench in the fine range | built; logic bench 0 failures |
| DR7 | a shorted pin gives a plausible code and no ERR | ERR when FIN comes with DMAIN < 4 or RUN outlasts 512 CLK; logic bench cases (0, 3 and 4 cycles) | logic built and tested; the transistor run with a shorted pin is not built yet (pending) |
| DR8 | energy from rest is about 64 pJ, the start state was not stated | energy bench: primed steady operation, cold start printed beside it | bench built (analog front end's figures); row pending as DR1 |
| DR9 | 16 CLK precharge at slow is over 1.5 us | precharge by range, 6 CLK fine and 16 coarse (rtl/cedar_pkg.sv); cal bench times START to DONE (tconv_10p_us) | built; conv_time is a stretch row (figures in README) |
| DR10 | noise of 3 ps is 0.43% rms; single noisy draws scatter the INL | comparator noise and the model's .noise estimate | not built yet: the model and its noise bench are pending |
| DR11 | whole CI at 0.5 s an edge is too long | per-run wall time printed by tools/ci_signoff.sh in CI | **at the edge**: signoff run took 29.4 minutes on 8 cores in CI's clone of commit 9d0ae35, 31.9 for 7d1325e and 35 for ffa3bc2 (aim 30); the longest run, float (1,900 edges), took 21 minutes and starts late because signoff runs the rows in the locked order; the kit-cell energy run alone exceeded 30 minutes and is not in CI |

## Review of the first cut (RV1-RV15)

Each finding of "CEDAR: review of the first cut of the whole converter", with the bench, test or run
that shows how this build handles it, and its status. "Full run" is `signoff run
signoff/cedar.toml -j 5` of commit 75edae8 on this machine while helpers' simulations ran beside it
(schematic); "by hand" runs are named where they stand.

| id | finding (short) | shown by | status in this build |
|---|---|---|---|
| RV1 | one code too coarse for the ripple and ratio rows | slices and the sharpeners' first inverters of the kit's smallest devices (cells/cedar_chain.sch, spice/cedar_core.spice); cal bench; ripple bench on the same breakpoints with the race skew at the 40th cycle | step met: 25.9 codes a pF at tt, 26.4 at slow, 24.9 at fast (full run, cal: (Dref - Doff) over the corner's own CREF); coarse 20 pF reads 141-151 codes (0.66-0.71% a code), all on the schematic core. On the extracted core (by hand) the fine range reads about 15 codes a pF: the drawn stages carry about 1.0 fF of wiring a node (open: signoff/pending, step_drawn). Ripple: see RV11 |
| RV2 | CI stops at the 30-minute time-out on a loaded machine | the SoC side's list starts each conversion 3 CLK after the last DONE (benches/tb/cedar_tb_seq.sv) and decks stop on it; profile of the finish bench at tt (plain ngspice, `rusage all`): 6,559 time points, 1,682 rejected (26%), 4.9 Newton iterations a point; solver options tried (see docs/failures.md F11) | no slot is sized for the slow corner any more; long runs set `minutes` (three times their time in the full run); CI took 31 minutes (RV10) |
| RV3 | the mux is PMOS alone | transmission-gate legs and precharge (cells/cedar_mux.sch); block benches mux_ron, mux_cap, mux_leak at the three corners | met: Ron of a leg at 1.0 V 126/232/76 ohm at tt/slow/fast (budget 250 at slow); off leg at fast 30.7 nA at its worst bias (first cut 629 nA); F5 did not come back (fast reads -0.43/-0.17/-0.03% at 5/15/20 pF, full run) |
| RV4 | the energy row is not measured | the energy bench as two simulations (tools/cedar_energy.py); launch shifter 4.2 fC an edge from VHIGH (was 10.4), up-shifter 39 fJ a pulse (was 75), edge generator 6.4 fC (was 9.4), block benches at tt | **not met**: 96.4 pJ at tt in CI's run of commit 5694389 (VDD 40.5, of it 34.1 in the kit-cell logic; VHIGH 15.6; VLOW 40.2, about 120 fJ an edge, most of it in the comparators); the bench took 48.5 minutes (energy_time, logic_energy, vlow_energy on signoff/pending) |
| RV5 | the comparator can hand a runt to the counters | cells/cedar_dcomp.sch with a mutual-exclusion filter; benches/blocks/dcomp.sp at 0.1-10 ps both ways, three corners | no runt at any corner; resolution 2/3/1 ps at tt/slow/fast (slow over the 2 ps budget), tcq 603/931/441 ps; charge and the falling comparator's pulse at reset on signoff/pending (dcomp_budgets) |
| RV6 | readings checked only at the calibration points | the model (next issue); crossings and the mismatch run keep to the same points | open until the model; no constant is fitted to a bench's reading (RANGE_RATIO is the typical ratio, set once) |
| RV7 | over-range, shorted pin and watchdog shown in the logic only | benches/short.sp, row short_pin_err of signoff/cedar.toml | met at every corner: ERR at DONE, code 0 (full run) |
| RV8 | two document folders, repeated bench boilerplate, benches run by editing netlists | one docs/ (docs/second-review.md); the SoC side in benches/cedar_tb.inc; loop.sp a [[bench]] of signoff/cedar.toml | done |
| RV9 | the energy split at the finer step | per-event figures from the block benches (RV4) | launch and up-shifters at half of the first cut's charge; VLOW per edge far over its 50 fJ |
| RV10 | CI time at the finer step | as RV2; `minutes` on the long runs | `bash .ci/run` in a fresh clone of commit a9892ef on this idle 8-core machine: 31 minutes (signoff runs 1850 s), within the 45-minute bound; the energy bench's kit-cell replay on the KLU solver (1531 s, was 48.5 min in CI of 5694389) and float (1446 s) are the longest runs | met |
| RV11 | two ties in one code; the solver's grid flips them | ripple bench: the ripple source runs in every conversion, scaled by the list's K0 (0 in the clean runs); skew at the 40th cycle printed | **not met at slow and fast** (0.68%, 0.74%; tt 0). The 2 pF finish deck by hand at tt: with reltol 1e-3 the ripple moves the race skew by up to 36 ps and VCT0 by 1.6 mV after 30 cycles, and the same moves show with the ripple kept off the up-shifters or off the kit buffers; with reltol 1e-4 the same pair of runs differs by 3 ps and 0.08 mV, and the default-tolerance clean run differs from the tight one by 78 ps and 8 mV. So the code shifts are the solver's, not the circuit's (docs/failures.md F12) |
| RV12 | RANGE_RATIO moved after its row is met | RANGE_RATIO = 3.662, the typical ratio of the full run's ratio bench (542/148), set once in rtl/cedar_pkg.sv | set; slow +0.37%, fast +0.51% against it (full run) |
| RV13 | a layout fault that no locked row sees | rows core_skew_rise and core_skew_fall (signoff/cedar_core.toml: race skew with VCT0 at VLOW within 5 ps, extracted, three corners) and the planted fault tests/faults/ref_wire_longer.patch (the reference's column run on to slice 3's row) | built: the fault fails core_skew_rise (signoff run of signoff/cedar_core.toml; README, Results) |
| RV14 | 5 pF reads +2.14% at ff, 70 C, VDD 1.62 V | benches/extra/crossings.toml, `make crossings` | improved: +0.83/+0.02/+0.42% at 5/15/20 pF at that crossing with the design of commit 5694389 (docs/crossings.md); across the crossings the errors move by about a code with no common sign, the size of the solver's error at the default tolerance (F12); the comparator's bench at ss, 70 C, 1.62 V counts runts, not examined yet (corner_crossings on signoff/pending) |
| RV15 | the floating read near its limit | SEL 2 closes the dummy leg beside A's (rtl/cedar_ctrl.sv): DA + DB - DAB - Doff then carries the legs' capacitance in and out equally | met: the float bench at tt reads 10.000 pF, err_pct 0.000% (codes 24, 283, 809, 803, 1070: 809 + 803 - 1070 - 24 = 2 x (283 - 24); `signoff sim signoff/cedar.toml float --corner tt` of commit e935b8b, schematic), against -1.74% in the first cut |
