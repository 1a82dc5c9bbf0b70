* legs: in the coarse range every slice's supply follows pin A through its own mux leg (row coarse_legs)
* The level above (spice/cedar_afe.spice) as the converter has it, its controls held by the bench at
* VDD levels (no logic): RNG high (coarse), SA high (legs 0-3 to pin A), EN low (no edge is launched,
* the slices idle), RSTC high. Pin A is a source behind the pin's 10 ohm.
* 0-20 ns PRE closed too, fighting the pin: each VCTk sits between VHIGH and pin A (a VCTk on no leg
* would sit at VHIGH). 20 ns PRE opens; each VCTk settles to pin A at 1.1 V through its leg.
* 40 ns pin A steps to 1.0 V in 10 ps (the end of a run, where a leg's Ron is largest): each VCTk
* follows with its time constant Ron x local C, which the architecture holds to at most 0.2 ns at a
* slice supply (Budgets, "mux Ron x local C"). The legs' gates are static through the step, so this
* is the leg and its node alone, as in a run.
* Printed: how many of the four slice supplies follow pin A (following, row coarse_legs: all four, the
* architecture's "each slice has its own leg to INA ... legs 1-3 close only when RNG"), and each
* VCTk's offset from pin A 1 ns after the step as a share of the step, beside the budget's 0.67 %.
.include ../spice/cedar_afe.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
* Pin A: 1.1 V, then 1.0 V from 40 ns, behind its 10 ohm; pin B's 1 pF behind 10 ohm, as in the converter benches.
vpa pa 0 pwl(0 1.1 40n 1.1 40.01n 1.0)
rpa ina pa 10
rpb inb pb 10
cb pb 0 1p
* Controls at VDD levels.
vpre pre 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vsa sa 0 {vdd}
vrng rng 0 {vdd}
vrstc rstc 0 {vdd}
ven en 0 0
vsb sb 0 0
vsr sr 0 0
vsd sd 0 0
vga ga 0 0
vgb gb 0 0
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pb)=0
.control
set num_threads=1
save v(sa) v(ina) v(vct0) v(xafe.vct1) v(xafe.vct2) v(xafe.vct3)
* steps of at most 20 ps (the print step 2 ps alone held every step to 2 ps: 241 s at tt by hand
* against 30 s, with the same figures to 0.002 % of the step, following 4)
tran 2p 45n 0 20p
* pin A before the step, and 1 ns and 3 ns after it
meas tran pin_a find v(ina) at=39n
meas tran pin_b find v(ina) at=41.005n
meas tran pin_c find v(ina) at=43.005n
meas tran a0 find v(vct0) at=39n
meas tran a1 find v(xafe.vct1) at=39n
meas tran a2 find v(xafe.vct2) at=39n
meas tran a3 find v(xafe.vct3) at=39n
meas tran b0 find v(vct0) at=41.005n
meas tran b1 find v(xafe.vct1) at=41.005n
meas tran b2 find v(xafe.vct2) at=41.005n
meas tran b3 find v(xafe.vct3) at=41.005n
meas tran c0 find v(vct0) at=43.005n
meas tran c1 find v(xafe.vct1) at=43.005n
meas tran c2 find v(xafe.vct2) at=43.005n
meas tran c3 find v(xafe.vct3) at=43.005n
let step = pin_a - pin_b
* A slice supply follows pin A when it sits within half the step of pin A both before the step and
* 3 ns after it (about ten time constants): a VCTk on no leg stays where PRE left it.
let half = step / 2
let following = 0
if abs(a0 - pin_a) < half
  if abs(c0 - pin_c) < half
    let following = following + 1
  end
end
if abs(a1 - pin_a) < half
  if abs(c1 - pin_c) < half
    let following = following + 1
  end
end
if abs(a2 - pin_a) < half
  if abs(c2 - pin_c) < half
    let following = following + 1
  end
end
if abs(a3 - pin_a) < half
  if abs(c3 - pin_c) < half
    let following = following + 1
  end
end
* Each VCTk's offset from pin A 1 ns after the step, as a share of the step: a single pole of
* 0.2 ns (the architecture's Ron x local C) leaves exp(-5) = 0.67 %.
let s0 = 100 * abs(b0 - pin_b) / step
let s1 = 100 * abs(b1 - pin_b) / step
let s2 = 100 * abs(b2 - pin_b) / step
let s3 = 100 * abs(b3 - pin_b) / step
let smax = s0
if s1 > smax
  let smax = s1
end
if s2 > smax
  let smax = s2
end
if s3 > smax
  let smax = s3
end
let step_mv = step * 1000
echo "step_mv = $&step_mv"
echo "following = $&following"
echo "offset0_1ns_pct = $&s0"
echo "offset1_1ns_pct = $&s1"
echo "offset2_1ns_pct = $&s2"
echo "offset3_1ns_pct = $&s3"
echo "offset_1ns_max_pct = $&smax"
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata legs.txt v(sa) v(ina) v(vct0) v(xafe.vct1) v(xafe.vct2) v(xafe.vct3)
.endc
.end
