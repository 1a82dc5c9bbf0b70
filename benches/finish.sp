* finish: one 2 pF conversion; VCT0 when Finish fires (rows finish, finish_mc)
* 2 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range. Prints vfinish_v, and
* launch_end_v: the launch node at the end, low when the loop stopped on a whole cycle (second
* review, case 1), and err_v, the ERR output at the end (0: a 2 pF reading is no shorted pin).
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
ca pa 0 2p
rpb inb pb 10
cb pb 0 1p
* SoC side, each through a kit buffer on its own rail vdd_tb (the SoC's, not the IP's).
vtb vdd_tb 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 15n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start_s 0 pwl(0 0 0.1000u 0 0.10010u {vdd} 0.1700u {vdd} 0.17010u 0)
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
save v(vct0) v(fin) v(done) v(xafe.launch) v(err)
tran 0.2n 1.0u 0 2n
meas tran vfinish_v find v(vct0) when v(fin)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran launch_end_v find v(xafe.launch) at=0.99u
meas tran err_v find v(err) at=0.99u
.endc
.end
