* finish.inc: the body of the finish decks (included by benches/finish.sp and benches/finish_off.sp;
* nothing of the IP). The including deck sets list, the SoC side's list of conversions, and tstop, the
* transient's end (a .csparam); 2 pF sits on pin A behind 10 ohm in both (SEL 0 leaves pin A's legs
* open). Everything is read on the run's first conversion: vfinish_v (VCT0 when FIN first rises),
* launch_end_v and err_v at the run's end, the counts dmain, dsub1, dsub2 and sub_split, and p_read
* 5 ns after the first DONE (benches/finish.sp says what each is).
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
* KLU, ngspice's solver for circuit matrices (doc/failures.md F42): less CPU; Finish moves by about
* a millivolt against the default solver.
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
ca pa 0 2p
rpb inb pb 10
cb pb 0 1p
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id={list}
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(vct0) v(fin) v(done) v(xafe.launch) v(err) v(seqend) v(ckm) v(ck1) v(ck2) v(p0) v(p1)
stop when v(seqend) > 0.7
tran 0.2n $&tstop 0 2n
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
