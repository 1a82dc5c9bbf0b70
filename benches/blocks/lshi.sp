cedar_lshi block bench: delays into a slice input, and charge per edge from each supply, enabled and held
* A VLOW edge (150 ps) into a VLOW inverter pair of the edge generator's launch driver size (PMOS 1.26,
* NMOS 0.64 um): a real launch edge. It drives two cedar_lshi: XDUT with en high, and XHLD with en low
* (a held slice of the fine range). Each drives one cedar_chain, its real load (the first stage is the
* load; the slice runs on its own source). Each shifter has its own VHIGH and VLOW sources, so their
* currents are the shifter's alone; a 0 V source in each input gives the charge the input draws from
* the launch node. Delays at 50 %: in at VLOW/2, out at VHIGH/2.
* Charge per edge: one whole cycle (rise at 10 ns, fall at 14 ns), 9-17 ns, halved.
* Models, corner, {vdd} {vhigh} {vlow} and the cells come from signoff; the slice (cedar_chain) from the
* core's schematic netlist (build/layout/cedar_core_lvs.spice, made by make).
.include ../../build/layout/cedar_core_lvs.spice

VHI vhi 0 {vhigh}
VLO vlo 0 {vlow}
VHH vhh 0 {vhigh}
VLH vlh 0 {vlow}
VLD vld 0 {vlow}
VLC vlc 0 {vlow}
VIN in_s 0 PWL(0 0 2n 0 2.15n {vlow} 6n {vlow} 6.15n 0 10n 0 10.15n {vlow} 14n {vlow} 14.15n 0)
* the launch driver stand-in: two VLOW inverters (kit devices)
XP1 i1 in_s vld vld sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN1 i1 in_s 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 drv i1 vld vld sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 drv i1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
VAI drv in 0
VAH drv inh 0
XDUT in vlo out vlo vhi 0 cedar_lshi
XHLD inh 0 outh vlh vhh 0 cedar_lshi
XSL out sout vlc 0 cedar_chain
XSH outh south vlc 0 cedar_chain

.control
set num_threads=1
save in out inh outh v(vhi) v(vlo) i(VHI) i(VLO) i(VHH) i(VLH) i(VAI) i(VAH)
tran 5p 18n
* 50 % levels from the supplies' own values (params are not seen inside .control)
let vl2 = v(vlo)[0]/2
let vh2 = v(vhi)[0]/2
* a failed measure keeps an old value: start each at -1 and count those left there
let tlh = -1
let thl = -1
let qh = -1
let ql = -1
let qin = -1
let qhh = -1
let qlh = -1
let qinh = -1
let ohmax = -1
meas tran tlh TRIG v(in) VAL=$&vl2 RISE=2 TARG v(out) VAL=$&vh2 RISE=2
meas tran thl TRIG v(in) VAL=$&vl2 FALL=2 TARG v(out) VAL=$&vh2 FALL=2
meas tran qh INTEG i(VHI) FROM=9n TO=17n
meas tran ql INTEG i(VLO) FROM=9n TO=17n
meas tran qhh INTEG i(VHH) FROM=9n TO=17n
meas tran qlh INTEG i(VLH) FROM=9n TO=17n
* charge into each input over its rising half cycle, 9-13 ns (the launch node's share of an edge pair)
meas tran qin INTEG i(VAI) FROM=9n TO=13n
meas tran qinh INTEG i(VAH) FROM=9n TO=13n
meas tran ohmax MAX v(outh) FROM=1n TO=18n
let nfail = (tlh eq -1) + (thl eq -1) + (qh eq -1) + (ql eq -1) + (qin eq -1) + (qhh eq -1) + (qlh eq -1) + (qinh eq -1) + (ohmax eq -1)
let tpd_lh_ps = tlh*1e12
let tpd_hl_ps = thl*1e12
let q_vhigh_fc = -qh/2*1e15
let q_vlow_fc = -ql/2*1e15
let q_in_fc = qin/2*1e15
let q_vhigh_held_fc = -qhh/2*1e15
let q_vlow_held_fc = -qlh/2*1e15
let q_in_held_fc = qinh/2*1e15
let out_held_max_mv = ohmax*1e3
echo "tpd_lh_ps = $&tpd_lh_ps"
echo "tpd_hl_ps = $&tpd_hl_ps"
echo "q_vhigh_fc = $&q_vhigh_fc"
echo "q_vlow_fc = $&q_vlow_fc"
echo "q_in_fc = $&q_in_fc"
echo "q_vhigh_held_fc = $&q_vhigh_held_fc"
echo "q_vlow_held_fc = $&q_vlow_held_fc"
echo "q_in_held_fc = $&q_in_held_fc"
echo "out_held_max_mv = $&out_held_max_mv"
echo "meas_failed = $&nfail"
.endc
.end
