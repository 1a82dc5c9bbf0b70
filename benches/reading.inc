* reading.inc: the body of a deck that reads one sensor held on pin A (included by benches/sweep.sp
* and by the bottom-of-range decks benches/bottom_*.sp; nothing of the IP).
* The including deck sets its own parameters: csens (the sensor), rsens (its series resistance,
* the pin's 10 ohm unless the deck says otherwise) and list (the SoC side's list: 5 for offset,
* reference and A fine; 6 for offset, reference, the coarse offset and A coarse). The sensor sits
* on pin A for the whole run: a switched sensor does not converge at reltol 1e-4 (doc/failures.md
* F31). CREF is measured in the same deck, as the cal bench does.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.param vdd=1.8 vhigh=1.6 vlow=1.1
.option reltol=1e-4
* Supplies through 1 ohm from their sources.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
rpa ina pa {rsens}
ca pa 0 {csens}
rpb inb pb 10
cb pb 0 1p
* The second reference capacitor and its current step.
xcm crefm 0 cedar_cref
icm 0 crefm pwl(0 0 1n 10u 2.2u 10u 2.201u 0)
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id={list}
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
