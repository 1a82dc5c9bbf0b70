* float: a floating 10 pF with 20 pF from each node to ground; offset, reference, A, B, A and B (row floating)
* Cs = CREF (DA + DB - DAB - Doff) / (2 (Dref - Doff)), fine range: SEL 0, 1, 2, 3, 4.
* tools/cedar_post.py float prints the codes, cref_pf, cs_pf and err_pct against 10 pF.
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
rpb inb pb 10
cs pa pb 10p
cpa pa 0 20p
cpb pb 0 20p
xcm crefm 0 cedar_cref
icm 0 crefm pwl(0 0 1n 10u 2.2u 10u 2.201u 0)
* SoC side, each through a kit buffer on its own rail vdd_tb (the SoC's, not the IP's).
vtb vdd_tb 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 15n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start_s 0 pwl(0 0 0.1000u 0 0.10010u {vdd} 0.1700u {vdd} 0.17010u 0 1.1000u 0 1.10010u {vdd} 1.1700u {vdd} 1.17010u 0 2.7000u 0 2.70010u {vdd} 2.7700u {vdd} 2.77010u 0 5.0000u 0 5.00010u {vdd} 5.0700u {vdd} 5.07010u 0 7.3000u 0 7.30010u {vdd} 7.3700u {vdd} 7.37010u 0)
vsel0 sel0_s 0 pwl(0 0 1.0500u 0 1.05010u {vdd} 2.6500u {vdd} 2.65010u 0 4.9500u 0 4.95010u {vdd} 7.2500u {vdd} 7.25010u 0)
vsel1 sel1_s 0 pwl(0 0 2.6500u 0 2.65010u {vdd} 7.2500u {vdd} 7.25010u 0)
vsel2 sel2_s 0 pwl(0 0 7.2500u 0 7.25010u {vdd})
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
.ic v(pa)=0 v(pb)=0 v(crefm)=0
.control
set num_threads=1
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
tran 0.2n 10.2u 0 2n
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
.endc
.end
