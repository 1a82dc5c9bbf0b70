* ratio: 20 pF in the fine range, then in the coarse range (rows range_ratio, range_ratio_hot)
* 20 pF on pin A behind 10 ohm, SEL 5 (A alone). tools/cedar_post.py ratio prints the codes, code_ratio and
* dev_pct = 100 (code_ratio / RANGE_RATIO - 1), with RANGE_RATIO read from rtl/cedar_pkg.sv. Both codes
* are in fine units: a coarse run hands over to slice 0 alone above the balance point (cedar_hov).
* reltol 3e-4, as the cal bench (doc/failures.md F34, F39): at ngspice's default (1e-3) each conversion
* carries a numerical error of a few codes (F12, F29); at tt 3e-4 and 2e-4 read the same fine code and
* coarse codes one apart (324/353 and 324/354), 1e-4 read 322/354, at about 1.6 times 3e-4's CPU.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.param vdd=1.8 vhigh=1.6 vlow=1.1
* KLU, ngspice's solver for circuit matrices: by hand on the 2 pF finish deck at reltol 3e-4 it read
* the same counts in 17 % less CPU; in a CI it cut the cal deck's time by about 30 % (doc/failures.md
* F42). Not in the decks at reltol 1e-4 (ripple.sp) or the energy bench's, where it ran slower.
.option reltol=3e-4 klu
* Supplies through 1 ohm from their sources.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
rpa ina pa 10
ca pa 0 20p
rpb inb pb 10
cb pb 0 1p
* SoC side (benches/cedar_tb.inc): clock, reset, kit buffers, the co-simulated logic, and the list
* of conversions that starts each one 3 CLK after the last DONE.
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=3
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(seqend) v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
stop when v(seqend) > 0.7
tran 0.2n 12u 0 2n
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
