* logic_cosim: smoke test of cedar_ctrl in ngspice through d_cosim and Verilator.
* Run from the repository root after `make logic` (or run it with `make logic-smoke`):
*     ngspice -b benches/blocks/logic_cosim.sp
* One fine conversion, SEL 1: START, 23 loop cycles (5 comparisons won on CK1, 6 on CK2), then FIN,
* with the prescaler modelled at the pins (lever E1): CKM its carry (DMAIN_hi 5), P1:P0 its count
* (3) while RSTC is high.
* Prints code (expected 2*23 - (5 + 6) = 35) and done_t (START to DONE is about 13 CLK).

.param vdd=1.8
.csparam vdd={vdd}

* ---- the logic: one input vector, one output vector, most significant bit first --------------
* din  = {P1, P0, FIN, CK2, CK1, CKM, SEL[2:0], RANGE, START, RST_N, CLK}
* dout = {ERR, OVF, DONE, CODE[12:0], RSTC, EN, RNG, GB, GA, SD, SR, SB, SA, PRE}
.model cedar_logic d_cosim (simulation="./build/logic/cedar_cosim.so" delay=10p)
acedar [d_p1 d_p0 d_fin d_ck2 d_ck1 d_ckm d_sel2 d_sel1 d_sel0 d_range d_start d_rstn d_clk]
+      [d_err d_ovf d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+       d_rstc d_en d_rng d_gb d_ga d_sd d_sr d_sb d_sa d_pre] cedar_logic

* ---- bridges: explicit delays and edges (the XSPICE default is 1 ns) ----------------------
.model a2d adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model d2a dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                      t_rise=50p t_fall=50p)

aain [p1 p0 fin ck2 ck1 ckm sel2 sel1 sel0 range start rstn clk]
+    [d_p1 d_p0 d_fin d_ck2 d_ck1 d_ckm d_sel2 d_sel1 d_sel0 d_range d_start d_rstn d_clk] a2d
aaout [d_err d_ovf d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+      d_rstc d_en d_rng d_gb d_ga d_sd d_sr d_sb d_sa d_pre]
+     [err ovf done c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+      rstc en rng gb ga sd sr sb sa pre] d2a

* ---- stimulus ---------------------------------------------------------------------------
* CLK 32 MHz, rising at 0, 31.25 ns, ...; START for one CLK after the edge at 31.25 ns.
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
* FIN, 1 ns, at 400 ns.
vfin  fin 0 pwl(0 0 400n 0 400.1n {vdd} 401n {vdd} 401.1n 0)

* CODE as one analog value, for the measure.
bcode code 0 v = (v(c0) > vdd/2 ? 1 : 0) + (v(c1) > vdd/2 ? 2 : 0) + (v(c2) > vdd/2 ? 4 : 0)
+ + (v(c3) > vdd/2 ? 8 : 0) + (v(c4) > vdd/2 ? 16 : 0) + (v(c5) > vdd/2 ? 32 : 0)
+ + (v(c6) > vdd/2 ? 64 : 0) + (v(c7) > vdd/2 ? 128 : 0) + (v(c8) > vdd/2 ? 256 : 0)
+ + (v(c9) > vdd/2 ? 512 : 0) + (v(c10) > vdd/2 ? 1024 : 0) + (v(c11) > vdd/2 ? 2048 : 0)
+ + (v(c12) > vdd/2 ? 4096 : 0)

.control
set num_threads=1
save done code en pre ovf err
tran 20p 600n
let vh = vdd / 2
meas tran done_t when v(done)=$&vh rise=1
let t_rd = done_t + 2n
meas tran code find v(code) at=$&t_rd
meas tran ovf_v find v(ovf) at=$&t_rd
meas tran err_v find v(err) at=$&t_rd
echo "code = $&code"
echo "done_t = $&done_t"
echo "ovf = $&ovf_v err = $&err_v"
.endc
.end
