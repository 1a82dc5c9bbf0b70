cedar_lsup block bench: delays at the corner's VDD, 1.57 V and 2.03 V, charge and energy a pulse, VDD ripple on the input
* A VLOW pulse (150 ps edges) into a VLOW inverter pair (PMOS 1.68, NMOS 0.84 um, a strong launch or
* comparator output): a real edge. It drives cedar_lsup X1, whose output clocks a kit flop
* (sky130_fd_sc_hd__dfxtp_1 CLK, the counter's first stage) with about 20 um of wire (3 fF). The lsup has
* its own VDD and VLOW sources, the flop another VDD source, so the currents are the shifter's alone;
* a 0 V source in the input gives the charge the input draws from its driver.
* Pulses: 2-7 ns (delays, 50 % of VLOW in to 50 % of VDD out), then 12-12.8 ns, which must pass
* (its output width is printed); charge and energy a pulse are taken over 11.5-16 ns.
* tpd_lh_ps and tpd_hl_ps are the worst over the three supplies; each supply is printed too.
* X2, a second copy on a VDD with 100 mVpp of 200 MHz ripple, has its input held by the same kind of
* driver, low until 9 ns and high after: the ripple left on that input is printed (VDD must not
* couple back into VLOW signals).
* Models, corner, {vdd} {vhigh} {vlow} and the cells come from signoff.

VDS vds 0 {vdd}
VDF vdf 0 {vdd}
VLS vls 0 {vlow}
VLD vld 0 {vlow}
VIN ins 0 PWL(0 0 2n 0 2.15n {vlow} 7n {vlow} 7.15n 0 12n 0 12.15n {vlow} 12.8n {vlow} 12.95n 0)
XP1 i1 ins vld vld sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 i1 ins 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 drv i1 vld vld sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN2 drv i1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
VAI drv in 0
X1 in out vls vds 0 cedar_lsup
XFF out 0 0 0 vdf vdf q sky130_fd_sc_hd__dfxtp_1
CW out 0 3f
* the ripple copy: VDD with 100 mVpp at 200 MHz, input held low then high
VDR vdr 0 SIN({vdd} 0.05 200meg)
VI2 ins2 0 PWL(0 0 9n 0 9.15n {vlow})
XP3 j1 ins2 vld vld sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 j1 ins2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 in2 j1 vld vld sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN4 in2 j1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X2 in2 out2 vls vdr 0 cedar_lsup
XF2 out2 0 0 0 vdf vdf q2 sky130_fd_sc_hd__dfxtp_1
CW2 out2 0 3f

.control
set num_threads=1
save in out in2 v(vls) v(vds) i(VDS) i(VLS) i(VAI)
let wlh = 0
let whl = 0
let nfail = 0
foreach sup 0 1.57 2.03
  if $sup > 0
    alterparam vdd = $sup
    reset
  end
  tran 5p 18n
  let vl2 = v(vls)[0]/2
  let vh = v(vds)[0]
  let vh2 = vh/2
  * a failed measure keeps its old value: start each at -1 and count those left there
  let tlh = -1
  let thl = -1
  let pw = -1
  let qdd = 1
  let qll = 1
  let qin = -1
  meas tran tlh TRIG v(in) VAL=$&vl2 RISE=1 TARG v(out) VAL=$&vh2 RISE=1
  meas tran thl TRIG v(in) VAL=$&vl2 FALL=1 TARG v(out) VAL=$&vh2 FALL=1
  meas tran pw TRIG v(out) VAL=$&vh2 RISE=2 TARG v(out) VAL=$&vh2 FALL=2
  meas tran qdd INTEG i(VDS) FROM=11.5n TO=16n
  meas tran qll INTEG i(VLS) FROM=11.5n TO=16n
  * charge into the input while it is high (11.5-12.7 ns), from its driver
  meas tran qin INTEG i(VAI) FROM=11.5n TO=12.7n
  let nfail = nfail + (tlh eq -1) + (thl eq -1) + (pw eq -1) + (qdd eq 1) + (qll eq 1) + (qin eq -1)
  let lh = tlh*1e12
  let hl = thl*1e12
  let pwo = pw*1e12
  let qvdd = -qdd*1e15
  let edd = -qdd*vh*1e15
  let qvl = -qll*1e15
  let ell = -qll*2*vl2*1e15
  let qi = qin*1e15
  if $sup = 1.57
    echo "tpd_lh_1v57_ps = $&lh"
    echo "tpd_hl_1v57_ps = $&hl"
    echo "pw_0n8_1v57_ps = $&pwo"
  end
  if $sup = 2.03
    echo "tpd_lh_2v03_ps = $&lh"
    echo "tpd_hl_2v03_ps = $&hl"
    echo "pw_0n8_2v03_ps = $&pwo"
    echo "e_vdd_pulse_2v03_fj = $&edd"
  end
  if $sup = 0
    echo "tpd_lh_typ_ps = $&lh"
    echo "tpd_hl_typ_ps = $&hl"
    echo "pw_0n8_typ_ps = $&pwo"
    echo "q_vdd_pulse_fc = $&qvdd"
    echo "e_vdd_pulse_fj = $&edd"
    echo "q_vlow_pulse_fc = $&qvl"
    echo "e_vlow_pulse_fj = $&ell"
    echo "q_in_pulse_fc = $&qi"
    * ripple left on the held input of X2 (peak to peak), low and high
    meas tran r2lmax MAX v(in2) FROM=3n TO=8.5n
    meas tran r2lmin MIN v(in2) FROM=3n TO=8.5n
    meas tran r2hmax MAX v(in2) FROM=10n TO=18n
    meas tran r2hmin MIN v(in2) FROM=10n TO=18n
    let rip_lo = (r2lmax - r2lmin)*1e6
    let rip_hi = (r2hmax - r2hmin)*1e6
    echo "in_ripple_low_uv = $&rip_lo"
    echo "in_ripple_high_uv = $&rip_hi"
  end
  if lh > wlh
    let wlh = lh
  end
  if hl > whl
    let whl = hl
  end
end
echo "tpd_lh_ps = $&wlh"
echo "tpd_hl_ps = $&whl"
echo "meas_failed = $&nfail"
.endc
.end
