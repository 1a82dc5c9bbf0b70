CEDAR design review table
=========================

Every finding of CEDAR's reviews, each with its failing case, its severity, the fix (or the reason
for none), and the test or run that covers it:

- DR1-DR11: "CEDAR design review of the architecture" (three reviewers, by reading, before any
  circuit);
- SR1-SR4: the second review of the plan (cases found by reading the plan and the specification);
- RV1-RV15: "CEDAR: review of the first cut of the whole converter";
- RV16-RV21: "CEDAR: review of the closed corners and the drawn core";
- RV22-RV25 and ER1-ER5: "CEDAR: review after the model, the flow and the datasheet", with its
  design review of the energy change (architecture, "Energy, second design");
- IS23-IS25, IS29: issues filed by sessions ("Range ratio at 20 pF", "Readings just above the
  bottom of each range miss 1.5 %", "Offset conversion at fast: the sensor node falls below 1.0 V
  before Finish", "Datasheet: the floating read's +1.67 % is solver error, not a bias of the
  circuit").

Severity: **critical**, a binding row or the converter's function fails, or CI fails; **major**,
a row holds with no margin, a budget is missed, or a figure is judged on another view than its own;
**minor**, a document or process is not where or what it should be.

Unless a row says otherwise, figures come from the whole CI run named in the README (Results):
the converter on its drawn race core, extracted from the layout (capacitance only), with the
schematic leaves around it (xschem, with estimated wire loads at the level above the core), and the
logic co-simulated. "Schematic" marks the figures of earlier builds with the core's schematic.
What is not met or not built stands on ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 22 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - status
   * - DR1
     - offset run + 10 pF at tt: a synchronous counter and an ungated controller cost about 130 pJ
     - critical
     - ripple counters on CKM, CK1, CK2 (two flop clocks a count, rtl/cedar_ripple.sv); CLK gated by the kit clock gate in RUN (rtl/cedar_ctrl.sv)
     - energy bench (tools/cedar_energy.py: the front end with the co-simulated logic, then the logic as kit cells replaying its inputs), row energy
     - logic built as planned; the energy row is missed after three attempts (signoff/pending, cedar:spec:energy, logic_energy; README, Energy)
   * - DR2
     - 10 pF with ripple, 5 pF reading, 20 pF coarse: one flipped code is 0.5-0.57% at 10 pF
     - critical
     - a finer step (RV1); clean and rippled runs on the same breakpoints at reltol 1e-4 (RV11); RANGE_RATIO the typical ratio, set once (RV12)
     - ripple, cal and ratio benches at the three corners
     - on the schematic core every row was met; on the drawn core the step is coarser (step_drawn) and the rows that miss stand on signoff/pending with their figures (README, Results); the coarse code counts fine cycles since the handover (IS23)
   * - DR3
     - any ripple phase, fast corner: mux gates driven from VDD put VDD ripple on VCT
     - major
     - every leg and PRE gate driven 0-VHIGH by VHIGH inverters and NANDs (cells/cedar_mux.sch); no VDD device on VCT, VLOW or a slice
     - ripple bench (clean and two opposite phases, three corners, race skew at the 40th race cycle)
     - see the ripple row in README, Results
   * - DR4
     - 20 pF coarse: slices 1-3 behind slice 0's leg droop 4 I Ron
     - major
     - each slice on its own VCTk and its own leg; legs 1-3 close only with RNG (cells/cedar_mux.sch, spice/cedar_core.spice)
     - ratio bench (row range_ratio); benches/blocks/droop.sp (signoff sim ... droop, schematic)
     - droop 6.6 mV fine and 12.0 mV coarse at tt (schematic core); not mended in the circuit; since the coarse range hands over to slice 0 alone (IS23, doc/failures.md F39) the ratio rows read -0.15 to +0.26 % against the typical ratio at tt, slow, fast and at 70 C (ratio bench by hand at reltol 3e-4; README, Results)
   * - DR5
     - 5 pF at slow: the offset run has every switch open, readings close one
     - major
     - the offset run closes the dummy leg SD; SR and SD are copies of SA (cells/cedar_mux.sch)
     - cal bench at 5 pF (row read_5p); benches/blocks/mux_cap.sp (leg capacitance, schematic)
     - fixed in the circuit; read_5p on the extracted core in README, Results
   * - DR6
     - 250 pF on the fine range: CODE wraps near 180 pF with no OVF
     - major
     - 13-bit saturating CODE; OVF by range at about 60 pF fine and 180 pF coarse (rtl/cedar_pkg.sv, from the typical run on the extracted core)
     - logic bench cases at and over both thresholds (tests/logic/tb_cedar_ctrl.sv); float bench in the fine range
     - built; logic bench 0 failures
   * - DR7
     - INA shorted to ground, SEL 5: a plausible code and no ERR
     - critical
     - ERR when FIN comes with DMAIN < 4 or RUN outlasts 512 CLK; CODE clamped at 0
     - logic bench cases; benches/short.sp on transistors (row short_pin_err of signoff/cedar.toml, three corners)
     - met (README, Results)
   * - DR8
     - energy bench from rest: about 64 pJ, the start state not stated
     - minor
     - the row is steady operation (a priming conversion first); the cold start of the front end printed beside it
     - energy bench (afe_cold_pj)
     - built; the row is missed as DR1
   * - DR9
     - 10 pF at slow: 16 CLK of precharge is over 1.5 us
     - minor
     - precharge by range, 6 CLK fine and 16 coarse (rtl/cedar_pkg.sv)
     - cal bench, tconv_10p_us (stretch row conv_time at slow)
     - built; conv_time is printed as a stretch row (README, Results)
   * - DR10
     - 10 pF noise: comparator noise of 3 ps is 0.43% rms; single noisy draws scatter the INL
     - major
     - comparator noise budget 0.3 ps; INL on expected, unquantised model codes
     - model bench (row noise, stretch): benches/blocks/noise.sp (.noise of each race node at its switching instant over its slew, summed in power; the comparator's input stage) and the model's draws per comparison, averaged over the start level; INL on expected, unquantised codes (row inl)
     - built: race 1.4-5.4 ps and comparator 0.7-1.8 ps rms per comparison (over the 0.7 and 0.3 ps budgets), yet the code's rms spread is 0.04-0.16 % at 10 pF (the stretch row's 0.2 % met); INL 0.004-0.006 % of full scale (by hand, the model bench at each corner on the commit of the model; CI figures in the README)
   * - DR11
     - whole CI at about 0.5 s an edge is too long
     - critical
     - see RV2, RV10 and RV16
     - tools/ci_signoff.sh prints each run's wall time and the total CPU
     - see RV16
   * - SR1
     - Finish stops the loop in a race with the next launch: the last cycle may end with one or two comparisons
     - major
     - cedar_edgegen latches the first Finish pulse and blocks only the next rising launch: every run ends on a whole cycle with launch low
     - finish bench, launch_end_v, three corners
     - fixed
   * - SR2
     - rising and falling decisions that flip in the same cycle double the step (mismatch)
     - major
     - remedy suggested (a reading as the mean of two conversions started on opposite edges); not built
     - finish bench prints DSUB1 - DSUB2 (finish_mc, 20 samples at tt); make mismatch-5p (10 samples, outside CI; doc/mismatch.md)
     - on the extracted core (make mismatch-5p, by hand) two of ten samples read 5 pF outside +-1.5 % (+2.09 %, +2.71 %; doc/mismatch.md); remedy not built (signoff/pending, mismatch_read_5p)
   * - SR3
     - RANGE_RATIO taken from raw codes is no stitching constant
     - major
     - RANGE_RATIO stays the raw typical ratio the range_ratio row reads; the slope ratio K comes from the model's offset-free, unquantised codes
     - make range-ratio: K from the model's offset-free, unquantised codes at 8 and 32 pF
     - built: K = 3.98931 at tt (rtl/cedar_pkg.sv, K_SLOPE; the datasheet's arithmetic); the model's 20 pF codes sit within a code of the ratio bench's at reltol 1e-4 at every corner, above the architecture's 0.2 % where a code differs (signoff/pending, model_ratio_codes)
   * - SR4
     - after an overflow or without VHIGH, RUN never ends (the clock is gated in RUN)
     - critical
     - Finish and overflow latched on their own edges; a ripple watchdog on CLK through a second clock gate open in RUN; any of the three reopens the clock (ERR after 512 CLK)
     - logic bench (tests/logic/tb_cedar_ctrl.sv): over-range at and past both thresholds, watchdog in both ranges
     - fixed; logic bench 0 failures
   * - RV1
     - one code too coarse for the ripple and ratio rows (0.56% of the 10 pF code)
     - critical
     - slices and the sharpeners' first inverters of the kit's smallest devices (cells/cedar_chain.sch, spice/cedar_core.spice)
     - cal bench: (Dref - Doff) over the corner's own CREF
     - met on the schematic core (25.9/26.5/24.8 codes a pF at tt/slow/fast, CI of 9e70e96); the drawn slice reads about 15 codes a pF: out of reach after three attempts (signoff/pending, step_drawn)
   * - RV2
     - CI stops at signoff's 30-minute time-out on a loaded machine
     - critical
     - conversions start 3 CLK after the last DONE; ``minutes`` with its reason on every long run; see RV16
     - tools/ci_signoff.sh (wall time of every run, CPU of every configuration)
     - see RV16
   * - RV3
     - the mux is PMOS alone (393 ohm at 1.0 V slow)
     - major
     - transmission-gate legs and precharge, NMOS halves gated 0-VHIGH (cells/cedar_mux.sch)
     - block benches mux_ron, mux_cap, mux_leak at the three corners (signoff sim, schematic)
     - met: Ron of a leg at 1.0 V 126/232/76 ohm at tt/slow/fast (budget 250); off leg at fast 30.7 nA (first cut 629 nA)
   * - RV4
     - the energy row is not measured
     - critical
     - the energy bench as two simulations, the kit-cell replay on KLU; lower-charge edge path
     - energy bench (row energy), per supply; README, Energy
     - measured in CI; missed after three attempts (signoff/pending, cedar:spec:energy)
   * - RV5
     - the comparator can hand a runt to the counters
     - critical
     - cedar_dcomp with a mutual-exclusion filter after the latch
     - benches/blocks/dcomp.sp at 0.1-10 ps both ways, three corners, a pulse counted from below 5 % of VLOW (doc/failures.md F14)
     - no runt at any corner; resolution 3 ps at slow against 2 (signoff/pending, dcomp_budgets)
   * - RV6
     - readings checked only at the calibration points
     - major
     - the model covers the whole range; no constant is fitted to a bench's reading
     - the model bench (row model_agree at every corner, 57-point INL); make sweep (transistor readings at 2-30 pF fine and 8-120 pF coarse beside the model's, at tt, outside CI; doc/sweep.md)
     - the model meets the transistor code at 10 pF at every corner; the sweep read every point within -0.81 % to 0.00 % at tt (by hand, doc/sweep.md), the model's codes within two codes of the transistors'; the sweep was not run at slow and fast
   * - RV7
     - over-range, shorted pin and watchdog shown in the logic alone
     - critical
     - a shorted-pin bench on transistors
     - benches/short.sp, row short_pin_err of signoff/cedar.toml (three corners)
     - met (README, Results)
   * - RV8
     - two document folders, repeated bench boilerplate, benches run by editing netlists
     - minor
     - the SoC side as one subcircuit in benches/cedar_tb.inc; every block bench a [[bench]] of signoff/cedar.toml; one document folder (RV18)
     - benches/cedar_tb.inc; signoff sim ... BENCH
     - done; the folder is doc/ (RV18)
   * - RV9
     - the energy split at the finer step
     - major
     - a per-event budget: launch and up-shifters at half of the first cut's charge
     - block benches lshi, lsup, edgegen, dcomp (charge an edge, tt, schematic)
     - launch and up-shifters at or under half; on the schematic core VLOW took about 110 fJ an edge and the logic about 180 fJ a count (CI of 9e70e96), on the extracted core about 245 fJ and 215 fJ (CI of 40c50f3), against 50 and 92 (signoff/pending, vlow_energy, logic_energy)
   * - RV10
     - CI time at the finer step
     - critical
     - see RV16
     - tools/ci_signoff.sh
     - see RV16
   * - RV11
     - two ties in one code: the solver's grid alone flips them
     - critical
     - clean and rippled runs on the same breakpoints (the ripple source present at zero amplitude) at reltol 1e-4; the race skew at the 40th race cycle beside the codes
     - ripple bench (tools/cedar_ripple.py, benches/ripple.sp); doc/failures.md F12
     - see the ripple row in README, Results
   * - RV12
     - RANGE_RATIO moved after its row is met
     - major
     - RANGE_RATIO set once from the typical transistor run; set once more for the drawn core (RV17) and not moved after
     - ratio bench (row range_ratio)
     - 3.655 from the extracted core at tt (rtl/cedar_pkg.sv; 3.662 on the schematic core), not moved when the ratio bench went to reltol 1e-4 (the typical run there reads 3.629, -0.71 %; doc/failures.md F30)
   * - RV13
     - a layout fault that no locked row sees
     - major
     - rows core_skew_rise and core_skew_fall: the race skew with VCT0 at VLOW within 8 ps, extracted, three corners
     - signoff/cedar_core.toml, planted fault tests/faults/ref_wire_longer.patch
     - built: the fault fails core_skew_rise
   * - RV14
     - 5 pF reads +2.14% at ff, 70 C, VDD 1.62 V
     - critical
     - the comparator's pulse counted from below 5 % (F14); see doc/crossings.md
     - make crossings (benches/extra/crossings.toml), outside CI
     - +0.83% at that crossing with the design of 5694389 (schematic core); not rerun on the extracted core (signoff/pending, corner_crossings)
   * - RV15
     - the floating read near its limit (-1.74%)
     - critical
     - SEL 2 closes the dummy leg beside A's, so DA + DB - DAB - Doff carries the legs' capacitance in and out equally (rtl/cedar_ctrl.sv)
     - float bench (row floating)
     - see the floating row in README, Results
   * - RV16
     - CI fails on a machine of the same kind: twenty simulations at once on 8 cores, every run three times slower
     - critical
     - configurations one after the other, each ``signoff run -j $(nproc)`` (since F44 cedar_core.toml with a quarter of the cores beside cedar.toml's faults, never more simulations than cores); the ripple row's runs one after another in its worker, two opposite phases; every time limit at least three times its run; total CPU printed
     - tools/ci_signoff.sh (wall time of every run, CPU of every configuration and in all); doc/failures.md F15
     - CI of 40c50f3 green in 47 minutes on 8 cores, never more simulations than cores; 241 CPU-minutes against about 200; a fresh-clone CI of 89ca099 (by hand) green in 92 minutes of signoff runs at 463 CPU-minutes, grown with the model bench and the ratio bench at reltol 1e-4 (F30); a fresh-clone CI of 45cc689 (by hand) green in 103 minutes at 628 CPU-minutes, signoff/cedar_core.toml on two cores beside the faults (F44); not run on 2 cores (signoff/pending, ci_time)
   * - RV17
     - the readings are held on the schematic core, not the extracted one
     - critical
     - cedar_core listed with its layout in signoff/cedar.toml (extracted, capacitance only); its leaves leave the cell list; spice/cedar_afe.spice no longer includes the core's schematic; the core's estimated wires gone; RANGE_RATIO and the OVF thresholds set once more from the typical extracted run
     - every converter bench of signoff/cedar.toml
     - done; the rows that miss on the extracted core stand on signoff/pending with figures and attempts (README, Results)
   * - RV18
     - the design review is not where the specification keeps it
     - minor
     - one folder doc/, with this table as doc/design_review.rst (every finding with its severity)
     - this file
     - done
   * - RV19
     - a leaky sensor (20 kOhm to ground) reads below the offset code with no flag
     - major
     - no change to the circuit; the datasheet tells the firmware to treat a code below its offset code as a fault (leaky or shorted sensor)
     - doc/datasheet.md, What the flags say
     - the rule is in the datasheet; no bench runs a leaky sensor
   * - RV20
     - energy and the drawn step: about 220 fJ an edge beside the race's own charge; 1.0 fF of wiring a drawn stage node
     - major
     - none now: held until the specification stands (the issue's own words); direction noted (finish comparator held until the first reference win, a slower watchdog count, a hand-drawn stage)
     - energy bench; extracted core
     - open (signoff/pending, cedar:spec:energy, step_drawn)
   * - RV21
     - the edge generator has no defined state before the first run: a launch left high at power-up
     - major
     - MNEL pulls launch low while EN is low (cells/cedar_edgegen.sch); the ripple bench counts race cycles from EN's rise, and its clean and rippled runs start from the same operating point (the ripple is 0 V at t = 0)
     - benches/blocks/edgegen.sp (launch_powerup_v: launch held high at the operating point, read at 1 ns with EN low); ripple bench
     - fixed: launch_powerup_v 4.7 uV, 7.4 uV and -0.8 mV at tt, slow and fast (signoff sim ... edgegen, schematic leaves)
   * - RV22
     - the energy row is missed by overhead, and the overhead is measured only by supply
     - critical
     - the energy bench prints each block's share from zero-volt probes in its own copies of the level above and of the kit-cell logic, written into its run folder (tools/cedar_energy.py); levers E1 (counting at VLOW) and E5 (the logic's fixed costs) taken; E4, E2, E3 with the next issue
     - energy bench (table by supply and block, blocks checked against each supply within 1 %); tests/test_energy.py (known answers, sums, missing columns)
     - table built (README, Energy): 97.36 pJ before the levers (by hand on 680fb5b), 86.47 pJ with E1 (by hand on 893c6c9, tt, extracted core); E5 not met (6.7 pJ a conversion against 3: signoff/pending, logic_fixed); the row stays missed (signoff/pending, cedar:spec:energy); E4, E3, E2 with the next issue
   * - RV23
     - two planted faults rerun long benches at every corner
     - major
     - the mux slip aimed at a short bench and a row of the project's own: benches/legs.sp, row coarse_legs (all four slice supplies follow pin A in the coarse range); the model's slip on model_agree_tt, the model's agreement at tt alone (one run of the model bench; doc/failures.md F44)
     - benches/legs.sp at three corners with and without tests/faults/mux_leg3_on_vct2.patch
     - by hand: 4 supplies follow at tt, slow and fast, 3 with the slip at each corner; in the fresh-clone CI of 32f9253 (by hand) coarse_legs read 4 at every corner and the fault run is in that CI (README, Results); the ratio bench runs only for its row
   * - RV24
     - the cal bench carries a code of solver error; its table held repeated time stamps
     - major
     - converter and model decks write twelve digits; the cal bench at reltol 3e-4 after a convergence study at tt (doc/failures.md F34)
     - the study's runs (F34); cal bench at three corners
     - the cal bench at reltol 3e-4 in the fresh-clone CI of 32f9253 (by hand): 5, 15, 20 pF at worst -0.65 %, -0.42 %, +0.66 % (README, Results); the float, finish, short and energy benches stay at the default tolerance (the float codes moved by up to 5 with this change); make mismatch-5p at the converged setting with the next issue
   * - RV25
     - the loop runs at half the planned rate (4.4 ns an edge at tt)
     - minor
     - none asked before the energy row stands; E1 and E5 leave the race alone
     - edge period printed beside the energy table with the next issue (E3, E4)
     - open, with the next issue (signoff/pending, edge_period)
   * - ER1
     - a prescaler cleared with the comparators loses its count at DONE
     - critical
     - cedar_pscl clears from PRE through its own down-shifter (spice/cedar_afe.spice, xdpre) and holds from Finish through DONE; its bits go up only while the comparators' clear is high, which rises one CLK before DONE (rtl/cedar_ctrl.sv)
     - pscl bench (bits after 0-7 cycles, clear from every state, reads held low while rd is low); logic bench with a prescaler model at every DMAIN mod 4; finish bench's p_read against dmain mod 4; cal codes against the same deck's before the prescaler
     - met: pscl bench reads n mod 4 after 0-7 cycles at tt, slow and fast (by hand, schematic; at slow with 3 ns cycles it loses a count, a cycle the slow loop does not run); logic bench 0 failures over 400 random runs covering every DMAIN mod 4; cal codes at tt, slow, fast within a code of the same deck before the prescaler at reltol 3e-4 (tt identical); finish counts 26/4/4 at tt as before, p_read 2 at every corner (CI of 32f9253)
   * - ER2
     - the finish comparator armed mid-cycle fires at once
     - critical
     - with the next issue (E2, the finish pair armed late)
     - with the next issue
     - with the next issue
   * - ER3
     - arming late makes the planted finish slip harmless; the layout patches break
     - major
     - with the next issue (E2, E4)
     - with the next issue
     - with the next issue
   * - ER4
     - the compact core moves the finish delay
     - major
     - with the next issue (E4)
     - with the next issue
     - with the next issue
   * - ER5
     - probes in the shared level move every converter deck
     - major
     - probes only in the energy bench's copies in its run folder; spice/cedar_afe.spice has none (a test reads it); the cal bench at a converged setting (RV24); the core's own split with the next issue
     - tests/test_energy.py (the shared level carries no probe); energy bench
     - met for the blocks outside the core (the energy bench's table by block); the core's own split with the next issue
   * - IS23
     - range ratio at 70 C, tt: +1.26 %; one coarse code 1.12 %
     - critical
     - coarse run handed to slice 0 alone (cedar_hov; F39)
     - ratio bench: range_ratio, range_ratio_hot
     - met, -0.15 to +0.26 % (by hand, F39)
   * - IS24
     - 2.09 pF fine +1.87 %; coarse 8.0-8.15 pF a code from failing
     - major
     - coarse code in fine units (F40); fine step out of reach (step_drawn)
     - bottom bench, three rows
     - coarse met; fine pending (read_fine_2p09)
   * - IS25
     - offset conversion at fast: VCT0 0.972 V at Finish
     - minor
     - three attempts on the drawn finish delay; none kept (F41)
     - finish_off bench, finish_offset
     - missed at fast, 0.972 V; pending
   * - IS29
     - datasheet's floating +1.67 % read as a bias
     - minor
     - datasheet: default tolerance, reference 164 against cal's 169; solver error, no bias
     - none (documents only)
     - datasheet, floating row and worked example
