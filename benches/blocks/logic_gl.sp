* logic_gl: the synthesised kit-cell netlist of cedar_ctrl in ngspice, one short sequence at tt.
* Run from the repository root after `make logic` (or run it with `make logic-gl-sim`):
*     ngspice -b benches/blocks/logic_gl.sp
* One fine conversion, SEL 1: START, 23 loop cycles (5 comparisons won on CK1, 6 on CK2), then FIN,
* with the prescaler modelled at the pins (lever E1): CKM its carry (DMAIN_hi 5), P1:P0 its count
* (3) while RSTC is high.
* Prints code (expected 2*23 - (5 + 6) = 35), done_t and e_vdd_pj, the energy drawn from VDD over the whole run
* (reset, one conversion and idle; a check of the netlist, not the energy row).

.param vdd=1.8
.csparam vdd={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/cedar_ctrl_gl.spice

vvdd vpwr 0 {vdd}

xlogic clk rstn start range sel2 sel1 sel0 ckm ck1 ck2 fin p0 p1
+      pre sa sb sr sd ga gb rng en rstc
+      c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovf err vpwr 0 cedar_ctrl_gl

* Outputs loaded with 5 fF each (a kit buffer's input and a short wire).
.subckt load5f a
c1 a 0 5f
.ends
xl1 pre load5f
xl2 sa load5f
xl3 sb load5f
xl4 sr load5f
xl5 sd load5f
xl6 ga load5f
xl7 gb load5f
xl8 rng load5f
xl9 en load5f
xl10 rstc load5f
xl11 done load5f
xl12 ovf load5f
xl13 err load5f

* ---- stimulus (the same as logic_cosim) ---------------------------------------------------

vclk   clk   0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
vrstn  rstn  0 pwl(0 0 20n 0 20.1n {vdd})
vstart start 0 pwl(0 0 35n 0 35.1n {vdd} 66n {vdd} 66.1n 0)
vrange range 0 0
vsel2  sel2  0 0
vsel1  sel1  0 0
vsel0  sel0  0 {vdd}
* Loop cycle k launches at 320 + 3 (k-1) ns (RUN begins at 281 ns), 23 cycles. The prescaler's
* carry CKM = NOT bit1 is low from the 2nd to the 4th cycle of every four; after the 23rd (count 3)
* it stays low. CK1 wins 5, CK2 6 comparisons (the first cycles).
vlp   lp   0 pulse(0 {vdd} 323n 100p 100p 5.9n 12n 5)
vhold hold 0 pwl(0 0 383n 0 383.1n {vdd})
bckm  ckm  0 v = {vdd} - v(lp) - v(hold)
vck1  ck1  0 pulse(0 {vdd} 320.5n 100p 100p 1.4n 3n 5)
vck2  ck2  0 pulse(0 {vdd} 321n 100p 100p 1.4n 3n 6)
* The prescaler's count 3 (both bits) from the last cycle on, read through RSTC.
vpc   pc   0 pwl(0 0 389n 0 389.1n 1)
bp0   p0   0 v = v(pc) * v(rstc)
bp1   p1   0 v = v(pc) * v(rstc)
vfin  fin 0 pwl(0 0 400n 0 400.1n {vdd} 401n {vdd} 401.1n 0)

bcode code 0 v = (v(c0) > vdd/2 ? 1 : 0) + (v(c1) > vdd/2 ? 2 : 0) + (v(c2) > vdd/2 ? 4 : 0)
+ + (v(c3) > vdd/2 ? 8 : 0) + (v(c4) > vdd/2 ? 16 : 0) + (v(c5) > vdd/2 ? 32 : 0)
+ + (v(c6) > vdd/2 ? 64 : 0) + (v(c7) > vdd/2 ? 128 : 0) + (v(c8) > vdd/2 ? 256 : 0)
+ + (v(c9) > vdd/2 ? 512 : 0) + (v(c10) > vdd/2 ? 1024 : 0) + (v(c11) > vdd/2 ? 2048 : 0)
+ + (v(c12) > vdd/2 ? 4096 : 0)

.control
set num_threads=1
save done code en pre ovf err vvdd#branch
tran 200p 600n
let vh = vdd / 2
meas tran done_t when v(done)=$&vh rise=1
let t_rd = done_t + 2n
meas tran code find v(code) at=$&t_rd
meas tran ovf_v find v(ovf) at=$&t_rd
meas tran err_v find v(err) at=$&t_rd
meas tran pre_rise when v(pre)=$&vh rise=1
meas tran pre_fall when v(pre)=$&vh fall=1
meas tran en_rise when v(en)=$&vh rise=1
meas tran q_vdd integ vvdd#branch from=25n to=600n
let e_vdd_pj = -q_vdd * vdd * 1e12
echo "code = $&code"
echo "done_t = $&done_t"
echo "ovf = $&ovf_v err = $&err_v"
echo "pre_rise = $&pre_rise pre_fall = $&pre_fall en_rise = $&en_rise"
echo "e_vdd_pj = $&e_vdd_pj"
.endc
.end
