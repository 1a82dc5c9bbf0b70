* energy_afe: the first of the energy bench's two simulations (tools/cedar_energy.py runs both; row energy)
* The analog front end with the logic co-simulated (d_cosim draws no supply current): VDD (kit
* buffers on the controls, up-shifters), VHIGH and VLOW, and the logic's input waveforms, written to
* logic_in.txt for the second simulation (benches/energy_logic.sp), which runs the logic as its
* kit-cell netlist alone (a kit-cell logic in this transient ran past signoff's time-out: F6).
* Steady operation (architecture, Budgets): a first 10 pF conversion primes every capacitor, then the
* offset run (SEL 0) and the 10 pF run (SEL 5, A alone) are measured, each capacitor starting where
* its last run left it; the cold start (the priming conversion with the sensor from 0 V, and the offset
* run after it) is printed beside it. Energy is the integral of each source's voltage times its
* current from the offset run's START to the 10 pF run's DONE; the SoC's own buffers sit on vdd_tb.
* Prints t_off, t_10p_done, vdd_afe_pj, vhigh_pj, vlow_pj and afe_cold_pj, and writes codes.txt for
* the check that the three conversions ended cleanly (tools/cedar_energy.py, with cedar_post's reader).
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.param vdd=1.8 vhigh=1.6 vlow=1.1
* Supplies through 1 ohm from their sources.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
rpa ina pa 10
ca pa 0 10p
rpb inb pb 10
cb pb 0 1p
* SoC side (benches/cedar_tb.inc): prime on A, offset, A again, each 3 CLK after the last DONE.
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=4
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(seqend) v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(vdd_s) v(vhigh_s) v(vlow_s) i(vvdd) i(vvhigh) i(vvlow) v(clk) v(xsoc.rst_n) v(xsoc.range) v(xsoc.sel2) v(xsoc.sel1) v(xsoc.sel0) v(ckm) v(ck1) v(ck2) v(fin) v(p0) v(p1)
stop when v(seqend) > 0.7
tran 0.2n 8u 0 2n
let evdd = integ(v(vdd_s)*(-i(vvdd)))
let evhigh = integ(v(vhigh_s)*(-i(vvhigh)))
let evlow = integ(v(vlow_s)*(-i(vvlow)))
let etot = evdd + evhigh + evlow
meas tran t_prime when v(start)=0.9 rise=1
meas tran t_prime_done when v(done)=0.9 rise=1
meas tran t_off when v(start)=0.9 rise=2
meas tran t_off_done when v(done)=0.9 rise=2
meas tran t_10p_done when v(done)=0.9 rise=3
meas tran evdd0 find evdd at=$&t_off
meas tran evdd1 find evdd at=$&t_10p_done
meas tran evhigh0 find evhigh at=$&t_off
meas tran evhigh1 find evhigh at=$&t_10p_done
meas tran evlow0 find evlow at=$&t_off
meas tran evlow1 find evlow at=$&t_10p_done
meas tran ec0 find etot at=$&t_prime
meas tran ec1 find etot at=$&t_prime_done
meas tran ec2 find etot at=$&t_off_done
let vdd_afe_pj = (evdd1 - evdd0) * 1e12
let vhigh_pj = (evhigh1 - evhigh0) * 1e12
let vlow_pj = (evlow1 - evlow0) * 1e12
* cold start: the priming conversion from rest plus the offset run after it
let afe_cold_pj = (ec1 - ec0 + ec2 - (evdd0 + evhigh0 + evlow0)) * 1e12
echo "vdd_afe_pj = $&vdd_afe_pj"
echo "vhigh_pj = $&vhigh_pj"
echo "vlow_pj = $&vlow_pj"
echo "afe_cold_pj = $&afe_cold_pj"
* the logic's inputs at ngspice's own time points, for the kit-cell run
set wr_singlescale
set nolegend
wrdata logic_in.txt v(clk) v(xsoc.rst_n) v(start) v(xsoc.range) v(xsoc.sel2) v(xsoc.sel1) v(xsoc.sel0) v(ckm) v(ck1) v(ck2) v(fin) v(p0) v(p1)
unset nolegend
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
