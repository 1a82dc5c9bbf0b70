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
(DRC, LVS and its rows on the extracted core), and every converter row is judged with that core
extracted from its layout (capacitance only) and the schematic leaves around it. A behavioural
model (model/cedar.py) takes its tables from block benches of the same extracted race at each
corner and is held to the transistor code at 10 pF; the logic goes through the kit's stock
OpenROAD flow (flow/run.sh); the datasheet is doc/datasheet.md.

## Block diagram

```
 SoC: CLK 32 MHz, START, RANGE, SEL[2:0] --> cedar_ctrl (SystemVerilog, VDD) --> CODE[12:0] DONE OVF ERR
        controls (kit buffers) |                        ^ CKM CK1 CK2 FIN P0 P1
                               v                        | cedar_lsup x6 (VLOW -> VDD)
                                                        | cedar_pscl on LAUNCH (/4: P0 P1, carry)
                                                        | cedar_hov: CKM = carry, or each 4x cycle
 VHIGH -PRE- VCT0..3 -legs- INA, INB, cedar_cref 10 pF, dummy                       [cedar_mux]
              | supplies slice k                 +------------ cedar_core -----------------+
 cedar_edgegen (VLOW) -LAUNCH-> cedar_lshi x5 -->| sense slices 0-3 on VCT0-3 -> S0        |
   ^ C-element; a latched FIN (VLOW->VHIGH)      | reference slice on VLOW    -> R         |
   | blocks the next rising launch               | sharpeners, 3 x cedar_dcomp: rise, fall,|
   +---- S0, R, FIN <----------------------------| finish (R + cedar_fdly D)                |
   slices 1-3's launch (en4) <-- cedar_hov <-----+-----------------------------------------+
     coarse: S0, R gated -> S0 + 3 x cedar_fdly (D_h) vs R -> 4th cedar_dcomp -> handover
```

## Results

### The last whole CI: 45cc689

`bash .ci/run` in a fresh clone of commit 45cc689 with an empty HOME and CI=true (2026-12-26, this
machine, 8 cores, nothing else running; by hand): `signoff run signoff/cedar.toml -j 8` SIGNOFF
OPEN in 6,122 s and 36,560 CPU-s (the spec check 4,952 s, the faults 1,168 s; every row that fails
is on signoff/pending), `signoff run signoff/cedar_core.toml -j 2` beside those faults SIGNOFF PASS
in 621 s and 1,097 CPU-s; 628 CPU-minutes in all; pytest 136 passed; `.ci/run` exit 0 in 6,151 s
(103 minutes, over the 100 aimed at: signoff/pending, ci_time; doc/failures.md F44). Only SIGNOFF
PASS is signed off: the converter's configuration is OPEN on three rows of signoff/pending. Every
figure below is the same as in the CI of b75411b; the commits after 45cc689 change documents,
comments and time limits only (signoff/pending, ci_time). A fresh-clone `bash .ci/run` of 8abe54a
(by hand, the same machine later that day, nothing else running) read the same tables and took
6,938 s (116 minutes; spec check 5,471 s, faults 1,426 s; 683 CPU-minutes).

In the first table every converter row runs on the race core extracted from its layout
(capacitance only, Magic, as signoff/cedar_core.toml signs it off) with the schematic leaves around
it (xschem, with the estimated wires of the level above the core) and the logic co-simulated
through d_cosim (the energy row: the logic as its kit-cell netlist), at tt (27 C, VDD 1.8 V), slow
(ss, 0 C, 1.62 V) and fast (ff, 70 C, 1.98 V) with VHIGH 1.6 V and VLOW 1.1 V; range_ratio_hot at
70 C with typical (1.8 V) and slow (1.62 V, res and cap high) transistors. "Worst" is the figure
furthest from its limit. (signoff's own table writes "on the schematic" for every row of a
configuration of kind models; each run folder's cells.spice opens with "cedar_core, extracted by
Magic".)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status (view) |
|---|---|---|---|---|---|---|---|
| floating 10 pF with 20 pF from each node to ground, three conversions | at least -2, at most 2 | 1.6667 | % | tt | 1.6667 | 1.6667 | met (extracted core) |
| one 10 pF conversion with its offset conversion, all supplies, logic on kit cells | at most 60 | 88.045 | pJ | tt | 88.045 | 88.045 | missed (extracted core), pending (energy) |
| model code against the transistor code at 10 pF | at least -1, at most 1 | 0 | % | tt | 0 | 0 | met (model; extracted core) |
| end-point nonlinearity 2 to 30 pF, fine range, share of full scale, on the model | at most 0.25 | 0.0058138 | % | slow | 0.0035128 | 0.0058138 | met (model) |
| rms resolution at 10 pF, estimated from .noise | at most 0.2 | 0.13835 | % | tt | 0.044766 | 0.13835 | met (model, estimate from .noise; stretch) |
| 15 pF reading after offset and ratio calibration, typical | at least -1.5, at most 1.5 | -0.21505 | % | tt | -0.21505 | -0.21505 | met (extracted core) |
| 15 pF reading after offset and ratio calibration, every corner | at least -1.5, at most 1.5 | 0.44791 | % | fast | -0.41792 | 0.44791 | met (extracted core) |
| 5 pF reading after offset and ratio calibration, extracted core | at least -1.5, at most 1.5 | -0.64516 | % | tt | -0.64516 | 0.014944 | met (extracted core) |
| 20 pF reading after offset and ratio calibration, extracted core | at least -1.5, at most 1.5 | -0.41792 | % | slow | -0.41792 | 0.33967 | met (extracted core) |
| 10 pF conversion time, precharge to Finish | at most 1.5 | 2.0312 | us | slow | 2.0312 | 2.0312 | missed (extracted core; stretch) |
| 10 pF code shift under 100 mVpp 25 MHz square ripple with 1 ns edges on VDD, worst phase | at most 0.5 | 0 | % | tt | 0 | 0 | met (extracted core) |
| fine-to-coarse code ratio at 20 pF against its typical value | at least -1, at most 1 | -0.45737 | % | slow | -0.45737 | 2.7778e-06 | met (extracted core) |
| sensor node when Finish fires: past VLOW, never below 1.0 V | at least 1, at most 1.1 | 1.0176 | V | fast | 1.0176 | 1.0477 | met (extracted core) |
| sensor node when Finish fires, 20 mismatch samples at typical | at least 1, at most 1.1 | 1.0193 | V | tt sample 16 | 1.0193 | 1.0539 | met (extracted core) |
| self-checking bench of the logic against its model | at most 0 | 0 |  | tt | 0 | 0 | met (RTL) |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met (RTL) |
| routed with no DRC or antenna violation, stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met (stock flow) |
| worst setup slack at slow and fast corners with a 5% derate | at least 0 | 1.9216 | ns | tt | 1.9216 | 1.9216 | met (stock flow) |
| worst hold slack at slow and fast corners with a 5% derate | at least 0 | 0.1813 | ns | tt | 0.1813 | 0.1813 | met (stock flow) |
| model code against the transistor code at 10 pF, typical | at least -1, at most 1 | 0 | % | tt | 0 | 0 | met (model; extracted core) |
| 2.09 pF on pin A behind 10 ohm, fine range, reading after offset and ratio calibration (just above the bottom of the range) | at least -1.5, at most 1.5 | 1.8676 | % | tt | 1.8676 | 1.8676 | missed (extracted core), pending: out of reach (read_fine_2p09, step_drawn) |
| 8.0 pF on pin A behind 20 ohm, coarse range stitched with K, reading after offset and ratio calibration (the bottom of the range) | at least -1.5, at most 1.5 | 0.51814 | % | tt | 0.51814 | 0.51814 | met (extracted core) |
| 8.15 pF on pin A behind 10 ohm, coarse range stitched with K, reading after offset and ratio calibration (just above the bottom of the range) | at least -1.5, at most 1.5 | 1.0361 | % | tt | 1.0361 | 1.0361 | met (extracted core) |
| fine-to-coarse code ratio at 20 pF against its typical value, at 70 C with typical and slow transistors | at least -1, at most 1 | -0.33494 | % | slow temp=70 | -0.33494 | -0.050998 | met (extracted core) |
| pin A shorted to ground: the run ends with ERR (1), so no code is taken for a reading | at least 1 | 1 |  | tt | 1 | 1 | met (extracted core) |
| coarse range: slice supplies that follow a 100 mV step of pin A (each slice on its own leg: all four) | at least 4 | 4 |  | tt | 4 | 4 | met (extracted core) |
| sensor node when Finish fires in the offset conversion (SEL 0: the least capacitance on VCT0, the largest step an edge) | at least 1, at most 1.1 | 0.97185 | V | fast | 0.97185 | 1.0297 | missed at fast (extracted core), pending (finish_offset) |

The drawn core alone, extracted (capacitance only), in its own loop on the project's shifters
(benches/core.sp, same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status (view) |
|---|---|---|---|---|---|---|---|
| core alone, extracted: sensor node when Finish fires, past VLOW and never below 1.0 V | at least 1, at most 1.1 | 1.0177 | V | fast | 1.0177 | 1.0518 | met (extracted core) |
| race skew, rising edges, slice 0 minus reference with VCT0 at VLOW, extracted | at least -8, at most 8 | -5.48 | ps | slow | -5.48 | 1.756 | met (extracted core) |
| race skew, falling edges, slice 0 minus reference with VCT0 at VLOW, extracted | at least -8, at most 8 | 1.053 | ps | fast | -1 | 1.053 | met (extracted core) |

Planted faults (each a patch to a copy, same run): every one failed its row. In signoff/cedar.toml
the model's circuit slip tests/faults/pre_pmos_default_size.patch (the precharge PMOS at the
schematic symbol's default size) failed model_agree_tt, the model's agreement at tt, where the fault
is judged (+5.6 %: transistor code 160 against the model's 169), the layout slip
tests/faults/finish_inputs_swapped.patch failed finish (1.584-1.591 V at the three corners), the
circuit slip tests/faults/mux_leg3_on_vct2.patch failed coarse_legs (3 slice supplies follow pin
A, not 4, at every corner) and the logic slip tests/faults/counters_not_cleared.patch failed
logic_bench (27,055 failures). In signoff/cedar_core.toml the layout slip
tests/faults/ref_wire_longer.patch failed core_skew_rise, and did so by a measure that found
nothing: at tt the falling-edge times of benches/core.sp's second copy were not reached, so that
run gave no figure, which signoff counts as a failed item.

Beside the rows (same run, extracted core): the cal bench (reltol 3e-4, KLU) read the offset,
reference, 5, 15 and 20 pF conversions as 14, 169, 91, 246 and 324 codes at tt (15.5 codes a pF),
15, 191, 93, 249 and 327 at slow and 14, 150, 91, 246 and 323 at fast (CREF measured in the deck:
11.23 and 8.83 pF; 15.7 and 15.4 codes a pF); one code is about 1.3 % of the 5 pF reading. The
ratio bench read 324/353 at tt (0.917847 = RANGE_RATIO), 328/359 at slow, 323/352 at fast, and at
70 C 322/351 (typical transistors) and 322/352 (slow). The ripple bench read 169, 171 and 169 clean
and at both phases at tt, slow and fast, the race skew at the 40th race cycle moving by at most
2.8, 11 and 0.9 ps. The model bench read the transistor 10 pF code as
the model's at every corner (169, 171, 169), its conversion now at reltol 3e-4. The finish bench
counted 26 loop cycles at every corner (DSUB1/DSUB2 4/4, 3/4, 4/4), the offset conversion 9 (2/2);
the floating read's codes are 14, 164, 472, 467 and 620; the bottom bench read offset 14, reference
169, 2.09 pF 47, coarse offset 43, 8.0 pF 168 and 8.15 pF 171 (K 0.99714). The coarse legs bench
read all four slice supplies following pin A at every corner (signoff/pending, mux_rc, for their
time constant).

The last whole CI before the coarse range's handover, of 32f9253 (2026-12-25, by hand, with two
replays and an energy bench beside it for part of the time): SIGNOFF OPEN in 4,648 s, cedar_core
SIGNOFF PASS in 357 s, 428 CPU-minutes, exit 0 in 84 minutes.

### Energy at typical, one 10 pF conversion with its offset conversion

By supply and by block, measured by the energy bench at tt on the extracted core (the front end
with the co-simulated logic, then the logic as kit cells replaying its inputs), each block's share
from a zero-volt probe on its supply branch in the bench's own probed copies of the level above
and of the kit-cell logic, written into its run folder (tools/cedar_energy.py; the other benches
include no probe: review ER5). Baseline: before any lever of the second energy design, by hand on
680fb5b (`signoff sim signoff/cedar.toml energy --corner tt`); E1: with counting at VLOW (E1), by
hand on 893c6c9; with the handover: the coarse range's handover built in (it idles in this fine
run), by hand on 4e8e1d9's circuits, the converter as this commit has it, and the same figures
in the CI of b75411b. The blocks add up to each supply within 0.03 % (the
bench fails past 1 %).

| supply | block (printed figure) | baseline, pJ | E1, pJ | with the handover, pJ |
|---|---|---|---|---|
| VDD | kit buffers on the controls (vdd_buffers_pj) | 0.26 | 0.28 | 0.28 |
| VDD | up-shifters, VDD side (vdd_upshifters_pj; four, now six) | 2.88 | 1.16 | 1.19 |
| VDD | up-shifters into the logic's pins (drive_pj) | 0.66 | 0.33 | 0.33 |
| VDD | logic: DMAIN counter (logic_dmain_pj; now DMAIN_hi) | 11.14 | 2.66 | 2.75 |
| VDD | logic: DSUB1, DSUB2 counters (logic_dsub1_pj, logic_dsub2_pj) | 1.27, 1.46 | 1.21, 1.42 | 1.27, 1.42 |
| VDD | logic: watchdog and clock gates (logic_watchdog_gates_pj) | 6.40 | 6.53 | 6.52 |
| VDD | logic: controller (logic_controller_pj) | 6.42 | 6.52 | 6.47 |
| VDD | logic: CODE, OVF, ERR (logic_outputs_pj) | 1.17 | 0.97 | 1.24 |
| VHIGH | mux: PRE's recharge of the sensor and Cpar (vhigh_mux_recharge_pj) | 10.57 | 10.58 | 10.59 |
| VHIGH | mux: gate drivers (vhigh_mux_drivers_pj) | 1.18 | 1.17 | 1.17 |
| VHIGH | five launch shifters (vhigh_launch_pj) | 2.35 | 2.29 | 2.31 |
| VLOW | drawn core, as one (vlow_core_pj) | 49.01 | 47.96 | 48.72 |
| VLOW | edge generator (vlow_edgegen_pj) | 1.95 | 1.85 | 1.95 |
| VLOW | prescaler (vlow_prescaler_pj) | - | 1.21 | 1.17 |
| VLOW | up-shifters, VLOW side (vlow_upshifters_pj) | 0.61 | 0.26 | 0.27 |
| VLOW | down-shifters (vlow_downshifters_pj; three, then four, now five) | 0.04 | 0.09 | 0.10 |
| VLOW | the coarse range's handover: cedar_hov, its comparator and its three delays (vlow_handover_pj) | - | - | 0.30 |
| VLOW | launch shifters, decoupling | 0.00 | 0.00 | 0.00 |
| | **VDD / VHIGH / VLOW** | **31.65 / 14.09 / 51.62** | **21.06 / 14.04 / 51.37** | **21.48 / 14.08 / 52.49** |
| | **all (total_pj), against the row's 60** | **97.36** | **86.47** | **88.04** |

The cold start of the front end alone read 85.80 pJ. The baseline's probes moved its time grid
(96.57 pJ without them in CI of 89ca099). Counting at VLOW took the DMAIN counter from 11.1 to 2.7
pJ and the up-shifters' VDD side from 2.9 to 1.2 for 1.2 pJ in the prescaler; the logic's fixed
costs (watchdog, clock gates, controller: about 13 pJ over the two runs, 6.7 a conversion against
the architecture's 3) were not cut (one attempt, reverted: doc/failures.md F35; signoff/pending,
logic_fixed). With E1 the logic took 19.3 pJ against the issue's "about 13", and VLOW's 51.4 pJ,
nearly all in the drawn core (about 216 fC an edge over about 206 edges), is the next issue's (E4,
E3, E2). The handover, idle in the fine range, added 1.6 pJ in all (88.04 against 86.47): 0.30 in
its own leaf, the rest spread over the core, the edge generator and the logic's outputs.
The core's 49 pJ is one block here; its own split comes from the core bench or from VLOW straps
drawn apart (architecture, "Energy, second design"). The logic's groups come from the nets Yosys
keeps: a flop by its clock, any other cell by the net it drives (tools/cedar_energy.py,
LOGIC_NETS).

## How it works

1. **Precharge** (6 CLK fine, 16 coarse): PRE ties VHIGH (1.6 V) to each slice supply VCTk, and the
   mux closes the legs that SEL asks for (offset: the dummy leg; reference: the on-chip 10 pF; A, B,
   A and B, A alone). HOLD (1 CLK) opens PRE: the sensor and VCT0 float at VHIGH.
2. **Race** (RUN, CLK gated off): the edge generator launches an edge into slice 0 (on VCT0) and the
   reference slice (on VLOW) through identical VLOW-to-VHIGH shifters. Every edge draws a charge
   Q(V) from the sensor node alone, so VCT falls by Q/C an edge. Once both outputs have switched, a
   C-element launches the next edge. A prescaler at VLOW (cedar_pscl) counts the loop cycles modulo
   4 on the launch node and sends every fourth up as CKM to DMAIN_hi; the rising and falling
   comparators count the comparisons that the reference won (DSUB1, DSUB2). Above the balance
   point every cycle adds 2 to the code; below it, 0; near it, noisy decisions average out.
   **Coarse range:** a run starts with 4x cycles, slices 1-3 (each on its own supply VCTk and its
   own leg to the pin) launched beside slice 0, four times the charge a cycle; each counts as four
   fine cycles (cedar_hov holds the prescaler clear and sends CKM once a cycle). A fourth delay
   comparator at the level above, on s0s and rs gated by cedar_hov, fires once the reference leads
   slice 0's output delayed by three finish delays (D_h, about 56 mV above the balance point at tt):
   from the next cycle on slice 0 runs alone on the same node, the prescaler counts, and every
   comparison the counters take is a fine one. So the coarse code is in fine units, with the fine
   step (architecture, "Risks and fallbacks"). The offset conversion (SEL 0) runs no 4x cycle at all.
3. **Finish**: a third comparator sees the reference delayed by D (cedar_fdly) still lead slice 0
   once VCT is about 40 mV below the balance point. Its first pulse is latched in the edge
   generator, which then withholds only the next rising launch: every run ends on a whole cycle.
4. **Done**: FIN (or an overflow, or the 512-CLK watchdog on ungated CLK) reopens the clock gate;
   once the wake is synchronised RSTC rises, one CLK before DONE, and the prescaler's two bits go up
   as P0, P1 (they stay low in RUN); the controller computes DMAIN = 4 DMAIN_hi + P and
   CODE = 2 DMAIN - (DSUB1 + DSUB2), clamped at 0 and saturating at 8191,
   and raises DONE with OVF or ERR where due.

The SoC calibrates (datasheet arithmetic):

    C  = CREF * (D - Doff) / (Dref - Doff)
    Cs = CREF * (DA + DB - DAB - Doff) / (2 * (Dref - Doff))      floating sensor, SEL 2, 3, 4

    C  = CREF * K * (Dcoarse - Doff,coarse) / (Dref - Doff)      coarse, Doff and Dref fine

CREF is the reference capacitor's value, trimmed once per part. K (K_SLOPE in rtl/cedar_pkg.sv,
about 1 since the coarse code is in fine units) is the slope ratio of the ranges from the model's
unquantised codes at 8 and 32 pF (`make range-ratio`). RANGE_RATIO, in the same package, is the
typical fine-to-coarse code ratio at 20 pF, offsets included, from the ratio bench's typical run
on the converter as it stands: the value that the range_ratio rows hold the other corners to.

## Design notes

- **The step.** Every stage of a slice, and the sharpener's first inverter that a slice output
  drives, is the kit's smallest device pair (PMOS and LVT NMOS 0.42/0.15), and no wire estimate sits
  on a slice output: the charge an edge is the stages' own. The cal bench then reads 25.9 codes a pF
  at tt, 26.5 at slow and 24.8 at fast ((Dref - Doff) over that corner's measured CREF; CI of
  8423ede, schematic), against the architecture's at least 23 (one code is 0.39% of the 10 pF code
  at tt); in the coarse range 20 pF read 140-151 codes (0.66-0.71% a code). That is the schematic
  core; the drawn slice is coarser, about 15 codes a pF (Layout), and the converter is judged as
  drawn.
- **Counting at VLOW.** The prescaler cedar_pscl (architecture, "Energy, second design", E1) is a
  twisted ring of two C2MOS flops of the smallest devices on the launch node: one flop switches a
  cycle, 10.6 fC (11.7 fJ) a 3 ns loop cycle at tt (pscl bench, schematic; F33). It clears from PRE
  through its own down-shifter and holds from Finish through DONE (review ER1); its bits reach the
  logic through up-shifters gated by the comparators' clear, so they switch only when read; its
  carry (NOT bit1) goes up as CKM, one edge in four loop cycles (in a coarse run's 4x cycles
  cedar_hov holds it clear and sends CKM once a cycle instead). OVF is DMAIN >= 496 fine and
  >= 1484 coarse (fine cycles), the shorted pin DMAIN_hi = 0 (DMAIN < 4). The cal bench at tt read the same codes with and without it at reltol 3e-4 (14, 169, 91,
  247, 324; by hand), and the finish bench the same counts (26, 4, 4) with p_read 2 = 26 mod 4.
- **The SoC side.** Converter benches share benches/cedar_tb.inc: clock, reset, kit buffers, the
  logic through d_cosim, and the firmware's list of conversions (benches/tb/cedar_tb_seq.sv), which
  starts each conversion 3 CLK after the last DONE and ends the transient after the last one.
- **Edge path.** The edge generator is one static C-element stage (launch = NOT C(s, r), LVT
  PMOS pull-ups, a static stop header, and a pull-down that holds launch low while EN is low, so
  every run starts from launch low whatever the power-up left) that takes 8.4 fC an edge with its
  launch node; each launch
  shifter is a NAND of the launch and the enable on VHIGH with high-Vt PMOS (VHIGH - VLOW is 0.5 V,
  so a high-Vt PMOS with VLOW on its gate stays off) then a slice-stage inverter, 2.9 fC an edge
  from VHIGH; each up-shifter's output is one side of its pair, 32.5 fJ a pulse (block benches,
  tt, schematic, helper/edge-energy's runs).
- **Ripple bench.** At ngspice's default tolerance a 10 pF conversion moves by about a code with its
  time grid alone, so the ripple row's clean and rippled conversions run at reltol 1e-4, three
  one-conversion runs one after another (tools/cedar_ripple.py): clean, and the square's two
  opposite phases (0 and 20 ns; `make ripple-phases` runs all four at tt outside CI). The ripple is
  0 V at t = 0, so every run starts from the same operating point, and each run prints the race
  skew at the 40th race cycle after EN rises beside its code.
- **Ratio bench and sweep.** The range_ratio rows read two conversions of 20 pF, one fine and one
  coarse, both in fine units (one code about 0.3 % of the ratio), at tt, slow and fast and, as a row
  of the project's own (range_ratio_hot), with typical and slow transistors at 70 C. The bench runs
  at reltol 3e-4, as the cal bench: at tt 3e-4, 2e-4 and 1e-4 read 324/353, 324/354 and 322/354, and
  1e-4 took about 1.6 times 3e-4's CPU (doc/failures.md F39). `make sweep` reads 2 to 30 pF fine and
  8 to 120 pF coarse on its own deck (benches/sweep.sp, its body benches/reading.inc: one sensor held
  on pin A a run, at reltol 1e-4; F31), the model's readings beside (doc/sweep.md). The bottom bench
  (benches/bottom.sp, as the cal bench: switched sensors, reltol 3e-4) reads 2.09 pF fine behind
  10 ohm and 8.0 pF (behind 20 ohm) and 8.15 pF coarse (rows read_fine_2p09, read_coarse_8p0 and
  read_coarse_8p15 at typical), since 2.0 and 8.0 pF sit at the top of a code on the sweep.
- **Mux.** Transmission-gate legs (standard-Vt PMOS 144/0.17 in 8 fingers, LVT NMOS 10/0.5) and
  precharge, gates driven 0-VHIGH by VHIGH inverters; Ron of a leg at 1.0 V is 126/232/76 ohm at
  tt/slow/fast (block bench mux_ron, schematic). At 1.0 V the NMOS halves carry under 1% of a leg's
  current (1 V of body bias): the PMOS sets Ron.
- **Floating read.** SEL 2 closes the dummy leg beside A's, so DA + DB - DAB - Doff carries the
  legs' capacitance in and out equally (review of the first cut, RV15).
- **The model.** model/cedar.py discharges the sensor node edge by edge,
  V(n+1) = V(n) - Q(V(n)) / (C + Cpar(V(n))), and compares at each edge the race's skew
  t_slice(Ve) - t_ref(Ve), at the node's mean level over the edge, with the comparator's flip
  point; the loop stops on Finish on a whole cycle, CODE = 2 DMAIN - (DSUB1 + DSUB2). Its tables
  come from block benches at the run's corner on the same extracted race (tools/cedar_model.py):
  the front end with pin A held at 15 levels from 0.95 to 1.65 V (the charge an edge from the pin,
  through the mux leg, and slice 0's and the reference's delays in the same edges), then with pin A
  ramped slowly down through the balance point, where the first rising and falling comparisons
  that the reference wins give the comparators' flip points as a conversion meets them; the node's capacitance against its level and PRE's injected charge
  for each mux setting (a current sink on the idle node); the finish delay; and the race's timing
  noise from .noise (benches/blocks/noise.sp: each node at its switching instant, noise over slew,
  summed in power). Two things the drawn core taught it: the reference's own delay moves by up to
  0.1 ns where both edges run side by side (doc/failures.md F25), and the drawn comparators remember
  their last decision, so their flip point in a conversion is not a cleared comparator's (F28).
- **Logic through the stock flow.** `bash flow/run.sh` takes cedar_ctrl through
  OpenROAD-flow-scripts as installed (sky130hd) to a routed block in build/flow/ (about
  87 x 87 um, 454 cells), repairing the slow and fast corners together. The SDC
  (flow/cedar_ctrl.sdc) gives CLK 32 MHz, generates gclk and tclk behind the two kit clock gates,
  and gives CKM, CK1, CK2 and FIN their own clocks at 3 ns, the fast corner's shortest loop cycle;
  crossings between CLK and the race are bounded by one CLK period. tools/cedar_flow.py then loads
  each corner alone in OpenROAD (flow/cedar_sta.tcl) on the final database with a 5% derate and
  parasitics extracted with the kit's max or min RC rules, adds the ripple counters' bits as
  generated clocks, and prints the worst slacks and the count of routing DRC and antenna
  violations (doc/failures.md F21-F24).

## Layout

![The drawn race core](doc/cedar_core_layout.png)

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

The converter's rows run on this core extracted (signoff/cedar.toml); each drawn stage node
carries about 1.0 fF of wiring, so a slice draws about 35 fC an edge and the fine range reads about
15 codes a pF, not the 23 the architecture asks for (signoff/pending, step_drawn: out of reach after
three attempts; a wider stage pitch and a stage in local interconnect only did not bring it under
0.7 fF a node). What that step costs the rows is in Results.

## Signal interface

| pin | dir | level | what |
|---|---|---|---|
| CLK | in | VDD | 32 MHz |
| RST_N | in | VDD | asynchronous reset, active low |
| START | in | VDD | a pulse of one or a few CLK starts a conversion |
| RANGE | in | VDD | 0 fine (2-30 pF), 1 coarse (8-120 pF); latched at START |
| SEL[2:0] | in | VDD | 0 offset, 1 reference, 2 A with B grounded, 3 B with A grounded, 4 A and B, 5 A alone; 6, 7 give ERR. Held by the SoC from START to DONE |
| CODE[12:0] | out | VDD | valid while DONE; 8191 on OVF |
| DONE, OVF, ERR | out | VDD | end of conversion; over range (DMAIN at 496 fine, 60 pF, or 1484 coarse, 180 pF, in fine cycles, from the model at typical on the extracted race's tables; multiples of four, since the prescaler keeps DMAIN's low bits); shorted pin (FIN with DMAIN < 4), missing VHIGH (watchdog) or bad SEL |
| INA, INB | analog | 0-1.6 V | sensor pins |
| VDD, VHIGH, VLOW, VSS | supply | 1.62-1.98, 1.6, 1.1, 0 V | logic; precharge and launch; race |

## Files

| path | what |
|---|---|
| cells/*.sch | the xschem leaves (cedar_chain reaches the converter only inside the drawn core; cedar_dcomp and cedar_fdly inside it and once more at the level above, as the coarse range's handover comparator and its delay): cedar_chain, cedar_lshi, cedar_dcomp, cedar_fdly, cedar_edgegen, cedar_lsup, cedar_lsdn, cedar_mux, cedar_cref, cedar_pscl (the prescaler), cedar_hov (the coarse range's handover control); each device with the reason for its size |
| spice/cedar_core.spice, spice/cedar_afe.spice | the hand-written levels above: the race core (the schematic its layout is matched to), and everything analog with a kit buffer on every control and the estimated wires of that level (it takes the core from signoff, extracted) |
| layout/cedar_core.tcl | the drawn race core: one Magic script on the kit's device generators (`make layout` writes build/layout/cedar_core.gds and the LVS netlist, spice/cedar_core.spice with its leaves); picture in doc/cedar_core_layout.png (`make layout-png`) |
| benches/core.sp | the core alone in its own loop on the project's shifters: VCT0 when Finish fires (row core_finish) and the race skew with VCT0 at VLOW |
| rtl/ | cedar_ctrl (states, ripple counters, watchdog, clock gating), its package, the d_cosim wrapper, the Yosys script |
| benches/*.sp | converter benches: cal, finish and finish_off (one body, benches/finish.inc: a 2 pF conversion, and the offset conversion; rows finish, finish_mc, finish_offset), ripple (the body of the ripple bench's runs), ratio, float, short (a shorted pin), bottom (readings just above the bottom of each range), energy_afe and energy_logic (the energy bench's two simulations), demo; legs (the level above with its controls held: the coarse range's four slice supplies follow pin A, row coarse_legs) |
| benches/sweep.sp, tools/cedar_sweep.py | `make sweep`: a run of the sweep deck for each capacitance, side by side (fine 2, 4, 8, 16, 20 and 30 pF, coarse 8, 32 and 120 pF stitched with K, each run with its own offset and reference conversions), the model's readings beside; tests in tests/test_sweep.py; figures in doc/sweep.md |
| benches/reading.inc | the body of benches/sweep.sp: a deck that reads one sensor held on pin A behind its series resistance (offset, reference, and the sensor fine or coarse; CREF measured in the deck; reltol 1e-4) |
| benches/cedar_tb.inc, benches/tb/ | the SoC side that every converter bench shares (clock, reset, kit buffers, the co-simulated logic) and the firmware's list of conversions, each started 3 CLK after the last DONE (bench code, SystemVerilog, built by `make` into one d_cosim library with the logic) |
| benches/blocks/*.sp | block benches, each a [[bench]] of signoff/cedar.toml that no row reads (`signoff sim signoff/cedar.toml mux_ron --corner slow`): slice 0's supply droop in both ranges, mux Ron, leg capacitance and leakage, shifters, edge generator, finish delay, comparator, the loop, reference capacitor, the prescaler (pscl.sp), the handover control (hov.sp); logic_cosim.sp and logic_gl.sp (`make logic-smoke`, `make logic-gl-sim`), logic_cells.sp (`make logic-cells`: the kit-cell logic's energy by cell group over an offset and a 10 pF run) |
| benches/extra/ | configurations outside CI: the crossings (`make crossings`), the 5 pF reading over mismatch samples (`make mismatch-5p`) and the ripple row at four phases (`make ripple-phases`) |
| tools/cedar_post.py | turns a bench's table into its figures (codes, calibration, errors); tests in tests/test_post.py |
| tools/cedar_energy.py | the energy bench: runs its two simulations on probed copies in the run folder, sums the supplies and prints the table by block (CELLS: one entry a leaf of the level above; LOGIC_NETS: the logic's groups); tests in tests/test_energy.py |
| tools/cedar_ripple.py | the ripple bench: one-conversion runs of benches/ripple.sp one after another (clean, two opposite phases) at reltol 1e-4; tests in tests/test_ripple.py |
| model/cedar.py | the behavioural model: the sensor node discharged edge by edge from the tables, the comparisons, Finish, the code, the calibration arithmetic, INL, K and the noise spread; tests in tests/test_model.py |
| benches/model/race.sp, benches/model/cpar.sp | the model's block benches: the front end on the extracted race with pin A held at 15 levels (charge an edge, slice 0's and the reference's delays), and the node's capacitance and start level for each mux setting |
| tools/cedar_model.py | the model bench (rows model_agree, model_agree_tt, inl, noise): runs the model's block benches at the corner (with benches/blocks/dcomp.sp's offset, fdly.sp and noise.sp), the model, and one 10 pF conversion on transistors (benches/ripple.sp's clean run, at reltol 3e-4); `--coarse` for `make range-ratio` |
| flow/ | the logic through the stock OpenROAD flow: run.sh, config.mk, the SDC, the post-tree repair and the measurement's OpenROAD script (flow/cedar_sta.tcl) |
| tools/cedar_flow.py | the flow's figures (violations, worst setup and hold slack at slow and fast with a 5% derate); tests in tests/test_flow.py |
| doc/datasheet.md, doc/plots/ | the datasheet and its curves (tools/datasheet_plots.py, from a signoff run's folder and the model) |
| tools/gl2spice.py | writes the kit-cell SPICE netlist of the synthesised logic (generated into build/, not committed) |
| tools/ci_signoff.sh | `signoff run` on every configuration in signoff/: cedar.toml with `-j $(nproc)`, and cedar_core.toml with a quarter of the cores beside cedar.toml's faults (never more simulations than cores), with each run's wall time and each configuration's CPU time |
| tests/logic/ | the logic's self-checking Verilator bench and Icarus reset test (`logic` bench) |
| tests/faults/*.patch | planted faults: deliberate test bugs that signoff applies to a copy |
| signoff/ | cedar.toml (the project's part), cedar.limits.toml (the lock's copy), pending (what is not met or not built); cedar_core.toml with cedar_core.limits.toml (the lock's copy), the drawn core's own sign-off (DRC, LVS, its row on the extracted core) |
| doc/design_review.rst | every review finding (DR1-DR11, the second review's SR1-SR4, RV1-RV21) with its failing case, severity, fix and the test or run that covers it |
| doc/failures.md | each design failure met, with cause and fix |
| doc/mismatch.md, doc/crossings.md, doc/sweep.md | the figures of `make mismatch-5p`, `make crossings` and `make sweep`, with the runs that made them |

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
the finish bench, which otherwise runs its 20 mismatch samples too). Outside CI: `make crossings`,
`make mismatch-5p`, `make range-ratio` (the slope ratio K, the model's 20 pF codes and the OVF
thresholds) and `make sweep` (readings across both ranges, the model's beside).
