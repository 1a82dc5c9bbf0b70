cedar_lshi block bench: delays into a slice input and charge from VHIGH per edge
* A VLOW edge (150 ps, through 100 ohm) into cedar_lshi; out drives one cedar_chain (the real load,
* its first stage) on VLOW. en tied to VLOW. VHIGH feeds the shifter alone, so its source current
* is the shifter's. Delays at 50 %: in at VLOW/2, out at VHIGH/2.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/cedar_chain.spice
.include build/cells/cedar_lshi.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1

VHI vhi_s 0 {vhigh}
RHI vhi_s vhigh 1
VLO vlo_s 0 {vlow}
RLO vlo_s vlow 1
VIN in_s 0 PWL(0 0 2n 0 2.15n {vlow} 6n {vlow} 6.15n 0 10n 0 10.15n {vlow} 14n {vlow} 14.15n 0)
RIN in_s in 100
XDUT in vlow out vlow vhigh 0 cedar_lshi
XSL out sout vlow 0 cedar_chain

.control
set num_threads=1
save in out v(vhi_s) v(vlo_s) i(VHI)
tran 10p 18n
* 50 % levels from the supplies' own values (params are not seen inside .control)
let vl2 = v(vlo_s)[0]/2
let vh2 = v(vhi_s)[0]/2
meas tran tlh TRIG v(in) VAL=$&vl2 RISE=2 TARG v(out) VAL=$&vh2 RISE=2
meas tran thl TRIG v(in) VAL=$&vl2 FALL=2 TARG v(out) VAL=$&vh2 FALL=2
* one whole cycle (rise at 10 ns and fall at 14 ns), from 9 ns to 17 ns: charge per edge = half
meas tran qcyc INTEG i(VHI) FROM=9n TO=17n
* leakage share over the same 8 ns, taken from a quiet stretch
meas tran iq AVG i(VHI) FROM=11n TO=13n
let tpd_lh_ps = tlh*1e12
let tpd_hl_ps = thl*1e12
let q_vhigh_fc = -qcyc/2*1e15
let q_leak_fc = -iq*8e-9*1e15
echo "tpd_lh_ps = $&tpd_lh_ps"
echo "tpd_hl_ps = $&tpd_hl_ps"
echo "q_vhigh_fc = $&q_vhigh_fc"
echo "q_leak_cycle_fc = $&q_leak_fc"
.endc
.end
