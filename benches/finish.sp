* finish: one 2 pF conversion; VCT0 when Finish fires (rows finish, finish_mc)
* 2 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range. Prints vfinish_v, and
* launch_end_v: the launch node at the end, low when the loop stopped on a whole cycle (second
* review, case 1), and err_v, the ERR output at the end (0: a 2 pF reading is no shorted pin).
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
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=1
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(vct0) v(fin) v(done) v(xafe.launch) v(err) v(seqend)
stop when v(seqend) > 0.7
tran 0.2n 3u 0 2n
let tend = time[length(time)-1] - 1n
meas tran vfinish_v find v(vct0) when v(fin)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran launch_end_v find v(xafe.launch) at=$&tend
meas tran err_v find v(err) at=$&tend
.endc
.end
