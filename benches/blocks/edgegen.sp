cedar_edgegen block bench: the loop's edge period, s/r-to-launch delays, charge per edge, the FIN stop and the en stop
* The fine range's loop, closed: cedar_edgegen drives launch into its real load, five cedar_lshi (slice 0
* and the reference enabled, slices 1-3 held by en low) and the CKM cedar_lsup (into a kit flop's clock
* and 3 fF of wire). The two enabled shifters drive a slice each (cedar_chain on VLOW), sharpened as in
* cedar_core (cedar_core_inv, then cedar_core_drv into a 10 fF MIM as its wire): those are s
* and r, real edges. en comes through two VLOW inverters; fin is a comparator-like pulse on a rising s inside a window
* (60-68 ns, about two loop periods at slow), so it arrives while launch is high, as FIN does.
* Power-up (review of the drawn core, RV21): the operating point holds launch high (.ic), as a
* power-up may leave it, with en low; launch_powerup_v is launch at 1 ns, before en rises, and must be
* low (EN low clears the launch node).
* Run: en rises at 1 ns; cycles 2-5 give the period and the charge per edge; FIN at about 60 ns must
* let one more falling launch out and no rising one; en low (80-82 ns) clears the latched FIN and the
* loop runs again; from 110 ns en falls on the next CKM rise (the counter flop's q, D high from 110 ns), as
* the converter's EN drops from its overflow flag, which CKM clocks (q gated by a 110 ns step, as q has no
* reset): no launch rises after it; launch ends low.
* (A fixed 110 ns fall landed on whatever phase the loop had: once the period changed, it fell during a
* launch rise already under way, which completes by design.)
* Every supply has its own source: VEG feeds the edge generator alone (its charge per edge includes
* driving launch; a 0 V source in launch gives the launch node's share on its own, taken over each
* rise from a quarter period before to a quarter after, and spread over both edges).
* Models, corner, {vdd} {vhigh} {vlow} and the cells come from signoff.
.include ../../build/layout/cedar_core_lvs.spice

VEG veg 0 {vlow}
VLL vll 0 {vlow}
VHI vhi 0 {vhigh}
VLC vlc 0 {vlow}
VLB vlb 0 {vlow}
VDD vdd 0 {vdd}
VDF vdf 0 {vdd}
VEN en_s 0 PWL(0 0 1n 0 1.15n {vlow} 80n {vlow} 80.15n 0 82n 0 82.15n {vlow})
VKL kill_d 0 PWL(0 0 110n 0 110.15n {vdd})
VKV killv 0 PWL(0 0 110n 0 110.15n {vlow})
VWN win_s 0 PWL(0 0 60n 0 60.1n {vlow} 68n {vlow} 68.1n 0)

* bench logic of kit devices on its own VLOW (VLB)
.subckt eg_binv a y vs vss
XP y a vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt eg_bnand a b y vs vss
XPA y a vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB m b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
.subckt eg_bnor a b y vs vss
XPA m a vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b m vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt eg_bnand3 a b c y vs vss
XPA y a vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC m2 c vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
XE1 en_s en1 vlb 0 eg_binv
* the flop's q is not defined before CKM has clocked it: it acts only from 110 ns (killv)
XK1 ckq killv kb vlb 0 eg_bnand
XK2 kb k vlb 0 eg_binv
XE2 en1 k en vlb 0 eg_bnor
XW1 win_s w1 vlb 0 eg_binv
XW2 w1 win vlb 0 eg_binv
* fin pulses on a rising s0s inside the window only (s0s AND win AND s0s delayed and inverted), as the
* finish comparator fires on a rising slice-0 edge: a window opening while s0s is already high, with
* launch low, must not fire it (a plain s0s AND win did once the period had changed)
XD1 s0s d1 vlb 0 eg_binv
XD2 d1 d2 vlb 0 eg_binv
XD3 d2 d3 vlb 0 eg_binv
XD4 d3 d4 vlb 0 eg_binv
XD5 d4 s0d vlb 0 eg_binv
XF1 s0s win s0d finb vlb 0 eg_bnand3
XF2 finb fin vlb 0 eg_binv

XDUT s0s rs en fin launch_eg veg 0 cedar_edgegen
.ic v(launch_eg)={vlow}
VAL launch_eg launch 0
* five launch shifters, fine range: slice 0 and the reference enabled, slices 1-3 held
XL0 launch vll in0 vll vhi 0 cedar_lshi
XLR launch vll inr vll vhi 0 cedar_lshi
XL1 launch 0 in1 vll vhi 0 cedar_lshi
XL2 launch 0 in2 vll vhi 0 cedar_lshi
XL3 launch 0 in3 vll vhi 0 cedar_lshi
XS0 in0 s0 vlc 0 cedar_chain
XSR inr r vlc 0 cedar_chain
XS1 in1 s1 vlc 0 cedar_chain
XS2 in2 s2 vlc 0 cedar_chain
XS3 in3 s3 vlc 0 cedar_chain
XA0 s0 s0i vlc 0 cedar_core_inv
XB0 s0i s0s vlc 0 cedar_core_drv
XAR r ri vlc 0 cedar_core_inv
XBR ri rs vlc 0 cedar_core_drv
XWS s0s 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XWR rs 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
* CKM: the up-shifter on launch, into a counter flop's clock
XUM launch ckm vll vdd 0 cedar_lsup
XFF ckm kill_d 0 0 vdf vdf ckq sky130_fd_sc_hd__dfxtp_1
CW ckm 0 3f

.control
set num_threads=1
save launch s0s rs fin en v(veg) v(vdd) i(VEG) i(VAL) i(VHI) i(VLL) i(VDD) xdut.finl
tran 5p 125n
let vl2 = v(veg)[0]/2
* a failed measure keeps an old value: start each at -1 and count those left there
let ta = -1
let tb = -1
let qeg = 1
let qal1 = -1
let qal2 = -1
let qal3 = -1
let tr3 = -1
let tr4 = -1
let qhi = 1
let qll = 1
let qdd = 1
let tsr = -1
let trr = -1
let tlr = -1
let tsf = -1
let trf = -1
let tlf = -1
let tfin = -1
let tf1 = -1
let tf2 = -1
let tr1 = -1
let tlastr = -1
let tenf = -1
let tlastf = -1
let vend = -1
let vfinl = -1
let vpu = -1
meas tran ta WHEN v(launch)=$&vl2 RISE=2
meas tran tb WHEN v(launch)=$&vl2 RISE=5
meas tran qeg INTEG i(VEG) FROM=$&ta TO=$&tb
meas tran qhi INTEG i(VHI) FROM=$&ta TO=$&tb
meas tran qll INTEG i(VLL) FROM=$&ta TO=$&tb
meas tran qdd INTEG i(VDD) FROM=$&ta TO=$&tb
* charge into launch on its rises 2, 3 and 4: each from a quarter period before to a quarter after
let tq = (tb-ta)/12
let tq1 = ta - tq
let tq2 = ta + tq
meas tran qal1 INTEG i(VAL) FROM=$&tq1 TO=$&tq2
meas tran tr3 WHEN v(launch)=$&vl2 RISE=3
meas tran tr4 WHEN v(launch)=$&vl2 RISE=4
let tq1 = tr3 - tq
let tq2 = tr3 + tq
meas tran qal2 INTEG i(VAL) FROM=$&tq1 TO=$&tq2
let tq1 = tr4 - tq
let tq2 = tr4 + tq
meas tran qal3 INTEG i(VAL) FROM=$&tq1 TO=$&tq2
let qal = qal1 + qal2 + qal3
* delays after launch rise 2: s and r fall, launch rises; s and r rise, launch falls
let td = ta + 0.1e-9
meas tran tsf WHEN v(s0s)=$&vl2 FALL=1 TD=$&td
meas tran trf WHEN v(rs)=$&vl2 FALL=1 TD=$&td
meas tran tlr WHEN v(launch)=$&vl2 RISE=1 TD=$&td
meas tran tsr WHEN v(s0s)=$&vl2 RISE=1 TD=$&td
meas tran trr WHEN v(rs)=$&vl2 RISE=1 TD=$&td
meas tran tlf WHEN v(launch)=$&vl2 FALL=1 TD=$&td
* the FIN stop: the first fin, then the launch edges after it (the next rise is the restart at 82 ns)
meas tran tfin WHEN v(fin)=$&vl2 RISE=1
meas tran tf1 WHEN v(launch)=$&vl2 FALL=1 TD=$&tfin
meas tran tf2 WHEN v(launch)=$&vl2 FALL=2 TD=$&tfin
meas tran tr1 WHEN v(launch)=$&vl2 RISE=1 TD=$&tfin
meas tran vfinl FIND v(xdut.finl) AT=81.5n
meas tran vpu FIND v(launch) AT=1n
meas tran tlastr WHEN v(launch)=$&vl2 RISE=LAST
meas tran tenf WHEN v(en)=$&vl2 FALL=LAST
meas tran tlastf WHEN v(launch)=$&vl2 FALL=LAST
meas tran vend FIND v(launch) AT=124n
let nfail = (ta eq -1) + (tb eq -1) + (qeg eq 1) + (qal1 eq -1) + (qal2 eq -1) + (qal3 eq -1) + (tr3 eq -1) + (tr4 eq -1) + (qhi eq 1) + (qll eq 1) + (qdd eq 1)
let nfail = nfail + (tsf eq -1) + (trf eq -1) + (tlr eq -1) + (tsr eq -1) + (trr eq -1) + (tlf eq -1)
let nfail = nfail + (tfin eq -1) + (tf1 eq -1) + (tf2 eq -1) + (tr1 eq -1) + (vfinl eq -1) + (tlastr eq -1) + (tenf eq -1) + (tlastf eq -1) + (vend eq -1) + (vpu eq -1)
* the C-element waits for the later of s and r
let tsl = tsf
if trf > tsf
  let tsl = trf
end
let tsh = tsr
if trr > tsr
  let tsh = trr
end
let edge_period_ns = (tb-ta)/6*1e9
let launch_rise_ps = (tlr-tsl)*1e12
let launch_fall_ps = (tlf-tsh)*1e12
let q_vlow_edge_fc = -qeg/6*1e15
let q_launch_edge_fc = qal/6*1e15
let q_vlow_own_edge_fc = q_vlow_edge_fc - q_launch_edge_fc
let q_lshi_vhigh_edge_fc = -qhi/6*1e15
let q_lshi_vlow_edge_fc = -qll/6*1e15
let e_ckm_cycle_fj = -qdd/3*v(vdd)[0]*1e15
* FIN: falls and rises of launch between the first fin and en low at 80 ns
let falls_after_fin = (tf1 lt 80e-9) + (tf2 lt 80e-9)
let rises_after_fin = tr1 lt 80e-9
let fin_cleared = vfinl lt vl2
let runs_after_clear = (tr1 gt 82e-9) * (tr1 lt 110e-9)
let rises_after_en_low = tlastr gt tenf
let en_low_after_110 = tenf gt 110e-9
let ends_on_fall = tlastf gt tlastr
let launch_end_v = vend
let launch_powerup_v = vpu
echo "edge_period_ns = $&edge_period_ns"
echo "launch_rise_ps = $&launch_rise_ps"
echo "launch_fall_ps = $&launch_fall_ps"
echo "q_vlow_edge_fc = $&q_vlow_edge_fc"
echo "q_launch_edge_fc = $&q_launch_edge_fc"
echo "q_vlow_own_edge_fc = $&q_vlow_own_edge_fc"
echo "q_lshi_vhigh_edge_fc = $&q_lshi_vhigh_edge_fc"
echo "q_lshi_vlow_edge_fc = $&q_lshi_vlow_edge_fc"
echo "e_ckm_cycle_fj = $&e_ckm_cycle_fj"
echo "falls_after_fin = $&falls_after_fin"
echo "rises_after_fin = $&rises_after_fin"
echo "fin_cleared = $&fin_cleared"
echo "runs_after_clear = $&runs_after_clear"
echo "rises_after_en_low = $&rises_after_en_low"
echo "en_low_after_110 = $&en_low_after_110"
echo "ends_on_fall = $&ends_on_fall"
echo "launch_end_v = $&launch_end_v"
echo "launch_powerup_v = $&launch_powerup_v"
echo "meas_failed = $&nfail"
.endc
.end
