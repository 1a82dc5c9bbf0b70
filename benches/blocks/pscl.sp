cedar_pscl block bench: counts and reads after 0-7 cycles, clears from every state, charge a loop cycle at 3 and 20 ns
* Three copies of one test bench (subcircuit pscl_tb) side by side, each with its own supplies: the
* loop's fastest cycle (T = 3 ns, launch high and low 1.5 ns each, as at fast and about as at tt), the
* slow corner's fastest (T = 7 ns: an edge period of at most 3.5 ns there, architecture's budgets) and
* the loop's slowest (T = 20 ns, as at slow). 3 ns at slow is beyond the loop there (its launch
* edges alone take about 1 ns), so reads_wrong_t3 at slow is printed but is no operating point. In each, ck is a real launch edge: an ideal pulse gated by a window (bench NAND on VLOW) drives a
* copy of the edge generator's output stack (pull-up: a 4 um header and two LVT 1.0/0.35 PMOS in
* series; pull-down: two LVT 0.64 NMOS in series) into the launch node's other loads: the edge
* generator's own launchn inverter and five cedar_lshi (slice 0 and the reference enabled, slices 1-3
* held), each into a slice input (1.5 fF). clr and rd come from VDD-level steps through cedar_lsdn, as
* the level above makes them (PRE through the prescaler's own down-shifter; rd is the comparators' clear
* rst_l, a VLOW level). co, q0 and q1 each drive a cedar_lsup (own VLOW and VDD sources), co's into a
* kit flop's clock (the logic's DMAIN_hi counter) and 3 fF, q0's and q1's into 3 fF.
* Time is cut in slots of one cycle T; slot k runs from t0 + kT - T/4 to t0 + (k+1)T - T/4, and a
* slot with the window open carries one launch rise (at t0 + kT) and fall. rd is high in every slot
* without a launch pulse (read), low in every slot with one.
*   before slot 0: clr high (power-up state cleared); slot 0: read (n = 0)
*   slots 1-14: one cycle, then a read, seven times (reads after n = 1..7 cycles: n mod 4)
*   slots 15-22: eight cycles back to back, rd low (charge a cycle, co edges, ck to co delay, q held
*                low); slot 23: read (15 cycles: 3)
*   slot 24: clr from state 3; 25: read; 26: a cycle; 27: clr from state 1; 28: read; 29-30: two
*   cycles; 31: clr from state 2; 32: read; 33-34: two cycles, with clr pulsed while launch is high in
*   slot 34 (state 2, released while launch is still high); 35: read. Every read after a clear is 0.
* Printed for each rate (suffix _t3, _t7, _t20 for 3, 7 and 20 ns): the reads and how many are
* wrong, co's rising edges in the 0-7 cycle steps (one) and in the eight cycles (two), the charge and energy a loop cycle from the prescaler's own
* VLOW (slots 15-22, eight cycles, so co's one rise in four cycles is averaged) with co's, q0's and
* q1's up-shifter inputs as its loads, the charge into ck from its driver a cycle (taken over each rise,
* from T/4 before to T/4 after), ck's 10-90 % rise, the delay from ck rising to co rising (at the wrap
* in slot 15), the highest q0 or q1 while rd is low, and how many measures failed.
* Models, corner, {vdd} {vhigh} {vlow} and the cells come from signoff.

* bench logic on the bench's own VLOW (sizes of the edge generator bench)
.subckt pb_inv a y vs vss
XP y a vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt pb_nand a b y vs vss
XPA y a vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vs vs sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB m b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* one test bench at cycle T; ports: launch driver output ckd, prescaler input ck (a 0 V source between
* them at the top measures ck's charge), the prescaler's outputs and its VLOW (vps)
.subckt pscl_tb ckd ck q0 q1 co vps params: T=3n
.param t0 = {3n + T}
.param tq = {T/4}
.param te = 100p
* the launch pulse (ideal, 100 ps edges) and its window: open in slots 1, 3, 5, 7, 9, 11, 13, 15-22,
* 26, 29-30 and 33-34
VB vb 0 {vlow}
VCKP ckp 0 PULSE(0 {vlow} {t0 - te/2} {te} {te} {T/2 - te} {T})
VWIN win 0 PWL(0 0
+ {t0 + 1*T - tq} 0 {t0 + 1*T - tq + te} {vlow} {t0 + 2*T - tq} {vlow} {t0 + 2*T - tq + te} 0
+ {t0 + 3*T - tq} 0 {t0 + 3*T - tq + te} {vlow} {t0 + 4*T - tq} {vlow} {t0 + 4*T - tq + te} 0
+ {t0 + 5*T - tq} 0 {t0 + 5*T - tq + te} {vlow} {t0 + 6*T - tq} {vlow} {t0 + 6*T - tq + te} 0
+ {t0 + 7*T - tq} 0 {t0 + 7*T - tq + te} {vlow} {t0 + 8*T - tq} {vlow} {t0 + 8*T - tq + te} 0
+ {t0 + 9*T - tq} 0 {t0 + 9*T - tq + te} {vlow} {t0 + 10*T - tq} {vlow} {t0 + 10*T - tq + te} 0
+ {t0 + 11*T - tq} 0 {t0 + 11*T - tq + te} {vlow} {t0 + 12*T - tq} {vlow} {t0 + 12*T - tq + te} 0
+ {t0 + 13*T - tq} 0 {t0 + 13*T - tq + te} {vlow} {t0 + 14*T - tq} {vlow} {t0 + 14*T - tq + te} 0
+ {t0 + 15*T - tq} 0 {t0 + 15*T - tq + te} {vlow} {t0 + 23*T - tq} {vlow} {t0 + 23*T - tq + te} 0
+ {t0 + 26*T - tq} 0 {t0 + 26*T - tq + te} {vlow} {t0 + 27*T - tq} {vlow} {t0 + 27*T - tq + te} 0
+ {t0 + 29*T - tq} 0 {t0 + 29*T - tq + te} {vlow} {t0 + 31*T - tq} {vlow} {t0 + 31*T - tq + te} 0
+ {t0 + 33*T - tq} 0 {t0 + 33*T - tq + te} {vlow} {t0 + 35*T - tq} {vlow} {t0 + 35*T - tq + te} 0)
* PRE (VDD level): high before slot 0, in slots 24, 27 and 31 (from T/20 to T/2 into the slot) and
* inside launch's high phase in slot 34 (T/8 to 3T/8 after its rise)
VPRE pre 0 PWL(0 {vdd} {t0 - tq - te} {vdd} {t0 - tq} 0
+ {t0 + 24*T - tq + T/20} 0 {t0 + 24*T - tq + T/20 + te} {vdd} {t0 + 24*T + tq} {vdd} {t0 + 24*T + tq + te} 0
+ {t0 + 27*T - tq + T/20} 0 {t0 + 27*T - tq + T/20 + te} {vdd} {t0 + 27*T + tq} {vdd} {t0 + 27*T + tq + te} 0
+ {t0 + 31*T - tq + T/20} 0 {t0 + 31*T - tq + T/20 + te} {vdd} {t0 + 31*T + tq} {vdd} {t0 + 31*T + tq + te} 0
+ {t0 + 34*T + T/8} 0 {t0 + 34*T + T/8 + te} {vdd} {t0 + 34*T + 3*T/8} {vdd} {t0 + 34*T + 3*T/8 + te} 0)
* RSTC-like read enable (VDD level): low exactly while the window is open
BRD rdv 0 V = {vdd} * (1 - v(win) / {vlow})
XLC pre clr vb 0 cedar_lsdn
XLR rdv rd vb 0 cedar_lsdn
* the launch driver: NAND(pulse, window), then the edge generator's output stack
XG ckp win ckn vb 0 pb_nand
XPT vp 0 vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS xp ckn vp vb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR ckd ckn xp vb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS ckd ckn yn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNR yn ckn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* launch's other loads: the edge generator's launchn inverter and five launch shifters
XPK ckdn ckd vb vb sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK ckdn ckd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VHI vhi 0 {vhigh}
XL0 ckd vb o0 vb vhi 0 cedar_lshi
XLR ckd vb o1 vb vhi 0 cedar_lshi
XL1 ckd 0 o2 vb vhi 0 cedar_lshi
XL2 ckd 0 o3 vb vhi 0 cedar_lshi
XL3 ckd 0 o4 vb vhi 0 cedar_lshi
C0 o0 0 1.5f
C1 o1 0 1.5f
C2 o2 0 1.5f
C3 o3 0 1.5f
C4 o4 0 1.5f
* the device under test
XDUT ck clr rd q0 q1 co vps 0 cedar_pscl
* its loads: three up-shifters on their own supplies
VLU vlu 0 {vlow}
VDU vdu 0 {vdd}
XUC co ckm vlu vdu 0 cedar_lsup
XUA q0 u0 vlu vdu 0 cedar_lsup
XUB q1 u1 vlu vdu 0 cedar_lsup
XFF ckm 0 0 0 vdu vdu qff sky130_fd_sc_hd__dfxtp_1
CM ckm 0 3f
CA u0 0 3f
CB u1 0 3f
.ends

VPS3 vps3 0 {vlow}
VCK3 ckd3 ck3 0
X3 ckd3 ck3 q03 q13 co3 vps3 pscl_tb T=3n
VPS7 vps7 0 {vlow}
VCK7 ckd7 ck7 0
X7 ckd7 ck7 q07 q17 co7 vps7 pscl_tb T=7n
VPS20 vps20 0 {vlow}
VCK20 ckd20 ck20 0
X20 ckd20 ck20 q020 q120 co20 vps20 pscl_tb T=20n

.control
set num_threads=1
save ck3 co3 q03 q13 ck7 co7 q07 q17 ck20 co20 q020 q120 i(VPS3) i(VCK3) i(VPS7) i(VCK7) i(VPS20) i(VCK20) v(vps3)
tran 20p 745n
let vl = v(vps3)[0]
let vl2 = vl/2
let nfail = 0
let nwrong = 0
let ninvalid = 0
foreach n 3 7 20
  let nwr = 0
  let T = $n * 1e-9
  let t0 = 3e-9 + T
  let tq = T/4
  * the reads: slot, then the count it must read
  let rslot = vector(13)
  let rslot[0] = 0
  let rslot[1] = 2
  let rslot[2] = 4
  let rslot[3] = 6
  let rslot[4] = 8
  let rslot[5] = 10
  let rslot[6] = 12
  let rslot[7] = 14
  let rslot[8] = 23
  let rslot[9] = 25
  let rslot[10] = 28
  let rslot[11] = 32
  let rslot[12] = 35
  let rwant = vector(13)
  let rwant[0] = 0
  let rwant[1] = 1
  let rwant[2] = 2
  let rwant[3] = 3
  let rwant[4] = 0
  let rwant[5] = 1
  let rwant[6] = 2
  let rwant[7] = 3
  let rwant[8] = 3
  let rwant[9] = 0
  let rwant[10] = 0
  let rwant[11] = 0
  let rwant[12] = 0
  let rgot = vector(13)
  let i = 0
  while i < 13
    * sampled 0.8 T into the read slot (rd high from its start)
    let ts = t0 + rslot[i]*T - tq + 0.8*T
    let va = -1
    let vb = -1
    meas tran va FIND v(q0$n) AT=$&ts
    meas tran vb FIND v(q1$n) AT=$&ts
    let nfail = nfail + (va eq -1) + (vb eq -1)
    let ninvalid = ninvalid + ((va gt 0.1*vl) and (va lt 0.9*vl)) + ((vb gt 0.1*vl) and (vb lt 0.9*vl))
    let rgot[i] = 2*(vb gt vl2) + (va gt vl2)
    let nwr = nwr + (rgot[i] ne rwant[i])
    let i = i + 1
  end
  let r = rgot[0]
  echo "read_after_0_cycles_t$n = $&r"
  let r = rgot[1]
  echo "read_after_1_cycles_t$n = $&r"
  let r = rgot[2]
  echo "read_after_2_cycles_t$n = $&r"
  let r = rgot[3]
  echo "read_after_3_cycles_t$n = $&r"
  let r = rgot[4]
  echo "read_after_4_cycles_t$n = $&r"
  let r = rgot[5]
  echo "read_after_5_cycles_t$n = $&r"
  let r = rgot[6]
  echo "read_after_6_cycles_t$n = $&r"
  let r = rgot[7]
  echo "read_after_7_cycles_t$n = $&r"
  let r = rgot[8]
  echo "read_after_15_cycles_t$n = $&r"
  let r = rgot[9]
  echo "read_after_clr_from_3_t$n = $&r"
  let r = rgot[10]
  echo "read_after_clr_from_1_t$n = $&r"
  let r = rgot[11]
  echo "read_after_clr_from_2_t$n = $&r"
  let r = rgot[12]
  echo "read_after_clr_launch_high_t$n = $&r"
  let nwrong = nwrong + nwr
  echo "reads_wrong_t$n = $&nwr"
  * co's rising edges in the steps (slots 0-14) and in the eight cycles (slots 15-22), up to four each
  let wa = t0 - tq
  let wb = t0 + 15*T - tq
  let wc = t0 + 23*T - tq
  let ncs = 0
  let ncr = 0
  foreach k 1 2 3 4
    let tc = -1
    meas tran tc WHEN v(co$n)=$&vl2 RISE=$k TD=$&wa
    let ncs = ncs + (tc gt wa) * (tc lt wb)
    let tc = -1
    meas tran tc WHEN v(co$n)=$&vl2 RISE=$k TD=$&wb
    let ncr = ncr + (tc gt wb) * (tc lt wc)
  end
  echo "co_rises_7_cycles_t$n = $&ncs"
  echo "co_rises_8_cycles_t$n = $&ncr"
  * charge a loop cycle from the prescaler's VLOW over the eight cycles
  let qp = 1
  meas tran qp INTEG i(VPS$n) FROM=$&wb TO=$&wc
  let nfail = nfail + (qp eq 1)
  let qc = -qp/8*1e15
  let ec = qc*vl
  echo "q_cycle_fc_t$n = $&qc"
  echo "e_cycle_fj_t$n = $&ec"
  * charge into ck from its driver on each of the eight rises (from T/4 before to T/4 after)
  let qk = 0
  let j = 15
  while j < 23
    let ta = t0 + j*T - tq
    let tb = t0 + j*T + tq
    let qr = -1
    meas tran qr INTEG i(VCK$n) FROM=$&ta TO=$&tb
    let nfail = nfail + (qr eq -1)
    let qk = qk + qr
    let j = j + 1
  end
  let qk = qk/8*1e15
  echo "q_ck_cycle_fc_t$n = $&qk"
  * ck's 10-90 % rise at slot 15, and ck rising to co rising there (the wrap from 3 to 0)
  let v10 = 0.1*vl
  let v90 = 0.9*vl
  let t10 = -1
  let t90 = -1
  let tck = -1
  let tco = -1
  meas tran t10 WHEN v(ck$n)=$&v10 RISE=1 TD=$&wb
  meas tran t90 WHEN v(ck$n)=$&v90 RISE=1 TD=$&wb
  meas tran tck WHEN v(ck$n)=$&vl2 RISE=1 TD=$&wb
  meas tran tco WHEN v(co$n)=$&vl2 RISE=1 TD=$&wb
  let nfail = nfail + (t10 eq -1) + (t90 eq -1) + (tck eq -1) + (tco eq -1)
  let trise = (t90 - t10)*1e12
  let tdco = (tco - tck)*1e12
  echo "ck_rise_ps_t$n = $&trise"
  echo "t_ck_to_co_ps_t$n = $&tdco"
  * q0 and q1 while rd is low: from T/4 after each window's first launch rise (rd has fallen through
  * its down-shifter and the gates by then, even at slow with 3 ns cycles) to the window's end
  let qmax = 0
  let j = 1
  while j < 35
    let isw = (j eq 1) + (j eq 3) + (j eq 5) + (j eq 7) + (j eq 9) + (j eq 11) + (j eq 13) + (j eq 15) + (j eq 26) + (j eq 29) + (j eq 33)
    if isw > 0
      let ta = t0 + j*T + tq
      let lst = j
      if j eq 15
        let lst = 22
      end
      if j eq 29
        let lst = 30
      end
      if j eq 33
        let lst = 34
      end
      let tb = t0 + (lst+1)*T - tq
      let m0 = -1
      let m1 = -1
      meas tran m0 MAX v(q0$n) FROM=$&ta TO=$&tb
      meas tran m1 MAX v(q1$n) FROM=$&ta TO=$&tb
      let nfail = nfail + (m0 eq -1) + (m1 eq -1)
      if m0 > qmax
        let qmax = m0
      end
      if m1 > qmax
        let qmax = m1
      end
    end
    let j = j + 1
  end
  let qmax = qmax*1e3
  echo "q_max_rd_low_mv_t$n = $&qmax"
end
echo "reads_wrong = $&nwrong"
echo "reads_invalid_level = $&ninvalid"
echo "meas_failed = $&nfail"
.endc
.end
