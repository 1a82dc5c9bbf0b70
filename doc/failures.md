# Design failures

Each failure met while designing CEDAR, with its cause and its fix. Newest last.

## F1: slice too slow at VLOW with standard-Vt devices
- Seen: a first cedar_chain of nfet_01v8 0.42/0.15 and pfet_01v8 0.84/0.15 took 1.37 ns (rising) and
  1.45 ns (falling) at 1.1 V, tt, 27 C; the budget is 0.6-1.2 ns, and the edge period at VLOW must stay
  under 1.5 ns (typical, plain ngspice run of the slice alone while sizing).
- Cause: at 1.1 V the NMOS of standard Vt has little overdrive; halving the PMOS width only cut Q.
- Fix: nfet_01v8_lvt 0.42/0.15 (the kit's smallest LVT NMOS) with the same PMOS: 1.09/1.15 ns, and
  Q = 27 fC an edge at 1.35 V, inside the 25-30 fC budget.

## F2: transient runs twenty times slower than needed
- Seen: 400 ns of two slices took 50 s of ngspice time.
- Cause: `tran 2p 400n` caps ngspice's time step at the print step (2 ps) over the whole run.
- Fix: a coarse print step; ngspice still refines every edge by its truncation-error control. On the
  slice at 1.1 V, a 20 ps print step gave 1.086/1.146 ns against 1.080/1.146 ns with 2 ps (plain
  ngspice, tt), in a fifth of the time. In the converter's benches most of the time is idle (precharge,
  synchronisation, slots sized for the slow corner), and a 0.2 ns step cap there cost about 44 s per
  simulated microsecond at tt: the decks keep the 0.2 ns print step (the table's grid) and let the step
  grow to 2 ns (`tran 0.2n T 0 2n`): the finish bench went from 57 s to 41 s (signoff sim, tt). The
  finish voltage moved from 1.073 to 1.057 V with the step setting: the last decisions sit on
  near-ties, and a change of solver steps moves them by an edge or two (about 6 mV an edge at 2 pF).

## F3: the delay comparator counted a false win on every falling phase
- Seen: in the first whole-converter run (finish bench, tt), Finish fired on the first cycle with
  VCT0 at 1.57 V, and CK2 pulsed where the sense slice was clearly faster.
- Cause: cedar_dcomp's NAND arbiter released the winner's side as soon as the winner's input fell;
  the loser's input, still high, then won the latch: a mutual-exclusion element grants the second
  request when the first is withdrawn, which a delay comparator must not do.
- Fix: each side's pull-up in series with a PMOS on the other input (MPAH, MPBH), so the latch
  returns to idle only once both inputs are low. Then vfinish_v = 1.059 V at tt, no ERR.

## F4: the loop's edges and the comparators were slow at VLOW
- Seen: block benches of the race cells (tt): edge period 2.37 ns, comparator resolution 10 ps,
  clock-to-q 717 ps, runts near ties; the slice output rose in about 500 ps.
- Cause: the slice's last stage drove the long wire and every comparator and edge-generator input.
- Fix: a sharpener at each slice's end in cedar_core (one small inverter, the slice's only load, then
  a 2x driver on VLOW for the long wires); the inverted copies feed the falling comparator. Whole
  converter at tt: 10 pF in 0.79 us START to DONE.

## F5: the fast corner read 3-12% low
- Seen: cal bench, fast corner (ff, 70 C): errors -12.2/-8.8/-8.3% at 5/15/20 pF with pin B grounded
  during readings (SEL 2), -3.1/-4.3/-2.8% with pin A alone (SEL 5); tt and slow were within 0.6%.
- Cause: the mux legs were LVT PMOS 48/0.35: off, with 0.55 V across, one leaks 2 uA at ff and 70 C
  (plain ngspice, DC). The leak runs from VCT0 into whatever idle bus sits lower (a grounded pin,
  the 10 pF reference), differently in the offset, reference and sensor runs, so it is no offset
  and no common gain: it is an error.
- Fix: readings of a grounded sensor use SEL 5 (pin B left open, so no grounded bus leaks), and the
  legs are standard-Vt PMOS 64/0.15 (about 40 nA off at ff, 70 C). Then the fast corner reads
  +0.26/-0.14/-0.04% (signoff run of commit ffa3bc2, schematic). Cost: Ron at 1.0 V is about
  420 ohm at ss (plain ngspice DC of the device), over the architecture's 250 ohm budget (pending).

## F6: the energy bench with the kit-cell logic does not fit a CI run
- Seen: the energy deck with the logic as its 249-cell kit netlist had not finished 2.6 us of
  simulation after signoff's 30 minutes (tt).
- Cause: about 4,000 more transistors in the same transient, evaluated at every time step of the
  race; the logic alone took 5 minutes for 0.6 us (plain ngspice).
- Fix: not yet. The energy bench runs the logic co-simulated and prints the analog front end's
  figures; the row stays on signoff/pending until the kit-cell logic fits.

## F7: a bug in the logic's bench exit made a planted fault look like a crash
- Seen: the planted fault counters_not_cleared was reported as no catch by signoff's faults check:
  the logic command exited 1 and gave no figure.
- Cause: tests/logic/run.sh exited non-zero whenever failures was above zero.
- Fix: it exits non-zero only when a bench could not run to its figure; the figures are judged by
  the rows logic_bench and logic_reset.

## F8: the ripple bench gave no figure at the slow corner
- Seen: signoff run of commit ffa3bc2: "conversion 1 (START at 100.1 ns) has 0 DONE rises before
  the next START" at slow.
- Cause: the priming 10 pF conversion had 1.0 us before the clean run's START; at slow a 10 pF
  conversion takes 1.26 us from START to DONE.
- Fix: the clean run starts at 1.6 us and the rippled runs 2 us apart (commit 7f97b53); slow then
  reads 0 codes of shift.

## F9: two Verilator libraries in one ngspice run crash it
- Seen: the first SoC-side sequencer (benches/tb/cedar_tb_seq.sv) as a d_cosim library of its own
  beside the logic's: ngspice ended with signal 11 right after the operating point (finish bench,
  tt); either library alone ran (plain ngspice, a small deck of each).
- Cause: both libraries carry Verilator's runtime with the same global symbols, loaded into one
  process.
- Fix: one library for the benches, build/logic/cedar_tb_cosim.so (benches/tb/cedar_tb_cosim.sv),
  holding the logic and the sequencer side by side with no signal shared inside: the sequencer's
  outputs still leave through dac_bridges and kit buffers and come back through adc_bridges.

## F10: a 36-bit d_cosim output wrapped onto its low bits
- Seen: with the logic and the sequencer as one 36-bit output vector, the ripple bench's rippled
  runs read 73-74 codes against a clean 273 (signoff sim, tt): the ripple's enable line K0 followed
  PRE, and the ripple ran only during precharge.
- Cause: ngspice's Verilator shim (scripts/src/verilator_shim.cpp) reads a port's bits with
  `1 << i`, a 32-bit shift, so bit 32 of a 64-bit port reads bit 0 (K0 read PRE).
- Fix: two output ports of at most 32 bits each (benches/tb/cedar_tb_cosim.sv); the Makefile checks
  the order in which vlnggen lists them.

## F11: solver options that cut the time per edge moved the race
- Seen: profiling the finish bench at tt (2 pF, plain ngspice from its signoff run folder, `rusage
  all`): 6,559 time points, 1,682 of them rejected (26%), 32,450 Newton iterations (4.9 a point),
  43.8 s. ngspice lowers trtol to 1 for XSPICE devices (its log says so), and its option xtrtol
  overrides that: xtrtol 3 and 7 took 2,127-3,187 points and 24-27 s, but Finish moved from 1.070 V to
  1.049-1.050 V. A reference with reltol 1e-4 read 1.0642 V (trtol 1, 22,657 points, 138 s) and
  1.0639 V with xtrtol 3 (13,223 points, 103 s): the loosened step is about two edges off at 2 pF.
  `bypass=1` and KLU changed neither the time nor the count of points.
- Cause: the race's last decisions are ps-level timing comparisons; the step control that xtrtol
  loosens is what resolves them.
- Fix: none taken; the decks keep ngspice's defaults. The time saved came from the SoC side's list
  (no idle slots) instead.

## F12: the ripple row missed on the solver's time grid, not on the circuit
- Seen: the full run of commit 75edae8 read ripple shifts of 2 codes at slow (0.68%) and fast (0.74%)
  with the race skew at the 40th cycle moving by up to 42 ps; the fast corner's two clean runs
  differed by a code (270, 271).
- Cause: the 2 pF finish deck by hand at tt, with the ripple of the ripple bench on VDD: at reltol
  1e-3 the ripple moved the skew by up to 36 ps and VCT0 by 1.6 mV after 30 cycles, and moved them as
  much with the ripple kept off the up-shifters, or off the kit buffers, or with a dummy RC network
  carrying the same ripple in the clean run; at reltol 1e-4 the same pair differed by 3 ps and
  0.08 mV, while the default clean run differed from the tight clean run by 78 ps and 8 mV (about an
  edge). The ripple's own effect on the race is a tenth of an edge or less; the default tolerance's
  error, which any change of the time grid reshuffles, is about an edge.
- Fix: the ripple bench's conversions at reltol 1e-4 (reltol 3e-4 still left 20 ps and 0.7 mV).
  The old deck (six conversions one after another) at reltol 1e-4 read all six codes 277 at fast
  and the skew at the 40th cycle the same to 0.001 ps, but took about 40 minutes. The bench is now
  tools/cedar_ripple.py: five one-conversion runs (clean, four phases) side by side, each in its own
  ngspice, the phase set by the ripple source's delay rather than by the start time. A first try,
  five copies of the converter in one transient so that all share one time grid, crashed ngspice
  at its first step (exit -11: five d_cosim instances of one Verilator library in one process; F9
  saw the same with two libraries). In CI the fifteen runs (three corners) at equal priority slowed
  the float and energy runs 1.7 times and CI took 48 minutes (ffc7213); niced, they take the cores
  left over, and CI took 41 (9e70e96; ci_time on signoff/pending).

## F13: the kit-cell replay stepped over the recorded clock edges
- Seen: the energy bench's second simulation (the kit-cell logic replaying the first one's inputs
  through an XSPICE file source) raised EN and DONE together with PRE still high after 3 of the 6
  precharge CLK, and never finished the run (tt); the same netlist with a START synchronous to CLK
  from PWL sources read code 35 as its bench expects (benches/blocks/logic_gl.sp, changed by hand).
- Cause: the file source gives the solver no breakpoints, so with a 2 ns step limit it stepped over
  some 100 ps clock edges and the clock gate and state flops saw them late or halved.
- Fix: one PWL source a pin at the record's corners (tools/cedar_energy.py simplifies each waveform
  to within 5 mV), whose corners are breakpoints: the replay then ends on the first run's DONE.

## F14: the comparator's bench counted a runt that was its own single threshold
- Seen: `make crossings` (design of commit 5694389) had the comparator's bench at ss, 70 C, VDD
  1.62 V count a runt at every skew where b leads (0.1 to 10 ps) and find no resolution.
- Cause: one cycle of that bench (b leading by 10 ps, by hand, q, b and the up-shifter's output
  written out): q gives one full pulse and falls back clean, but as it falls through 10 % of VLOW
  the up-shifter's output falls and kicks q up by about 9 mV (0.103 to 0.111 V); the bench counted
  every rise of q past 10 % as a pulse, so the kick counted as a second one. The counters see the
  up-shifter's output, which gave one clean pulse. Not a runt of the comparator.
- Fix: the bench counts a pulse as a rise past 10 % from below 5 % (a pulse ends only below 5 %).
  The same crossing then reads runts 0, tie_runts 0 and resolution 3 ps (`signoff sim
  benches/extra/crossings.toml dcomp --corner ss_hot_vddlo`, schematic, this build); a runt that
  starts from rest and passes 10 % is still counted.

## F15: CI failed on a machine of the same kind (review of the drawn core, RV16)
- Seen (the review's `.ci/run` of 4cfbdc0 in a fresh clone, 8 cores, nothing else running): SIGNOFF
  FAIL after 84 minutes. The ripple runner's own 3000 s limit stopped the ripple runs at all three
  corners; twenty simulations ran at once (both configurations side by side, fifteen niced ripple
  runs) and each went about three times slower than with eight at once.
- Cause: tools/ci_signoff.sh started every configuration at once, and the ripple bench started its
  five runs side by side: nice keeps the CPU share, not the cache and the memory bus.
- Fix: the configurations run one after the other, each `signoff run -j $(nproc)`; the ripple bench
  runs its conversions one after another, clean and the square's two opposite phases (0 and 20
  ns); every time limit is at least three times its run as measured in a whole sign-off run with as
  many simulations as cores (no faster than a run alone); CI prints each run's wall time, each
  configuration's CPU time and the total. The two phases: `make ripple-phases` (by hand, this build,
  extracted core, beside a CI run) read code 169 clean and at 0, 10, 20 and 30 ns at tt, the race
  skew at the 40th race cycle moving by 0, +2.1, +2.1 and -0.3 ps: the two phases CI runs (0 and
  20 ns) see the largest of those shifts; CI of 9e70e96 read the same code at all four phases at
  every corner on the schematic core.
- Levers weighed, each against a tenth of its row's limit (by hand, this build): xtrtol 3 in the
  ripple deck at reltol 1e-4 took about 60 % of the time and read the same codes at tt (169) and
  fast (169), but at slow ph20 read 172 against a clean 171 (0.58%, the row's limit 0.5%) where
  the deck without it reads 171 at both: not taken. KLU and the replay's tolerance: F18. The float
  run's five conversions and the energy run's window are what their rows measure: not cut.
- Result: `bash .ci/run` in a fresh clone of 40c50f3 (8 cores, nothing else running) passed in 47
  minutes; the signoff runs took 2,705 s and 241 CPU-minutes, over the 200 aimed at
  (signoff/pending, ci_time), with never more simulations than cores.

## F16: with the converter on the extracted core, the planted circuit fault moved nothing
- Seen: the planted fault finish_inputs_swapped patched the core's schematic (spice/cedar_core.spice);
  once signoff/cedar.toml simulates the core extracted from its layout (review of the drawn core,
  RV17), that schematic reaches only LVS, and the converter's finish row could no longer see it.
  A first circuit slip outside the core, the mux's select lines for pin A and the dummy leg
  exchanged in the instance line of spice/cedar_afe.spice, read Finish at 1.005 V at tt (2 pF on
  A, now reading the dummy leg: DMAIN 9), inside the row's 1.0-1.1 V: not caught.
- Cause: the finish comparator is in the drawn core now, so its inputs exchanged is a layout slip;
  and a slip that only changes which capacitance VCT0 sees still ends past VLOW, as the finish
  delay means it to.
  A second, the reference's launch shifter on VLOW in place of VHIGH (the reference runs on VLOW),
  moved Finish from 1.036 to 1.020 V at tt and not at all at fast (1.0023 V): not caught either.
- Fix: the finish fault is a patch to layout/cedar_core.tcl (the finish comparator's input tracks
  exchanged; Finish at 1.591 V at tt by hand, caught), and the circuit fault is a slip that a row
  must see: the mux's fourth leg wired to vct2 (tests/faults/mux_leg3_on_vct2.patch), coarse 20 pF
  115 codes against 87 at tt, range_ratio -24.5 % (by hand, `signoff sim ... ratio --corner tt` in
  a patched copy). Signoff can't show that catch while range_ratio misses at fast without the
  fault (signoff/pending, cedar:faults:mux_leg3_on_vct2).

## F17: a launch left high at power-up (review of the drawn core, RV21)
- Seen (the review's run): a 10 pF conversion from power-up under VDD ripple started with the launch
  node high and EN low; the loop cleared itself only at the first precharge, 210 ns before the race,
  and the ripple bench, counting rises from START, read the 40th race edge one cycle early.
- Cause: with EN low the edge generator only held launch (its hold paths keep whichever level it
  has while s and r differ), which is low after a run but undefined at power-up.
- Fix: MNEL (minimum LVT NMOS, gate on enb) pulls launch low while EN is low (cells/cedar_edgegen.sch).
  The edge generator's bench holds launch high at its operating point and reads it at 1 ns with EN
  low: 4.7 uV at tt, 7.4 uV at slow, -0.8 mV at fast (launch_powerup_v; `signoff sim
  signoff/cedar.toml edgegen --corner tt,slow,fast`, schematic leaves; F20); charge an edge 8.39 fC against 8.2, loop period 2.31 ns (unchanged). The ripple
  bench counts the 40th rise of slice 0's output after EN rises, and its ripple is 0 V at t = 0, so
  the clean and rippled runs start from the same operating point.

## F18: solver options for CI time, on the extracted core (finish deck, 2 pF, tt, by hand)
- Seen (ngspice `rusage all` after the finish deck's tran, from its signoff run folder, this
  build): 4,382 time points, 1,030 rejected (24 %), 20,853 Newton iterations; 40.0 s of analysis,
  of it 28.5 s loading devices, 7.1 s factoring and 2.1 s solving; 46 s in all; Finish at
  1.0364 V, DMAIN 26, DSUB1 4, DSUB2 4. With `.options klu`: 40 s in all, Finish 1.0371 V, the
  same counts. With xtrtol 3 (the default tolerance): 33 s, but Finish 1.0523 V and DMAIN 24, two
  cycles off (F11 saw the same).
- Cause: device load is most of the time; xtrtol loosens the step control that resolves the race's
  last decisions.
- Then the whole converter configuration with KLU on every simulation and xtrtol 3 in the ripple
  deck (`signoff run signoff/cedar.toml --only spec` in a copy, this build, stopped after cal and
  ratio): cal at fast read offset 13, reference 146, 5 pF 90 against 14, 150, 90 with the default
  solver, so read_5p went from -1.28% to +2.27%; at slow the reference read 187 against 185 (read_5p
  +0.01% against +1.18%); tt and the ratio runs at tt and slow read within a code of the default.
  The energy bench's kit-cell replay at reltol 5e-3 took 1,138 s against 1,114 s at the default and
  moved logic_pj from 27.90 to 27.82 pJ.
- Cause: at ngspice's default tolerance a conversion carries a numerical error of a few codes at
  the fast corner (F12 had put it at about one at typical): the linear solver's rounding alone moves
  the race's ties. The replay's steps are set by its inputs' corners, not by the tolerance.
- Fix: none of these in CI: the decks keep the default solver and tolerance (xtrtol only in the
  ripple deck at reltol 1e-4: F15), and the replay keeps its tolerance. The few codes of numerical
  error at fast are the same size as the drawn step's quantisation (step_drawn); the readings' rows
  hold at fast by 0.2% (README, Results).

## F19: a simulation crashed when a rebuild wrote over its d_cosim library
- Seen: one run of the ripple bench at tt (by hand, `signoff sim ... ripple`) ended with ngspice
  killed by a segmentation fault (exit -11, a jump to an unrelocated address) in its third
  conversion, at the very second that `make logic` copied a new build/logic/cedar_tb_cosim.so into
  place (the kernel's log and the file's time agree). The same deck run again read its code.
- Cause: the Makefile copied each d_cosim library over the old file in place, and a running ngspice
  maps that file: its pages changed under it.
- Fix: the Makefile writes each library beside the old one and renames it into place, so a running
  simulation keeps the file it loaded.

## F20: the edge generator's bench lost its FIN pulse at slow once it started from a launch held high
- Seen: `signoff sim signoff/cedar.toml edgegen --corner slow` with the power-up check (launch held
  high at the operating point, RV21): "the measure tfin found nothing"; tt and fast ran. The same
  cell with the bench's old start ran at slow.
- Cause: the chains settle from the held-high launch before the loop starts, which moves the loop's
  phase by about 1.3 ns; at slow (period 4.16 ns) no rising s then fell whole inside the bench's
  6 ns FIN window (60-66 ns).
- Fix: the window is 60-68 ns, about two loop periods at slow. With it every check of the bench
  holds at tt, slow and fast (one falling launch after FIN and no rising one, FIN cleared, the loop
  runs again, ends on a fall), and launch at 1 ns with EN low reads 4.7 uV, 7.4 uV and -0.8 mV.

## F21: OpenSTA hung on a ripple counter's generated clock (the logic's flow)
- Seen: a timing update never finished (killed after 10 minutes) once even one bit's clock was
  made with `-source` on its register's own clock pin.
- Cause: an OpenSTA limitation with that source pin.
- Fix: each bit's clock takes `-source` from the pin where its master is defined (the port, the
  clock gate's output, then the previous bit's output), with `-divide_by 2` for bit 0 and
  `-edges {2 4 6}` for the others; the latencies then follow the chain (flow/cedar_sta.tcl).

## F22: the flow repaired hold misses that do not exist (the logic's flow)
- Seen: with the ripple clocks in the flow's two-corner session, the repair after the clock tree saw
  hold misses of up to -7.3 ns (a watchdog bit's clear) and -5.3 ns (a toggle loop) and added 17
  hold buffers, among them about 24 ns of delay cells on the reset.
- Cause: with two corners loaded at once, a clock generated behind registers took the slow corner's
  latency at the fast corner too (`signoff help closing` names the trap).
- Fix: the ripple clocks are made only in the measurement, one corner loaded at a time; the flow's
  session keeps CLK's clocks and the race clocks. 10 hold buffers remain, none for those misses.

## F23: false removal misses on the counters' upper bits (the logic's flow)
- Seen: -5.67 ns on the watchdog and -2.08 ns on the precharge counter (slow).
- Cause: STA times each upper bit's clear release against an edge of the bit before it right after
  the release; in the circuit that bit is still held at 0 and first falls two clock edges later.
- Fix: `set_false_path -hold` to the upper bits' RESET_B pins, with the reason in the SDC; bit 0's
  removal check stays.

## F24: the router's DRC check gave false violations after extraction (the logic's flow)
- Seen: 1,010 violations (shorts, spacing, minimum area) on a block the router finished clean.
- Cause: `drt::check_drc` ran after `extract_parasitics` in the same OpenROAD session; on its own it
  found 0.
- Fix: the DRC and antenna count runs first, in a session of its own (flow/cedar_sta.tcl).

## F25: the model missed the transistor code by 3 % with the reference's delay taken as a constant
- Seen: the model bench at tt (by hand, tables of benches/model/race.sp on the extracted core) gave
  174 for 10 pF against the transistor's 169 (+3.0 %), with the reference's delay taken as the mean
  over the table's levels, as the specification's words have it (t_ref at VLOW).
- Cause: the reference's own delay is not a constant in the drawn core. Taken in the same edges as
  slice 0's, it is 3.547 ns rising while slice 0 runs well ahead (1.35-1.65 V), falls to 3.442 ns at
  1.15 V and is back at 3.537 ns at 1.05 V: where both edges run through neighbouring stages at
  nearly the same time (slice 0 beside the reference, as the matching asks), the coupling between
  their stage nodes (about 0.14 fF a node, step_drawn) moves the reference by up to 0.1 ns, about
  15 mV of the balance point.
- Fix: the model's race is t_slice(V) - t_ref(V), both taken in the same edges of the race bench;
  it then gives 169, the transistor code. The coupling itself stays (the skew rows of the core hold
  it to a few ps where VCT0 sits at VLOW).

## F26: a slip inside the race does not move the model's agreement
- Seen (by reasoning on the model bench, not run): the architecture's planned model fault, a slice's
  PMOS wells on VHIGH in place of its VCTk, moves Q(V) and t(V), but the model's tables are taken on
  the same extracted race with pin A held at each level, so they move with it, and the model still
  agrees with the transistor code.
- Cause: the tables are taken in place (F25 shows why they must be).
- Fix: the model's planted fault is a slip that the tables do not see: the precharge PMOS left at the
  schematic symbol's default size (tests/faults/pre_pmos_default_size.patch). The node bench reads
  the start level after a long precharge of the bare node, the conversion starts its 10 pF from 0 V
  and 6 CLK of precharge no longer bring it to VHIGH.

## F27: the noise bench's .noise ran on a wrong operating point without a word
- Seen (benches/blocks/noise.sp, by its designer at slow): a stage's output noise at its switching
  point read 1.3 mV where it reads 5.5 mV.
- Cause: .noise's own operating point failed whenever another latch in the deck was powered, and
  ngspice fell back to a transient operating point with the holds open, silently.
- Fix: each .noise run powers only its own circuit, and every case checks the operating point that
  .noise used (the held levels), ending the run with an error otherwise; an induced failure showed
  the check fire. Also met: the 10 H inductor that holds a node for .noise stalled the transient
  (1 pH there, 10 H only for .noise); `.dc` trip sweeps took 75 s each under signoff (the trip
  points are now operating points of each driver with its output tied to its input); `if $a eq $b`
  on strings is silently false in ngspice's control language (`strcmp` serves).

## F28: the model missed by 1.8 % at fast with the comparators' offset taken from a cleared comparator
- Seen: with the tables of F25, the model bench read 172/169/166 at slow/tt/fast against the
  transistor codes 171/169/169 (by hand; -1.78 % at fast), with the schematic comparator's offset
  (benches/blocks/dcomp.sp: +0.6 ps at fast). Two benches by hand on the drawn core put the flip
  elsewhere again: one cycle from a clear with a swept launch skew, -13 ps (rising) and -18 ps
  (falling) at fast; the running loop held at fixed levels near the balance point, about -16 ps
  (rising) and +23 ps (falling).
- Cause: the drawn comparators remember their last decision. In the fast conversion (by hand, CK1
  and CK2 recorded) the reference won its first rising comparison at 1.084 V, where the race's skew
  is about +60 ps: after a run of comparisons that slice 0 won, a comparator that decided half a
  loop period earlier (2.6 ns at fast; it releases in 1.4-2.2 ns, signoff/pending dcomp_budgets)
  needs the reference well ahead before it decides the other way; held at one level, with the
  reference winning every cycle, it decides for the reference from -16 ps on.
- Fix: the model takes the flip points as a conversion meets them: the race bench runs a second
  time with pin A ramped slowly down through the balance point (skew from -80 to +120 ps over 40
  loop cycles, slice 0 having won every comparison before), and the tool takes, for each kind of
  comparison, the skew midway between the last edge that slice 0 won and the first the reference
  won (tools/cedar_model.py, ramp_flips). The circuit is not changed: the offset is common to every
  conversion of a corner and the calibration takes it out, but the memory is a defect of the
  comparator (signoff/pending, dcomp_budgets).

## F29: the cal bench's codes at fast moved by up to 4 with no change to the circuit
- Seen: CI of 74e3c15 (fresh clone, 8 cores): read_5p -2.58 %, read_20p -2.26 % and function
  -2.15 % at fast, against -1.28 %, -1.28 % and -0.42 % in every CI before. The codes: 5, 15 and
  20 pF read 89, 240 and 315 against 90, 244 and 318; offset and reference the same (14, 150); at tt
  5 and 20 pF read one and two codes more.
- Cause: the commit changed no cell, level or layout; it wrote the cal deck's sensor capacitors as
  parameters ({ck0} for 5p) and its list number as {list} for `make sweep`, added a list to the SoC
  side's sequencer and moved the logic's OVF constants. At ngspice's default tolerance a
  conversion carries a numerical error of a few codes (F12, F18), and a change of the deck's
  text or of the co-simulated library reshuffles it; the fast corner's readings sat within a code
  of the limit.
- Fix (for now): the cal deck and the sequencer went back to their text before (the sweep is not
  built: signoff/pending, sweep); with them, and the new OVF constants kept, the cal bench at fast
  (by hand, `signoff sim ... cal --corner fast`) read 5, 15 and 20 pF at -1.28 %, -0.42 % and
  -1.28 % again. The lasting fix is a tolerance at which a conversion's code no
  longer moves with its netlist's wording (reltol 1e-4, as the ripple bench runs), at about twice
  the cal bench's time.
- Later test (by hand, 2026-12-24): the sequencer's coarse list for `make sweep` alone (list 6 in
  benches/tb/cedar_tb_seq.sv, the cal deck untouched) left the cal bench at fast on the same codes
  (14, 150, 90, 244, 318; `signoff sim signoff/cedar.toml cal --corner fast` in a work tree of
  cdb3b91 with that change). So the sequencer keeps the list, and the sweep runs its own deck
  (benches/sweep.sp, at reltol 1e-4); the cal deck keeps its text.

## F30: the range ratio missed at fast by a numerical error of the ratio bench
- Seen: range_ratio at fast +1.80 % (320 fine, 86 coarse at 20 pF) on the extracted core in every CI
  since the core was drawn, against +-1 % (tt +0.005 %, slow +0.63 %); signoff/pending held it as
  the drawn step's (one coarse code is about 1.15 % of the ratio). The model bench model_coarse
  read 324 and 89 at fast (`signoff sim signoff/cedar.toml model_coarse --corner fast`, by hand):
  3.4 % more coarse codes than the ratio bench, where at 10 pF it meets a reltol 1e-4 conversion to
  the code.
- Cause: the ratio bench solved at ngspice's default reltol (1e-3), at which a conversion carries a
  numerical error of a few codes (F12, F29); at 20 pF coarse a few codes are several per cent. The
  same deck at reltol 1e-4 (by hand, `signoff sim signoff/cedar.toml ratio` at each corner, in a
  work tree of cdb3b91 with that one line) read 323/89 at tt (-0.71 %), 327/89 at slow (+0.52 %) and
  323/88 at fast (+0.42 %) against RANGE_RATIO 3.655: met at every corner. The model reads 324/89,
  327/89 and 324/89: within a code of each.
- Fix: the ratio bench at reltol 1e-4 (its limit 70 minutes, three times its slowest run by hand).
  RANGE_RATIO stays 3.655, the value set once from the typical extracted run at the default
  tolerance; at reltol 1e-4 the typical run reads 0.71 % below it. Attempt 2 of the row, met; the
  planted fault mux_leg3_on_vct2, which could show no catch while the row missed, now can. A
  fresh-clone `bash .ci/run` of 89ca099 (by hand) read the same codes at the three corners and
  failed the fault's range_ratio at -24.5 % to -24.8 %.

## F31: the sweep's first deck stopped at reltol 1e-4 where a sensor was switched in
- Seen: `make sweep` with the cal bench's three switched sensors (each an ideal switch of 1 mOhm
  on, benches/sweep.sp's first cut) at reltol 1e-4: all three runs ended early with "Too many
  iterations without convergence" (at 2.1, 2.9 and 4.0 us), each at the moment a discharged sensor
  capacitor was switched onto the pin left near 1 V by the conversion before.
- Cause: a discharged capacitor meeting a charged node through 1 mOhm shares its charge in
  femtoseconds; at the default tolerance the cal bench steps over it, at reltol 1e-4 the solver
  does not.
- Fix: the sweep's deck holds one sensor on pin A for the whole run, as the ratio bench does, and
  runs once a capacitance, each run with its own offset and reference conversions (lists 5 and 6
  of the SoC side's sequencer). The cal bench, at the default tolerance, keeps its switches.

## F32: the 5 pF reading left +-1.5 % in two of ten mismatch samples on the extracted core
- Seen: `make mismatch-5p` on the extracted core (by hand, circuits and layout of cdb3b91; the cal
  bench at typical over 10 fixed-seed samples, doc/mismatch.md): 5 pF read +2.09 % (sample 1) and
  +2.71 % (sample 4); the others -0.66 % to +1.29 %. On the schematic core the same run had read
  -0.38 % to +1.23 %.
- Cause, as far as known: the drawn step makes one code about 1.3 % of the 5 pF reading (about 76
  codes above the offset, against about 130 on the schematic core: step_drawn), so +-1.5 % is about
  one code either way, and mismatch moves the reading by one or two codes. Not separated: how much
  is the rising and falling balance points parting (second review, case 2; finish_mc shows them
  parting by up to five cycles) and how much the cal bench's default-tolerance numerical error
  (F29).
- Fix: none yet. The case's remedy (a reading as the mean of two conversions started on opposite
  edges) is not built (signoff/pending, mismatch_read_5p); no CI row reads the 5 pF reading under
  mismatch.

## F33: the prescaler's first cut took 13.8 fC a loop cycle against about 11
- Seen: cedar_pscl as a ripple counter (stage 2 a C2MOS toggle flop clocked by stage 1's slave nodes,
  its master static through its own inverter and keeper) counted, read and cleared right at the three
  corners but took 13.8 fC (15.1 fJ) a loop cycle from VLOW at tt, 3 ns cycles (pscl bench; 12.0
  at slow, 14.7 at fast); a split-supply copy of the bench gave ckb 1.8 fC, stage 1 6.3, stage 2
  3.9, the rest 1.7.
- Cause: stage 1's slave nodes switch every cycle and carried stage 2's eight clocked gates and q0's
  two (ten gates on one node); stage 2's master had to be static, since it holds for as long as bit0
  is 0, which cost a node and a keeper. (A keeper taken from the slave's output in place of that
  inverter fought the slave at the edge: at the rising edge mb equals the old x, and NOT x pulls mb
  over before the slave has switched; the bits stuck at 0.)
- Fix: a twisted ring of two flops on ck (a takes NOT b, b takes a; bit1 = b, bit0 = a XOR b in the
  read gate, which switches nothing while rd is low): one flop switches a cycle, and both masters
  are driven whenever ck is low, so neither needs a keeper. 10.6 fC (11.7 fJ) a cycle at tt, 3 ns;
  launch carries eight gates instead of five (3.1 fC a cycle into ck against 2.0).
- Seen with it: at slow with 3 ns cycles the ring lost a count (launch rises in about 1 ns there, so
  a 3 ns launch is a triangle); the loop at slow runs no faster than about 7 ns a cycle, which the
  bench now runs too and which counts right.

## F34: the cal bench carried up to 7 codes of solver error at the default tolerance (review of the energy work, RV24)
- Seen: the review's cal run at reltol 1e-4 at tt on the extracted core read 14, 169, 91, 246 and
  324 (offset, reference, 5, 15, 20 pF) where CI at the default tolerance reads 14, 166, 90, 242 and
  317; its table held repeated time stamps (wrdata's default eight digits).
- Study (by hand, 2026-12-25, the cal deck of 469c9d7 with twelve digits in its table and one
  `.option` line, `signoff sim signoff/cedar.toml cal_X --corner tt` in a scratch work tree, five to
  seven simulations at once on 8 cores; CPU user plus system of each whole run):

  | setting | offset | reference | 5 pF | 15 pF | 20 pF | 5 / 15 / 20 pF error | CPU-s |
  |---|---|---|---|---|---|---|---|
  | default (reltol 1e-3) | 14 | 166 | 90 | 242 | 317 | 0.00 / 0.00 / -0.33 % | 750 |
  | reltol 5e-4 | 14 | 170 | 92 | 248 | 325 | 0.00 / 0.00 / -0.32 % | 1,155 |
  | reltol 3e-4 | 14 | 169 | 91 | 247 | 324 | -0.65 / +0.22 / 0.00 % | 1,455 |
  | reltol 2e-4 | 14 | 169 | 91 | 247 | 324 | -0.65 / +0.22 / 0.00 % | 1,730 |
  | reltol 1.2e-4 | 14 | 169 | 91 | 246 | 323 | -0.65 / -0.22 / -0.32 % | 2,176 |
  | reltol 1e-4 | stopped at 4.92 us: "Timestep too small", trouble at the SoC side's reset source | | | | | | 1,346 |
  | reltol 1e-4, method gear | stopped at 3.14 us, the same message | | | | | | 1,139 |
  | review's run, reltol 1e-4 | 14 | 169 | 91 | 246 | 324 | -0.65 / -0.22 / 0.00 % | 5,850 |

  The default run read CI's codes to the code with the twelve-digit table, so the digits (a line
  after the transient) move nothing. At 3e-4 and 2e-4 every code is within one of the review's 1e-4
  run (15 pF one more) and of the 1.2e-4 run here (15 and 20 pF one more), and the two agree to the
  code; 5e-4 still reads the reference one high.
- Fix: the cal bench at reltol 3e-4, the cheapest setting that matches, about twice the default's
  CPU. The same deck at slow and fast (by hand, same work tree): 15/191/93/250/329 at slow (5, 15,
  20 pF -0.42 %, +0.01 %, +0.22 %; 1,852 CPU-s) and 14/151/91/246/323 at fast (-0.72 %, -0.29 %,
  -0.39 %; 1,295 CPU-s), where the default read -1.28 %, -0.42 % and -1.28 % at fast. Every
  converter and model deck now writes its table with twelve digits (`set numdgt=12`).
- Not run: reltol 1e-4 to its end on this machine (both tries stopped); the other converter benches
  stay at their own settings (ratio, ripple and sweep at 1e-4, float, finish, short and energy at the
  default).

## F35: the logic's fixed costs, measured per cell group (lever E5): a second state clock gate did not pay
- Bench: benches/blocks/logic_cells.sp (`make logic-cells`): the kit-cell cedar_ctrl alone at tt,
  each cell group on its own rail behind a zero-volt source (tools/gl2spice.py --probe), loaded as
  in the energy bench, over an offset run (19 loop cycles, code 14) and a 10 pF run (84 loop
  cycles, code 165) with the prescaler (lever E1) modelled at its pins; the window is the energy
  row's (the offset run's START to the 10 pF run's DONE). With `.option klu` the deck stalled (34
  Newton iterations a time point over the first 3 ns, against 4 without): no KLU in it.
- Seen, the logic after E1 (commit 25acc81, 237 cells; by hand, `ngspice -b logic_cells.sp` in
  /tmp/h-rtl/e5_before, 8.6 minutes on a loaded machine): codes 14 and 165; pJ over the window:
  controller clock gate u_cg 1.98, watchdog clock gate u_cg_to 1.63, controller flops 4.59,
  watchdog flops and their inverters 2.98, counters DMAIN_hi, DSUB1, DSUB2 6.05, cells that reach
  the outputs (decode, arithmetic, output drive) 1.63, the rest (next state, enables, clears, OVF
  comparator) 0.61; 19.47 in all (the groups sum to VDD's 19.47). Counting 6.05 pJ for about 53
  counts (the architecture's budget: about 7); the rest 13.42 pJ, 6.71 a conversion, against the
  budget's 3. The watchdog (its gate and flops) takes 4.61 of it, the controller's flops and gate
  6.57.
- Tried: the state, range and synchroniser flops (7) on a second kit clock gate u_cg_st under
  gclk, open only on START, the last PRECHARGE edge, HOLD and the three edges after the wake (6
  edges a conversion in place of 11 fine; the logic bench checked the 6). Same bench (commit
  f13eaae, 241 cells, `make logic-cells`, 8.7 minutes): controller flops 4.07 (-0.52), controller
  gates 2.17 (+0.19), the rest 1.22 (+0.61: the new enable's gates), watchdog flops 3.21, watchdog
  gate 1.46, outputs 1.71, counters 6.08; 19.93 in all, +0.46 pJ. Cause: a gated edge costs a kit
  flop far less than the 40 fJ a cycle taken for it (the 0.52 pJ saved is about 7 fJ a flop and
  edge), and the second gate and its enable cost more than that. Reverted; the flow's figures
  above are of the logic after E1.
- Not done: the cut to 3 pJ a conversion. Where it has to come from, by these figures: the
  watchdog (4.6 pJ: about 150 fJ a CLK of RUN, its gate on the ungated CLK besides) and the
  controller's flops (4.6 pJ, of which the part that is not clock is not yet split by time).

## F36: the energy bench's kit-cell replay raised the last DONE one CLK after the co-simulated run
- Seen: with the prescaler and its logic (E1), the energy bench stopped at tt with "measure
  t_end_logic ... out of interval", by hand on 03b28e6 and in a fresh-clone CI of 32f9253: the
  replay runs only 20 ns past the first run's DONE. The same replay run by hand to 2.3 us (the CI
  run folder's deck, KLU as in the bench) raised the 10 pF run's DONE at 1,963.1 ns against the
  co-simulated run's 1,931.2 ns: 31.9 ns, one CLK, later; without KLU it also had no DONE within
  the 20 ns.
- Cause: FIN is asynchronous to CLK and reopens the clock gate through the wake; where it falls near
  a CLK edge the kit cells, with their delays, and the co-simulated model, with none, can take the
  wake one CLK apart. The bench's 10 ns tolerance had held only because no run had met such a FIN.
- Fix: the replay runs 80 ns past the first run's DONE, the kit-cell logic's DONE may come within a
  CLK and 10 ns of it (tools/cedar_energy.py, REPLAY_TOLERANCE, with a test both ways), and each
  simulation's energy runs to its own DONE.
- Seen before it, by hand on 03b28e6: the bench stopped at once because the nets of a second state
  clock gate (sclk, st_en, since reverted: F35) were in no group of the logic's table; the table
  refuses an unknown net by design. They went into the controller's group for that run and out
  again with the revert.

## F37: the handover control's first cut set en and clr 0.49 ns after h, and its latch missed short pulses
- Seen: cedar_hov's first cut (H from two cross-coupled NOR gates; c = NOT NAND3(rng, NOT sd, NOT H)
  from one node cb into c, en, clr and the CKM mux) took 491 ps from h to en and 477 ps to clr at tt
  against 0.5 ns (hov bench); a 150 ps h left H set only just (H had reached 0.17 V as h fell).
- Cause: the set's one rising edge, cb through one smallest PMOS, drove four gate pairs, and H rose
  through two smallest PMOS in series before the latch held.
- Fix: hb = NOT(h OR (H AND NOT pre)) in one complex gate with H = NOT hb for the hold alone, and
  three copies of NAND(hb, rng AND NOT sd), one for each of en, clr and c: 327 ps at tt, but 563 ps
  at slow, and h had to be 200 ps wide at slow to latch (a sweep of pulse widths by hand). Then h's
  pull-down on hb and the PMOS of en's and clr's NAND on hb at 0.84 um: 225 ps at tt, 347 at slow,
  162 at fast; the shortest pulse that latches 120, 150 and 100 ps, against the handover
  comparator's q of 2.1, 2.8 and 1.5 ns in the bench's closed loop.
- Tried and not kept: H into en, clr and c as NOR gates, hb driving H's inverter alone (the reset
  then raises a lighter hb): with H's PMOS at 0.84 um, 295 ps at tt and 465 at slow (H carries
  four gate pairs).
- Seen with it: the reset raises hb's four gate pairs through two smallest PMOS in series, PRE to
  en 1.4 ns at tt and 2.9 ns at slow, against the 6 CLK (187 ns) of PRECHARGE; a 1.5 ns PRE in the
  bench left H set at slow, so the bench's PREs are 4 ns.
- Also: the consensus term x3 = NAND(lb, co) switched with the prescaler's carry in the fine range
  (2.54 fC a loop cycle from the leaf's VLOW at tt with the carry toggling); x3 = NAND3(lb, co, rs),
  held high when rs (rng AND NOT sd) is low, 2.13 fC. With launch, s and r alone toggling: 0.007 fC.
- A bench slip on the way: the first check of ckm's dip sent h 0.4 ns after launch fell and read
  ckm's own rise (0.47 ns after launch falls at tt, 0.86 ns at slow) as a dip of 572 mV. The dip is
  now taken with h 1.5 ns after launch falls, and h 0.3 ns after it (the converter's timing) is a
  case of its own, with ckm's rises counted.

## F38: the coarse offset conversion read 4 codes high: SD falling at DONE cleared the prescaler
- Seen: with the handover built in (cedar_hov, first cut, commit 0819037), the bottom-of-range
  benches at tt (by hand, `signoff sim signoff/cedar.toml bottom_coarse_8p0 --corner tt`) read the
  coarse offset conversion as 49, where the model (model bench model_coarse at tt, the same
  circuit's tables) reads 45 and the readings' own line (8 and 20 pF coarse: 168 and 354) meets
  C = 0 at 44; the 8 pF readings came out 4 % low. A copy of the run with the race's nets saved (by
  hand, ngspice in a scratch folder) counted 26 loop cycles, 3 rising and 4 falling wins: 45. The
  code the logic showed was 49 from 2 ns after DONE on.
- Cause: in an offset conversion (SEL 0) SD holds cedar_hov's c low (no 4x cycle). At DONE the
  logic releases the mux's controls, SD falls while RNG stays, c rose, cleared the prescaler and
  raised CKM: DMAIN_hi counted one more and the prescaler's bits, read in DONE, went to 0
  (26 = 4 x 6 + 2 became 4 x 7 + 0 = 28).
- Fix: SD also sets cedar_hov's latch (hb = NOT(h OR sd OR (H AND NOT pre)): a PMOS in the reset's
  pull-up, an NMOS beside h's), so c stays low from the offset conversion's PRECHARGE through its
  DONE; the reset's two PMOS on that path at 0.84 um keep PRE-to-en at 1.5, 2.9 and 0.8 ns (tt,
  slow, fast). The coarse offset conversion then read 45 (by hand, the same bench). The hov bench's
  copy 2 now drops sd at 86 ns with rng high and reads en 2 ns later (en_after_sd_falls, 0 at the
  three corners); the first cut, run by hand in the same bench, reads 1 there (checks_failed 1).

## F39: the range ratio left +-1 % at 70 C: one coarse code was 1.12 % of the ratio
- Seen: with a row of the project's own for the hot crossings (range_ratio_hot: the ratio bench at
  tt and slow at 70 C), 20 pF read 322 fine and 87 coarse at tt, 70 C (3.7012, +1.26 % against
  RANGE_RATIO 3.655) and 322/88 at slow, 70 C (by hand on 8e95264, reltol 1e-4). From 27 to 70 C at
  tt the coarse code fell by 2 (one loop cycle) where the fine code fell by 0.6 %.
- Cause: the coarse code counted loop cycles of four slices, so at 20 pF one coarse code was 1.12 %
  of the ratio, over the architecture's 0.8 %; the ratio held only where the coarse count matched
  the fine code's drift to within a code. The model bench (model_coarse, by hand at tt and at 70 C)
  reads the slices' charge a 4x cycle against four fine cycles as 0.997 at both temperatures, so
  the drift is the count's quantisation, not the 4x cycle's charge.
- Fix, attempt 1 (the architecture's fallback, Risks and fallbacks): the coarse run is handed over
  to slice 0 alone above the balance point (cedar_hov, a fourth cedar_dcomp against slice 0's output
  delayed by three cedar_fdly, outside the drawn core); DMAIN counts fine cycles in both ranges, a
  4x cycle adding 4, so the coarse code's last codes are fine ones (0.28 % of the 20 pF ratio). Its
  first cut set en late and missed short pulses (F37), and counted a carry at the coarse offset
  conversion's DONE (F38); both mended before it was merged.
- Runs (the ratio bench by hand on the circuits of 4e8e1d9, `signoff sim signoff/cedar.toml ratio
  --corner C [--at temp=70]`, reltol 3e-4): tt 324/353 (0.91785), slow 329/359 (-0.15 %), fast
  323/351 (+0.26 %), tt at 70 C 322/351 (-0.05 %), slow at 70 C 323/352 (-0.03 %). RANGE_RATIO is set
  once to the typical 324/353. With KLU (F42; the stopped CI of a09c6e1): tt 324/353, slow 328/359
  (-0.46 %), fast 323/352 (-0.03 %), tt at 70 C 322/351 (-0.05 %), slow at 70 C 322/352 (-0.33 %).
- The bench's tolerance: the coarse run is now about four times as many loop cycles; at tt reltol
  3e-4, 2e-4 and 1e-4 read 324/353, 324/354 and 322/354 (about 1,600 s a run at 3e-4 against 2,400
  at 1e-4, eight at once). The ratio bench runs at 3e-4, the cal bench's converged setting (F34), and
  the row's typical value is the typical run of the same bench at that setting.

## F40: readings just above the bottom of each range left +-1.5 %: one code was 3.2 % of the reading
- Seen: with rows of the project's own for readings just above the bottom of each range (three
  decks, each one sensor on pin A behind its resistance for the whole run, reltol 1e-4; by hand on
  1c81042, tt), 2.09 pF fine behind 10 ohm read 47, 2.129 pF (+1.87 %), with offset 14 and
  reference 169; the coarse 8.0 pF (20 ohm) and 8.15 pF read 42 and 43 (-0.27 %, +1.06 %), each a
  coarse code from failing, where the issue read 41 and 42 (-3.5 %, -2.1 %).
- Cause: one code is 0.065 pF fine and was 0.26 pF coarse once stitched, 3.1 % and 3.2 % of the
  reading there, twice the width of the +-1.5 % window; and the code steps unevenly, since DMAIN and
  the DSUB counts change at different capacitances.
- Fix, coarse: the handover of F39. The coarse code counts fine cycles, so one coarse code is
  0.065 pF stitched (0.8 % at 8 pF). By hand on the circuits of 4e8e1d9 (bench bottom at tt, reltol
  3e-4): the coarse offset 44, 8.0 pF 168 and 8.15 pF 171; with K_SLOPE 0.99714 they read 7.977 pF
  (-0.28 %) and 8.170 pF (+0.25 %). Attempt 1, met. With KLU (F42; the stopped CI of a09c6e1) the
  coarse offset read 43: +0.52 % and +1.04 %.
- Fine, not mended: the fine step is the drawn slice's (step_drawn, out of reach after its three
  attempts: about 15 codes a pF against the architecture's 23); 2.09 pF still reads 47, +1.87 %
  (signoff/pending, read_fine_2p09, with that analysis).
- The bench: one deck (benches/bottom.sp) as the cal bench, each sensor switched onto pin A for its
  conversion, at reltol 3e-4 (F34's converged setting), in place of the three decks at 1e-4 (CI
  time: 1,233 s at tt by hand, against about 1,500 to 1,850 s for each of the three). The switches
  are those the cal bench converges with at 3e-4; F31's stop was at 1e-4.

## F41: the offset conversion's Finish fell below 1.0 V at fast: the drawn finish delay follows the slow rs edge (three attempts, not mended)
- Failing case: finish_offset at fast, 0.9718 V (tt 1.0041, slow 1.0302; circuits of 4e8e1d9).
- Cause (extracted core at fast, the core bench's deck with VCT0 on 20 pF, 2.5 mV a loop cycle; by
  hand): rs rises in 367 ps (10-90 %), the delay's first stage follows it, and rd crosses VLOW/2
  264 ps after rs. The slice's step there is 5.7 ps a mV, so D is about 46 mV; Finish fired at
  VCT0 1.027 V. The block bench's sharp input (85 ps at fast) does not show this.
- Attempt 1, a cell of its own in the core (input PMOS high-Vt, trip 0.455 V against 0.499 at fast,
  same gate load on rs; output stage 3 PMOS fingers): rd 245 ps after rs, finish point +2.5 mV;
  finish_offset fast 0.9733 V; core bench fast: core_finish 1.0177 V, skew 2.05 / 1.59 ps.
- Attempt 2, rd from one smallest inverter on ri (rs is one stage after ri too, on a heavier load, so
  D is the difference), a copy on s0i (output unused) for the falling comparator, a comparator
  input's load on rs in place of the old delay; 8 fingers a sharpener strip: finish_offset 1.0209 /
  1.0053 / 1.0307 V and finish (2 pF) 1.0346 / 1.0524 / 1.0643 V (fast, tt, slow); core bench fast:
  core_finish 1.0310 V, skew rise -2.75 ps, fall -9.35 ps (missed): rd's column, next to ri's and
  switching the other way, slowed ri.
- Attempt 3, as 2 with rd's column at the strip's far end: rd 75 ps after rs, finish point at fast
  +26.4 mV (1.0535 V on the 20 pF deck); finish_offset fast 1.0236, tt 1.0508 V; core_finish
  1.0436 / 1.0558 / 1.0641 V, skew rise 1.92 / 0.73 / -5.24 ps, fall 7.16 / 10.09 / 22.95 ps (fast,
  tt, slow): missed at tt and slow. s0i's copy swings its unloaded output during s0i's edge, while
  rd's 7 fF holds the real copy's back, so s0i is the slower.
- Not fixed: the circuit stays at the two inverters on rs. Next: attempt 3 with the copy on s0i
  loaded as rd is, then the core's sign-off, the finish rows and energy; the model's D (the block
  bench's cedar_fdly on a sharp input) would then need a bench of the new delay.

## F42: the fresh-clone CI of 2d1a335 did not end within its two hours
- Seen: the project's CI of 2d1a335 stopped at 7,200 s, inside `signoff run signoff/cedar.toml`
  (its spec check alone 5,379 s, with three by-hand simulations beside it for part of the time);
  the faults, signoff/cedar_core.toml and pytest never ran. A by-hand fresh-clone `bash .ci/run` of
  b2765b8 (idle machine, 8 cores) was stopped at 61 minutes with the ratio, bottom and finish
  benches and the faults still to run: on the converter with the handover, cal took 2,807 to about
  4,000 s a corner and float 3,406 s, where the CI of 32f9253 took 1,307-1,863 and 2,223.
- Cause: the handover's leaf, its fourth comparator and its three finish delays sit in every
  converter deck; with their gates held still in the fine range they still cost about 40 % more
  CPU at reltol 3e-4 on the 2 pF finish deck at tt (144 s against 104 s on 8e95264; without the
  fourth comparator and its delays 121 s). A coarse conversion now runs its last cycles as fine
  ones, about four times as many loop cycles. The rows added since (range_ratio_hot at two corners,
  the bottom and finish_off benches) add about 7,000 CPU-s.
- Fix so far: the three bottom decks at 1e-4 made one at 3e-4 (F40), and ngspice's KLU solver in
  the converter decks at reltol 3e-4 (cal, ratio, bottom), in the float and finish decks (default
  tolerance) and in the model bench's race and capacitance decks. Taken from a by-hand fresh-clone
  CI of a09c6e1 with KLU in every simulation (signoff's [spice] options), against the one of
  b2765b8 without it, both eight simulations at once: cal 2,231, 2,673 and 1,895 s at tt, slow and
  fast against 3,149, over 3,600 and 2,807; float 2,433 s against 3,406; finish at tt 94 s against
  118; the model bench's race and ramp decks at fast 334 and 135 s against 403 and 281. The codes:
  cal the same at tt and fast (14, 169, 91, 246/247, 324/323), float 14, 164, 472, 467, 620 (+1.67 %)
  against 14, 165, 475, 468, 623 (+1.32 %) at its default tolerance, the model bench's figures at
  fast the same to the printed digits, finish_off at fast 0.97185 V against 0.97182.
- Not kept, KLU everywhere: the decks at reltol 1e-4 (ripple.sp, also the model bench's 10 pF
  conversion) ran slower (the model's at fast 1,380 s against 1,035), and the energy bench's probed
  deck restarted its operating point again and again (48 minutes, stopped by hand; 808 s before).
  The model bench's 10 pF conversion (ripple.sp's clean run) at reltol 3e-4 with KLU ran over 18
  minutes at tt with five simulations at once (stopped by hand). Those decks keep the default solver.
- The CI time stands on signoff/pending (ci_time): no fresh-clone CI of the whole has ended within
  the two hours since the handover; the by-hand runs above are its parts.

## Failures met on the blocks by their designers (block benches, tt, by hand)
- cedar_mux bench: a first Ron measurement tied VCT2 and VCT3 to VHIGH; with sa and rng high their
  legs closed too and ran 11 mA into the pin, giving a negative Ron. Fix: those supplies held at the
  pin's voltage.
- cedar_mux bench: the first leg-capacitance run gave -7.8 and -4.3 fF of mismatch on a matched
  schematic: the idle buses were left at different voltages by earlier phases, and the legs' far-side
  junctions differ with voltage. Fix in the bench: each phase starts with all legs closed. In the
  converter the idle pins' voltages do differ between runs (see F5).
- cedar_lsup: a symmetric cross-coupled shifter gave 306-328 ps falling; widening the pull-downs made
  it worse. Fix: an asymmetric latch (0.84 um PMOS restoring the slow side, 1.5 um pull-down): 239 ps
  worst at tt.
- cedar_lshi: a minimum NAND PMOS on the input side rose 220 ps late at 1.1 V (498 ps falling delay).
  Fix: 1.0 um on that side: 309 ps.
- cedar_fdly: first drawn with four stages (350 ps) for an expected 80-100 ps step; the slice's step
  for 40 mV at 1.1 V measured 207 ps. Fix: two stages.
- cedar_dcomp: without input sharpeners, slow slice edges let both latch sides fall together
  (clock-to-q 1150 ps, runts). Fix: two inverters on each input (then F3 and F4 above).
- Logic: vlnggen named the d_cosim library after the first `.v` argument and wrote a hidden `.so` for
  SystemVerilog-only sources. Fix: a `cedar_cosim.v` link to the wrapper, passed first (Makefile).
- Logic: Yosys reorders the ports of the synthesised module; tools/gl2spice.py writes them in the
  architecture's order and checks the set.
- Logic: a first CODE clamp compared against 8191 cast to 12 bits (4095), found by reading. Fix: the
  arithmetic in 14 bits.
- cedar_dcomp, second cut (review of the first cut, RV5; block bench benches/blocks/dcomp.sp, tt,
  schematic):
  - With a and b driving the latch directly, the core's comparators showed an offset of -10 to
    -27 ps at the slice outputs: the finish comparator's a input always won early and its load
    changed with the decision, unlike the cedar_fdly input on the reference side. Fix: an input
    inverter identical to cedar_fdly's on both inputs; offset 2.5 ps.
  - A decision at 2 ps came 160-255 ps after one at 20 ps: at 1.1 V the LVT thresholds add up to
    about 1.05 V and the latch's metastable point sits in weak inversion (time constant 70-80 ps).
    Fix: sharpened latch inputs, 1.68 um input devices at the foot and a shared tail: 127 ps at tt;
    the slow corner still resolves 3 ps (budget 2 ps).
  - A PMOS filter after the latch gave a clock-to-q of about 700 ps (an LVT PMOS with its source on
    ya is weak at 1.1 V). Fix: an NMOS filter into one inverter.
  - At ss, 0 C, q stayed high 4 ns after the inputs fell and rst took 1.1 ns to clear it (standard-Vt
    series release and reset pull-ups). Fix: LVT 0.42/0.35; release still 2.2 ns at slow.
  - The bench's first criteria were wrong: resolution timed at 50% of q failed even 20 ps (q takes
    135 ps from 50 to 90%), and counting 90% crossings counted cedar_lsup's notch on q at VDD 1.98 V
    as a second pulse. Fix: q at 90% against tcq90 at 20 ps, pulses as rising crossings of 10%.
- Launch shifter, up-shifter and edge generator at half the charge (RV4; block benches lshi, lsup,
  edgegen, tt, schematic):
  - A shifter with no cut in its cross-coupled pair never switched and drew 64 fC an edge: a minimum
    LVT NMOS with 1.1 V on its gate can't beat a PMOS with 1.6 V on its gate. Fix: a cut PMOS in
    each half, gated by the VLOW signal that pulls that node low.
  - An up-shifter whose cuts were switched by its own output, with weak keepers, drew 64 fJ against
    55 for the plain pair (the keepers fight every edge); cuts gated by a buffered copy of the input
    drew 61 fJ and were slower. Fix: cuts gated by the VLOW input itself (39 fJ a pulse at tt).
  - Held shifters isolated from the launch node by a transmission gate rose 436 ps late (the gate
    conducts poorly mid-swing at 1.1 V). Dropped.
  - A cut next to the supply drew 4.9 fC against 4.2 fC for a cut between the cross-coupled PMOS and
    its node. Fix: the latter, in both shifters.
  - Bench slips: integrating only the positive part of the input current overstated the input charge
    (fix: the net charge over the rising half-cycle); a loop-period window across the FIN stop gave
    3.6 ns in place of 2.7 (fix: cycles 2-5, before FIN).
- Transmission-gate mux (RV3; block benches mux_ron, mux_cap, mux_leak, schematic):
  - mux_cap found no value for t_sa: the first cut's 10 uA sink and 40 ns window could not take
    1.1 pF through 0.5 V. Fix: a 20 uA sink over 130 ns, cut off below 0.9 V.
  - mux_cap's transient stopped with "timestep too small" at 221 ns once a static Ron instance was
    added; the node blamed moved between runs. Fix: `tran 50p 1000n 0 50p`; the cause is not known.
  - The first bench overstated the local capacitance at VCT0 (Ron x local C 0.199-0.22 ns at slow,
    against 0.2 ns): it left the idle buses precharged to VHIGH, so an off leg's bus-to-well
    junction forward-biased into VCT0 as it fell, which read as capacitance; and the legs were drawn
    as separate fingers with twice the bus junction. Fix: idle buses at 1.05 V, where a run leaves
    them, and legs of 8 fingers with the bus inside: 0.157 ns.
  - A hazard kept in view, not a failure of this change: an idle bus 0.6 V above VCT0 pours current
    into VCT0's well (-1.3 uA at fast now, -14.7 uA with the first cut's legs), since the legs' wells
    are on VCTk; the sequence must never leave an idle bus high.
  - F5's "about 40 nA" off leakage of the first cut's legs holds at 0.55 V across only: at the worst
    bias (grounded bus, VCT0 at 1.6 V) they leaked 629 nA each at fast; the new legs leak 30.7 nA.
  - The NMOS halves (LVT 10/0.5, gates at VHIGH) carry 0.3-0.8% of a leg's current at 1.0 V: with
    1 V of source-body bias their Vgs stays at or under 0.6 V, so the PMOS alone sets Ron; they
    conduct only below about 0.9 V (power-up) and cost 56 fF on VCT0 at slow.
- Drawn race core (layout/cedar_core.tcl; signoff/cedar_core.toml, extracted, capacitance only):
  - The first core bench launched an edge every 8 ns: at slow, on the extracted core, slice 0 and
    the delayed reference arrived more than half a period apart, the comparator was never released,
    and Finish fired at 0.82 V. Fix: the core runs in its own edge-generator loop, as in the converter.
  - The first floorplan (comparators on a 2.1 um grid, 42 um wide each, sharpeners in cells of their
    own) put 26 fF on s0i and ri and 15 fF on the latch nodes; the finish comparator's latch did not
    recover between edges and Finish fired at 0.77 V. Fix: sharpeners inside the slice strips, the
    comparator packed about its axis with the latch next to it, tracks shared by nets that do not
    overlap, the two latch nodes' tracks apart: 1.004-1.031 V at the three corners.
  - A dummy PMOS with drain and source on VLOW but its gate on VSS was not dropped by LVS (an extra
    device). Fix: every dummy with all its terminals on one rail.
  - A dead metal stub on rs to equal s0s's 17.7 fF (rs carries 14.1 fF) moved the fast corner's
    Finish to 0.9997 V, under the row; taken out until the finish delay is re-centred.
- cedar_dcomp, a third cut that is not in this build (a helper's branch helper/dcomp2, commit
  b36dfc1; block bench dcomp and the finish bench at the three corners, schematic): an idle NAND
  (a1, b1) releases ya, yb and nb through one PMOS each (release 1032/1734/688 ps at tt/slow/fast,
  from 1466/2226/1120), 0.63 um release PMOS give 2 ps at slow (from 3), and a static arming latch
  keeps a comparator whose inputs are high when rst falls from pulsing until both inputs have been
  low (the falling comparator's pulse at RSTC's release: 1 before, 0 after); but its charge rose to
  22.6/21.2/27.9 fC an edge. It is not merged because the drawn core's comparator would no longer
  match it (LVS). Failures met on the way:
  - A ratioed arming latch: the keeper NMOS beat two LVT PMOS in series, en stuck at 0.19 V, about
    47 fC an edge of crowbar current. Fix: a static complementary gate.
  - Arming through two LVT PMOS in series took about 1.3 ns at tt, near the first edges. Fix: rst
    disarms only while an input is high; idle arms through one PMOS.
  - A buffered en put three stages and a weak PMOS before a large gate: the 0.4 ns first rst did not
    clear at slow. Fix: en drives its loads directly.
  - LVT PMOS in the idle NAND and keeper leaked about 0.5 uA at ff, 70 C. Fix: standard Vt there.
  - With the tail on en alone, edges arriving from idle during rst left a 0.68 V runt on q. Fix: a
    series tail NMOS on NOT rst (gating q as NOR(nb, rst) cost 345 ps of tcq90).
- Edge path, energy (helper branch helper/edge-energy, commit ef857ce; taken out with the drawn core's
  second attempt and merged again alone in ffc7213, see "Third attempts"; block benches edgegen,
  lshi, lsup, loop, tt unless stated, schematic; sizing runs are plain ngspice of the same decks with the cell swapped):
  - A one-stage C-element (launch = NOT C(s, r), stop in series with the pull-up) with three
    standard PMOS in series (1.0, 1.0, 1.5 um) rose 1040 ps after s and r, against 824 ps for the
    old three stages: at 1.1 V a standard PMOS carries 26 uA/um (Vds 0.55 V) and hardly conducts
    with its gate at VLOW/2. Fix: the stop device as a 4 um header that is static while running
    (two devices left in the stack), and LVT 1.0/0.35 PMOS on s and r (39 uA/um, earlier turn-on):
    461 ps, with the same gate area on s and r as before.
  - The new launch shifter drops the cross-coupled pair: VHIGH - VLOW is 0.5 V on the SoC's fixed
    rails, so a high-Vt PMOS with VLOW on its gate is in weak inversion (2.4 nA tt, 110 nA ff 70 C
    for 0.42/0.15). This holds only while the rails stay fixed: at 0.6 V apart the leak is 15 nA
    (tt) and 430 nA (ff, 70 C) a device; a rail tolerance in the architecture would need a check.
  - An up-shifter whose output was one side of the pair, with an HVT cut (MC2) and a minimum standard
    VLOW inverter, fell in 554 ps at slow (inb rose late, and MNO fought MPO through a cut still on).
    Fix: LVT 0.64/0.35 inverter PMOS and a standard-Vt cut: 278 ps worst at slow (1.57-2.03 V).
  - Bench slips, edgegen: (1) fin was s AND a window; with the faster loop the window opened while s
    was already high and launch low, so fin fired just before a rising launch (a runt of 0.14 V):
    not a case the converter has, since FIN fires on a rising slice-0 edge. Fix: fin is a pulse on
    a rising s inside the window (s AND window AND s delayed, inverted). (2) en fell at a fixed 110 ns,
    which the new period put on a launch rise already under way (it completes by design, and
    rises_after_en_low read 1). The converter drops EN from its overflow flag, clocked by CKM;
    fix: en falls on the first CKM rise after 110 ns (the bench's counter flop). Both checks kept.
    Old cells on the changed bench: the same figures to 0.6% (period 2.639 ns against 2.625).
  - Not met: the edge generator with its launch node takes 8.2 fC an edge (target about 5): the five
    shifters' inputs take 2.5 fC, CKM's up-shifter input 1.8, the generator itself 3.9. The
    up-shifter takes 32.5 fJ a pulse at tt (target about 20): its load alone (the flop's clock pin,
    1.8 fF, and 3 fF of wire) costs 15.5 fJ at 1.8 V, so 20 fJ leaves under 1 fF for all the rest.
  - A hazard kept in view: an EN drop that CKM does not clock (the timeout) can still land on a
    launch rise under way; the hold paths then take launch to a whole rise or back low, and a short
    runt at the slice inputs is possible, as it was with the old OAI21 (not simulated).
- Drawn core, second pass (layout/cedar_core.tcl; signoff/cedar_core.toml, extracted, capacitance only;
  core bench at tt, slow, fast):
  - Race skew +16 to +51 ps (slice 0 late). Seen: at the slices' outputs s0 and r the edges were
    0.05 ps apart; the whole skew came at the 2x drivers, whose standard-Vt PMOS at 1.1 V hardly
    conducts: s0s carried 17.7 fF of wire against 14.1 on rs, at about 7-8 ps a fF. Cause: s0s runs
    to two comparators (rise and finish) where rs runs to one and to the finish delay inside its own
    sharpener; in the channel s0s lay beside the static rst (2.6 fF to it) and rs beside s0s.
    Fix: the channel reordered (rst, free, s0i, s0s, rs, ri, free, rd: each race net beside its own
    inverted copy and the other race net), and rs given a dummy metal-4 column of the same length
    down into the finish comparator with a metal-3 piece on its input tracks' line (no race net
    under it): s0s 16.95 fF, rs 17.48 fF (extracted, tt); skew rows in README, Results.
  - The finish delay in the drawn core took 447 ps rising, not the 145 ps of its block bench: rs
    rises slowly out of its driver (707 ps from r) and the finish delay's output drives about 7 fF
    of drawn wire to the finish comparator. A finish delay at twice its NMOS (first stage) and PMOS
    (second stage) was tried with the converter (by hand): finish 1.053/1.062/1.018 V extracted,
    but see the next two items; it is not in this build.
  - The core bench's 1 pF sensor fell about 20 mV an edge, so its reading moved only in 20 mV steps.
    Fix: 4 pF (about 5 mV an edge).
  - At slow the operating point search of the core bench's two cores failed for the rearranged
    layout (all gmin and source stepping), and Finish fired at once. More DC iterations and gmin
    steps did not help. Fix: the bench starts from the supplies and its .ic (uic), the chains settle
    during the clear, and the skews are taken after 5 ns; the first-cycle skew then moves by about
    3 ps against a start from an operating point, so the skew rows hold it within 8 ps.
  - The sharpener strip widened by two fingers and the reference's rd column, at a fixed offset,
    landed on the first stage's output bar: LVS mismatch. Fix: rd's column over the second stage
    (the wider strip was taken out again with the finish delay).
  - The converter on the extracted core (cal bench by hand, tt and fast): Dref - Doff fell from
    about 259 to 152 for 10 pF, and the 5 pF reading missed at fast (+2.06%). Cause: each drawn
    stage node carries about 1.0 fF of wiring (the generator's metal 1 on the contacts, drain straps
    beside the rails and the next stage's source straps), so a slice draws about 35 fC an edge, not
    20. A stage in local interconnect only still carried 0.70 fF (one slice, by hand). Not fixed.
  - The schematic core with the drawn wires' extracted capacitance as MIM estimates (s0s, rs, s0i,
    ri, rd), with that finish delay and the edge path of helper/edge-energy: range_ratio read
    +1.61% at tt and +1.63% at slow (coarse 147-151 codes at 20 pF; one DMAIN count is about
    1.35%); which change moved it was not found in time. All three were taken out: the converter is
    judged on the schematic core with its earlier estimated loads (signoff/pending, core_layout).
- Third attempts (by hand, this commit's circuits, schematic leaves unless said):
  - The edge path of helper/edge-energy merged alone (no finish-delay or wire-estimate change): the
    whole `signoff run signoff/cedar.toml` in a work tree met every row it had met before, read_5p
    at worst +0.39% (was +1.38%), range_ratio at worst +0.84% at fast (was +0.51%); energy 96.4 to
    89.7 pJ. Kept. Its edge generator made the core bench (started with uic) fire Finish at once at
    fast; from an operating point, which now converges at slow with gmin stepping, the core rows
    hold (README, Results).
  - The converter on the extracted core with these circuits (cal bench at the three corners):
    read_5p -1.96% at tt (offset 14, reference 167, 5 pF 89: 15.3 codes a pF), +0.01% at slow,
    +0.76% at fast. Cause: the drawn slice's step (next item); one code is 1.3% of the 5 pF reading.
    Not taken in.
  - The slice stage at a pitch of 1.6 um in place of 1.1 (extracted, tt): 1.010 fF of wiring a
    node against 1.018. The neighbour coupling fell (0.139 to 0.123 fF) but the longer input strap
    added as much to the well and substrate. Not kept.
- Not merged, from helpers' branches (their notes, shortened; the figures are theirs, run there):
  - cedar_dcomp, fourth cut (helper/dcomp4, commit 634d1dc): 21 devices, the latch's NMOS sources
    on the input NMOS drains, an idle NOR(a, b, rst) gating the release, q from ya through a PMOS,
    rst holding the latch in "a won" until both inputs have been low (rst_release_pulses 0). 13.5 fC
    an edge at tt (from 21.5; the q pulse into cedar_lsup alone is 2.9 fC an edge), but resolution
    3 ps at tt and 10 ps at slow (budget 2), and cin_a 1.71 / cin_b 1.82 fF (the idle NOR's series
    PMOS put b's inside the stack). Not merged: worse resolution than the cut in the build.
  - Logic, energy per count (helper/logic-energy, commit 233a86a; benches/blocks/logic_count.sp
    there): per cell, bit 0 of DMAIN takes 48 fJ a count and bits 1-9 another 53, so the DMAIN
    ripple counter alone takes about 97 fJ a count, above the architecture's 92: a kit flop's clock
    costs about 40 fJ a cycle whether its data moves or not. Kit flops with Q_N (dfrbp_1) in place
    of dfrtn_1 and a clkinv: 102.5 fJ a count against 97.0. Clock only on state changes, OVF as an
    AND of the bits of T+1, the arithmetic on DONE-gated copies: 135.3 fJ a count against 137.4,
    but 265 kit cells against 245 (longer energy replay). Not merged: no real gain.

## F43: the project's CI of ddb8660 stopped at 7,200 s once more, in its faults
- Seen: the project's CI of ddb8660 printed the whole spec check and was stopped at 7,200 s after
  it, inside `signoff run signoff/cedar.toml` (the faults, signoff/cedar_core.toml and pytest left).
- Cause: two chains of runs one after another, each on one core. The ripple bench runs three 10 pF
  conversions at reltol 1e-4 one after another (about 1,270 s each at slow under full load, in the
  stopped CI of b2765b8), and starts only when the first of the eight runs before it in row order
  ends (the model bench, about 1,400 s); the spec check cannot end before it. The faults then rerun
  the model bench at three corners (about 2,250 s at slow: its race deck of 15 levels, its ramp
  deck and its 10 pF conversion at reltol 1e-4).
- Where a run's time goes (ngspice's own accounting, `rusage all`, the 2 pF finish deck at tt, by
  hand, five to seven simulations at once): 128 s, of which 33 s reading and expanding the netlist
  and the kit's models, 83 s evaluating devices (20,140 iterations over 4,252 time points, 980 of
  them rejected) and 12 s in the solver. The handover's fourth comparator and its three delays,
  idle in the fine range, cost 7 % of it (142 s against 133 s without the comparator and 132 s
  without it and its delays, side by side), not the 40 % of F42, whose runs were not side by side.
- Fix, by hand at tt unless said:
  - The model bench's race deck alters pin A's source for each level in place of a reset: the
    same tables to 0.01 ps at all 15 levels, 381 s against 593 s (both with bypass, in batches of
    about six and eight simulations at once).
  - The model bench's 10 pF conversion at reltol 3e-4, as the cal and ratio benches solve, not the
    ripple bench's 1e-4: 169 at tt (699 s, where the 1e-4 run beside it had reached 1.05 us of its
    1.30 us after 980 s, stopped), and 169 at tt and fast with bypass in a by-hand fresh-clone CI of 69bdb2f
    (stopped by hand after 41 minutes; its model bench failed at slow on the false operating point
    below).
  - The model's fault listed first; this changed nothing, since signoff gives each fault its own
    share of the cores (below).
- Result: `bash .ci/run` in a fresh clone of b75411b (by hand, 8 cores, nothing else running):
  exit 0 in 6,207 s; signoff/cedar.toml 5,701 s (spec check 4,091 s, faults 1,608 s), every row
  as before (the model bench 169, 171, 169 against the model's codes, INL and noise to the printed
  digits of the CI of b2765b8); signoff/cedar_core.toml 461 s; 572 CPU-minutes. Still over the 100
  minutes aimed at (signoff/pending, ci_time): the ripple bench at slow ran 2,672 s from 1,304 s
  in, and signoff gives each of the four faults two of the eight cores, so the model's fault ran
  its fast corner after its tt one.
- Not kept: device bypass (ngspice's BYPASS, off by default), in every simulation (signoff's [spice]
  options) or in the ripple deck alone. It takes about a fifth off a run (after 5.5 minutes side by
  side the cal deck had run 18 % and the float deck 51 % further with it; the ripple deck's clean
  run at tt 866 s against 1,055 s), but with it plain Newton stopped at a false operating point at
  slow (START at 0.76 V at t = 0, where it is 3 nV: the model's conversion then saw a START at 0 ns
  and the model bench failed, in a by-hand fresh-clone CI of 69bdb2f stopped after 41 minutes), and
  with the operating point by gmin stepping from the start (noopiter) the ripple bench's nine runs
  (by hand, nine at once, 500-700 s each) read 168 at tt (169 without bypass), 171 at slow, and at
  fast 169 clean but 168 at phase 0 ns: 0.59 % against the row's 0.5 %. On the finish deck: Gear
  integration (195 s against 128), the default solver in place of KLU (164 s), abstol 1e-10 with
  vntol 1e-5 (148 s), xmu 0.49 (141 s). KLU in the ripple deck: without bypass its operating point
  failed at tt, as in the CI of a09c6e1 (whose clean run at slow ran past the bench's 2,400 s); with
  it the run went about three times slower.

## F44: the project's CI of b65a85c stopped at 7,200 s: the same work, a slower day, and idle cores
- Seen: the project's CI of b65a85c (documents changed since ed848f0, whose CI passed in 5,642 s)
  was stopped at 7,200 s in `make test`. A by-hand fresh-clone `bash .ci/run` of 4a01de8 the same
  day took 8,766 s and 723 CPU-minutes, where the same simulations took 572 the day before (F43):
  signoff/cedar.toml's spec check 5,092 s, its faults 3,000 s, then signoff/cedar_core.toml 627 s.
- Cause: the machine's speed moved the CI by a quarter, and two stretches left cores idle. The
  model's fault reran the model bench at its row's three corners on its two cores (signoff gives
  each of the four faults a quarter of the eight): tt 1,712 s and slow 1,979 s side by side, then
  fast 1,284 s, while the three other faults had ended within 627 s; signoff/cedar_core.toml (three
  core runs, then its fault's three) ran only after all that. In the spec check the project's own
  rows start after the locked rows' runs, so the longest of them (bottom, the ratio at 70 C) began
  at about 3,700 s and set its end. The legs bench stepped at 2 ps for 45 ns (ngspice takes the
  print step as the largest step when none is given): 241 s a corner, in the spec check and in the
  mux fault.
- Fix:
  - Row model_agree_tt (the model's agreement at tt, on the locked row's runs), and the model's
    fault aimed at it: one run of the model bench, at tt (in the CI of 4a01de8 the fault read
    +5.6 %, +12.5 % and +3.7 % at tt, slow and fast against the row's 1 %).
  - tools/ci_signoff.sh starts signoff/cedar_core.toml with two of the eight cores once
    signoff/cedar.toml has begun its faults, which run at most six simulations at once (the model
    bench, one simulation at a time; the finish and legs benches on two cores each; the logic's
    bench), and runs it beside them.
  - The project's own rows in signoff/cedar.toml longest first (bottom, the ratio at 70 C), the
    short benches last (a list schedule of the CI of 4a01de8's run times: 5,025 s against 5,101 s).
  - benches/legs.sp with steps of at most 20 ps: 30 s against 241 s at tt (by hand, side by side),
    the same figures to 0.002 % of the step (following 4; VCT1-3 1.473 % of the step 1 ns after it
    against 1.474 %), and 3 supplies following with tests/faults/mux_leg3_on_vct2.patch.
- Not kept: the model bench's race deck at steps of at most 50 ps in place of 20 ps (by hand at tt,
  side by side): its race deck took 204 s against 423 s and its ramp 139 s against about 287 s, and the
  model read 169 as before, but the tables moved: at 1.65 V slice 0's rising delay by 26 ps and the
  charge an edge by 2.4 %, at 1.35 V the charge by 1.3 % (32.18 fC against 32.59), the comparators'
  offsets by 0.4 and 2.2 ps. The race deck alone at 5, 10, 20 and 50 ps steps (by hand at tt,
  four side by side, after the CI below): from 1.40 to 1.15 V the 20 ps tables lie within 0.07 %
  of the 10 ps ones' charge an edge, 4.2 ps of their launch-to-output delays and 2.4 ps of their
  skews, and the 10 ps ones within 0.01 % and 1 ps of the 5 ps ones at 1.40 V; the 50 ps tables
  lie up to 1.3 %, 40 ps (a delay) and 28 ps (a skew) from the 10 ps ones. So the tables keep
  their 20 ps.
- Result: `bash .ci/run` in a fresh clone of 45cc689 (by hand, 8 cores, nothing else running):
  exit 0 in 6,151 s; signoff/cedar.toml 6,122 s (spec check 4,952 s, faults 1,168 s: the model's
  fault read 160 against the model's 169 at tt, +5.6 %), signoff/cedar_core.toml 621 s beside the
  faults, 628 CPU-minutes; every code and figure the same as in the CI of b75411b. Still over the
  100 minutes aimed at (signoff/pending, ci_time): the spec check's runs add up to 35,340 s, 4,418 s
  on 8 cores, and it ends at 4,952 s as the bottom bench and the ratio bench at 70 C (about
  1,300 s each) start at about 3,600 s, after the locked rows' runs. A fresh-clone CI of 8abe54a
  (time limits and documents changed since), later that day on the same machine with nothing else
  running, read the same tables and took 6,938 s (spec check 5,471 s, faults 1,426 s, 683
  CPU-minutes for the same simulations): the machine's speed moves the CI by a tenth within a day.
