* finish: one 2 pF conversion; VCT0 when Finish fires (rows finish, finish_mc)
* 2 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range. Prints vfinish_v, and
* launch_end_v: the launch node at the end, low when the loop stopped on a whole cycle (second
* review, case 1), and err_v, the ERR output at the end (0: a 2 pF reading is no shorted pin).
* It also prints the counts of the run: dmain, the loop's cycles (rising edges of the launch node past
* half its swing; the prescaler counts them at VLOW and the logic gets every fourth as CKM), dsub1 and
* dsub2 (rising edges of CK1 and CK2 past VDD/2 as the logic gets them) and sub_split = dsub1 - dsub2;
* and p_read, the prescaler's two bits as the logic reads them 5 ns after DONE rises (2 P1 + P0),
* which must be dmain mod 4 (review of the energy work, ER1). The rising and the falling
* comparator each stop winning at their own balance point; a split of one or more says the two
* balance points lie about a step or more apart (second review, case 2). CK2 carries one extra
* pulse as the clear releases (signoff/pending, dcomp_budgets), which sub_split includes.
* The SoC side (benches/cedar_tb.inc) starts the conversion and ends the run one DONE later.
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
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=1
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(vct0) v(fin) v(done) v(xafe.launch) v(err) v(seqend) v(ckm) v(ck1) v(ck2) v(p0) v(p1)
stop when v(seqend) > 0.7
tran 0.2n 3u 0 2n
let tend = time[length(time)-1] - 1n
meas tran vfinish_v find v(vct0) when v(fin)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran launch_end_v find v(xafe.launch) at=$&tend
meas tran err_v find v(err) at=$&tend
* rising edges past VDD/2 of a logic-level signal: the count of 0-to-1 steps of its thresholded copy
let hv = vecmax(v(done)) / 2
let hl = vecmax(v(xafe.launch)) / 2
let u = v(xafe.launch) gt hl
let n = length(u)
let dmain = floor(mean(u[1,n-1] gt u[0,n-2]) * (n-1) + 0.5)
let u = v(ck1) gt hv
let dsub1 = floor(mean(u[1,n-1] gt u[0,n-2]) * (n-1) + 0.5)
let u = v(ck2) gt hv
let dsub2 = floor(mean(u[1,n-1] gt u[0,n-2]) * (n-1) + 0.5)
let sub_split = dsub1 - dsub2
echo "dmain = $&dmain"
echo "dsub1 = $&dsub1"
echo "dsub2 = $&dsub2"
echo "sub_split = $&sub_split"
let tread = t_done + 5n
meas tran p0_v find v(p0) at=$&tread
meas tran p1_v find v(p1) at=$&tread
let p_read = 2 * (p1_v gt hv) + (p0_v gt hv)
echo "p_read = $&p_read"
.endc
.end
