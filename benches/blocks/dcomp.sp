cedar_dcomp block bench: offset, resolution, clk-to-q and near-tie glitch of the rising comparison
* Real edges: a and b come from two cedar_chain slices on VLOW, each launched by a 0-VHIGH edge
* (150 ps, 100 ohm) as cedar_lshi gives; skew = t_launch(a) - t_launch(b) (positive: b leads,
* q must pulse). rst pulses high first (real edges) to clear the latch. Each chain output also
* drives one inverter of dcomp-input devices, the rest of its load in the core.
* The control loop bisects the skew where the decision flips (offset), then walks away from it
* to the smallest skew with a clean decision (q at 90 % within 150 ps of tcq at 20 ps).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/cedar_chain.spice
.include build/cells/cedar_dcomp.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1 skew=20p

VHI vhi_s 0 {vhigh}
RHI vhi_s vhigh 1
VLO vlo_s 0 {vlow}
RLO vlo_s vlow 1
VA ina_s 0 PWL(0 0 {1n+skew} 0 {1.15n+skew} {vhigh} {4n+skew} {vhigh} {4.15n+skew} 0)
RA ina_s ina 100
VB inb_s 0 PWL(0 0 1n 0 1.15n {vhigh} 4n {vhigh} 4.15n 0)
RB inb_s inb 100
VR rst_s 0 PWL(0 0 0.1n 0 0.25n {vlow} 0.5n {vlow} 0.65n 0)
RR rst_s rst 100
XCA ina a vlow 0 cedar_chain
XCB inb b vlow 0 cedar_chain
XDUT a b rst q vlow 0 cedar_dcomp
* the rest of a chain output's load: one inverter of dcomp-input devices each
XLA a al vlow 0 ldinv
XLB b bl vlow 0 ldinv
.subckt ldinv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends

.control
set num_threads=1
save a b q v(vlo_s)
* numbers that outlive a run are kept in shell variables (each tran makes a new plot)
* the 20 ps run: clk-to-q, and the output skew that 20 ps injected gives
alterparam skew = 20e-12
reset
tran 10p 6n
let vl2 = v(vlo_s)[0]/2
set vl2 = "$&vl2"
let vl = v(vlo_s)[0]
set vl = "$&vl"
meas tran ta WHEN v(a)=$vl2 RISE=1
meas tran tb WHEN v(b)=$vl2 RISE=1
meas tran tq WHEN v(q)=$vl2 RISE=1
let tcq_ps = (tq-tb)*1e12
set tcq_ps = "$&tcq_ps"
let tlim = (tq-tb) + 150e-12
set tlim = "$&tlim"
* bisection of the flip point in injected skew (decision: q above VLOW/2 while a and b are high)
set lo = -20e-12
set hi = 20e-12
let n = 0
set n = 0
while $n < 14
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam skew = $mid
  reset
  tran 10p 6n
  meas tran qm MAX v(q) FROM=1n TO=4n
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
tran 10p 6n
meas tran ta0 WHEN v(a)=$vl2 RISE=1
meas tran tb0 WHEN v(b)=$vl2 RISE=1
let offset_ps = (ta0-tb0)*1e12
set offset_ps = "$&offset_ps"
* near tie: 0.05 and 0.005 ps either side of the flip; q must stay low or make one full pulse
* (a glitch: a peak between 10 % and 90 % of VLOW, or q not back low at the end)
set q_glitches = 0
foreach dd -50e-15 -5e-15 5e-15 50e-15
  let sk = $flip + $dd
  set sk = "$&sk"
  alterparam skew = $sk
  reset
  tran 10p 6n
  meas tran qm MAX v(q) FROM=1n TO=6n
  meas tran qend FIND v(q) AT=5.9n
  let g = $q_glitches
  if qm > 0.1*$vl
    if qm < 0.9*$vl
      let g = g + 1
    end
  end
  if qend > 0.1*$vl
    let g = g + 1
  end
  set q_glitches = "$&g"
end
* resolution: smallest skew past the flip whose q reaches 90 % within tcq(20 ps) + 150 ps
set resolution_ps = -1
foreach dd 0.001e-12 0.01e-12 0.1e-12 0.2e-12 0.5e-12 1e-12 2e-12 5e-12 10e-12
  if $resolution_ps < 0
    let sk = $flip + $dd
    set sk = "$&sk"
    alterparam skew = $sk
    reset
    tran 10p 6n
    meas tran tbr WHEN v(b)=$vl2 RISE=1
    meas tran qm MAX v(q) FROM=1n TO=4n
    if qm > 0.9*$vl
      meas tran tq9 WHEN v(q)=0.9*$vl RISE=1
      if tq9 - tbr < $tlim
        let r = $dd*1e12
        set resolution_ps = "$&r"
      end
    end
  end
end
echo "offset_ps = $offset_ps"
echo "resolution_ps = $resolution_ps"
echo "tcq_ps = $tcq_ps"
echo "q_glitches = $q_glitches"
.endc
.end
