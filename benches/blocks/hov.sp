cedar_hov block bench: the coarse range's handover, its count in fine units, the mux's hazards, en and clr after h, and the fine range's charge
* Six copies of one test bench (subcircuit hov_tb) side by side, each with its own VLOW source for the
* device under test. In each, the DUT's outputs carry the loads of the level above: en three cedar_lshi
* (slices 1-3) on launch, each into 1.5 fF (a slice input); clr a cedar_pscl on launch, whose carry co
* is the DUT's co (its bits q0, q1 into cedar_lsup up-shifters and 3 fF, read by rd = the comparators'
* clear); ckm a cedar_lsup into a kit flop's clock (DMAIN_hi's first stage) and 3 fF; sg a cedar_fdly,
* then a second cedar_fdly into input a of a cedar_dcomp whose input b is rg and whose rst is the
* comparators' clear: the handover path of the level above. In copies 1-4 that comparator's q is h.
* Every input comes from a source with 150 ps edges behind 100 ohm (launch, s and r shared as ideal
* sources, each copy behind its own resistors). Supplies VLOW, VHIGH and VDD through 1 ohm.
* The loop (T = 4 ns): launch rises at t0 + (i-1) T (50 %), i = 1 .. 20, and falls 1.35 ns later; r rises
* 1.2 ns after launch and falls 1 ns after launch falls (a slice's delay at tt, with the edge generator's
* 0.15 ns); s runs on a period 60 ps longer, so the sense lead L = t(r) - t(s) is 1000 ps in cycle 1 and
* shrinks by 60 ps a cycle (the sensor node falling towards the balance point). The handover comparator
* fires once r leads s delayed by two D (L under about 2 D): that is the handover cycle k.
*   copy 1: coarse (rng high, sd low), closed through the real handover comparator (h = its q)
*   copy 2: coarse offset conversion (rng high, sd high): never a 4x cycle; sd falls at 86 ns, after the
*           read opens (85 ns), as SD does at DONE while RNG stays: c must stay low (no clear, no carry)
*   copy 3: fine (rng low, sd low), co held high: the fine range's charge a loop cycle, launch, s and r
*           toggling only (0 V sources give the charge into the DUT's s, r and launch pins)
*   copy 4: fine with sd high, co from its prescaler: the same charge with the carry's edges
*   copy 5: coarse, h forced by the bench (300 ps wide pulses at VLOW/2, 100 ps edges), PRE between events:
*           E1 h 1.5 ns after launch falls in cycle 2 (launch low, ckm settled high even at slow, co
*              high: ckm must hold at 1 while c falls);
*           E2 h 0.5 ns after launch rises in cycle 6 (launch high: exactly one ckm rise);
*           E3 h 0.15 ns before launch falls in cycle 9 (c falls while ckm is rising: one ckm rise);
*           E4 h 0.3 ns after launch falls in cycle 12 (the timing of the converter: one ckm rise);
*           PRE (4 ns, from 0.5 ns after launch falls in cycles 3, 7, 10 and 13) clears H between them;
*           cycles 15-20 all 4x.
*   copy 6: coarse, h forced 1 ns after launch falls in cycles 2, 5, 8, 11 and 14, 100, 120, 150, 200
*           and 300 ps wide at VLOW/2 (100 ps edges), PRE in the cycle after each: the latch's
*           shortest pulse against the comparator's q (copy 1)
* PRE is high until 3 ns and again from 89 to 92 ns (a new conversion: H cleared); the comparators' clear
* (rd of the prescaler, rst of the handover comparator) is high until 3.5 ns and from 85 ns (the read).
* Figures (name = number):
*   en_after_pre_rngR_sdS      en after PRE as a level (1, 0; -1 if neither): must be rng AND NOT sd
*   en_truth_wrong             how many of the four are wrong
*   handover_cycle             the cycle in which h rose (copy 1); slices_1_3_cycles: the cycles whose
*                              rising launch reached slice 1's input (4x cycles); must be equal, and slice
*                              2's and 3's the same (slices_mismatch)
*   h_pulses                   h pulses in copy 1's run (one); h_width_ps: the comparator's q, VLOW/2 to VLOW/2
*   h_after_launch_fall_ps     where h lands: h rising minus launch falling in the handover cycle
*   t_h_to_en_ps, t_h_to_clr_ps   h rising to en falling, to clr falling (VLOW/2)
*   ckm_4x_rises, ckm_fine_rises  ckm's rises up to 1 ns after h (one a 4x cycle: equal to the handover
*                              cycle) and after (the carry: one in four fine cycles); ckm_runts: rises
*                              past 10 % of VLOW that do not reach 90 %, or the other way round
*   t_launch_to_ckm_ps         launch falling to ckm rising in cycle 2 (ckm = NOT launch); t_co_to_ckm_ps
*                              co rising to ckm rising at the first wrap after the handover (ckm = co)
*   ckm_min_after_handover_mv  ckm's least from h (or from ckm's rise past 90 % after launch's fall, if
*                              later) to 1.5 ns after h: ckm holds while c falls
*   sg_rises, rg_rises         their rises in copy 1's run: one a 4x cycle (equal to the handover cycle);
*   sg_rg_max_after_mv         sg and rg's highest from 1 ns after h to the run's end (held low)
*   sg_rg_max_c_low_mv         sg and rg's highest in copies 2, 3 and 4 (c low throughout)
*   dmain_x1, dmain_x1_want    4 ckm rises (at the up-shifter's output, VDD/2) + the prescaler's read, and
*                              the charge the run drew in fine cycles: launches + 3 x slice 1's rises; so for
*                              copies 2 and 4 (wanted: the launches); dmain_errors: the sum of |error|
*   h_forced_width_ps          copy 5's forced h pulse, measured (300 ps in the source)
*   h_min_latch_ps             copy 6: the shortest of its pulses from which on every wider one set H
*                              (en low 1.5 ns after h); -1 if the widest did not; must be under h_width_ps
*   ckm_dip_min_mv             E1: ckm's least from h to 1.1 ns after (c falls, launch low, co high)
*   ckm_rises_e1 .. e4         ckm's rises (VLOW/2) in each event's window: 0, 1, 1, 1 (E1: h to 1.1 ns
*                              after; E2-E4: from before the event's launch edge to before the next
*                              rise); at VDD/2 after the up-shifter too (..._up); runts (10 % against
*                              90 %) in ckm_runts
*   en_after_h_forced          copy 5's en after each forced pulse (all four low: 4)
*   ckm_rises_x5_4x            copy 5's ckm rises after the last PRE (cycles 15-20, all 4x: 6)
*   en_held_after_run, en_after_pre2   copy 1's en before and after the second PRE (0, then 1)
*   en_after_sd_falls          copy 2's en at 88 ns, after sd fell with rng high and no PRE: 0 (sd set
*                              H); its count, read at 88 ns, is in dmain_x2
*   t_pre_to_en_ps             copy 1: the second PRE rising to en rising (the latch's reset; VLOW/2)
*   q_fine_fc_cycle            copy 3: charge from the DUT's VLOW a loop cycle over cycles 11-18 (fine
*                              range, co held); q_fine_co_fc_cycle the same for copy 4 (the carry
*                              toggling: its two rises in eight cycles go through x2 and ckm)
*   cin_s_ff, cin_r_ff, cin_launch_ff   charge into copy 3's s, r and launch pins on each rise / VLOW
*   q_coarse_fc_cycle          copy 1's DUT charge a 4x cycle (cycles 1-3)
*   self_test_wrong            measures checked on the bench's own sources: launches counted (20),
*                              the forced h width (300 ps within 15), s leading r in cycle 1 (-1000 ps
*                              within 10, sign included)
*   checks_failed              every functional check above that failed; meas_failed: measures that
*                              failed (a failed figure is printed as -1, and signoff voids the run; only
*                              the edge counts' stepping measure tc may fail: the bench's may_fail).
*                              By hand on a copy of the tt deck with three slips planted (the forced h
*                              600 ps wide, s lagging r, pre1 not saved): self_test_wrong 2, meas_failed 1
* Figures at tt, slow and fast are in the schematic's title text (cells/cedar_hov.sch).
* Models, corner, {vdd} {vhigh} {vlow} and the cells (cedar_hov, cedar_lshi, cedar_pscl, cedar_lsup) come
* from signoff; cedar_fdly and cedar_dcomp from the core's schematic netlist (made by make).
.include ../../build/layout/cedar_core_lvs.spice

.param T=4n t0=5n te=150p L1=1n dT=60p rs=100
.param tw={t0 + 19*T + 3n}

.subckt hov_tb s r h rng sd pre ld launch co rst sg rg en clr ckm ckmh o1 o2 o3 q0 q1 pco hq vdut vlo vhi vdd
XDUT s r h rng sd pre ld co sg rg en clr ckm vdut 0 cedar_hov
* en: the launch shifters of slices 1-3, each into a slice input
XL1 launch en o1 vlo vhi 0 cedar_lshi
XL2 launch en o2 vlo vhi 0 cedar_lshi
XL3 launch en o3 vlo vhi 0 cedar_lshi
C1 o1 0 1.5f
C2 o2 0 1.5f
C3 o3 0 1.5f
* clr: the prescaler on launch; its bits up through their shifters
XPS launch clr rst q0 q1 pco vlo 0 cedar_pscl
XU0 q0 p0 vlo vdd 0 cedar_lsup
XU1 q1 p1 vlo vdd 0 cedar_lsup
CP0 p0 0 3f
CP1 p1 0 3f
* ckm: the CKM up-shifter into DMAIN_hi's first flop
XUM ckm ckmh vlo vdd 0 cedar_lsup
XFF ckmh 0 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
CM ckmh 0 3f
* sg, rg: the handover path (two finish delays on the sense side, the comparator)
XD1 sg sd1 vlo 0 cedar_fdly
XD2 sd1 sd2 vlo 0 cedar_fdly
XHC sd2 rg rst hq vlo 0 cedar_dcomp
.ends

VLO vlo_s 0 {vlow}
RLO vlo_s vlo 1
VHI vhi_s 0 {vhigh}
RHI vhi_s vhi 1
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
VD1 vd1 0 {vlow}
VD2 vd2 0 {vlow}
VD3 vd3 0 {vlow}
VD4 vd4 0 {vlow}
VD5 vd5 0 {vlow}
VD6 vd6 0 {vlow}

* the loop's edges (ideal), cut after cycle 20 by a window that closes with all three low
VLR lraw 0 PULSE(0 {vlow} {t0 - te/2} {te} {te} {1.35n - te} {T})
VRR rraw 0 PULSE(0 {vlow} {t0 + 1.2n - te/2} {te} {te} {1.15n - te} {T})
VSR sraw 0 PULSE(0 {vlow} {t0 + 1.2n - L1 - te/2} {te} {te} {1.15n - te} {T + dT})
VWN win 0 PWL(0 1 {tw} 1 {tw + 10p} 0)
BL lsrc 0 V = v(lraw)*v(win)
BR rsrc 0 V = v(rraw)*v(win)
BS ssrc 0 V = v(sraw)*v(win)
* PRE and the comparators' clear
VPR pres 0 PWL(0 {vlow} {3n - te/2} {vlow} {3n + te/2} 0 {89n - te/2} 0 {89n + te/2} {vlow} {92n - te/2} {vlow} {92n + te/2} 0)
VRS rsts 0 PWL(0 {vlow} {3.5n - te/2} {vlow} {3.5n + te/2} 0 {85n - te/2} 0 {85n + te/2} {vlow})
* copy 5's PRE (also between its events) and its forced h (150 ps at VLOW/2, 100 ps edges)
VP5 pre5s 0 PWL(0 {vlow} {3n - te/2} {vlow} {3n + te/2} 0
+ {14.85n - te/2} 0 {14.85n + te/2} {vlow} {18.85n - te/2} {vlow} {18.85n + te/2} 0
+ {30.85n - te/2} 0 {30.85n + te/2} {vlow} {34.85n - te/2} {vlow} {34.85n + te/2} 0
+ {42.85n - te/2} 0 {42.85n + te/2} {vlow} {46.85n - te/2} {vlow} {46.85n + te/2} 0
+ {54.85n - te/2} 0 {54.85n + te/2} {vlow} {58.85n - te/2} {vlow} {58.85n + te/2} 0
+ {89n - te/2} 0 {89n + te/2} {vlow} {92n - te/2} {vlow} {92n + te/2} 0)
VH5 h5s 0 PWL(0 0 11.80n 0 11.90n {vlow} 12.10n {vlow} 12.20n 0
+ 25.45n 0 25.55n {vlow} 25.75n {vlow} 25.85n 0
+ 38.15n 0 38.25n {vlow} 38.45n {vlow} 38.55n 0
+ 50.60n 0 50.70n {vlow} 50.90n {vlow} 51.00n 0)
* copy 6's h: pulses of 100, 120, 150, 200 and 300 ps at VLOW/2 (100 ps edges), 1 ns after launch falls
* in cycles 2, 5, 8, 11 and 14, each followed by a PRE of 4 ns from 0.5 ns after the next cycle's fall
VH6 h6s 0 PWL(0 0 11.30n 0 11.40n {vlow} 11.50n 0
+ 23.30n 0 23.40n {vlow} 23.42n {vlow} 23.52n 0
+ 35.30n 0 35.40n {vlow} 35.45n {vlow} 35.55n 0
+ 47.30n 0 47.40n {vlow} 47.50n {vlow} 47.60n 0
+ 59.30n 0 59.40n {vlow} 59.60n {vlow} 59.70n 0)
VP6 pre6s 0 PWL(0 {vlow} {3n - te/2} {vlow} {3n + te/2} 0
+ {14.85n - te/2} 0 {14.85n + te/2} {vlow} {18.85n - te/2} {vlow} {18.85n + te/2} 0
+ {26.85n - te/2} 0 {26.85n + te/2} {vlow} {30.85n - te/2} {vlow} {30.85n + te/2} 0
+ {38.85n - te/2} 0 {38.85n + te/2} {vlow} {42.85n - te/2} {vlow} {42.85n + te/2} 0
+ {50.85n - te/2} 0 {50.85n + te/2} {vlow} {54.85n - te/2} {vlow} {54.85n + te/2} 0
+ {62.85n - te/2} 0 {62.85n + te/2} {vlow} {66.85n - te/2} {vlow} {66.85n + te/2} 0)
VLS vlos 0 {vlow}
VZ zero 0 0

* copy 1: coarse, closed through the handover comparator (h = its q)
RS1 ssrc s1 {rs}
RR1 rsrc r1 {rs}
RL1 lsrc launch1 {rs}
RP1 pres pre1 {rs}
RT1 rsts rst1 {rs}
RG1 vlos rng1 {rs}
RD1 zero sd1 {rs}
X1 s1 r1 h1 rng1 sd1 pre1 launch1 launch1 co1 rst1 sg1 rg1 en1 clr1 ckm1 ckmh1 o1_1 o2_1 o3_1 q0_1 q1_1 co1 h1 vd1 vlo vhi vdd hov_tb
* copy 2: coarse offset conversion (sd high)
RS2 ssrc s2 {rs}
RR2 rsrc r2 {rs}
RL2 lsrc launch2 {rs}
RP2 pres pre2 {rs}
RT2 rsts rst2 {rs}
RG2 vlos rng2 {rs}
VSD2 sd2s 0 PWL(0 {vlow} {86n - te/2} {vlow} {86n + te/2} 0)
RD2 sd2s sd2 {rs}
X2 s2 r2 h2 rng2 sd2 pre2 launch2 launch2 co2 rst2 sg2 rg2 en2 clr2 ckm2 ckmh2 o1_2 o2_2 o3_2 q0_2 q1_2 co2 h2 vd2 vlo vhi vdd hov_tb
* copy 3: fine, co held high; 0 V sources in the DUT's s, r and launch pins
RS3 ssrc s3 {rs}
RR3 rsrc r3 {rs}
RL3 lsrc launch3 {rs}
VPS3 s3 s3d 0
VPR3 r3 r3d 0
VPL3 launch3 launch3d 0
RP3 pres pre3 {rs}
RT3 rsts rst3 {rs}
RG3 zero rng3 {rs}
RD3 zero sd3 {rs}
RC3 vlos co3 {rs}
X3 s3d r3d h3 rng3 sd3 pre3 launch3d launch3 co3 rst3 sg3 rg3 en3 clr3 ckm3 ckmh3 o1_3 o2_3 o3_3 q0_3 q1_3 pco3 h3 vd3 vlo vhi vdd hov_tb
* copy 4: fine with sd high, co from its prescaler
RS4 ssrc s4 {rs}
RR4 rsrc r4 {rs}
RL4 lsrc launch4 {rs}
RP4 pres pre4 {rs}
RT4 rsts rst4 {rs}
RG4 zero rng4 {rs}
RD4 vlos sd4 {rs}
X4 s4 r4 h4 rng4 sd4 pre4 launch4 launch4 co4 rst4 sg4 rg4 en4 clr4 ckm4 ckmh4 o1_4 o2_4 o3_4 q0_4 q1_4 co4 h4 vd4 vlo vhi vdd hov_tb
* copy 5: coarse, h forced (its comparator's q, hq5, drives nothing)
RS5 ssrc s5 {rs}
RR5 rsrc r5 {rs}
RL5 lsrc launch5 {rs}
RP5 pre5s pre5 {rs}
RT5 rsts rst5 {rs}
RG5 vlos rng5 {rs}
RD5 zero sd5 {rs}
RH5 h5s h5 {rs}
X5 s5 r5 h5 rng5 sd5 pre5 launch5 launch5 co5 rst5 sg5 rg5 en5 clr5 ckm5 ckmh5 o1_5 o2_5 o3_5 q0_5 q1_5 co5 hq5 vd5 vlo vhi vdd hov_tb
* copy 6: coarse, the latch's shortest pulse (h forced, five widths)
RS6 ssrc s6 {rs}
RR6 rsrc r6 {rs}
RL6 lsrc launch6 {rs}
RP6 pre6s pre6 {rs}
RT6 rsts rst6 {rs}
RG6 vlos rng6 {rs}
RD6 zero sd6 {rs}
RH6 h6s h6 {rs}
X6 s6 r6 h6 rng6 sd6 pre6 launch6 launch6 co6 rst6 sg6 rg6 en6 clr6 ckm6 ckmh6 o1_6 o2_6 o3_6 q0_6 q1_6 co6 hq6 vd6 vlo vhi vdd hov_tb

.control
set num_threads=1
save s1 r1 h1 pre1 launch1 en1 clr1 ckm1 ckmh1 sg1 rg1 o1_1 o2_1 o3_1 q0_1 q1_1 co1
save sg2 rg2 en2 ckmh2 o1_2 h2 q0_2 q1_2
save sg3 rg3 en3 ckm3
save sg4 rg4 en4 ckmh4 o1_4 q0_4 q1_4
save h5 en5 ckm5 ckmh5 launch5 h6 en6
save v(vlo) v(vhi) v(vdd) i(VD1) i(VD3) i(VD4) i(VPS3) i(VPR3) i(VPL3)
tran 10p 94n
let vl = v(vlo)[0]
let vh = v(vhi)[0]
let vd = v(vdd)[0]
let vl2 = vl/2
let vh2 = vh/2
let vd2 = vd/2
let v10 = 0.1*vl
let v90 = 0.9*vl
let T = 4e-9
let t0 = 5e-9
let nl = 20
let L1c = 1e-9
let trun0 = 3.6e-9
let trun1 = 88e-9
let nfail = 0
let nchk = 0
let nself = 0

* --- copy 1: the handover; a failed measure leaves -1 (and counts)
let th1 = -1
meas tran th1 WHEN v(h1)=$&vl2 RISE=1 TD=$&trun0
let nfail = nfail + (th1 eq -1)
let th1f = -1
let ten = -1
let tclr = -1
meas tran th1f WHEN v(h1)=$&vl2 FALL=1 TD=$&th1
meas tran ten WHEN v(en1)=$&vl2 FALL=1 TD=$&th1
meas tran tclr WHEN v(clr1)=$&vl2 FALL=1 TD=$&th1
let nfail = nfail + (th1f eq -1) + (ten eq -1) + (tclr eq -1)
let kh = floor((th1 - t0 + T/4)/T) + 1
let tlk = t0 + (kh - 1)*T
let tlf = -1
meas tran tlf WHEN v(launch1)=$&vl2 FALL=1 TD=$&tlk
let nfail = nfail + (tlf eq -1)
let h_width_ps = (th1f - th1)*1e12
let h_after_launch_fall_ps = (th1 - tlf)*1e12
let t_h_to_en_ps = (ten - th1)*1e12
let t_h_to_clr_ps = (tclr - th1)*1e12
* ckm's least after the handover, until the carry takes over: from h, or from ckm's rise past 90 %
* after launch's fall if that comes later (at slow ckm is still rising when h comes)
let tlz = tlf - 0.3e-9
let t90 = -1
meas tran t90 WHEN v(ckm1)=$&v90 RISE=1 TD=$&tlz
let nfail = nfail + (t90 eq -1)
let tma = th1
if t90 > tma
  let tma = t90
end
let tmb = th1 + 1.5e-9
let cmin = -1
meas tran cmin MIN v(ckm1) FROM=$&tma TO=$&tmb
let nfail = nfail + (cmin eq -1)
let ckm_min_after_handover_mv = cmin*1e3
* launch falling to ckm rising in cycle 2; co rising to ckm rising at the first wrap after the handover
let ta2 = t0 + T
let tl2 = -1
let tk2 = -1
meas tran tl2 WHEN v(launch1)=$&vl2 FALL=1 TD=$&ta2
meas tran tk2 WHEN v(ckm1)=$&vl2 RISE=1 TD=$&tl2
let nfail = nfail + (tl2 eq -1) + (tk2 eq -1)
let t_launch_to_ckm_ps = (tk2 - tl2)*1e12
let tcw = th1 + 1e-9
let tco = -1
let tck = -1
meas tran tco WHEN v(co1)=$&vl2 RISE=1 TD=$&tcw
meas tran tck WHEN v(ckm1)=$&vl2 RISE=1 TD=$&tcw
let t_co_to_ckm_ps = -1
if tco > 0
  if tck > 0
    let t_co_to_ckm_ps = (tck - tco)*1e12
  end
end
let nfail = nfail + (t_co_to_ckm_ps eq -1)
* the highest sg and rg after the handover
let tsa = th1 + 1e-9
let m1 = -1
let m2 = -1
meas tran m1 MAX v(sg1) FROM=$&tsa TO=$&trun1
meas tran m2 MAX v(rg1) FROM=$&tsa TO=$&trun1
let nfail = nfail + (m1 eq -1) + (m2 eq -1)
let sg_rg_max_after_mv = m1*1e3
if m2 > m1
  let sg_rg_max_after_mv = m2*1e3
end
* copies 2-4: sg and rg held low all run
let mx = 0
foreach sig sg2 rg2 sg3 rg3 sg4 rg4
  let m = -1
  meas tran m MAX v($sig) FROM=$&trun0 TO=$&trun1
  let nfail = nfail + (m eq -1)
  if m > mx
    let mx = m
  end
end
let sg_rg_max_c_low_mv = mx*1e3

* --- edge counts: signal, threshold and window for each; rises counted with meas (a failed one ends it)
set jsig = ( launch1 o1_1 o2_1 o3_1 ckmh1 ckm1 ckm1 sg1 rg1 h1 ckmh2 o1_2 h2 ckmh4 o1_4 ckmh5 ckm5 ckmh5 ckm5 ckm5 ckmh5 ckm5 ckm5 ckmh5 ckm5 ckm5 ckm1 ckm1 ckm5 ckmh5 ckm5 ckm5 )
let nj = 32
let jth = vector(nj)
let jfr = vector(nj)
let jto = vector(nj)
let cnt = vector(nj)
let jth[0] = vl2
let jth[1] = vh2
let jth[2] = vh2
let jth[3] = vh2
let jth[4] = vd2
let jth[5] = v10
let jth[6] = v90
let jth[7] = vl2
let jth[8] = vl2
let jth[9] = vl2
let jth[10] = vd2
let jth[11] = vh2
let jth[12] = vl2
let jth[13] = vd2
let jth[14] = vh2
let jth[15] = vd2
let jj = 0
while jj < 16
  let jfr[jj] = trun0
  let jto[jj] = trun1
  let jj = jj + 1
end
let jfr[15] = 60e-9
* E1: from h to 1.1 ns after, before launch rises again (launch low, co high): no rise
let jth[16] = vl2
let jfr[16] = 11.85e-9
let jto[16] = 12.95e-9
let jth[17] = vd2
let jfr[17] = 11.85e-9
let jto[17] = 12.95e-9
* E2: launch rises at 25 ns, h at 25.5 ns; until before launch rises again (29 ns)
let jth[18] = vl2
let jth[19] = v10
let jth[20] = vd2
let jth[21] = v90
let jj = 18
while jj < 22
  let jfr[jj] = 25.3e-9
  let jto[jj] = 28.9e-9
  let jj = jj + 1
end
let jth[19] = v10
* E3: launch falls at 38.35 ns, h at 38.2 ns; until 40.9 ns
let jth[22] = vl2
let jth[23] = vd2
let jth[24] = v10
let jth[25] = v90
let jj = 22
while jj < 26
  let jfr[jj] = 37.3e-9
  let jto[jj] = 40.9e-9
  let jj = jj + 1
end
* copy 1's ckm up to 1 ns after h, and after
let jth[26] = vl2
let jfr[26] = trun0
let jto[26] = th1 + 1e-9
let jth[27] = vl2
let jfr[27] = th1 + 1e-9
let jto[27] = trun1
* E4: launch falls at 50.35 ns, h at 50.65 ns; from 50.25 ns until 52.9 ns
let jth[28] = vl2
let jth[29] = vd2
let jth[30] = v10
let jth[31] = v90
let jj = 28
while jj < 32
  let jfr[jj] = 50.25e-9
  let jto[jj] = 52.9e-9
  let jj = jj + 1
end
let jj = 0
while jj < nj
  let jl = jj + 1
  set sg = $jsig[$&jl]
  let th = jth[jj]
  let wa = jfr[jj]
  let wb = jto[jj]
  let n = 0
  let k = 1
  let more = 1
  while more > 0
    let tc = -1
    meas tran tc WHEN v($sg)=$&th RISE=$&k TD=$&wa
    if tc < wa
      let more = 0
    else
      if tc > wb
        let more = 0
      else
        let n = n + 1
        let k = k + 1
      end
    end
    if k > 40
      let more = 0
    end
  end
  let cnt[jj] = n
  let jj = jj + 1
end

* --- reads of the prescaler (rd high from 85 ns) at 88 ns, and en levels
let pr = vector(3)
let ii = 0
foreach cp 1 2 4
  let a = -1
  let b = -1
  meas tran a FIND v(q0_$cp) AT=88e-9
  meas tran b FIND v(q1_$cp) AT=88e-9
  let nfail = nfail + (a eq -1) + (b eq -1)
  let nchk = nchk + ((a gt v10) and (a lt v90)) + ((b gt v10) and (b lt v90))
  let pr[ii] = 2*(b gt vl2) + (a gt vl2)
  let ii = ii + 1
end
let enl = vector(4)
let ii = 0
foreach cp 1 2 3 4
  let e = -1
  meas tran e FIND v(en$cp) AT=4.5e-9
  let nfail = nfail + (e eq -1)
  let enl[ii] = (e gt v90) - (e lt v90)*(e gt v10)
  let ii = ii + 1
end
let en_truth_wrong = (enl[0] ne 1) + (enl[1] ne 0) + (enl[2] ne 0) + (enl[3] ne 0)
let e1 = -1
let e2 = -1
meas tran e1 FIND v(en1) AT=88.5e-9
meas tran e2 FIND v(en1) AT=93.5e-9
let nfail = nfail + (e1 eq -1) + (e2 eq -1)
let en_held_after_run = (e1 gt v90) - (e1 lt v90)*(e1 gt v10)
let e3 = -1
meas tran e3 FIND v(en2) AT=88e-9
let nfail = nfail + (e3 eq -1)
let en_after_sd_falls = (e3 gt v90) - (e3 lt v90)*(e3 gt v10)
let tp2 = -1
let te2 = -1
meas tran tp2 WHEN v(pre1)=$&vl2 RISE=1 TD=88e-9
meas tran te2 WHEN v(en1)=$&vl2 RISE=1 TD=88e-9
let nfail = nfail + (tp2 eq -1) + (te2 eq -1)
let t_pre_to_en_ps = (te2 - tp2)*1e12
let en_after_pre2 = (e2 gt v90) - (e2 lt v90)*(e2 gt v10)
* copy 5's en after each forced h (0.8 ns later): all low
let nen5 = 0
foreach tx 12.9e-9 26.5e-9 39.2e-9 51.7e-9
  let e = -1
  meas tran e FIND v(en5) AT=$tx
  let nfail = nfail + (e eq -1)
  let nen5 = nen5 + (e lt v10)
end
* copy 6: the latch's shortest pulse (widest first; a failure ends the run of latched widths)
let hmin = -1
let more = 1
foreach wx 300 200 150 120 100
  if $wx = 300
    let tx = 60.85e-9
  end
  if $wx = 200
    let tx = 48.85e-9
  end
  if $wx = 150
    let tx = 36.85e-9
  end
  if $wx = 120
    let tx = 24.85e-9
  end
  if $wx = 100
    let tx = 12.85e-9
  end
  let e = -1
  meas tran e FIND v(en6) AT=$&tx
  let nfail = nfail + (e eq -1)
  if more > 0
    if e lt v10
      let hmin = $wx
    else
      let more = 0
    end
  end
end
let h_min_latch_ps = hmin
* copy 5: the dip (E1)
let dmin = -1
meas tran dmin MIN v(ckm5) FROM=11.85e-9 TO=12.95e-9
let nfail = nfail + (dmin eq -1)
let ckm_dip_min_mv = dmin*1e3
let hw5a = -1
let hw5b = -1
meas tran hw5a WHEN v(h5)=$&vl2 RISE=1
meas tran hw5b WHEN v(h5)=$&vl2 FALL=1
let nfail = nfail + (hw5a eq -1) + (hw5b eq -1)
let h_forced_width_ps = (hw5b - hw5a)*1e12

* --- charge: copy 3 (fine, co held) and copy 4 (fine, carry) over cycles 11-18; copy 1 over 1-3
let qa = t0 + 10*T - T/4
let qb = t0 + 18*T - T/4
let q3 = 1
let q4 = 1
meas tran q3 INTEG i(VD3) FROM=$&qa TO=$&qb
meas tran q4 INTEG i(VD4) FROM=$&qa TO=$&qb
let nfail = nfail + (q3 eq 1) + (q4 eq 1)
let q_fine_fc_cycle = -q3/8*1e15
let q_fine_co_fc_cycle = -q4/8*1e15
let qc = t0 - T/4
let qd = t0 + 3*T - T/4
let q1c = 1
meas tran q1c INTEG i(VD1) FROM=$&qc TO=$&qd
let nfail = nfail + (q1c eq 1)
let q_coarse_fc_cycle = -q1c/3*1e15
* charge into copy 3's pins on their rises (cycles 11-18), from T/4 before to 0.5 ns after each: / VLOW
let cs = 0
let cr = 0
let cl = 0
let j = 10
while j < 18
  let tl = t0 + j*T
  let ta = tl - T/4
  let tb = tl + 0.5e-9
  let ts = tl + 1.2e-9 - L1c + j*60e-12
  let x = -1
  meas tran x INTEG i(VPL3) FROM=$&ta TO=$&tb
  let nfail = nfail + (x eq -1)
  let cl = cl + x
  let tra = tl + 1.2e-9 - 0.5e-9
  let trb = tl + 1.2e-9 + 0.5e-9
  let x = -1
  meas tran x INTEG i(VPR3) FROM=$&tra TO=$&trb
  let nfail = nfail + (x eq -1)
  let cr = cr + x
  let x = -1
  let tsa = ts - 0.5e-9
  let tsb = ts + 0.5e-9
  meas tran x INTEG i(VPS3) FROM=$&tsa TO=$&tsb
  let nfail = nfail + (x eq -1)
  let cs = cs + x
  let j = j + 1
end
let cin_s_ff = cs/8/vl*1e15
let cin_r_ff = cr/8/vl*1e15
let cin_launch_ff = cl/8/vl*1e15

* --- self-test of the measures on the bench's own sources
let ts1 = -1
let tr1 = -1
meas tran ts1 WHEN v(s1)=$&vl2 RISE=1 TD=$&trun0
meas tran tr1 WHEN v(r1)=$&vl2 RISE=1 TD=$&trun0
let nfail = nfail + (ts1 eq -1) + (tr1 eq -1)
let s_lead_ps = (ts1 - tr1)*1e12
let nself = (cnt[0] ne nl) + (abs(h_forced_width_ps - 300) gt 15) + (abs(s_lead_ps + 1000) gt 10)

* --- the count in fine units
let dmain_x1 = 4*cnt[4] + pr[0]
let dmain_x1_want = nl + 3*cnt[1]
let dmain_x2 = 4*cnt[10] + pr[1]
let dmain_x4 = 4*cnt[13] + pr[2]
let dmain_errors = abs(dmain_x1 - dmain_x1_want) + abs(dmain_x2 - nl - 3*cnt[11]) + abs(dmain_x4 - nl - 3*cnt[14])
let handover_cycle = kh
let slices_1_3_cycles = cnt[1]
let slices_mismatch = (cnt[2] ne cnt[1]) + (cnt[3] ne cnt[1])
let ckm_4x_rises = cnt[26]
let ckm_fine_rises = cnt[27]
let ckm_runts = abs(cnt[5] - cnt[6]) + abs(cnt[19] - cnt[21]) + abs(cnt[24] - cnt[25]) + abs(cnt[30] - cnt[31])
let want_fine = floor((nl - kh)/4)

* --- checks (functional; delays and charges are printed, judged by the reader at their corner)
let nchk = nchk + (handover_cycle ne slices_1_3_cycles) + slices_mismatch + (cnt[9] ne 1)
let nchk = nchk + (ckm_4x_rises ne kh) + (ckm_fine_rises ne want_fine) + ckm_runts
let nchk = nchk + (cnt[7] ne kh) + (cnt[8] ne kh) + (sg_rg_max_after_mv gt 0.1*vl*1e3) + (sg_rg_max_c_low_mv gt 0.1*vl*1e3)
let nchk = nchk + (dmain_errors ne 0) + (cnt[11] ne 0) + (cnt[12] ne 0) + (cnt[14] ne 0)
let nchk = nchk + (cnt[16] ne 0) + (cnt[17] ne 0) + (cnt[18] ne 1) + (cnt[20] ne 1) + (cnt[22] ne 1) + (cnt[23] ne 1)
let nchk = nchk + (cnt[28] ne 1) + (cnt[29] ne 1) + (cnt[30] ne 1)
let nchk = nchk + (nen5 ne 4) + (cnt[15] ne 6) + (ckm_dip_min_mv lt 0.8*vl*1e3) + (ckm_min_after_handover_mv lt 0.8*vl*1e3)
let nchk = nchk + (h_min_latch_ps eq -1) + (h_min_latch_ps ge h_width_ps)
let nchk = nchk + en_truth_wrong + (en_held_after_run ne 0) + (en_after_pre2 ne 1) + (en_after_sd_falls ne 0)

let x = enl[0]
echo "en_after_pre_rng1_sd0 = $&x"
let x = enl[1]
echo "en_after_pre_rng1_sd1 = $&x"
let x = enl[2]
echo "en_after_pre_rng0_sd0 = $&x"
let x = enl[3]
echo "en_after_pre_rng0_sd1 = $&x"
echo "en_truth_wrong = $&en_truth_wrong"
echo "en_after_sd_falls = $&en_after_sd_falls"
echo "handover_cycle = $&handover_cycle"
echo "slices_1_3_cycles = $&slices_1_3_cycles"
echo "slices_mismatch = $&slices_mismatch"
let x = cnt[9]
echo "h_pulses = $&x"
echo "h_width_ps = $&h_width_ps"
echo "h_after_launch_fall_ps = $&h_after_launch_fall_ps"
echo "t_h_to_en_ps = $&t_h_to_en_ps"
echo "t_h_to_clr_ps = $&t_h_to_clr_ps"
echo "ckm_4x_rises = $&ckm_4x_rises"
echo "ckm_fine_rises = $&ckm_fine_rises"
echo "ckm_fine_rises_want = $&want_fine"
echo "ckm_runts = $&ckm_runts"
echo "t_launch_to_ckm_ps = $&t_launch_to_ckm_ps"
echo "t_co_to_ckm_ps = $&t_co_to_ckm_ps"
echo "ckm_min_after_handover_mv = $&ckm_min_after_handover_mv"
let x = cnt[7]
echo "sg_rises = $&x"
let x = cnt[8]
echo "rg_rises = $&x"
echo "sg_rg_max_after_mv = $&sg_rg_max_after_mv"
echo "sg_rg_max_c_low_mv = $&sg_rg_max_c_low_mv"
echo "dmain_x1 = $&dmain_x1"
echo "dmain_x1_want = $&dmain_x1_want"
echo "dmain_x2 = $&dmain_x2"
echo "dmain_x4 = $&dmain_x4"
echo "dmain_want_c_low = $&nl"
echo "dmain_errors = $&dmain_errors"
echo "h_forced_width_ps = $&h_forced_width_ps"
echo "h_min_latch_ps = $&h_min_latch_ps"
echo "ckm_dip_min_mv = $&ckm_dip_min_mv"
let x = cnt[16]
echo "ckm_rises_e1 = $&x"
let x = cnt[17]
echo "ckm_rises_e1_up = $&x"
let x = cnt[18]
echo "ckm_rises_e2 = $&x"
let x = cnt[20]
echo "ckm_rises_e2_up = $&x"
let x = cnt[22]
echo "ckm_rises_e3 = $&x"
let x = cnt[23]
echo "ckm_rises_e3_up = $&x"
let x = cnt[28]
echo "ckm_rises_e4 = $&x"
let x = cnt[29]
echo "ckm_rises_e4_up = $&x"
echo "en_after_h_forced = $&nen5"
let x = cnt[15]
echo "ckm_rises_x5_4x = $&x"
echo "en_held_after_run = $&en_held_after_run"
echo "en_after_pre2 = $&en_after_pre2"
echo "t_pre_to_en_ps = $&t_pre_to_en_ps"
echo "q_fine_fc_cycle = $&q_fine_fc_cycle"
echo "q_fine_co_fc_cycle = $&q_fine_co_fc_cycle"
echo "cin_s_ff = $&cin_s_ff"
echo "cin_r_ff = $&cin_r_ff"
echo "cin_launch_ff = $&cin_launch_ff"
echo "q_coarse_fc_cycle = $&q_coarse_fc_cycle"
echo "s_lead_cycle1_ps = $&s_lead_ps"
echo "self_test_wrong = $&nself"
echo "checks_failed = $&nchk"
echo "meas_failed = $&nfail"
.endc
.end
