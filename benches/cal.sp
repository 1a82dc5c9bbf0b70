* cal: offset, 10 pF reference, 5, 15 and 20 pF, fine range (rows function_tt, function, read_5p, read_20p)
* Pin A carries 5 pF and pin B 15 pF, each an ideal capacitor behind 10 ohm: SEL 2 reads A (5 pF),
* SEL 3 reads B (15 pF), SEL 4 reads both (20 pF). CREF is measured in the same deck, on a second
* cedar_cref charged by a 10 uA step from 0 V (tools/cedar_post.py times it over 1.1-1.6 V).
* Conversions start every 1-2 us (room for the slow corner); tools/cedar_post.py cal reads the table
* and prints the codes, cref_pf, err_5p_pct, err_15p_pct, err_20p_pct and tconv_10p_us.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.param vdd=1.8 vhigh=1.6 vlow=1.1
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
rpa ina pa 10
ca pa 0 5p
rpb inb pb 10
cb pb 0 15p
* The second reference capacitor and its current step.
xcm crefm 0 cedar_cref
icm 0 crefm pwl(0 0 1n 10u 2.2u 10u 2.201u 0)
* SoC side. START at 0.1, 1.1, 2.6, 3.6, 5.4 us with SEL 0, 1, 2, 3, 4; RANGE 0.
vclk clk_s 0 pulse(0 {vdd} 15n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start_s 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.17u {vdd} 0.1701u 0
+ 1.1u 0 1.1001u {vdd} 1.17u {vdd} 1.1701u 0 2.6u 0 2.6001u {vdd} 2.67u {vdd} 2.6701u 0
+ 3.6u 0 3.6001u {vdd} 3.67u {vdd} 3.6701u 0 5.4u 0 5.4001u {vdd} 5.47u {vdd} 5.4701u 0)
vsel0 sel0_s 0 pwl(0 0 1.05u 0 1.0501u {vdd} 2.55u {vdd} 2.5501u 0 3.55u 0 3.5501u {vdd} 5.35u {vdd} 5.3501u 0)
vsel1 sel1_s 0 pwl(0 0 2.55u 0 2.5501u {vdd} 5.35u {vdd} 5.3501u 0)
vsel2 sel2_s 0 pwl(0 0 5.35u 0 5.3501u {vdd})
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbrst rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbstart start_s 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbrange 0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xbsel0 sel0_s 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_s 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_s 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xlogic vdd clk rst_n start range sel0 sel1 sel2 ckm ck1 ck2 fin pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err cedar_tb_logic
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin vct0 cedar_afe
.ic v(pa)=0 v(pb)=0 v(crefm)=0
.control
set num_threads=1
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
tran 0.2n 7.6u
linearize
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
.endc
.end
