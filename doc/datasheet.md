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

Runs named below: **CI of 89ca099** is `bash .ci/run` in a fresh clone of commit 89ca099 (this
machine, 8 cores, 2026-12-24: `signoff run signoff/cedar.toml` 5,121 s, 451 CPU-minutes; a
`make sweep` ran beside it for its first half hour). The circuits, layout and cal deck are the same
as this datasheet's commit, which changes documents only. The model's figures are the model bench's
in that run (tools/cedar_model.py: tables from the extracted race at each corner); K and the OVF
thresholds are `make range-ratio`'s at tt, by hand on commit 74e3c15 (the same circuits); the
readings across both ranges are `make sweep`'s at tt, by hand on commit 89ca099 (doc/sweep.md).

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
| codes a pF, fine | 15.2 | 15.2 | 15.4 | 1/pF | (Dref - Doff) / CREF | extracted, cal bench, CI of 89ca099 |
| codes a pF, coarse | | 3.88 | | 1/pF | (D120 - D32) / 88 pF | extracted, `make sweep` at tt by hand (doc/sweep.md; the model's fine / K: 3.8) |
| offset code Doff, fine | 14 | 14 | 14 | | SEL 0 | extracted, cal bench, CI of 89ca099 |
| offset code, coarse | | 11 | | | SEL 0, RANGE 1 | model, `make range-ratio` |
| reference code Dref | 150 | 166 | 185 | | SEL 1; CREF 8.83 (fast), 10.00 (tt), 11.23 (slow) pF | extracted, cal bench, CI of 89ca099 |
| calibrated error, 5 pF | -1.28 | | +1.18 | % | fine, pin A | extracted, cal bench, CI of 89ca099 |
| calibrated error, 10 pF | | 0 | | % | the reference itself | by construction |
| calibrated error, 15 pF | -0.42 | 0.00 | +0.30 | % | fine | extracted, cal bench, CI of 89ca099 |
| calibrated error, 20 pF | -1.28 | | +0.85 | % | fine | extracted, cal bench, CI of 89ca099 |
| calibrated error, 30 pF | +0.23 | +0.43 | +0.94 | % | fine, CREF as measured at the corner | model, CI of 89ca099 |
| calibrated error, 2-30 pF fine and 8-120 pF coarse | | -0.81 to 0.00 | | % | tt only, over nine points (30 pF -0.22), coarse stitched with K, reltol 1e-4 | extracted, `make sweep` by hand on 89ca099 (doc/sweep.md) |
| floating 10 pF, 20 pF from each node to ground | | -1.32 | | % | SEL 2, 3, 4 | extracted, float bench, CI of 89ca099 |
| ripple shift, 10 pF | 0 | 0 | 0 | % | 100 mVpp 25 MHz square on VDD, two phases | extracted, ripple bench, CI of 89ca099 |
| range ratio at 20 pF against RANGE_RATIO 3.655 | -0.71 | -0.71 | +0.52 | % | 323/89 (tt), 327/89 (slow), 323/88 (fast); reltol 1e-4 | extracted, ratio bench, CI of 89ca099 |
| slope ratio K | | 3.989 | | | codes a pF fine over coarse | model, `make range-ratio` at tt |
| conversion time, 10 pF | 0.78 | 1.16 | 2.06 | us | START to DONE of the reference run | extracted, cal bench, CI of 89ca099 (stretch row: 1.5 us at slow, missed) |
| energy, 10 pF with its offset run | | 86.47 | | pJ | tt, steady | extracted, energy bench by hand on 893c6c9 (row: 60, missed) |
| of it VDD: front end / logic / into logic pins | | 1.44 / 19.30 / 0.33 | | pJ | | same |
| of it VHIGH / VLOW | | 14.04 / 51.37 | | pJ | | same |
| energy, cold start (front end alone) | | 85.80 | | pJ | sensor from 0 V | same |
| VCT0 at Finish | 1.002 | 1.036 | 1.048 | V | 2 pF | extracted, finish bench, CI of 89ca099 |
| VCT0 at Finish, mismatch | 1.018 | | 1.055 | V | 20 samples at tt | extracted, finish bench, CI of 89ca099 |
| 5 pF reading under mismatch | -0.66 | | +2.71 | % | 10 samples at tt; 2 outside +-1.5 % | extracted, `make mismatch-5p` by hand on cdb3b91's circuits (doc/mismatch.md) |
| model against transistors, 10 pF | 0 | 0 | 0 | % | 169, 171, 169 codes | model and extracted, model bench, CI of 89ca099 |
| INL, 2-30 pF, 57 points | 0.0036 | 0.0043 | 0.0059 | % FS | expected codes | model, CI of 89ca099 |
| rms resolution, 10 pF | 0.054 | 0.159 | 0.159 | % | estimate from .noise (race 1.4-5.4 ps, comparator 0.7-1.8 ps rms a comparison) | model, CI of 89ca099 |
| logic: routing and antenna violations; slack at slow and fast, 5 % derate | | 0; setup +1.83 ns, hold +0.18 ns | | | 32 MHz CLK, race clocks at 3 ns | stock OpenROAD flow, CI of 89ca099 |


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
K_SLOPE and K_SLOPE_Q16). RANGE_RATIO in the same package is something else: the typical raw code
ratio at 20 pF, offsets included, that the range_ratio row holds the corners to; it is no
stitching constant.

### Worked example (tt, CI of 89ca099 codes)

Offset 14, reference 166, CREF 10.00 pF, a sensor on pin A reading 90:
C = 10.00 x (90 - 14) / (166 - 14) = 5.00 pF. A floating sensor read as DA = 473, DB = 470,
DAB = 629 (float bench, CI of 89ca099): Cs = 10.00 x (473 + 470 - 629 - 14) / (2 x 152) = 9.87 pF
(-1.3 %). A coarse reading (`make sweep` at tt, reltol 1e-4, doc/sweep.md: offset 14, reference
169, coarse offset 11, a 32 pF sensor reading 135 in the coarse range):
C = 10.00 x 3.989 x (135 - 11) / (169 - 14) = 31.9 pF (-0.27 %).


## What the flags say

| case | DONE | OVF | ERR | CODE | firmware |
|---|---|---|---|---|---|
| a reading in range | 1 | 0 | 0 | the code | calibrate |
| over range (fine above about 60 pF, coarse above about 180 pF: DMAIN reaching 496 or 372, multiples of four since the prescaler counts DMAIN's two low bits, within a loop cycle of the model's loop cycles at 60 and 180 pF at tt, 495 and 372) | 1 | 1 | 0 | 8191 | read again in the coarse range, or report over range |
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
and `make sweep`'s codes (`python3 tools/datasheet_plots.py --run RUN --ratio RATIO --sweep SWEEP`;
generated files, committed with their generator). The code curve's crosses are the sweep's
transistor codes at tt, at reltol 1e-4; its circles, squares and diamonds the cal bench's, at the
default tolerance.

![code against capacitance](plots/code_vs_c.png)
![calibrated error against capacitance](plots/error_vs_c.png)
![INL of the model](plots/inl.png)
![energy by supply](plots/energy.png)
![the drawn race core](cedar_core_layout.png)


## Not met, and why

- Energy, 86.5 pJ against 60 (energy bench by hand on 893c6c9, with the prescaler): the kit-cell
  logic takes 19.3 pJ, 13 of it fixed costs (watchdog, clock gates, controller), and VLOW 51.4 pJ,
  nearly all in the drawn core (signoff/pending: energy, logic_fixed, logic_energy, vlow_energy;
  four attempts recorded). The other figures of this sheet come from the runs they name.
- The step: about 15 codes a pF fine on the drawn core, not the 23 the architecture asks
  (step_drawn); one code is about 1.3 % of the 5 pF reading.
- The 5 pF reading under mismatch: two of ten samples at tt read +2.09 % and +2.71 % against
  +-1.5 % (doc/mismatch.md; the remedy, a reading as the mean of two conversions started on
  opposite edges, is not built: mismatch_read_5p).
- Conversion time at slow (stretch), 2.06 us against 1.5.
- The race's timing noise from .noise is over its budgets (race 2.5 ps at tt against 0.7), though
  the code's rms spread meets the stretch row.
- The drawn comparators remember their last decision (doc/failures.md F28): their flip in a
  conversion sits 13 to 35 ps from a cleared comparator's; the calibration takes it out.
- The low-VHIGH sleep mode follows later (signoff/pending).

