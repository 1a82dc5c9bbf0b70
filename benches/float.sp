* float: a floating 10 pF with 20 pF from each node to ground; offset, reference, A, B, A and B (row floating)
* Cs = CREF (DA + DB - DAB - Doff) / (2 (Dref - Doff)), fine range: SEL 0, 1, 2, 3, 4.
* tools/cedar_post.py float prints the codes, cref_pf, cs_pf and err_pct against 10 pF.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
* KLU, ngspice's solver for circuit matrices (doc/failures.md F42): about a quarter less CPU; at this
* deck's default tolerance the codes move by a few against the default solver (F42 gives both).
.option klu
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
* SoC side (benches/cedar_tb.inc): clock, reset, kit buffers, the co-simulated logic, and the list
* of conversions that starts each one 3 CLK after the last DONE.
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=2
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(pb)=0 v(crefm)=0
.control
set num_threads=1
save v(seqend) v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
stop when v(seqend) > 0.7
tran 0.2n 20u 0 2n
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
.endc
.end
