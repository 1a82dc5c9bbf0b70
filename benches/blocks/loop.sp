cedar_edgegen loop bench: oscillation period at VLOW and stop on the first FIN after a whole cycle
* The core in small: cedar_edgegen -> two cedar_lshi -> sense slice (on VCT0) and reference slice
* (on VLOW); S0 and R feed the rise comparator (a=S0, b=R), two VLOW inverters S0b, Rb of
* dcomp-input devices feed the fall comparator, cedar_fdly gives RD for the finish comparator
* (a=S0, b=RD), whose q is FIN into cedar_edgegen. VCT0 is a source through 1 ohm: 1.2 V until
* 30 ns, then a slow ramp to 1.0 V at 230 ns (1 mV an edge), so the finish comparator fires near
* Vbal - D. en rises at 2 ns (real edge); rst clears the comparators first.
* edge_period_ns (half a launch period) is taken on a second loop (XEG2 ...) with both slices on
* VLOW and fin tied low, in the same run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/layout/cedar_core_lvs.spice
.include build/cells/cedar_lshi.spice
.include build/cells/cedar_edgegen.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1

VHI vhi_s 0 {vhigh}
RHI vhi_s vhigh 1
VLO vlo_s 0 {vlow}
RLO vlo_s vlow 1
VCT vct_s 0 PWL(0 {vlow+0.1} 30n {vlow+0.1} 230n {vlow-0.1})
RCT vct_s vct0 1
VEN en_s 0 PWL(0 0 2n 0 2.15n {vlow})
REN en_s en 100
VRS rst_s 0 PWL(0 {vlow} 1n {vlow} 1.15n 0)
RRS rst_s rst 100

.subckt ldinv in out vdd vss
* a VLOW inverter of dcomp-input devices (S0b, Rb in the core)
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends

* loop 1: sense slice on the falling VCT0, stops on FIN
XEG s0 r en fin launch vlow 0 cedar_edgegen
XL0 launch vlow l0 vlow vhigh 0 cedar_lshi
XLR launch vlow lr vlow vhigh 0 cedar_lshi
XS0 l0 s0 vct0 0 cedar_chain
XSR lr r vlow 0 cedar_chain
XIS s0 s0b vlow 0 ldinv
XIR r rb vlow 0 ldinv
XCR s0 r rst ck1 vlow 0 cedar_dcomp
XCF s0b rb rst ck2 vlow 0 cedar_dcomp
XFD r rd vlow 0 cedar_fdly
XCN s0 rd rst fin vlow 0 cedar_dcomp

* loop 2: both slices on VLOW, FIN held low: the free-running period
XEG2 s2 r2 en 0 launch2 vlow 0 cedar_edgegen
XL2 launch2 vlow l2 vlow vhigh 0 cedar_lshi
XLR2 launch2 vlow lr2 vlow vhigh 0 cedar_lshi
XS2 l2 s2 vlow 0 cedar_chain
XSR2 lr2 r2 vlow 0 cedar_chain
XIS2 s2 s2b vlow 0 ldinv
XIR2 r2 r2b vlow 0 ldinv
XCR2 s2 r2 rst ck1b vlow 0 cedar_dcomp
XCF2 s2b r2b rst ck2b vlow 0 cedar_dcomp
XFD2 r2 rd2 vlow 0 cedar_fdly
XCN2 s2 rd2 rst fin2 vlow 0 cedar_dcomp

.control
set num_threads=1
save launch s0 r rd fin ck1 ck2 vct0 launch2 r2 v(vlo_s)
tran 10p 260n
let vl2 = v(vlo_s)[0]/2
set vl2 = "$&vl2"
* free-running period: launch2 rises 5 and 15
meas tran tp1 WHEN v(launch2)=$vl2 RISE=5
meas tran tp2 WHEN v(launch2)=$vl2 RISE=15
let edge_period_ns = (tp2-tp1)/10/2*1e9
let cycle_ns = (tp2-tp1)/10*1e9
* launch rise/fall delay from the slices' outputs (both at VLOW/2), loop 2
meas tran tlr TRIG v(r2) VAL=$vl2 FALL=5 TARG v(launch2) VAL=$vl2 RISE=6
meas tran tlf TRIG v(r2) VAL=$vl2 RISE=5 TARG v(launch2) VAL=$vl2 FALL=5
let launch_rise_ps = tlr*1e12
let launch_fall_ps = tlf*1e12
* stop: the first FIN, VCT0 then, launch at the end, and the last launch fall against the last S0 fall
meas tran tfin WHEN v(fin)=$vl2 RISE=1
meas tran vfin FIND v(vct0) WHEN v(fin)=$vl2 RISE=1
meas tran launch_end FIND v(launch) AT=259n
meas tran fins MAX v(fin) FROM=250n TO=259n
meas tran tlastr WHEN v(launch)=$vl2 RISE=LAST
meas tran tlastf WHEN v(launch)=$vl2 FALL=LAST
let vfinish_v = vfin
let launch_end_v = launch_end
* launch rises after the first FIN (0: the stop lands on a whole cycle) and the last edge a fall
let rises_after_fin = 0
if tlastr > tfin
  let rises_after_fin = 1
end
let ends_on_fall = 0
if tlastf > tlastr
  let ends_on_fall = 1
end
* the number of whole cycles after FIN (0 or 1 expected: the cycle under way completes)
echo "edge_period_ns = $&edge_period_ns"
echo "cycle_ns = $&cycle_ns"
echo "launch_rise_ps = $&launch_rise_ps"
echo "launch_fall_ps = $&launch_fall_ps"
echo "vfinish_v = $&vfinish_v"
echo "launch_end_v = $&launch_end_v"
echo "rises_after_fin = $&rises_after_fin"
echo "ends_on_fall = $&ends_on_fall"
.endc
.end
