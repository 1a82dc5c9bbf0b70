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
