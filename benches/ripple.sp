* ripple: 10 pF clean, then with 100 mVpp 25 MHz square ripple (1 ns edges) on VDD at four phases (row ripple)
* 10 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range. The SoC side's list (cedar_tb_soc id 6)
* runs six conversions, each 3 CLK after the last DONE: a priming one and the clean one, then four with
* the ripple on (its line K0), each started at a CLK count that moves the ripple's phase by 10 ns.
* The ripple source runs from time 0 in every conversion and K0 only scales it (0 in the clean runs),
* so the clean and rippled runs see the same solver breakpoints (review of the first cut, RV1 and RV11).
* tools/cedar_post.py ripple prints the codes (the two clean ones too) and shift_pct, the worst absolute
* shift of a rippled code from the clean one. The deck prints the race skew (slice 0's sharpened output
* minus the reference's, ps) at the 40th rising edge after each START, well above the balance point
* (about 250 codes, so about 125 cycles, at 10 pF): skew_clean_ps and skew_shift_ps, the worst change
* of a rippled run's skew from the clean run's. A skew shift tells a real coupling from a flip at a tie.
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
.param vdd=1.8 vhigh=1.6 vlow=1.1
* Supplies through 1 ohm; VDD = {vdd} + K0 x (a +-50 mV square of 40 ns with 1 ns edges).
vvdd vdd_q 0 {vdd}
vrip rpl 0 pulse(-0.05 0.05 0 1n 1n 19n 40n)
brip vdd_s vdd_q v = v(rpl) * v(k0) / vdd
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
+ cedar_tb_soc id=6
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin vct0 cedar_afe
.ic v(pa)=0 v(pb)=0
.control
set num_threads=1
save v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(seqend) v(xafe.s0s) v(xafe.rs)
stop when v(seqend) > 0.7
tran 0.2n 22u 0 2n
* the race skew at the 40th rising edge after each START (runs 2 to 6: clean, then rippled)
let k = 2
let worst = 0
while k <= 6
  meas tran tst when v(start)=0.9 rise=$&k
  meas tran ts0 when v(xafe.s0s)=0.55 rise=40 td=$&tst
  meas tran tsr when v(xafe.rs)=0.55 rise=40 td=$&tst
  let skew = (ts0 - tsr) * 1e12
  if k = 2
    let clean = skew
  else
    if abs(skew - clean) > abs(worst)
      let worst = skew - clean
    end
  end
  echo "skew_run$&k = $&skew"
  let k = k + 1
end
echo "skew_clean_ps = $&clean"
echo "skew_shift_ps = $&worst"
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
.endc
.end
