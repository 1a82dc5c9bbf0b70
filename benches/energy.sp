* energy: one 10 pF conversion with its offset conversion, from all supplies (row energy)
* NOT YET THE ROW'S FIGURE: the row wants the logic as its synthesised kit-cell netlist in this
* transient, and that ran past signoff's 30 minutes (docs/failures.md, F6). Until it fits, the logic
* here is co-simulated (d_cosim draws no supply current), so the figures are the analog front end's
* alone (vdd_afe_pj: kit buffers and up-shifters), and the bench prints no total_pj.
* Steady operation (architecture, Budgets): a first 10 pF conversion primes every capacitor, then the
* offset run (SEL 0) and the 10 pF run (SEL 5, A alone) are measured, each capacitor starting where its last
* run left it. The cold start is printed beside it: the priming conversion (sensor from 0 V) and the
* offset run after it. Energy is the integral of each source's voltage times its current, from the
* offset run's START to the 10 pF run's DONE; the SoC's own stimulus buffers sit on vdd_tb, outside.
* Prints vdd_afe_pj, vhigh_pj, vlow_pj, afe_pj (their sum) and afe_cold_pj; tools/cedar_post.py energy checks that the
* three conversions ended cleanly and prints their codes.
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
* SoC side, each through a kit buffer on its own rail vdd_tb (the SoC's, not the IP's).
vtb vdd_tb 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 15n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start_s 0 pwl(0 0 0.1000u 0 0.10010u {vdd} 0.1700u {vdd} 0.17010u 0 1.0000u 0 1.00010u {vdd} 1.0700u {vdd} 1.07010u 0 1.6000u 0 1.60010u {vdd} 1.6700u {vdd} 1.67010u 0)
vsel0 sel0_s 0 pwl(0 {vdd} 0.9500u {vdd} 0.95010u 0 1.5500u 0 1.55010u {vdd})
vsel1 sel1_s 0 pwl(0 0)
vsel2 sel2_s 0 pwl(0 {vdd} 0.9500u {vdd} 0.95010u 0 1.5500u 0 1.55010u {vdd})
vrange range_s 0 pwl(0 0)
xbclk clk_s 0 0 vdd_tb vdd_tb clk sky130_fd_sc_hd__clkbuf_4
xbrst rst_s 0 0 vdd_tb vdd_tb rst_n sky130_fd_sc_hd__buf_2
xbstart start_s 0 0 vdd_tb vdd_tb start sky130_fd_sc_hd__buf_2
xbrange range_s 0 0 vdd_tb vdd_tb range sky130_fd_sc_hd__buf_2
xbsel0 sel0_s 0 0 vdd_tb vdd_tb sel0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_s 0 0 vdd_tb vdd_tb sel1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_s 0 0 vdd_tb vdd_tb sel2 sky130_fd_sc_hd__buf_2
xlogic vdd clk rst_n start range sel0 sel1 sel2 ckm ck1 ck2 fin pre sa sb sr sd ga gb rng en rstc code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err cedar_tb_logic
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(vdd_s) v(vhigh_s) v(vlow_s) i(vvdd) i(vvhigh) i(vvlow)
tran 0.2n 2.6u 0 2n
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
let afe_pj = vdd_afe_pj + vhigh_pj + vlow_pj
let afe_cold_pj = (ec1 - ec0 + ec2 - (evdd0 + evhigh0 + evlow0)) * 1e12
print vdd_afe_pj
print vhigh_pj
print vlow_pj
print afe_pj
print afe_cold_pj
linearize v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
