# CEDAR: a discharge-counting capacitance-to-digital converter on SKY130

CEDAR reads a MEMS capacitive sensor (2-30 pF fine range, 8-120 pF coarse) for the pressure and
humidity nodes of a sub-GHz radio SoC, to 1.5% after calibration, with no op-amp and no node of the
race on the noisy 1.8 V logic rail. The sensor node is precharged to VHIGH and then alone supplies a
16-stage inverter chain that races an identical chain on VLOW; three RS-latch delay comparators and
ripple counters turn the race into a 13-bit code, 2 x DMAIN - (DSUB1 + DSUB2). The technique is
that of "A 0.7pF-to-10nF Fully Digital Capacitance-to-Digital Converter Using Iterative Delay-Chain
Discharge" (ISSCC 2019, paper 27.6).

Every block is transistors (xschem leaves, hand-written SPICE above them) and the logic is
synthesisable SystemVerilog, co-simulated in ngspice. The race core (five slices, three
comparators, the finish delay, the sharpeners) is drawn in Magic Tcl and passes its own sign-off
(DRC, LVS and its finish row on the extracted core); the converter's rows are still judged with the
core's schematic. The behavioural model, the logic's OpenROAD flow and the datasheet come next
(`signoff/pending`).

## Block diagram

```
 SoC: CLK 32 MHz, START, RANGE, SEL[2:0] --> cedar_ctrl (SystemVerilog, VDD) --> CODE[12:0] DONE OVF ERR
        controls (kit buffers) |                        ^ CKM CK1 CK2 FIN
                               v                        | cedar_lsup x4 (VLOW -> VDD)
 VHIGH -PRE- VCT0..3 -legs- INA, INB, cedar_cref 10 pF, dummy                       [cedar_mux]
              | supplies slice k                 +------------ cedar_core -----------------+
 cedar_edgegen (VLOW) -LAUNCH-> cedar_lshi x5 -->| sense slices 0-3 on VCT0-3 -> S0        |
   ^ C-element; a latched FIN (VLOW->VHIGH)      | reference slice on VLOW    -> R         |
   | blocks the next rising launch               | sharpeners, 3 x cedar_dcomp: rise, fall,|
   +---- S0, R, FIN <----------------------------| finish (R + cedar_fdly D)                |
                                                 +-----------------------------------------+
```

## Results

The specification's rows as `bash .ci/run` judged them in a fresh clone of commit 9e70e96 with an
empty HOME (2026-12-23, this machine, 8 cores, no other simulation running): `signoff run
signoff/cedar.toml` ended SIGNOFF OPEN (everything failing is on `signoff/pending`), `signoff run
signoff/cedar_core.toml` SIGNOFF PASS, pytest 56 passed; the two runs took 2438 s, the whole CI
41 minutes (the longest runs: float 1800 s, energy 1771 s, the ripple runs at slow 2398 s, niced). In the first table every analog block is transistors
from its schematic (the core's too, with estimated wire loads: "met on the schematic"), the logic
co-simulated through d_cosim (the energy row: the logic as its kit-cell netlist), at tt (27 C, VDD
1.8 V), slow (ss, 0 C, 1.62 V) and fast (ff, 70 C, 1.98 V) with VHIGH 1.6 V and VLOW 1.1 V. "Worst"
is the figure furthest from its limit; rows with no figure are not built yet. The rows named
"extracted core" by the specification are met here on the schematic core only: on the extracted
core read_5p missed after three attempts (Layout, below; signoff/pending, core_layout).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| floating 10 pF with 20 pF from each node to ground, three conversions | at least -2, at most 2 | -0.38314 | % | tt | -0.38314 | -0.38314 | met on the schematic |
| one 10 pF conversion with its offset conversion, all supplies, logic on kit cells | at most 60 | 89.66 | pJ | tt | 89.66 | 89.66 | missed on the schematic |
| model code against the transistor code at 10 pF | at least -1, at most 1 |  | % |  |  |  | not measured |
| end-point nonlinearity 2 to 30 pF, fine range, share of full scale, on the model | at most 0.25 |  | % |  |  |  | not measured |
| rms resolution at 10 pF, estimated from .noise | at most 0.2 |  | % |  |  |  | not measured (stretch) |
| 15 pF reading after offset and ratio calibration, typical | at least -1.5, at most 1.5 | 0.3861 | % | tt | 0.3861 | 0.3861 | met on the schematic |
| 15 pF reading after offset and ratio calibration, every corner | at least -1.5, at most 1.5 | 0.55862 | % | fast | 0.3861 | 0.55862 | met on the schematic |
| 5 pF reading after offset and ratio calibration, extracted core | at least -1.5, at most 1.5 | 0.3861 | % | tt | 0.020875 | 0.3861 | met on the schematic |
| 20 pF reading after offset and ratio calibration, extracted core | at least -1.5, at most 1.5 | 0.57915 | % | tt | 0.28469 | 0.57915 | met on the schematic |
| 10 pF conversion time, precharge to Finish | at most 1.5 | 1.7812 | us | slow | 1.7812 | 1.7812 | missed on the schematic (stretch) |
| 10 pF code shift under 100 mVpp 25 MHz square ripple with 1 ns edges on VDD, worst phase | at most 0.5 | 0 | % | tt | 0 | 0 | met on the schematic |
| fine-to-coarse code ratio at 20 pF against its typical value | at least -1, at most 1 | 0.84263 | % | fast | 0.18894 | 0.84263 | met on the schematic |
| sensor node when Finish fires: past VLOW, never below 1.0 V | at least 1, at most 1.1 | 1.0746 | V | slow | 1.0472 | 1.0746 | met on the schematic |
| sensor node when Finish fires, 20 mismatch samples at typical | at least 1, at most 1.1 | 1.091 | V | tt sample 5 | 1.0284 | 1.091 | met on the schematic |
| self-checking bench of the logic against its model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routed with no DRC or antenna violation, stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| pin A shorted to ground: the run ends with ERR (1), so no code is taken for a reading | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

The drawn core alone, extracted (capacitance only), in its own loop on the project's shifters
(benches/core.sp, same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| core alone, extracted: sensor node when Finish fires, past VLOW and never below 1.0 V | at least 1, at most 1.1 | 1.0185 | V | fast | 1.0185 | 1.0608 | met |
| race skew, rising edges, slice 0 minus reference with VCT0 at VLOW, extracted | at least -8, at most 8 | -5.91 | ps | slow | -5.91 | 1.779 | met |
| race skew, falling edges, slice 0 minus reference with VCT0 at VLOW, extracted | at least -8, at most 8 | 0.997 | ps | fast | -0.94 | 0.997 | met |

The planted layout fault (tests/faults/ref_wire_longer.patch) failed core_skew_rise, as it must.

Beside the rows (same run, schematic): at typical the offset, reference, 5, 15 and 20 pF conversions
read 24, 283, 154, 414 and 545 codes (25.9 codes a pF; 26.5 at slow and 24.8 at fast, each over its
corner's measured CREF); the 20 pF ratio reads 543 fine against 148 coarse (3.669; 3.689 at slow,
3.693 at fast, against RANGE_RATIO 3.662). The ripple bench read the same code clean and at all four
phases at every corner (288, 298, 277 at tt, slow, fast), the race skew at the 40th cycle moving by
at most 0.5, 4.2 and 1.4 ps. The floating read gives 9.962 pF for 10 pF.

### Energy at typical, one 10 pF conversion with its offset conversion

By supply, measured (energy bench of the same run, CI of 9e70e96: the front end with the co-simulated logic, then the
logic as kit cells replaying its inputs on the KLU solver; schematic):

| supply | pJ | what draws it |
|---|---|---|
| VDD, front end | 4.07 | kit buffers on the controls, four up-shifters |
| VDD, logic | 33.41 | cedar_ctrl as kit cells (counters, controller, outputs into their loads) |
| VDD, up-shifters into the logic's pins | 0.87 | the charge into CKM, CK1, CK2 and FIN pins |
| VHIGH | 14.22 | precharge, the five launch shifters, the mux's gate drivers |
| VLOW | 37.09 | reference slice, sharpeners, three comparators, edge generator, down-shifters |
| **all** | **89.66** | against the row's 60; cold start of the front end alone 74.4 |

By block, estimated from the block benches' charge an event (signoff sim, tt, schematic) times the
run's loop cycles (about 330 edges): VLOW about 23 pJ in the three comparators (about 21 fC an edge
each, benches/blocks/dcomp.sp), 3.0 pJ in the edge generator and its launch node (8.2 fC an edge,
benches/blocks/edgegen.sp), about 6.6 pJ in the reference slice and the rest in the sharpeners and
wires; VHIGH about 9.2 pJ to recharge the 10 pF sensor and its node, 3.0 pJ in the two working
launch shifters (2.9 fC an edge each, benches/blocks/lshi.sp) and about 1 pJ in the mux's gate
drivers. The logic's 33.4 pJ is about 180 fJ a count, twice the architecture's 92 fJ. Three
attempts have not reached 60 pJ (signoff/pending, cedar:spec:energy).

## How it works

1. **Precharge** (6 CLK fine, 16 coarse): PRE ties VHIGH (1.6 V) to each slice supply VCTk, and the
   mux closes the legs that SEL asks for (offset: the dummy leg; reference: the on-chip 10 pF; A, B,
   A and B, A alone). HOLD (1 CLK) opens PRE: the sensor and VCT0 float at VHIGH.
2. **Race** (RUN, CLK gated off): the edge generator launches an edge into slice 0 (on VCT0) and the
   reference slice (on VLOW) through identical VLOW-to-VHIGH shifters. Every edge draws a charge
   Q(V) from the sensor node alone, so VCT falls by Q/C an edge. Once both outputs have switched, a
   C-element launches the next edge. CKM counts loop cycles (DMAIN); the rising and falling
   comparators count the comparisons that the reference won (DSUB1, DSUB2). Above the balance
   point every cycle adds 2 to the code; below it, 0; near it, noisy decisions average out.
3. **Finish**: a third comparator sees the reference delayed by D (cedar_fdly) still lead slice 0
   once VCT is about 40 mV below the balance point. Its first pulse is latched in the edge
   generator, which then withholds only the next rising launch: every run ends on a whole cycle.
4. **Done**: FIN (or an overflow, or the 512-CLK watchdog on ungated CLK) reopens the clock gate;
   the controller computes CODE = 2 DMAIN - (DSUB1 + DSUB2), clamped at 0 and saturating at 8191,
   and raises DONE with OVF or ERR where due.

The SoC calibrates (datasheet arithmetic):

    C  = CREF * (D - Doff) / (Dref - Doff)
    Cs = CREF * (DA + DB - DAB - Doff) / (2 * (Dref - Doff))      floating sensor, SEL 2, 3, 4

CREF is the reference capacitor's value, trimmed once per part. RANGE_RATIO (rtl/cedar_pkg.sv,
3.662) is the typical fine-to-coarse code ratio at 20 pF that the range_ratio row holds the corners
to; the slope K that stitches coarse readings to the fine calibration comes with the model (next
issue).

## Design notes

- **The step.** Every stage of a slice, and the sharpener's first inverter that a slice output
  drives, is the kit's smallest device pair (PMOS and LVT NMOS 0.42/0.15), and no wire estimate sits
  on a slice output: the charge an edge is the stages' own. The cal bench then reads 25.9 codes a pF
  at tt, 26.5 at slow and 24.8 at fast ((Dref - Doff) over that corner's measured CREF; CI of
  8423ede, schematic), against the architecture's at least 23 (one code is 0.39% of the 10 pF code
  at tt); in the coarse range 20 pF reads 140-151 codes (0.66-0.71% a code). The step is up
  to 2.5 codes a pF finer than the 24 that the energy budget assumes (about 1.6 pJ each). The drawn
  slice is coarser (Layout).
- **The SoC side.** Converter benches share benches/cedar_tb.inc: clock, reset, kit buffers, the
  logic through d_cosim, and the firmware's list of conversions (benches/tb/cedar_tb_seq.sv), which
  starts each conversion 3 CLK after the last DONE and ends the transient after the last one.
- **Edge path.** The edge generator is one static C-element stage (launch = NOT C(s, r), LVT
  PMOS pull-ups, a static stop header) that takes 8.2 fC an edge with its launch node; each launch
  shifter is a NAND of the launch and the enable on VHIGH with high-Vt PMOS (VHIGH - VLOW is 0.5 V,
  so a high-Vt PMOS with VLOW on its gate stays off) then a slice-stage inverter, 2.9 fC an edge
  from VHIGH; each up-shifter's output is one side of its pair, 32.5 fJ a pulse (block benches,
  tt, schematic, helper/edge-energy's runs).
- **Ripple bench.** At ngspice's default tolerance a 10 pF conversion moves by about a code with its
  time grid alone, so the ripple row's clean and rippled conversions run at reltol 1e-4, five
  one-conversion runs side by side (tools/cedar_ripple.py); the ripple's phase is set by its
  source's delay, and each run prints the race skew at its 40th cycle beside its code.
- **Mux.** Transmission-gate legs (standard-Vt PMOS 144/0.17 in 8 fingers, LVT NMOS 10/0.5) and
  precharge, gates driven 0-VHIGH by VHIGH inverters; Ron of a leg at 1.0 V is 126/232/76 ohm at
  tt/slow/fast (block bench mux_ron, schematic). At 1.0 V the NMOS halves carry under 1% of a leg's
  current (1 V of body bias): the PMOS sets Ron.
- **Floating read.** SEL 2 closes the dummy leg beside A's, so DA + DB - DAB - Doff carries the
  legs' capacitance in and out equally (review of the first cut, RV15).

## Layout

![The drawn race core](docs/cedar_core_layout.png)

layout/cedar_core.tcl draws the core with the kit's device generators: five slices as twin strips,
stage over stage (dummy, reference, slice 0, slices 1-3, dummy), each continuing into its sharpeners
and, for the reference, the finish delay; under them the three comparators in one row, one
orientation, each symmetric about its axis with dummies at its ends. Between them a channel of
metal-3 tracks in which each race net lies beside its own inverted copy and the other race net
(rst and rd kept a free track away); rs, which reaches one comparator and the finish delay where
s0s reaches two comparators, gets a dummy column and track of the same kind into the finish
comparator (s0s 16.95 fF, rs 17.48 fF, extracted at tt). `signoff run signoff/cedar_core.toml`: DRC 0 errors (KLayout and Magic), LVS match,
core_finish and the race skew with VCT0 at VLOW (rows core_skew_rise, core_skew_fall, at most 8 ps
either way) on the extracted core at tt, slow and fast; the planted layout fault (the reference's
column run on to slice 3's row) fails the skew row. Figures in Results above.

Not met: the converter's rows on the extracted core. Three attempts, by hand (signoff/pending,
core_layout; docs/failures.md): the best, the cal bench on the extracted core with this build's
circuits, read 5 pF at -1.96% at tt (+0.01% at slow, +0.76% at fast) against +-1.5%. Each drawn
stage node carries about 1.0 fF of wiring, so a slice draws about 35 fC an edge and the fine range
reads about 15 codes a pF, not 26; one code is then 1.3% of the 5 pF reading (step_drawn: a wider
stage pitch and a stage in local interconnect only did not bring it under 0.7 fF a node).
signoff/cedar.toml judges the schematic core with its estimated wire loads.

## Signal interface

| pin | dir | level | what |
|---|---|---|---|
| CLK | in | VDD | 32 MHz |
| RST_N | in | VDD | asynchronous reset, active low |
| START | in | VDD | a pulse of one or a few CLK starts a conversion |
| RANGE | in | VDD | 0 fine (2-30 pF), 1 coarse (8-120 pF); latched at START |
| SEL[2:0] | in | VDD | 0 offset, 1 reference, 2 A with B grounded, 3 B with A grounded, 4 A and B, 5 A alone; 6, 7 give ERR. Held by the SoC from START to DONE |
| CODE[12:0] | out | VDD | valid while DONE; 8191 on OVF |
| DONE, OVF, ERR | out | VDD | end of conversion; over range (DMAIN past 836 fine, about 60 pF, or 631 coarse, about 180 pF, from the typical run); shorted pin (FIN with DMAIN < 4), missing VHIGH (watchdog) or bad SEL |
| INA, INB | analog | 0-1.6 V | sensor pins |
| VDD, VHIGH, VLOW, VSS | supply | 1.62-1.98, 1.6, 1.1, 0 V | logic; precharge and launch; race |

## Files

| path | what |
|---|---|
| cells/*.sch | the xschem leaves: cedar_chain, cedar_lshi, cedar_dcomp, cedar_fdly, cedar_edgegen, cedar_lsup, cedar_lsdn, cedar_mux, cedar_cref (each device with the reason for its size) |
| spice/cedar_core.spice, spice/cedar_afe.spice | the hand-written levels above: the race core, and everything analog with a kit buffer on every control |
| layout/cedar_core.tcl | the drawn race core: one Magic script on the kit's device generators (`make layout` writes build/layout/cedar_core.gds and the LVS netlist, spice/cedar_core.spice with its leaves); picture in docs/cedar_core_layout.png (`make layout-png`) |
| benches/core.sp | the core alone in its own loop on the project's shifters: VCT0 when Finish fires (row core_finish) and the race skew with VCT0 at VLOW |
| rtl/ | cedar_ctrl (states, ripple counters, watchdog, clock gating), its package, the d_cosim wrapper, the Yosys script |
| benches/*.sp | converter benches: cal, finish, ripple (the body of the ripple bench's runs), ratio, float, short (a shorted pin), energy_afe and energy_logic (the energy bench's two simulations), demo |
| benches/cedar_tb.inc, benches/tb/ | the SoC side that every converter bench shares (clock, reset, kit buffers, the co-simulated logic) and the firmware's list of conversions, each started 3 CLK after the last DONE (bench code, SystemVerilog, built by `make` into one d_cosim library with the logic) |
| benches/blocks/*.sp | block benches, each a [[bench]] of signoff/cedar.toml that no row reads (`signoff sim signoff/cedar.toml mux_ron --corner slow`): slice 0's supply droop in both ranges, mux Ron, leg capacitance and leakage, shifters, edge generator, finish delay, comparator, the loop, reference capacitor; logic_cosim.sp and logic_gl.sp (`make logic-smoke`, `make logic-gl-sim`) |
| benches/extra/ | configurations outside CI: the crossings (`make crossings`) and the 5 pF reading over mismatch samples (`make mismatch-5p`) |
| tools/cedar_post.py | turns a bench's table into its figures (codes, calibration, errors); tests in tests/test_post.py |
| tools/cedar_energy.py | the energy bench: runs its two simulations and sums the supplies; tests in tests/test_energy.py |
| tools/cedar_ripple.py | the ripple bench: five one-conversion runs of benches/ripple.sp side by side (clean, four phases) at reltol 1e-4; tests in tests/test_ripple.py |
| tools/gl2spice.py | writes the kit-cell SPICE netlist of the synthesised logic (generated into build/, not committed) |
| tools/ci_signoff.sh | `signoff run` on every configuration in signoff/, with each run's wall time |
| tests/logic/ | the logic's self-checking Verilator bench and Icarus reset test (`logic` bench) |
| tests/faults/*.patch | planted faults: deliberate test bugs that signoff applies to a copy |
| signoff/ | cedar.toml (the project's part), cedar.limits.toml (the lock's copy), pending (what is not met or not built); cedar_core.toml with cedar_core.limits.toml (the lock's copy), the drawn core's own sign-off (DRC, LVS, its row on the extracted core) |
| docs/review.md, docs/second-review.md | the design reviews' findings (DR1-DR11, RV1-RV15; the second review's cases) and how this build answers them |
| docs/failures.md | each design failure met, with cause and fix |
| docs/mismatch.md, docs/crossings.md | the figures of `make mismatch-5p` and `make crossings`, with the run that made them |

## Commands

Set up a fresh machine and run the main job (a 10 pF sensor converted at typical, with its offset
and reference runs, printing the codes and the calibrated reading):

    bash .ci/setup && make demo

Set up a fresh machine and pass the tests (what CI runs: build, signoff run, pytest):

    bash .ci/run

`signoff` (installed on the machine; `signoff help`) is the sign-off this project needs: `make test`
runs `signoff run` whole on every configuration in signoff/ (tools/ci_signoff.sh). Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything failing is on `signoff/pending`. While designing,
one bench at one corner: `signoff sim signoff/cedar.toml BENCH --corner tt` (add `--samples 0` to
the finish bench, which otherwise runs its 20 mismatch samples too). Outside CI: `make crossings`
and `make mismatch-5p`.
