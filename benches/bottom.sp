* bottom: readings just above the bottom of each range, at typical (rows read_fine_2p09, read_coarse_8p0, read_coarse_8p15)
* One code is 0.065 pF fine and, with the coarse range in fine units (cedar_hov), 0.065 pF coarse
* stitched: 3.1 % of a 2.09 pF reading and 0.8 % of an 8 pF one; 2.0 and 8.0 pF sit at the top of a
* code on the sweep, 2.09 and 8.15 pF do not. On pin A alone (SEL 5), as the cal bench reads: the
* sensor behind its 10 ohm of pin is an ideal 2.09, 8.0 or 8.15 pF chosen for each conversion by an
* ideal switch of the bench (outside the IP, with no capacitance of its own); the 8.0 pF has 10 ohm more
* in its branch (20 ohm in all). CREF is measured in the same deck, on a second cedar_cref charged by a
* 10 uA step from 0 V. The SoC side's list (cedar_tb_soc id 7): offset and reference (fine), 2.09 pF
* fine (K0), the coarse offset, 8.0 and 8.15 pF coarse (K1, K2), each START 3 CLK after the last DONE.
* tools/cedar_post.py bottom prints the codes, cref_pf, k_slope, and c_ and err_ of 2p09, 8p0 and 8p15
* (coarse readings stitched with K_SLOPE of rtl/cedar_pkg.sv).
.include ../spice/cedar_afe.spice
.include cedar_tb.inc
* reltol 3e-4, as the cal bench (doc/failures.md F34): switched sensors do not converge at 1e-4 (F31).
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
* The sensor: pin A's 10 ohm, then one of three ideal capacitors (8.0 pF behind 10 ohm more).
rpa ina pa 10
s209 pa p209 k0 0 sensor_sw
c209 p209 0 2.09p
s800 pa p800s k1 0 sensor_sw
r800 p800s p800 10
c800 p800 0 8.0p
s815 pa p815 k2 0 sensor_sw
c815 p815 0 8.15p
.model sensor_sw sw vt=0.5 vh=0.1 ron=1m roff=1e13
rpb inb pb 10
cb pb 0 1p
* The second reference capacitor and its current step.
xcm crefm 0 cedar_cref
icm 0 crefm pwl(0 0 1n 10u 2.2u 10u 2.201u 0)
xsoc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
+ cedar_tb_soc id=7
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.ic v(pa)=0 v(p209)=0 v(p800s)=0 v(p800)=0 v(p815)=0 v(pb)=0 v(crefm)=0
.control
set num_threads=1
save v(seqend) v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
stop when v(seqend) > 0.7
tran 0.2n 12u 0 2n
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
wrdata codes.txt v(start) v(done) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(crefm)
.endc
.end
