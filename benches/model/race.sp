* race: the model's race tables (tools/cedar_model.py runs it; architecture, Model)
* The whole front end (spice/cedar_afe.spice, with the race core as signoff gives it: extracted from
* its layout) with its controls held by the bench instead of the logic: the mux in SEL 5 (A alone),
* the fine range (rng 0) or the coarse (rng {vdd}), PRE high for the first 1 ns and then off (it
* clears the coarse range's handover latch, so that every run starts before the handover, and the
* prescaler). Pin A is held at vset behind its 10 ohm by an ideal source, as an infinite sensor
* would hold it, so each edge draws its charge from the source through the pin and the mux leg as a
* conversion draws it from the sensor (the leg's droop is in the figures); the node is back at vset
* within a ns after PRE opens (by hand at tt, vset 1.40 V: 38 mV above it under PRE, under 1 uV off
* it at 2.5 ns), long before EN rises. For each vset (0.95 to 1.65 V) a run of its own starts from
* the operating point with EN low and the comparators cleared; EN rises at 3 ns, and the race's own
* loop (the edge generator, the five launch shifters, the slices) runs
* for 40 ns (two or more whole cycles at every corner), or until Finish stops it below the balance
* point (one cycle). Each run writes race_K.txt: time, the source's current, EN, launch, s0s and rs
* (the comparators' inputs), VCT0, and the rising and falling decisions CK1 and CK2 as the logic
* gets them; a coarse run also en4 (slices 1-3's launch enable: high on the 4x cycles, falling at
* the handover), s0d and rg (the handover comparator's inputs: slice 0's output gated and delayed
* by D_h, the reference's gated) and hq (its decision). The tool takes from it the charge an edge,
* the launch-to-output delays of slice 0 and the reference, and the race skew, rising and falling,
* a coarse run's from its 4x cycles only, and D_h (tools/cedar_model.py, race_point). Those nets
* are saved in the coarse range only, so that the fine range's deck runs on a front end without a
* handover too.
* The comparators' flip points as a conversion meets them (the slice having won every comparison
* before): the tool runs the deck a second time, fine range, with one level, the one where the
* race's skew is -80 ps, and the source ramped down by {dramp} over {tramp} from {t0} on (tstop the
* run's length), through the balance point, and reads at each edge the skew and whether CK1 or CK2
* pulsed (tools/cedar_model.py, ramp_flips).
.include ../../spice/cedar_afe.spice
* KLU, ngspice's solver for circuit matrices (doc/failures.md F42): the same tables to the printed
* digits at fast in less CPU.
.option klu
.param vdd=1.8 vhigh=1.6 vlow=1.1 vset=1.6 rng=0 dramp=0 t0=40n tramp=100n
.csparam tstop=40e-9
* the ramp's timing as the control section sees it, for each level's source (below)
.csparam t0v={t0}
.csparam t1v={t0+tramp}
.csparam drampv={dramp}
* the range as the control section sees it (the last .param rng of the deck, the tool's)
.csparam coarse={rng}
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
* Pin A at vset behind its 10 ohm; pin B as in the converter benches (1 pF behind 10 ohm).
vpa pa 0 pwl(0 {vset} {t0} {vset} {t0+tramp} {vset-dramp})
rpa ina pa 10
rpb inb pb 10
cb pb 0 1p
* The controls at VDD level, as the logic's outputs reach the front end's kit buffers; EN and the
* comparators' clear (RSTC) with 100 ps edges.
vpre pre 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vsa sa 0 {vdd}
vsb sb 0 0
vsr sr 0 0
vsd sd 0 0
vga ga 0 0
vgb gb 0 0
vrng rng 0 {rng}
ven en 0 pwl(0 0 3n 0 3.1n {vdd})
vrst rstc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
if $&coarse > 0
  save i(vpa) v(en) v(xafe.launch) v(xafe.s0s) v(xafe.rs) v(vct0) v(ck1) v(ck2) v(xafe.en4) v(xafe.s0d) v(xafe.rg) v(xafe.hq)
else
  save i(vpa) v(en) v(xafe.launch) v(xafe.s0s) v(xafe.rs) v(vct0) v(ck1) v(ck2)
end
let k = 0
foreach v 1.65 1.60 1.55 1.50 1.45 1.40 1.35 1.30 1.25 1.20 1.15 1.10 1.05 1.00 0.95
  * each level alters pin A's source in place, where a reset would build the whole circuit again
  * for each level (doc/failures.md F43)
  let vend = $v - drampv
  alter @vpa[pwl] = [ 0 $v $&t0v $v $&t1v $&vend ]
  tran 10p $&tstop 0 20p
  set kk = "$&k"
  if $&coarse > 0
    wrdata race_$kk{.txt} i(vpa) v(en) v(xafe.launch) v(xafe.s0s) v(xafe.rs) v(vct0) v(ck1) v(ck2) v(xafe.en4) v(xafe.s0d) v(xafe.rg) v(xafe.hq)
  else
    wrdata race_$kk{.txt} i(vpa) v(en) v(xafe.launch) v(xafe.s0s) v(xafe.rs) v(vct0) v(ck1) v(ck2)
  end
  echo "race_point_$kk = $v"
  let k = k + 1
end
.endc
.end
