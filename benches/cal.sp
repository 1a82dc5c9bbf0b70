* cal: offset, 10 pF reference, 5, 15 and 20 pF, fine range (rows function_tt, function, read_5p, read_20p)
* Every reading is on pin A alone (SEL 5), as a grounded sensor is read: the sensor behind its 10 ohm
* of pin is an ideal 5, 15 or 20 pF, chosen for each conversion by an ideal switch of the bench
* (outside the IP, with no capacitance of its own). CREF is measured in the same deck, on a second
* cedar_cref charged by a 10 uA step from 0 V (tools/cedar_post.py times it over 1.1-1.6 V).
* The SoC side's list (cedar_tb_soc id 0) runs SEL 0, 1, 5, 5, 5, each START 3 CLK after the last
* DONE, and connects 5, 15 and 20 pF in turn through its lines K0-K2;
* tools/cedar_post.py cal reads the table and prints the codes, cref_pf, err_5p_pct, err_15p_pct,
* err_20p_pct and tconv_10p_us (START to DONE of the reference conversion).
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
* reltol 3e-4: the convergence study at tt (doc/failures.md F34) read the same codes at 3e-4 and 2e-4,
* each within a code of the review's reltol 1e-4 run, where the default tolerance read up to 7 codes
* fewer (review of the energy work, RV24); about twice the default's CPU.
* KLU, ngspice's solver for circuit matrices: by hand on the 2 pF finish deck at reltol 3e-4 it read
* the same counts in 17 % less CPU; in a CI it cut the cal deck's time by about 30 % (doc/failures.md
* F42). Not in the decks at reltol 1e-4 (ripple.sp) or the energy bench's, where it ran slower.
.option reltol=3e-4 klu
.param vdd=1.8 vhigh=1.6 vlow=1.1
* Supplies through 1 ohm from their sources.
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
* The sensor: pin A's 10 ohm, then one of three ideal capacitors.
rpa ina pa 10
s5 pa p5 k0 0 sensor_sw
c5 p5 0 5p
s15 pa p15 k1 0 sensor_sw
c15 p15 0 15p
s20 pa p20 k2 0 sensor_sw
c20 p20 0 20p
.model sensor_sw sw vt=0.5 vh=0.1 ron=1m roff=1e13
rpb inb pb 10
cb pb 0 1p
* The second reference capacitor and its current step.
xcm crefm 0 cedar_cref
icm 0 crefm pwl(0 0 1n 10u 2.2u 10u 2.201u 0)
* SoC side (benches/cedar_tb.inc): clock, reset, kit buffers, the co-simulated logic, and the list
* of conversions that starts each one 3 CLK after the last DONE.
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=0
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(p5)=0 v(p15)=0 v(p20)=0 v(pb)=0 v(crefm)=0
.control
set num_threads=1
save v(seqend) v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
stop when v(seqend) > 0.7
tran 0.2n 18u 0 2n
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
.endc
.end
