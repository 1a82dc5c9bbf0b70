* short: pin A shorted to ground, read as a grounded sensor (SEL 5, fine range): the converter must
* end the run with ERR and no plausible code (design review DR7; review of the first cut, RV7).
* The short sits at the package: pin A's 10 ohm to ground. In precharge, VHIGH drives the short
* through PRE and slice 0's leg; in the run, slice 0 has no supply, its output never moves, and the
* logic must flag the run (FIN with DMAIN < 4, or the 512-CLK watchdog).
* tools/cedar_post.py short prints err_flag (1: ERR was high at DONE), code and tconv_us.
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
rpa ina 0 10
rpb inb pb 10
cb pb 0 1p
* SoC side (benches/cedar_tb.inc): one conversion on A (list 1).
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=1
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pb)=0
.control
set num_threads=1
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(seqend)
stop when v(seqend) > 0.7
tran 0.2n 20u 0 2n
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
