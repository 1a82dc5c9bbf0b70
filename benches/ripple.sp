* ripple: one 10 pF conversion with or without 100 mVpp 25 MHz square ripple (1 ns edges) on VDD
* The body of the ripple bench (row ripple), run by tools/cedar_ripple.py five times, each in its own
* folder and its own ngspice: clean (amp 0), and rippled (amp 1) at four phases, the square delayed
* by td = 0, 10, 20, 30 ns against the clock, which starts every run's single conversion at the
* same time. 10 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range; the SoC side's list id 1.
* The runs are solved at reltol 1e-4: at ngspice's default (1e-3) a conversion differs by about a
* code with its time grid alone, which any change to the circuit reshuffles (docs/failures.md F12),
* while the ripple's own effect on the race is a tenth of an edge or less. The deck writes its table
* (codes.txt) and prints skew_ps, the race skew (slice 0's sharpened output minus the reference's)
* at the 40th rising edge after START, well above the balance point (about 270 codes, so about 135
* cycles, at 10 pF): a skew shift against the clean run tells a real coupling from a flip at a tie.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.option reltol=1e-4
.param vdd=1.8 vhigh=1.6 vlow=1.1 amp=0 td=0
* Supplies through 1 ohm; VDD = {vdd} + amp x (a +-50 mV square of 40 ns with 1 ns edges, delayed by td).
vvdd vdd_q 0 {vdd}
vrip vdd_s vdd_q pulse({-0.05*amp} {0.05*amp} {td} 1n 1n 19n 40n)
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
rpa ina pa 10
ca pa 0 10p
rpb inb pb 10
cb pb 0 1p
* SoC side (benches/cedar_tb.inc): clock, reset, kit buffers, the co-simulated logic, and the list.
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=1
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(seqend) v(xafe.s0s) v(xafe.rs)
stop when v(seqend) > 0.7
tran 0.2n 8u 0 2n
meas tran tst when v(start)=0.9 rise=1
meas tran ts0 when v(xafe.s0s)=0.55 rise=40 td=$&tst
meas tran tsr when v(xafe.rs)=0.55 rise=40 td=$&tst
let skew_ps = (ts0 - tsr) * 1e12
echo "skew_ps = $&skew_ps"
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
