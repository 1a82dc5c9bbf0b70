* logic_cells: the kit-cell logic's energy by cell group over an offset run and a 10 pF run, at tt
* (architecture, Energy, second design, lever E5: the logic's fixed costs, measured per cell).
* Run from the repository root after `make logic` (or with `make logic-cells`):
*     ngspice -b benches/blocks/logic_cells.sp
* The netlist is build/logic/cedar_ctrl_glp.spice: the synthesised cedar_ctrl with each cell group
* on its own rail behind a zero-volt source (tools/gl2spice.py --probe, which names the groups).
* Loaded as in the energy bench (benches/energy_logic.sp): a kit buf_2 on every output, on its own
* rail vdd_l, so only the charge into their inputs is the logic's.
*
* Sequence, open loop, with the architecture's prescaler (lever E1) modelled at the pins:
*   reset to 40 ns; offset run (SEL 0, fine): START 95.75-158.25 ns, RUN from 343.75 ns, 19 loop
*   cycles of 9 ns (the loop's cycle at tt on the drawn core, review RV25) from 350 ns, 12 rising
*   and 12 falling comparisons won, FIN at 524 ns: code 2*19 - 24 = 14; DONE 8 CLK before the next
*   START; 10 pF run (SEL 5, fine): START 845.75-908.25 ns, 84 loop cycles from 1100 ns, 2 and 1
*   comparisons won, FIN at 1859 ns: code 2*84 - 3 = 165. About 103 loop cycles and 130 counts in
*   all, as the energy bench's offset and 10 pF runs (README, energy).
*   CKM is the prescaler's carry NOT bit1: low from the 2nd to the 4th loop cycle of every four; the
*   offset run's 19 cycles leave it low (count 3) until the next PRECHARGE clears the prescaler,
*   when it rises. P1:P0 show the count (3, then 0) while RSTC is high, 0 while RSTC is low.
* Window: the offset run's START (the rising CLK edge at 93.75 ns before it) to 5 ns after the
* 10 pF run's DONE, as the energy row's window.
* Prints code1, code2 (the codes at each DONE), e_<group>_pj for each group (tools/gl2spice.py),
* e_total_pj (VDD into the logic), e_count_pj (the counters: counting) and e_fixed_pj (the rest),
* all over the window, and e_fixed_conv_pj (the rest a conversion: half of e_fixed_pj).

.param vdd=1.8
.csparam vdd={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/cedar_ctrl_glp.spice

vvdd vpwr 0 {vdd}
vvl vdd_l 0 {vdd}

xlogic clk rstn start range sel2 sel1 sel0 ckm ck1 ck2 fin p0 p1
+      pre sa sb sr sd ga gb rng en rstc
+      c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovf err vpwr 0 cedar_ctrl_glp

xl1 pre 0 0 vdd_l vdd_l l1 sky130_fd_sc_hd__buf_2
xl2 sa 0 0 vdd_l vdd_l l2 sky130_fd_sc_hd__buf_2
xl3 sb 0 0 vdd_l vdd_l l3 sky130_fd_sc_hd__buf_2
xl4 sr 0 0 vdd_l vdd_l l4 sky130_fd_sc_hd__buf_2
xl5 sd 0 0 vdd_l vdd_l l5 sky130_fd_sc_hd__buf_2
xl6 ga 0 0 vdd_l vdd_l l6 sky130_fd_sc_hd__buf_2
xl7 gb 0 0 vdd_l vdd_l l7 sky130_fd_sc_hd__buf_2
xl8 rng 0 0 vdd_l vdd_l l8 sky130_fd_sc_hd__buf_2
xl9 en 0 0 vdd_l vdd_l l9 sky130_fd_sc_hd__buf_2
xl10 rstc 0 0 vdd_l vdd_l l10 sky130_fd_sc_hd__buf_2
xl11 done 0 0 vdd_l vdd_l l11 sky130_fd_sc_hd__buf_2
xl12 ovf 0 0 vdd_l vdd_l l12 sky130_fd_sc_hd__buf_2
xl13 err 0 0 vdd_l vdd_l l13 sky130_fd_sc_hd__buf_2
xc0 c0 0 0 vdd_l vdd_l m0 sky130_fd_sc_hd__buf_2
xc1 c1 0 0 vdd_l vdd_l m1 sky130_fd_sc_hd__buf_2
xc2 c2 0 0 vdd_l vdd_l m2 sky130_fd_sc_hd__buf_2
xc3 c3 0 0 vdd_l vdd_l m3 sky130_fd_sc_hd__buf_2
xc4 c4 0 0 vdd_l vdd_l m4 sky130_fd_sc_hd__buf_2
xc5 c5 0 0 vdd_l vdd_l m5 sky130_fd_sc_hd__buf_2
xc6 c6 0 0 vdd_l vdd_l m6 sky130_fd_sc_hd__buf_2
xc7 c7 0 0 vdd_l vdd_l m7 sky130_fd_sc_hd__buf_2
xc8 c8 0 0 vdd_l vdd_l m8 sky130_fd_sc_hd__buf_2
xc9 c9 0 0 vdd_l vdd_l m9 sky130_fd_sc_hd__buf_2
xc10 c10 0 0 vdd_l vdd_l m10 sky130_fd_sc_hd__buf_2
xc11 c11 0 0 vdd_l vdd_l m11 sky130_fd_sc_hd__buf_2
xc12 c12 0 0 vdd_l vdd_l m12 sky130_fd_sc_hd__buf_2

* ---- the SoC's side -------------------------------------------------------------------------
vclk   clk   0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
vrstn  rstn  0 pwl(0 0 40n 0 40.1n {vdd})
vstart start 0 pwl(0 0 95.75n 0 95.85n {vdd} 158.25n {vdd} 158.35n 0
+                  845.75n 0 845.85n {vdd} 908.25n {vdd} 908.35n 0)
vrange range 0 0
vsel2  sel2  0 pwl(0 0 720n 0 720.1n {vdd})
vsel1  sel1  0 0
vsel0  sel0  0 pwl(0 0 720n 0 720.1n {vdd})

* ---- the race's side ------------------------------------------------------------------------
* Loop cycle k of a run launches at t0 + (k-1) 9 ns (t0 = 350 ns, then 1100 ns); its carry and
* bits reach the pins 0.5 ns after the launch. Low pulses of CKM: cycles 2-4, 6-8, ... of each run.
vlp1   lp1   0 pulse(0 {vdd} 359.5n 100p 100p 17.9n 36n 4)
vhold1 hold1 0 pwl(0 0 503.5n 0 503.6n {vdd} 877n {vdd} 877.1n 0)
vlp2   lp2   0 pulse(0 {vdd} 1109.5n 100p 100p 17.9n 36n 21)
bckm   ckm   0 v = {vdd} - v(lp1) - v(hold1) - v(lp2)
* Comparisons won: rising ones 2 ns, falling ones 6.5 ns after a launch, 1 ns pulses.
vc1a   c1a   0 pulse(0 {vdd} 352n 100p 100p 1n 9n 12)
vc1b   c1b   0 pulse(0 {vdd} 1102n 100p 100p 1n 9n 2)
vc2a   c2a   0 pulse(0 {vdd} 356.5n 100p 100p 1n 9n 12)
vc2b   c2b   0 pulse(0 {vdd} 1106.5n 100p 100p 1n 9n 1)
bck1   ck1   0 v = v(c1a) + v(c1b)
bck2   ck2   0 v = v(c2a) + v(c2b)
vfin   fin   0 pwl(0 0 524n 0 524.1n {vdd} 525n {vdd} 525.1n 0
+                  1859n 0 1859.1n {vdd} 1860n {vdd} 1860.1n 0)
* The prescaler's count after the offset run (3: both bits) from its last cycle to the next
* PRECHARGE; 0 after the 10 pF run. Read through RSTC: 0 while RSTC is low.
vpc    pc    0 pwl(0 0 521n 0 521.1n 1 877n 1 877.1n 0)
bp0    p0    0 v = v(pc) * v(rstc)
bp1    p1    0 v = v(pc) * v(rstc)

bcode code 0 v = (v(c0) > vdd/2 ? 1 : 0) + (v(c1) > vdd/2 ? 2 : 0) + (v(c2) > vdd/2 ? 4 : 0)
+ + (v(c3) > vdd/2 ? 8 : 0) + (v(c4) > vdd/2 ? 16 : 0) + (v(c5) > vdd/2 ? 32 : 0)
+ + (v(c6) > vdd/2 ? 64 : 0) + (v(c7) > vdd/2 ? 128 : 0) + (v(c8) > vdd/2 ? 256 : 0)
+ + (v(c9) > vdd/2 ? 512 : 0) + (v(c10) > vdd/2 ? 1024 : 0) + (v(c11) > vdd/2 ? 2048 : 0)
+ + (v(c12) > vdd/2 ? 4096 : 0)

* No KLU here: with it the first 3 ns took 7,477 Newton iterations for 220 time points (34 a
* point) against 76 for 21 without (by hand, tt).
.control
set num_threads=1
save done code rstc vvdd#branch v.xlogic.vg_cg_ctrl#branch v.xlogic.vg_cg_wd#branch
+ v.xlogic.vg_ctrl_ff#branch v.xlogic.vg_wd#branch v.xlogic.vg_count#branch
+ v.xlogic.vg_outputs#branch v.xlogic.vg_ctrl_comb#branch
tran 0.2n 2000n 0 2n
let vh = vdd / 2
meas tran done1 when v(done)=$&vh rise=1
meas tran done2 when v(done)=$&vh rise=2
let t_rd1 = done1 + 5n
let t_rd2 = done2 + 5n
meas tran code1 find v(code) at=$&t_rd1
meas tran code2 find v(code) at=$&t_rd2
let t_a = 93.75n
let t_b = t_rd2
meas tran q_total integ vvdd#branch from=$&t_a to=$&t_b
meas tran q_cg_ctrl integ v.xlogic.vg_cg_ctrl#branch from=$&t_a to=$&t_b
meas tran q_cg_wd integ v.xlogic.vg_cg_wd#branch from=$&t_a to=$&t_b
meas tran q_ctrl_ff integ v.xlogic.vg_ctrl_ff#branch from=$&t_a to=$&t_b
meas tran q_wd integ v.xlogic.vg_wd#branch from=$&t_a to=$&t_b
meas tran q_count integ v.xlogic.vg_count#branch from=$&t_a to=$&t_b
meas tran q_outputs integ v.xlogic.vg_outputs#branch from=$&t_a to=$&t_b
meas tran q_ctrl_comb integ v.xlogic.vg_ctrl_comb#branch from=$&t_a to=$&t_b
* vvdd's current flows out of its + node into the circuit as a negative branch current; the
* probes' currents flow from VPWR into the cells: positive.
let e_total_pj = -q_total * vdd * 1e12
let e_cg_ctrl_pj = q_cg_ctrl * vdd * 1e12
let e_cg_wd_pj = q_cg_wd * vdd * 1e12
let e_ctrl_ff_pj = q_ctrl_ff * vdd * 1e12
let e_wd_pj = q_wd * vdd * 1e12
let e_count_pj = q_count * vdd * 1e12
let e_outputs_pj = q_outputs * vdd * 1e12
let e_ctrl_comb_pj = q_ctrl_comb * vdd * 1e12
let e_groups_pj = e_cg_ctrl_pj + e_cg_wd_pj + e_ctrl_ff_pj + e_wd_pj + e_count_pj + e_outputs_pj + e_ctrl_comb_pj
let e_fixed_pj = e_total_pj - e_count_pj
let e_fixed_conv_pj = e_fixed_pj / 2
echo "done1 = $&done1"
echo "done2 = $&done2"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "e_cg_ctrl_pj = $&e_cg_ctrl_pj"
echo "e_cg_wd_pj = $&e_cg_wd_pj"
echo "e_ctrl_ff_pj = $&e_ctrl_ff_pj"
echo "e_wd_pj = $&e_wd_pj"
echo "e_count_pj = $&e_count_pj"
echo "e_outputs_pj = $&e_outputs_pj"
echo "e_ctrl_comb_pj = $&e_ctrl_comb_pj"
echo "e_groups_pj = $&e_groups_pj"
echo "e_total_pj = $&e_total_pj"
echo "e_fixed_pj = $&e_fixed_pj"
echo "e_fixed_conv_pj = $&e_fixed_conv_pj"
.endc
.end
