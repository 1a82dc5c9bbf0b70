* energy_logic: the second of the energy bench's two simulations (tools/cedar_energy.py runs both; row energy)
* cedar_ctrl as its synthesised kit-cell netlist (build/logic/cedar_ctrl_gl.spice), alone on VDD,
* replaying the inputs that the first simulation (benches/energy_afe.sp) recorded at the logic's pins,
* from 150 ns before the window and after a reset, as PWL sources at the record's corners
* (logic_replay.inc, written by tools/cedar_energy.py; an XSPICE file source let the solver step over
* recorded clock edges, doc/failures.md F13).
* Loaded as in the front end: each control output drives a kit buf_2 (the AFE's buffer on it), and
* DONE, OVF, ERR and CODE each a kit buf_2 of the SoC; the loads sit on their own rail vdd_l, so only
* the charge into their inputs is the logic's. The up-shifters drive CKM, CK1, CK2, FIN, P0 and P1 from VDD:
* their charge into the logic's pins, taken on rising inputs through 0 V sources, is counted as VDD
* energy (the first simulation's adc_bridges load them with nothing). CLK, RST_N, START, RANGE and
* SEL come from the SoC's buffers: not counted.
* The command appends .csparam t_off, t_end (the window in the replay's time), t_stop and vdd_s_v.
* Prints logic_pj (VDD into the logic over the window, to its own DONE), drive_pj (the up-shifters' charge into its
* pins, times VDD) and t_end_logic (the 10 pF run's DONE as the logic itself raised it).
.param vdd=1.8
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvl vdd_l 0 {vdd}
* The replay: a PWL source a pin at the record's corners (logic_replay.inc in the run folder, which
* the command includes after this body).
vmckm ckm_s ckm 0
vmck1 ck1_s ck1 0
vmck2 ck2_s ck2 0
vmfin fin_s fin 0
vmp0 p0_s p0 0
vmp1 p1_s p1 0
xlogic clk rst_n start range sel2 sel1 sel0 ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovf err vdd 0 cedar_ctrl_gl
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
* KLU as the matrix solver: the same energy to 5 digits over a 450 ns piece of the replay (5.80245 pJ
* against 5.80247 pJ with the default solver) in about 20% less time, run by hand on CI's record.
.option klu
.control
set num_threads=1
save v(vdd_s) i(vvdd) i(vmckm) i(vmck1) i(vmck2) i(vmfin) i(vmp0) i(vmp1) v(done) v(start)
tran 0.2n $&t_stop 0 2n
let elog = integ(v(vdd_s)*(-i(vvdd)))
let qdrv = integ(i(vmckm)*pos(i(vmckm)) + i(vmck1)*pos(i(vmck1)) + i(vmck2)*pos(i(vmck2)) + i(vmfin)*pos(i(vmfin)) + i(vmp0)*pos(i(vmp0)) + i(vmp1)*pos(i(vmp1)))
* the window runs to the 10 pF run's DONE as the logic itself raises it (tools/cedar_energy.py
* checks it within a CLK of the first run's, t_end)
meas tran t_end_logic when v(done)=0.9 rise=2
meas tran e0 find elog at=$&t_off
meas tran e1 find elog at=$&t_end_logic
meas tran q0 find qdrv at=$&t_off
meas tran q1 find qdrv at=$&t_end_logic
let logic_pj = (e1 - e0) * 1e12
let drive_pj = (q1 - q0) * vdd_s_v * 1e12
echo "logic_pj = $&logic_pj"
echo "drive_pj = $&drive_pj"
.endc
.end
