* ripple: one 10 pF conversion with or without 100 mVpp 25 MHz square ripple (1 ns edges) on VDD
* The body of the ripple bench (row ripple), run by tools/cedar_ripple.py once for each run, each in
* its own folder and its own ngspice: clean (amp 0), and rippled (amp 1) at the square's phases, the
* square delayed by td ns against the clock, which starts every run's single conversion at the same
* time. 10 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range; the SoC side's list id 1.
* The ripple is 0 V at t = 0 in every run (a +100 mV square from 0 and a -50 mV step within the
* first ns), so the clean and rippled runs start from the same operating point (review of the drawn
* core, RV21), and the clean run keeps the ripple source's breakpoints.
* The runs are solved at reltol 1e-4: at ngspice's default (1e-3) a conversion differs by about a
* code with its time grid alone, which any change to the circuit reshuffles (doc/failures.md F12),
* while the ripple's own effect on the race is a tenth of an edge or less. (xtrtol 3, which
* took about 60 % of the time, moved a rippled code at slow by one: doc/failures.md F15.) The deck writes its table
* (codes.txt) and prints skew_ps, the race skew (slice 0's sharpened output minus the reference's)
* at the 40th rise of slice 0's output after EN rises (the race's own cycles, well above the balance
* point, which a 10 pF conversion reaches after about 80 cycles on the drawn core): a skew shift
* against the clean run tells a real coupling from a flip at a tie.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.option reltol=1e-4
.param vdd=1.8 vhigh=1.6 vlow=1.1 amp=0 td=0
* Supplies through 1 ohm; VDD = {vdd} + amp x (a +-50 mV square of 40 ns with 1 ns edges, delayed by
* td): a 0 to +100 mV square (vrip) on a step to -50 mV in the first ns (vstep).
vvdd vdd_q 0 {vdd}
vstep vdd_r vdd_q pwl(0 0 1n {-0.05*amp})
vrip vdd_s vdd_r pulse(0 {0.1*amp} {td} 1n 1n 19n 40n)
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
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=1
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(start) v(xafe.en_l) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(seqend) v(xafe.s0s) v(xafe.rs)
stop when v(seqend) > 0.7
tran 0.2n 8u 0 2n
meas tran ten when v(xafe.en_l)=0.55 rise=1
meas tran ts0 when v(xafe.s0s)=0.55 rise=40 td=$&ten
meas tran tsr when v(xafe.rs)=0.55 rise=40 td=$&ten
let skew_ps = (ts0 - tsr) * 1e12
echo "skew_ps = $&skew_ps"
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
