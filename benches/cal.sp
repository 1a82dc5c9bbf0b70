* cal: offset, 10 pF reference, 5, 15 and 20 pF, fine range (rows function_tt, function, read_5p, read_20p)
* Every reading is on pin A alone (SEL 5), as a grounded sensor is read: the sensor behind its 10 ohm
* of pin is an ideal 5, 15 or 20 pF, chosen for each conversion by an ideal switch of the bench
* (outside the IP, with no capacitance of its own). CREF is measured in the same deck, on a second
* cedar_cref charged by a 10 uA step from 0 V (tools/cedar_post.py times it over 1.1-1.6 V).
* Conversions start at 0.1, 1.1, 2.6, 3.6 and 5.4 us (room for the slow corner) with SEL 0, 1, 5, 5, 5;
* tools/cedar_post.py cal reads the table and prints the codes, cref_pf, err_5p_pct, err_15p_pct,
* err_20p_pct and tconv_10p_us (START to DONE of the reference conversion).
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
* The sensor: pin A's 10 ohm, then one of three ideal capacitors.
rpa ina pa 10
s5 pa p5 k5 0 sensor_sw
c5 p5 0 5p
s15 pa p15 k15 0 sensor_sw
c15 p15 0 15p
s20 pa p20 k20 0 sensor_sw
c20 p20 0 20p
vk5 k5 0 pwl(0 0 2.5500u 0 2.55010u 1 3.5500u 1 3.55010u 0)
vk15 k15 0 pwl(0 0 3.5500u 0 3.55010u 1 5.3500u 1 5.35010u 0)
vk20 k20 0 pwl(0 0 5.3500u 0 5.35010u 1)
.model sensor_sw sw vt=0.5 vh=0.1 ron=1m roff=1e13
rpb inb pb 10
cb pb 0 1p
* The second reference capacitor and its current step.
xcm crefm 0 cedar_cref
icm 0 crefm pwl(0 0 1n 10u 2.2u 10u 2.201u 0)
* SoC side, each through a kit buffer on its own rail vdd_tb (the SoC's, not the IP's).
vtb vdd_tb 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 15n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start_s 0 pwl(0 0 0.1000u 0 0.10010u {vdd} 0.1700u {vdd} 0.17010u 0 1.1000u 0 1.10010u {vdd} 1.1700u {vdd} 1.17010u 0 2.6000u 0 2.60010u {vdd} 2.6700u {vdd} 2.67010u 0 3.6000u 0 3.60010u {vdd} 3.6700u {vdd} 3.67010u 0 5.4000u 0 5.40010u {vdd} 5.4700u {vdd} 5.47010u 0)
vsel0 sel0_s 0 pwl(0 0 1.0500u 0 1.05010u {vdd})
vsel1 sel1_s 0 pwl(0 0)
vsel2 sel2_s 0 pwl(0 0 2.5500u 0 2.55010u {vdd})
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
.ic v(pa)=0 v(p5)=0 v(p15)=0 v(p20)=0 v(pb)=0 v(crefm)=0
.control
set num_threads=1
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
tran 0.2n 7.6u 0 2n
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
.endc
.end
