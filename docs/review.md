# Review table

Each finding of the design review of the architecture (DR1-DR11, "CEDAR design review of the
architecture"), with the bench, test or run that shows how this build handles it, and its status.
Figures are schematic-level transistor runs of `signoff run signoff/cedar.toml` or `signoff sim`
(named per row); "not built yet" rows are on `signoff/pending` with their reason.

| id | finding (short) | shown by | status in this build |
|---|---|---|---|
| DR1 | a synchronous counter and an ungated controller cost about 130 pJ | RTL: DMAIN, DSUB1, DSUB2 are ripple counters (rtl/cedar_ripple.sv, two flop clocks a count); CLK gated by the kit clock gate in RUN (rtl/cedar_ctrl.sv); energy bench (tools/cedar_energy.py) with the logic as kit cells, per-supply figures | logic built as planned; **energy row missed after three attempts**: 89.7 pJ at tt (CI of 9e70e96; README, Results), of it 33.4 pJ in the kit-cell logic, about 180 fJ a count (signoff/pending, cedar:spec:energy, logic_energy) |
| DR2 | one flipped code is 0.5-0.57% at 10 pF; ratio from one quantised run up to 1.15% | ripple, cal and ratio benches | at the finer step one code is 0.35-0.39% of the 10 pF code (RV1); the ripple bench's runs at reltol 1e-4 read the same code clean and at all four phases at every corner (RV11); RANGE_RATIO is the typical ratio at the finer step (3.662, RV12), range_ratio met at every corner |
| DR3 | mux gates from VDD put VDD ripple on VCT | cells/cedar_mux.sch: every leg and PRE gate driven 0-VHIGH by VHIGH inverters and NANDs; no VDD device on VCT, VLOW or a slice; ripple bench, four phases, three corners | met: 0 codes of shift at every corner, race skew at the 40th cycle moved by at most 4.2 ps (CI of 9e70e96) |
| DR4 | slices 1-3 behind slice 0's leg droop 4 I Ron in coarse | each slice on its own VCTk and its own leg (cells/cedar_mux.sch; spice/cedar_core.spice); legs 1-3 close only with RNG; ratio bench; benches/blocks/droop.sp (`signoff sim signoff/cedar.toml droop --corner tt`, schematic) | the droop bench shows slice 0's dip during an edge at 6.6 mV fine and 12.0 mV coarse (ratio 1.8, tt; the four legs meet on the shared pin bus and its 10 ohm pin); not mended in the circuit: the ratio row holds with margin at every corner instead, at worst +0.84% against +-1% (fast, CI of 9e70e96; README, Results) |
| DR5 | the offset run has every switch open, readings close one | SD (dummy leg) closed in the offset run, SR and SD copies of SA (cells/cedar_mux.sch); benches/blocks/mux_cap.sp prints the leg capacitance seen by VCT0 (`signoff sim signoff/cedar.toml mux_cap --corner tt`, schematic: dc_sa_sd_ff = dc_sr_sd_ff = 0 fF by construction, 0.435 pF of mux on VCT0); cal bench at 5 pF | met: read_5p at every corner on the schematic, at worst +0.39% (CI of 9e70e96) |
| DR6 | CODE wraps near 180 pF with no OVF | 13-bit saturating CODE, OVF at 560 (fine) and 420 (coarse) DMAIN counts (rtl/cedar_pkg.sv, provisional); logic bench cases at and over both thresholds; float bench in the fine range | built; logic bench 0 failures |
| DR7 | a shorted pin gives a plausible code and no ERR | ERR when FIN comes with DMAIN < 4 or RUN outlasts 512 CLK; logic bench cases (0, 3 and 4 cycles); benches/short.sp on transistors (row short_pin_err) | met: ERR at DONE with pin A shorted, at every corner (CI of 9e70e96) |
| DR8 | energy from rest is about 64 pJ, the start state was not stated | energy bench: primed steady operation (a priming conversion first), cold start of the front end printed beside it | built: the row is the primed figure; cold start of the front end alone 74.4 pJ (CI of 9e70e96); row missed as DR1 |
| DR9 | 16 CLK precharge at slow is over 1.5 us | precharge by range, 6 CLK fine and 16 coarse (rtl/cedar_pkg.sv); cal bench times START to DONE (tconv_10p_us) | built; conv_time is a stretch row (figures in README) |
| DR10 | noise of 3 ps is 0.43% rms; single noisy draws scatter the INL | comparator noise and the model's .noise estimate | not built yet: the model and its noise estimate come with the next issue (signoff/pending, model) |
| DR11 | whole CI at 0.5 s an edge is too long | per-run wall time printed by tools/ci_signoff.sh in CI; `minutes` with its reason on every run over 10 minutes | met: see RV2 and RV10 (CI of 9e70e96: 41 minutes, within the 45-minute bound, over the 30 aimed at: ci_time on signoff/pending) |

## Review of the first cut (RV1-RV15)

Each finding of "CEDAR: review of the first cut of the whole converter", with the bench, test or run
that shows how this build handles it, and its status. "Full run" is `signoff run
signoff/cedar.toml -j 5` of commit 75edae8 on this machine while helpers' simulations ran beside it
(schematic); "by hand" runs are named where they stand.

| id | finding (short) | shown by | status in this build |
|---|---|---|---|
| RV1 | one code too coarse for the ripple and ratio rows | slices and the sharpeners' first inverters of the kit's smallest devices (cells/cedar_chain.sch, spice/cedar_core.spice); cal bench; ripple bench at reltol 1e-4 with the race skew at the 40th cycle | step met on the schematic: 25.9/26.5/24.8 codes a pF at tt/slow/fast (cal, (Dref - Doff) over the corner's own CREF, CI of 9e70e96); ripple and range_ratio met at every corner. On the extracted core the fine range reads about 15 codes a pF (each drawn stage node carries about 1.0 fF of wiring): missed after three attempts (signoff/pending, step_drawn, core_layout) |
| RV2 | CI stops at the 30-minute time-out on a loaded machine | the SoC side's list starts each conversion 3 CLK after the last DONE (benches/tb/cedar_tb_seq.sv) and decks stop on it; profile of the finish bench at tt (plain ngspice, `rusage all`): 6,559 time points, 1,682 rejected (26%), 4.9 Newton iterations a point; solver options tried (docs/failures.md F11); the ripple bench's runs niced; the configurations run side by side (tools/ci_signoff.sh) | no slot is sized for the slow corner; every run over 10 minutes idle has `minutes` with its reason, and in CI of 9e70e96 every run ended under half its time-out (float 1800 s of 87 minutes, energy 1771 s of 150, cal at slow 1008 s of 52, ripple at slow 2398 s of 90) |
| RV3 | the mux is PMOS alone | transmission-gate legs and precharge (cells/cedar_mux.sch); block benches mux_ron, mux_cap, mux_leak at the three corners | met: Ron of a leg at 1.0 V 126/232/76 ohm at tt/slow/fast (budget 250 at slow); off leg at fast 30.7 nA at its worst bias (first cut 629 nA); F5 did not come back (fast reads -0.43/-0.17/-0.03% at 5/15/20 pF, full run) |
| RV4 | the energy row is not measured | the energy bench as two simulations (tools/cedar_energy.py), the kit-cell replay on KLU; edge generator 8.2 fC an edge, launch shifter 2.9 fC from VHIGH, up-shifter 32.5 fJ a pulse (block benches, tt) | measured in CI; **missed after three attempts**: 89.7 pJ at tt (CI of 9e70e96: VDD 38.4, of it 33.4 in the kit-cell logic; VHIGH 14.2; VLOW 37.1); energy table in the README (signoff/pending, cedar:spec:energy, logic_energy, vlow_energy) |
| RV5 | the comparator can hand a runt to the counters | cells/cedar_dcomp.sch with a mutual-exclusion filter; benches/blocks/dcomp.sp at 0.1-10 ps both ways, three corners, a pulse counted from below 5 % of VLOW (docs/failures.md F14) | no runt at any corner, nor at ss, 70 C, 1.62 V; resolution 2/3/1 ps at tt/slow/fast (slow over the 2 ps budget), tcq 603/931/441 ps; charge and the falling comparator's pulse at reset on signoff/pending (dcomp_budgets) |
| RV6 | readings checked only at the calibration points | the model (next issue); crossings and the mismatch run keep to the same points | open until the model; no constant is fitted to a bench's reading (RANGE_RATIO is the typical ratio, set once) |
| RV7 | over-range, shorted pin and watchdog shown in the logic only | benches/short.sp, row short_pin_err of signoff/cedar.toml | met at every corner: ERR at DONE, code 0 (full run) |
| RV8 | two document folders, repeated bench boilerplate, benches run by editing netlists | one docs/ (docs/second-review.md); the SoC side in benches/cedar_tb.inc; loop.sp a [[bench]] of signoff/cedar.toml | done |
| RV9 | the energy split at the finer step | per-event figures from the block benches (RV4) | launch shifters and up-shifters at or under half of the first cut's charge; VLOW per edge (about 110 fJ) and the logic per count (about 180 fJ) far over their 50 and 92 fJ |
| RV10 | CI time at the finer step | as RV2; `minutes` on the long runs | `bash .ci/run` in a fresh clone of commit 9e70e96 on this idle 8-core machine: 41 minutes (signoff runs 2438 s), within the 45-minute bound, over the 30 aimed at (ci_time on signoff/pending): the ripple row's fifteen runs at reltol 1e-4 (RV11) added about 10 minutes to the 31 of CI of a9892ef. At equal priority they took it to 48 minutes (CI of ffc7213) | within the bound; aim missed, listed |
| RV11 | two ties in one code; the solver's grid flips them | ripple bench (tools/cedar_ripple.py): five one-conversion runs of benches/ripple.sp, clean and at four phases, each at reltol 1e-4, each with its race skew at the 40th cycle | met at every corner: 0 codes of shift; skew moved by at most 0.5/4.2/1.4 ps at tt/slow/fast (CI of 9e70e96). At the default tolerance the same conversions moved by a code with the time grid alone (docs/failures.md F12) |
| RV12 | RANGE_RATIO moved after its row is met | RANGE_RATIO = 3.662, the typical ratio of the full run's ratio bench (542/148), set once in rtl/cedar_pkg.sv and not moved since | set; with this build's edge path the ratio reads 3.669/3.689/3.693 at tt/slow/fast, +0.19/+0.73/+0.84% against it (CI of 9e70e96) |
| RV13 | a layout fault that no locked row sees | rows core_skew_rise and core_skew_fall (signoff/cedar_core.toml: race skew with VCT0 at VLOW within 8 ps, extracted, three corners) and the planted fault tests/faults/ref_wire_longer.patch (the reference's column run on to slice 3's row) | built: the fault fails core_skew_rise (signoff run of signoff/cedar_core.toml, CI of 9e70e96) |
| RV14 | 5 pF reads +2.14% at ff, 70 C, VDD 1.62 V | benches/extra/crossings.toml, `make crossings` | improved: +0.83/+0.02/+0.42% at 5/15/20 pF at that crossing with the design of commit 5694389 (docs/crossings.md); across the crossings the errors move by about a code with no common sign, the size of the solver's error at the default tolerance (F12); the comparator's runts at ss, 70 C, 1.62 V were its bench's single threshold (F14): none with the mended count, resolution 3 ps. Not rerun with the edge path of ffc7213 |
| RV15 | the floating read near its limit | SEL 2 closes the dummy leg beside A's (rtl/cedar_ctrl.sv): DA + DB - DAB - Doff then carries the legs' capacitance in and out equally | met: the float bench at tt reads 10.000 pF, err_pct 0.000% (codes 24, 283, 809, 803, 1070: 809 + 803 - 1070 - 24 = 2 x (283 - 24); `signoff sim signoff/cedar.toml float --corner tt` of commit e935b8b, schematic), against -1.74% in the first cut |
