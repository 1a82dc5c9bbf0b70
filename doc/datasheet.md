# CEDAR datasheet

CEDAR is a discharge-counting capacitance-to-digital converter for the pressure and humidity
sensor nodes of a sub-GHz radio SoC, on SKY130. A sensor node (VCT), precharged to VHIGH and then
isolated, alone supplies a 16-stage inverter chain that races an identical chain on VLOW; three
RS-latch delay comparators and ripple counters turn the race into a 13-bit code,
CODE = 2 DMAIN - (DSUB1 + DSUB2). Two ranges: fine, 2 to 30 pF (one slice on the sensor), and
coarse, 8 to 120 pF (four slices). No op-amp; no node of the race is on the 1.8 V logic rail. The
technique is that of "A 0.7pF-to-10nF Fully Digital Capacitance-to-Digital Converter Using Iterative
Delay-Chain Discharge" (ISSCC 2019, paper 27.6).

Every figure below names the run that made it and says what it comes from: **extracted** (the
converter on transistors with its race core extracted from the layout, capacitance only, and the
schematic leaves around it), **schematic**, or **model** (model/cedar.py on tables from block
benches at the same corner). Corners: tt (27 C, VDD 1.8 V), slow (ss, 0 C, VDD 1.62 V, res and cap
high), fast (ff, 70 C, VDD 1.98 V, res and cap low); VHIGH 1.6 V and VLOW 1.1 V at every corner.

Runs named below, each with the circuits it ran:

- **CI of 89ca099**: `bash .ci/run` in a fresh clone of commit 89ca099 (this machine, 8 cores,
  2026-12-24: `signoff run signoff/cedar.toml` 5,121 s, 451 CPU-minutes). Its circuits came before
  the prescaler (cedar_pscl) and before the coarse range's handover (cedar_hov); rows marked with it
  are that converter's, not this commit's.
- **CI of 32f9253**: the same in a fresh clone of 32f9253 (by hand, 2026-12-25): with the
  prescaler, before the handover.
- **by hand on 4e8e1d9's circuits**: single benches (`signoff sim signoff/cedar.toml BENCH --corner
  C`) on the converter with the handover, as this commit has it, with ngspice's default solver.
- **CI of b75411b**: `bash .ci/run` in a fresh clone of b75411b by hand (this machine, 8 cores,
  nothing else running, 2026-12-26), on the converter as this commit has it (its circuits, layout
  and benches; the later commits change documents only): signoff/cedar.toml SIGNOFF OPEN (the
  rows that fail are on signoff/pending), signoff/cedar_core.toml SIGNOFF PASS.
- **CI of a09c6e1**: a fresh-clone `bash .ci/run` of a09c6e1 by hand (2026-12-26), stopped before
  its end (doc/failures.md F42); its cal, float, finish, finish_off, ratio and bottom benches read
  the same codes as the CI of b75411b.
- `make range-ratio` (K, the OVF thresholds) by hand at tt on 4e8e1d9's circuits; `make sweep` by
  hand on 89ca099's circuits (doc/sweep.md).

The CI of b75411b took 103 minutes (6,207 s). A fresh-clone `bash .ci/run` of 45cc689 by hand
(2026-12-26; its benches' codes and figures the same as the CI of b75411b's, its model fault judged
at tt alone) took 103 minutes (6,151 s), and one of 8abe54a later that day 116 (6,938 s), with the
same figures; all are over the 100 aimed at (signoff/pending, ci_time; doc/failures.md F44).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| CLK | in | VDD | 32 MHz system clock |
| RST_N | in | VDD | asynchronous reset, active low |
| START | in | VDD | a pulse of one or a few CLK, synchronous to CLK, starts a conversion; low again before DONE |
| RANGE | in | VDD | 0: fine, 2-30 pF; 1: coarse, 8-120 pF; latched at START |
| SEL[2:0] | in | VDD | 0 offset (mux open, dummy leg), 1 on-chip 10 pF reference, 2 A with B grounded, 3 B with A grounded, 4 A and B, 5 A alone; 6 and 7 end with ERR. Held from START to DONE |
| CODE[12:0] | out | VDD | the code, valid while DONE is high, zero otherwise; 8191 with OVF |
| DONE | out | VDD | high from the end of a conversion until the next START |
| OVF | out | VDD | with DONE: the sensor is over the range (DMAIN past its threshold) |
| ERR | out | VDD | with DONE: a shorted pin (Finish with DMAIN < 4), no Finish within 512 CLK (missing VHIGH), or SEL 6 or 7 |
| INA, INB | analog | 0 to VHIGH | sensor pins (a grounded sensor on INA or INB; a floating sensor between them) |
| VDD | supply | 1.62-1.98 V | logic, the kit buffers and the up-shifters' outputs |
| VHIGH | supply | 1.6 V | precharge, launch shifters, mux gate drivers; from the SoC, clean |
| VLOW | supply | 1.1 V | reference chain, comparators, edge generator; from the SoC, clean (20 pF of MIM on chip) |
| VSS | supply | 0 V | |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDD ripple (25 MHz square, 1 ns edges) | | | 100 | mVpp |
| VHIGH | | 1.6 | | V |
| VLOW | | 1.1 | | V |
| temperature | 0 | 27 | 70 | C |
| CLK | | 32 | | MHz |
| sensor, fine range | 2 | | 30 | pF |
| sensor, coarse range | 8 | | 120 | pF |

## Parameters

Min, typ and max are the least, the typical-corner and the greatest figure over tt, slow and fast.

| parameter | min | typ | max | unit | conditions | source, run |
|---|---|---|---|---|---|---|
| range, fine | 2 | | 30 | pF | RANGE 0 | specification |
| range, coarse | 8 | | 120 | pF | RANGE 1 | specification |
| codes a pF, fine | 15.4 | 15.5 | 15.7 | 1/pF | (Dref - Doff) / CREF | extracted, cal bench, CI of b75411b |
| codes a pF, coarse | | 15.5 | | 1/pF | (D20 - Doff,coarse) / 20 pF: 353 and 43 at tt (in fine loop cycles since the handover) | extracted, ratio and bottom benches, CI of b75411b |
| offset code Doff, fine | 14 | 14 | 15 | | SEL 0 | extracted, cal bench, CI of b75411b |
| offset code, coarse | | 43 | | | SEL 0, RANGE 1 | extracted, bottom bench, CI of b75411b |
| reference code Dref | 150 | 169 | 191 | | SEL 1; CREF 8.83 (fast), 10.00 (tt), 11.23 (slow) pF | extracted, cal bench, CI of b75411b |
| calibrated error, 5 pF | -0.65 | -0.65 | +0.01 | % | fine, pin A | extracted, cal bench, CI of b75411b |
| calibrated error, 10 pF | | 0 | | % | the reference itself | by construction |
| calibrated error, 15 pF | -0.42 | -0.22 | +0.45 | % | fine | extracted, cal bench, CI of b75411b |
| calibrated error, 20 pF | -0.42 | 0.00 | +0.34 | % | fine | extracted, cal bench, CI of b75411b |
| calibrated error at nine capacitances | | -0.81 to 0.00 | | % | tt only, at the nine capacitances measured: 2, 4, 8, 16, 20 and 30 pF fine, 8, 32 and 120 pF coarse (stitched with K then 3.98931), reltol 1e-4. Between these points, readings a little above the bottom of the fine range fail +-1.5 %: one code is 3.2 % of the reading there (0.065 pF) | extracted, `make sweep` by hand on 89ca099's circuits (doc/sweep.md) |
| reading just above the bottom: 2.09 pF fine (10 ohm) | | +1.87 | | % | codes 14, 169, 47 (offset, reference, reading); row read_fine_2p09, missed | extracted, bottom bench, CI of b75411b |
| the same, coarse: 8.0 pF (20 ohm), 8.15 pF (10 ohm) | | +0.52, +1.04 | | % | codes 168 and 171, coarse offset 43, K 0.99714 | same |
| floating 10 pF, 20 pF from each node to ground | | +1.67 | | % | SEL 2, 3, 4; codes 14, 164, 472, 467, 620 (offset, reference, A, B, AB) | extracted, float bench, CI of b75411b. The float bench runs at ngspice's default tolerance, where the cal deck read up to 7 codes low (doc/failures.md F34): its reference read 164 against the cal bench's 169 at reltol 3e-4 in the same CI, so the figure carries that solver error and is no bias of the circuit |
| ripple shift, 10 pF | 0 | 0 | 0 | % | 100 mVpp 25 MHz square on VDD, two phases; code 169, 171, 169 clean and at both phases (tt, slow, fast) | extracted, ripple bench, CI of b75411b |
| range ratio at 20 pF against its typical value | -0.46 | 0 | 0 | % | typical 324/353 = 0.917847 (RANGE_RATIO); slow 328/359, fast 323/352; at 70 C tt 322/351 (-0.05 %) and slow 322/352 (-0.33 %); reltol 3e-4 | extracted, ratio bench, CI of b75411b |
| slope ratio K | | 0.99714 | | | codes a pF fine over coarse | model, `make range-ratio` at tt by hand on 4e8e1d9's circuits |
| conversion time, 10 pF | 0.78 | 1.16 | 2.03 | us | START to DONE of the reference run | extracted, cal bench, CI of b75411b (stretch row: 1.5 us at slow, missed) |
| energy, 10 pF with its offset run | | 88.04 | | pJ | tt, steady | extracted, energy bench, CI of b75411b (88.0447; the same by hand on 4e8e1d9's circuits; row: 60, missed) |
| of it VDD: front end / logic / into logic pins | | 1.48 / 19.68 / 0.33 | | pJ | | same |
| of it VHIGH / VLOW | | 14.08 / 52.49 | | pJ | | same |
| VCT0 at Finish, 2 pF | 1.018 | 1.035 | 1.048 | V | 2 pF | extracted, finish bench, CI of b75411b |
| VCT0 at Finish, 2 pF, mismatch | 1.019 | | 1.054 | V | 20 samples at tt | extracted, finish bench, CI of b75411b |
| VCT0 at Finish, offset conversion | 0.972 | 1.004 | 1.030 | V | SEL 0; below the 1.0 V floor at fast: failing until the offset conversion's issue is mended (row finish_offset) | extracted, finish_off bench, CI of b75411b |
| 5 pF reading under mismatch | -0.66 | | +2.71 | % | 10 samples at tt; 2 outside +-1.5 % | extracted, `make mismatch-5p` by hand on cdb3b91's circuits (doc/mismatch.md) |
| model against transistors, 10 pF | 0 | 0 | 0 | % | 169, 171, 169 codes; the transistor run at reltol 3e-4 | model and extracted, model bench, CI of b75411b |
| INL, 2-30 pF, 57 points | 0.0035 | 0.0039 | 0.0058 | % FS | expected codes | model, CI of b75411b |
| rms resolution, 10 pF | 0.045 | 0.138 | 0.138 | % | estimate from .noise | model, CI of b75411b |
| logic: routing and antenna violations; slack at slow and fast, 5 % derate | | 0; setup +1.92 ns, hold +0.18 ns | | | 32 MHz CLK, race clocks at 3 ns | stock OpenROAD flow, CI of b75411b |


## Calibration arithmetic (the SoC's firmware)

Each reading takes an offset conversion (SEL 0) and a reference conversion (SEL 1, the on-chip
10 pF `cap_mim_m3_1`) in the same range setting and at the same temperature and supply; CREF is the
reference capacitor's value, trimmed once per part and stored (in the benches: a second reference
capacitor in the same deck, timed on a current step from 1.1 to 1.6 V).

    fine:      C  = CREF (D - Doff) / (Dref - Doff)
    coarse:    C  = CREF K (Dcoarse - Doff,coarse) / (Dref - Doff)      Doff, Dref: fine range
    floating:  Cs = CREF (DA + DB - DAB - Doff) / (2 (Dref - Doff))     SEL 2, 3, 4, fine range

K is the slope ratio of the two ranges (codes a pF fine over codes a pF coarse), from the model's
offset-free, unquantised codes at typical (`make range-ratio`; published in rtl/cedar_pkg.sv as
K_SLOPE and K_SLOPE_Q16): 0.99714, about 1, since a coarse run's code counts fine loop cycles (its
first cycles run four slices and count four each; above the balance point slice 0 runs alone).
RANGE_RATIO in the same package is something else: the typical corner's raw code ratio at 20 pF,
offsets included (324/353 = 0.917847, the ratio bench at tt, reltol 3e-4, by hand on the circuits
of 4e8e1d9), that the range_ratio rows hold the other corners to; it is no stitching constant.

### Worked example (tt)

Offset 14, reference 169, CREF 10.00 pF, a 5 pF sensor on pin A reading 91 (cal bench, CI of
b75411b): C = 10.00 x (91 - 14) / (169 - 14) = 4.97 pF (-0.65 %). A floating sensor read as
DA = 472, DB = 467, DAB = 620 with offset 14 and reference 164 (float bench, the same CI):
Cs = 10.00 x (472 + 467 - 620 - 14) / (2 x 150) = 10.17 pF (+1.67 %, which carries the float
bench's solver error at ngspice's default tolerance and is no bias of the circuit; see the floating
row above). A coarse reading (bottom bench, the same CI: offset 14, reference 169, coarse offset
43, an 8.15 pF sensor reading 171 in the coarse range):
C = 10.00 x 0.99714 x (171 - 43) / (169 - 14) = 8.23 pF (+1.04 %).


## What the flags say

| case | DONE | OVF | ERR | CODE | firmware |
|---|---|---|---|---|---|
| a reading in range | 1 | 0 | 0 | the code | calibrate |
| over range (fine above about 60 pF, coarse above about 180 pF: DMAIN, in fine loop cycles, reaching 496 or 1484, multiples of four since the prescaler counts DMAIN's two low bits, within two loop cycles of the model's loop cycles at 60 and 180 pF at tt, 494 and 1485) | 1 | 1 | 0 | 8191 | read again in the coarse range, or report over range |
| pin shorted to ground (a bench row, short_pin_err: met at every corner, extracted) | 1 | 0 | 1 | what the counters hold | report a shorted sensor; take no code |
| sensor leaking to ground (for instance 20 kOhm: review of the drawn core, RV19) | 1 | 0 | 0 | below Doff | a code below the offset code of the same range is a fault (leaky or shorted sensor): report it, take no reading |
| sensor open (nothing on the pin) | 1 | 0 | 0 | about Doff (within a few codes) | a reading under 1 pF in the fine range (half the range's bottom) is an open sensor |
| VHIGH missing | 1 | 0 | 1 | what the counters hold | no Finish within 512 CLK of RUN (16 us): the watchdog ends the run |
| SEL 6 or 7 | 1 | 0 | 1 | | |

The leaky and open cases carry no flag of their own: the logic cannot tell them from a small
sensor, so the firmware's comparison against its offset code is the check (the datasheet's rule
above; no bench of the project runs an open or a leaky sensor).

## Curves

Made by tools/datasheet_plots.py from the run folder of CI of 89ca099, `make range-ratio`'s tables
and `make sweep`'s codes, all on the circuits of 89ca099, before the prescaler and the coarse
range's handover (the coarse curve then counted loop cycles of four slices; not made again since) (`python3 tools/datasheet_plots.py --run RUN --ratio RATIO --sweep SWEEP`;
generated files, committed with their generator). The code curve's crosses are the sweep's
transistor codes at tt, at reltol 1e-4; its circles, squares and diamonds the cal bench's, at the
default tolerance.

![code against capacitance](plots/code_vs_c.png)
![calibrated error against capacitance](plots/error_vs_c.png)
![INL of the model](plots/inl.png)
![energy by supply](plots/energy.png)
![the drawn race core](cedar_core_layout.png)


## Not met, and why

- Energy, 88.0 pJ against 60 (energy bench, CI of b75411b; its split by hand on 4e8e1d9's circuits): the kit-cell
  logic takes 19.7 pJ, about 13 of it fixed costs (watchdog, clock gates, controller), and VLOW 52.5 pJ,
  nearly all in the drawn core (signoff/pending: energy, logic_fixed, logic_energy, vlow_energy;
  four attempts recorded). The other figures of this sheet come from the runs they name.
- The step: about 15 codes a pF fine on the drawn core, not the 23 the architecture asks
  (step_drawn); one code is about 1.3 % of the 5 pF reading, and 3.1 % of a 2.09 pF reading, which
  reads +1.87 % against +-1.5 % (bottom bench; signoff/pending, read_fine_2p09). Between the nine
  points of `make sweep`, readings a little above the bottom of the fine range fail +-1.5 %.
- The offset conversion (SEL 0) ends with VCT0 at 0.972 V at fast, below the 1.0 V floor (tt
  1.004, slow 1.030 V; finish_off bench, CI of b75411b): with about 1 pF on
  VCT0 a loop cycle takes about 48 mV and Finish lands up to a cycle past its point. Failing until
  the offset conversion's issue is mended (three attempts, doc/failures.md F41; signoff/pending,
  finish_offset).
- The 5 pF reading under mismatch: two of ten samples at tt read +2.09 % and +2.71 % against
  +-1.5 % (doc/mismatch.md; the remedy, a reading as the mean of two conversions started on
  opposite edges, is not built: mismatch_read_5p).
- Conversion time at slow (stretch), 2.03 us against 1.5 (cal bench, CI of b75411b).
- The race's timing noise from .noise is over its budgets (race 2.5 ps at tt against 0.7), though
  the code's rms spread meets the stretch row.
- The drawn comparators remember their last decision (doc/failures.md F28): their flip in a
  conversion sits 13 to 35 ps from a cleared comparator's; the calibration takes it out.
- The low-VHIGH sleep mode follows later (signoff/pending).
- Sign-off time: the CI of 45cc689 took 103 minutes on 8 cores and that of 8abe54a 116, over the 100 aimed at
  (signoff/pending, ci_time; doc/failures.md F43, F44).

