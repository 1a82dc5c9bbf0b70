* ripple: 10 pF clean, then with 100 mVpp 25 MHz square ripple (1 ns edges) on VDD at four phases (row ripple)
* 10 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range. A first conversion primes every node
* (its code is printed, not used), then the clean run at 1.6 us (a 10 pF run takes 1.3 us at slow). The
* ripple starts at 3.5 us; START k of the rippled runs lies at 3.6 us + k * (2 us + 10 ns): phases 20,
* 30, 0 and 10 ns of the 40 ns ripple.
* tools/cedar_post.py ripple prints the codes and shift_pct, the worst absolute shift of a rippled
* code from the clean one.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.param vdd=1.8 vhigh=1.6 vlow=1.1
* Supplies through 1 ohm; VDD carries the ripple: a 0-100 mV square in series with a -50 mV step,
* both from 3.5 us, so VDD is {vdd} before and {vdd} +- 50 mV after.
vvdd vdd_q 0 {vdd}
vripdc vdd_r vdd_q pwl(0 0 3.5u 0 3.5001u -0.05)
vrip vdd_s vdd_r pulse(0 0.1 3.5u 1n 1n 19n 40n)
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
vstart start_s 0 pwl(0 0 0.1000u 0 0.10010u {vdd} 0.1700u {vdd} 0.17010u 0 1.6000u 0 1.60010u {vdd} 1.6700u {vdd} 1.67010u 0 3.6000u 0 3.60010u {vdd} 3.6700u {vdd} 3.67010u 0 5.6100u 0 5.61010u {vdd} 5.6800u {vdd} 5.68010u 0 7.6200u 0 7.62010u {vdd} 7.6900u {vdd} 7.69010u 0 9.6300u 0 9.63010u {vdd} 9.7000u {vdd} 9.70010u 0)
vsel0 sel0_s 0 pwl(0 {vdd})
vsel1 sel1_s 0 pwl(0 0)
vsel2 sel2_s 0 pwl(0 {vdd})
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
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
tran 0.2n 11.6u 0 2n
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
