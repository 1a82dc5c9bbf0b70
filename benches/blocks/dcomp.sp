cedar_dcomp block bench: decision, runts, resolution, clock-to-q, offset and charge of the rising comparator
* Real edges as in the core: two cedar_chain slices on VLOW (slice 0 and the reference), each
* launched by a 0-VHIGH edge (150 ps, 100 ohm) as cedar_lshi gives, each followed by the core's
* sharpener (cedar_core_inv, then cedar_core_drv) and 10 fF of wire. The DUT is the rising
* comparator (a = s0s, b = rs, q = ck1 into a cedar_lsup on VDD); the falling and finish comparators,
* cedar_fdly and cedar_edgegen load the nets as in spice/cedar_core.spice and spice/cedar_afe.spice.
* The DUT has its own VLOW source (vld) for its charge; zero-volt sources in its a and b pins
* give its input charge. One cycle a run: rst clears the latches, both chains rise, then fall.
* skew = t_launch(a) - t_launch(b): positive, b (reference) leads and q must give one full pulse.
* Figures (printed as name = number):
*   offset_ps            skew of the slices' outputs (slice 0 minus reference, VLOW/2) at the
*                        decision's flip point: the offset the converter sees, core loads included
*   offset_pins_ps       the same at the DUT's pins a and b
*   b_lead_Nfs_pulse     1 if q gave one full pulse (past 90 % of VLOW) with b leading by N fs from
*   a_lead_Nfs_pulse     the flip point, 0 if none; a_lead: a leading (no pulse is due)
*   b_lead_Nfs_runts     runts: a pulse past 10 % of VLOW but not 90 %, any further pulse in the
*   a_lead_Nfs_runts     cycle, q not back low at the end, and with a leading any pulse past 10 %
*   tie_runts            runts at 5 and 50 fs either side of the flip point
*   runts                all runts above
*   resolution_ps        smallest skew from the flip point (of 0.01 ... 10 ps) from which on, both
*                        ways, the decision is clean and right and q reaches 90 % within
*                        tcq90 + 150 ps of b's edge; -1 if none
*   tcq_ps, tcq90_ps     b at VLOW/2 to q at VLOW/2 (at 90 % of VLOW), skew 20 ps
*   release_ps           b falling at VLOW/2 to q below 10 % (both inputs low: the latch's release)
*   q_vlow_fc_per_edge   charge from the DUT's VLOW per input edge (one cycle with a pulse / 2)
*   cin_a_ff, cin_b_ff   charge into a and b on their rising edge / VLOW (skew 20 ps, b wins)
*   rst_clears           1 if rst high while q is high takes q below 10 % within 1 ns and q stays low
*   rst_clear_ps         rst at VLOW/2 to q below 10 % of VLOW
.include ../../build/layout/cedar_core_lvs.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1 skew=20p rston=30n rstw=2n

VDD vdd 0 {vdd}
VLO vlo_s 0 {vlow}
RLO vlo_s vlow 1
VLD vld 0 {vlow}
VA ina_s 0 PWL(0 0 {1n+skew} 0 {1.15n+skew} {vhigh} {6n+skew} {vhigh} {6.15n+skew} 0)
RA ina_s ina 100
VB inb_s 0 PWL(0 0 1n 0 1.15n {vhigh} 6n {vhigh} 6.15n 0)
RB inb_s inb 100
* rst: a clear before the cycle; rston moves a second pulse into the cycle for the rst test
VR rst_s 0 PWL(0 0 0.1n 0 0.25n {vlow} 0.5n {vlow} 0.65n 0 {rston} 0 {rston+0.15n} {vlow} {rston+rstw} {vlow} {rston+rstw+0.15n} 0)
RR rst_s rst 100
XCA ina s0 vlow 0 cedar_chain
XCB inb r vlow 0 cedar_chain
* sharpeners as in cedar_core
xs0a s0 s0i vlow 0 cedar_core_inv
xs0b s0i s0s vlow 0 cedar_core_drv
xsra r ri vlow 0 cedar_core_inv
xsrb ri rs vlow 0 cedar_core_drv
* wire on s0s and rs: 10 fF each here (the drawn core carries about 16.7 fF on each, extracted at tt)
xws s0s 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
xwr rs 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
* the DUT: rising comparator, through zero-volt sources that give its input charge
VMA s0s a 0
VMB rs b 0
XDUT a b rst q vld 0 cedar_dcomp
XUP q qh vlow vdd 0 cedar_lsup
* the rest of the core's load on the same nets
xdf s0i ri rst ck2 vlow 0 cedar_dcomp
xfd rs rd vlow 0 cedar_fdly
xdn s0s rd rst fin vlow 0 cedar_dcomp
xeg s0s rs 0 fin launch vlow 0 cedar_edgegen

.control
set num_threads=1
save a b q rst s0 r i(vld) i(vma) i(vmb) v(vlo_s)
* the 20 ps run: clock-to-q, charge and input capacitance
alterparam skew = 20e-12
reset
tran 5p 14n
let vl = v(vlo_s)[0]
set vl = "$&vl"
let vl2 = vl/2
set vl2 = "$&vl2"
let qmax = vecmax(v(q))
let tcq_ps = -1
let tcq90_ps = -1
let q_vlow_fc_per_edge = -1
let release_ps = -1
let rston = 5e-9
let rstw = 3e-9
let cin_a_ff = -1
let cin_b_ff = -1
if qmax > 0.9*$vl
  meas tran tb WHEN v(b)=$vl2 RISE=1
  meas tran tq WHEN v(q)=$vl2 RISE=1
  meas tran tq90 WHEN v(q)=0.9*$vl RISE=1
  let tcq_ps = (tq-tb)*1e12
  let tcq90_ps = (tq90-tb)*1e12
  meas tran tbf WHEN v(b)=$vl2 FALL=1
  meas tran qld INTEG i(vld) FROM=0.8n TO=14n
  let q_vlow_fc_per_edge = -qld/2*1e15
  let tmid = (tb + tbf)/2
  meas tran qa INTEG i(vma) FROM=0.8n TO=$&tmid
  meas tran qb INTEG i(vmb) FROM=0.8n TO=$&tmid
  let qend = v(q)[length(v(q))-1]
  if qend < 0.1*$vl
    meas tran tqf WHEN v(q)=0.1*$vl FALL=1
    let release_ps = (tqf - tbf)*1e12
  end
  let rston = tq90 + 0.3e-9
  let rstw = tbf + 1e-9 - rston
  let cin_a_ff = qa/$vl*1e15
  let cin_b_ff = qb/$vl*1e15
end
set tcq_ps = "$&tcq_ps"
set tcq90_ps = "$&tcq90_ps"
let tlim = tcq90_ps*1e-12 + 150e-12
set tlim = "$&tlim"
set q_vlow_fc_per_edge = "$&q_vlow_fc_per_edge"
set cin_a_ff = "$&cin_a_ff"
set cin_b_ff = "$&cin_b_ff"
set release_ps = "$&release_ps"
set rston = "$&rston"
set rstw = "$&rstw"

* rst: b leads by 20 ps, rst rises 0.3 ns after q reached 90 % and stays high until 1 ns after the
* inputs' fall; q must fall below 10 % within 1 ns and stay low
alterparam rston = $rston
alterparam rstw = $rstw
reset
tran 5p 14n
let qpre = vecmax(v(q))
set rst_clears = 0
set rst_clear_ps = -1
if qpre > 0.9*$vl
  meas tran trh WHEN v(rst)=$vl2 RISE=2
  meas tran tql WHEN v(q)=0.1*$vl FALL=1
  let tl0 = trh + 1e-9
  meas tran qlate MAX v(q) FROM=$&tl0 TO=14n
  let dt = (tql - trh)*1e12
  if dt < 1000
    if qlate < 0.1*$vl
      set rst_clears = 1
    end
  end
  set rst_clear_ps = "$&dt"
end
alterparam rston = 30e-9

* bisection of the flip point in injected skew (decision: q past VLOW/2 in the cycle)
set lo = -20e-12
set hi = 20e-12
let n = 0
set n = 0
while $n < 14
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam skew = $mid
  reset
  tran 5p 14n
  let qm = vecmax(v(q))
  if qm > $vl2
    set hi = $mid
  else
    set lo = $mid
  end
  let n = $n + 1
  set n = "$&n"
end
let flip = ($lo + $hi)/2
set flip = "$&flip"
alterparam skew = $flip
reset
tran 5p 14n
meas tran ta0 WHEN v(a)=$vl2 RISE=1
meas tran tb0 WHEN v(b)=$vl2 RISE=1
meas tran ts0 WHEN v(s0)=$vl2 RISE=1
meas tran tr0 WHEN v(r)=$vl2 RISE=1
let offset_pins_ps = (ta0-tb0)*1e12
set offset_pins_ps = "$&offset_pins_ps"
let offset_ps = (ts0-tr0)*1e12
set offset_ps = "$&offset_ps"

* one run a case: sgn = +1 b leads (one pulse due), -1 a leads (none due); dd in fs from the flip
set runts = 0
set tie_runts = 0
set resolution_ps = -1
set res_ok = 1
foreach dd 10000 5000 3000 2000 1000 300 100 30 10 -50 -5
  foreach sgn 1 -1
    let sk = $flip + $sgn*$dd*1e-15
    set sk = "$&sk"
    alterparam skew = $sk
    reset
    tran 5p 14n
    * pulses: rises of q past 10 % of VLOW, each from below 5 % (a pulse ends only below 5 %: at ss,
    * 70 C, VDD 1.62 V the up-shifter's output falling kicks q up by about 9 mV just as q falls
    * through 10 %, which a single threshold counted as a second pulse); full: q past 90 %.
    * One pulse that reaches 90 % is a clean decision; a pulse that does not (a runt) or any further
    * pulse counts as a runt. (A notch on q near 90 % as cedar_lsup switches is no new pulse.)
    let qv = v(q)
    let nn = length(qv)
    let n10 = 0
    let st = 0
    let k = 0
    while k < nn
      if st = 0
        if qv[k] > 0.1*$vl
          let st = 1
          let n10 = n10 + 1
        end
      else
        if qv[k] < 0.05*$vl
          let st = 0
        end
      end
      let k = k + 1
    end
    let qmx = vecmax(v(q))
    let full = qmx gt 0.9*$vl
    let rr = 0
    if n10 > 1.5
      let rr = n10 - 1
    end
    if n10 > 0.5
      if full < 0.5
        let rr = rr + 1
      end
    end
    * q still up at the end of the cycle (not released): also a runt
    let qe = v(q)[nn-1]
    if qe > 0.1*$vl
      let rr = rr + 1
    end
    if $sgn < 0
      if $dd > 0
        let rr = n10
      end
    end
    let intime = 0
    if full > 0.5
      meas tran tbr WHEN v(b)=$vl2 RISE=1
      meas tran tq9 WHEN v(q)=0.9*$vl RISE=1
      if tq9 - tbr < $tlim
        let intime = 1
      end
    end
    set full = "$&full"
    set rr = "$&rr"
    if $dd > 0
      let t = $runts + rr
      set runts = "$&t"
      if $sgn > 0
        set side = b_lead
      else
        set side = a_lead
      end
      if $dd = 10000
        echo "$side{_10000fs_pulse} = $full"
        echo "$side{_10000fs_runts} = $rr"
      end
      if $dd = 3000
        echo "$side{_3000fs_pulse} = $full"
        echo "$side{_3000fs_runts} = $rr"
      end
      if $dd = 1000
        echo "$side{_1000fs_pulse} = $full"
        echo "$side{_1000fs_runts} = $rr"
      end
      if $dd = 300
        echo "$side{_300fs_pulse} = $full"
        echo "$side{_300fs_runts} = $rr"
      end
      if $dd = 100
        echo "$side{_100fs_pulse} = $full"
        echo "$side{_100fs_runts} = $rr"
      end
      * resolution: walking down from 10 ps, the last skew before the first unclean case
      let ok = 1
      if rr > 0
        let ok = 0
      end
      if $sgn > 0
        if intime < 0.5
          let ok = 0
        end
      else
        if full > 0.5
          let ok = 0
        end
      end
      if ok < 0.5
        set res_ok = 0
      end
      if $res_ok > 0
        if $sgn < 0
          let r = $dd*1e-3
          set resolution_ps = "$&r"
        end
      end
    else
      let t = $tie_runts + rr
      set tie_runts = "$&t"
    end
  end
end
let t = $runts + $tie_runts
set runts = "$&t"
echo "offset_ps = $offset_ps"
echo "offset_pins_ps = $offset_pins_ps"
echo "tie_runts = $tie_runts"
echo "runts = $runts"
echo "resolution_ps = $resolution_ps"
echo "tcq_ps = $tcq_ps"
echo "tcq90_ps = $tcq90_ps"
echo "q_vlow_fc_per_edge = $q_vlow_fc_per_edge"
echo "cin_a_ff = $cin_a_ff"
echo "cin_b_ff = $cin_b_ff"
echo "release_ps = $release_ps"
echo "rst_clears = $rst_clears"
echo "rst_clear_ps = $rst_clear_ps"
.endc
.end
