* mux_cap: capacitance that VCT0 sees through cedar_mux in the fine range, leg by leg, and alone
* Each 200 ns phase starts with pre and all four of slice 0's legs closed for 20 ns, so every pin
* bus starts from vhigh and the idle buses float alike in every phase (an idle bus's voltage moves
* the junction between it and VCT0's well, which would otherwise differ with the phase's history);
* then all legs but the phase's own open, pre stays closed to 40 ns (precharge vct0 to vhigh), a
* 20 uA current sink pulls vct0 down from 50 ns, and C = I * dt / dV over 1.55 -> 1.05 V (the run's span).
*   phase 1  offset run:    sd closed (dum loaded by nothing but the mux)
*   phase 2  reference run: sr closed (the cref pin loaded by nothing else)
*   phase 3  reading:       sa closed (the ina pin itself unloaded)
*   phase 4  reading, pin B: sb closed
*   phase 5  every leg and pre open: the local C of VCT0 (its own junctions, overlaps and wells),
*            which with a leg's Ron at 1.0 V (X2, static) sets the recharge time of a slice's supply;
*            also over 1.15 -> 1.05 V alone (c_local_end: the end of a run, where the off legs' gates
*            accumulate their wells fully and the decisions are made)
* The sink stops below 0.9 V (tanh window) so no phase drives VCT0 below ground.
* vct1-3 carry 1 pF each as a stand-in for their slices; they are precharged by pre and then isolated.
* signoff supplies the models, the corner's vdd, vhigh and vlow, and the cells.
.param isink=20u

vhs vhs 0 {vhigh}
rh vhs vh 1
* controls at VDD level, 150 ps edges, through 200 ohm of source impedance
vpre pres 0 pwl(0 0 1n 0 1.15n {vdd} 41n {vdd} 41.15n 0 201n 0 201.15n {vdd} 241n {vdd} 241.15n 0
+ 401n 0 401.15n {vdd} 441n {vdd} 441.15n 0 601n 0 601.15n {vdd} 641n {vdd} 641.15n 0
+ 801n 0 801.15n {vdd} 841n {vdd} 841.15n 0)
vsa sas 0 pwl(0 0 1n 0 1.15n {vdd} 21n {vdd} 21.15n 0 201n 0 201.15n {vdd} 221n {vdd} 221.15n 0
+ 401n 0 401.15n {vdd} 596n {vdd} 596.15n 0 601n 0 601.15n {vdd} 621n {vdd} 621.15n 0
+ 801n 0 801.15n {vdd} 821n {vdd} 821.15n 0)
vsb sbs 0 pwl(0 0 1n 0 1.15n {vdd} 21n {vdd} 21.15n 0 201n 0 201.15n {vdd} 221n {vdd} 221.15n 0
+ 401n 0 401.15n {vdd} 421n {vdd} 421.15n 0 601n 0 601.15n {vdd} 796n {vdd} 796.15n 0
+ 801n 0 801.15n {vdd} 821n {vdd} 821.15n 0)
vsr srs 0 pwl(0 0 1n 0 1.15n {vdd} 21n {vdd} 21.15n 0 201n 0 201.15n {vdd} 396n {vdd} 396.15n 0
+ 401n 0 401.15n {vdd} 421n {vdd} 421.15n 0 601n 0 601.15n {vdd} 621n {vdd} 621.15n 0
+ 801n 0 801.15n {vdd} 821n {vdd} 821.15n 0)
vsd sds 0 pwl(0 0 1n 0 1.15n {vdd} 196n {vdd} 196.15n 0 201n 0 201.15n {vdd} 221n {vdd} 221.15n 0
+ 401n 0 401.15n {vdd} 421n {vdd} 421.15n 0 601n 0 601.15n {vdd} 621n {vdd} 621.15n 0
+ 801n 0 801.15n {vdd} 821n {vdd} 821.15n 0)
rpre pres pre 200
rsd sds sd 200
rsr srs sr 200
rsa sas sa 200
rsb sbs sb 200

X1 vct0 vct1 vct2 vct3 vh ina inb cref dum pre sa sb sr sd 0 0 0 0 cedar_mux
c1 vct1 0 1p
c2 vct2 0 1p
c3 vct3 0 1p
* the current sink: on from 50 to 180 ns of each phase, off below 0.9 V
vwin win 0 pwl(0 0 50n 0 50.1n 1 180n 1 180.1n 0 250n 0 250.1n 1 380n 1 380.1n 0
+ 450n 0 450.1n 1 580n 1 580.1n 0 650n 0 650.1n 1 780n 1 780.1n 0 850n 0 850.1n 1 980n 1 980.1n 0)
bsk vct0 0 i = {isink} * v(win) * (0.5 + 0.5 * tanh((v(vct0) - 0.9) / 0.02))

* X2: a slice 0 leg held at 1.0 V (sa tied to vhigh: high enough for the VHIGH inverter), static,
* for Ron x local C; 1 ohm source resistors, outside the nodes used
vhs2 vh2 0 {vhigh}
va2 a2s 0 1.005
ra2 a2s a2 1
vi2 i2s 0 0.995
ri2 i2s i2 1
X2 a2 vh2 vh2 vh2 vh2 i2 0 0 0 0 vh2 0 0 0 0 0 0 0 cedar_mux

.control
set num_threads=1
save vct0 a2 i2 i(va2)
tran 50p 1000n 0 50p
meas tran t_sd TRIG v(vct0) VAL=1.55 FALL=1 TD=45n TARG v(vct0) VAL=1.05 FALL=1 TD=45n
meas tran t_sr TRIG v(vct0) VAL=1.55 FALL=1 TD=245n TARG v(vct0) VAL=1.05 FALL=1 TD=245n
meas tran t_sa TRIG v(vct0) VAL=1.55 FALL=1 TD=445n TARG v(vct0) VAL=1.05 FALL=1 TD=445n
meas tran t_sb TRIG v(vct0) VAL=1.55 FALL=1 TD=645n TARG v(vct0) VAL=1.05 FALL=1 TD=645n
meas tran t_open TRIG v(vct0) VAL=1.55 FALL=1 TD=845n TARG v(vct0) VAL=1.05 FALL=1 TD=845n
meas tran v_pre_sd FIND v(vct0) AT=49n
meas tran v_pre_open FIND v(vct0) AT=849n
meas tran i_leg FIND i(va2) AT=10n
meas tran v_a2 FIND v(a2) AT=10n
meas tran v_i2 FIND v(i2) AT=10n
meas tran t_open_end TRIG v(vct0) VAL=1.15 FALL=1 TD=845n TARG v(vct0) VAL=1.05 FALL=1 TD=845n
let ron = (v_a2 - v_i2) / abs(i_leg)
let c_sd = 20e-6 * t_sd / 0.5
let c_sr = 20e-6 * t_sr / 0.5
let c_sa = 20e-6 * t_sa / 0.5
let c_sb = 20e-6 * t_sb / 0.5
let c_open = 20e-6 * t_open / 0.5
let cpar = c_sd * 1e12
let cmax = c_sd
if c_sr > cmax
 let cmax = c_sr
end
if c_sa > cmax
 let cmax = c_sa
end
if c_sb > cmax
 let cmax = c_sb
end
let cmax = cmax * 1e12
let csa = c_sa * 1e12
let csr = c_sr * 1e12
let csb = c_sb * 1e12
let clocal = c_open * 1e12
let c_open_end = 20e-6 * t_open_end / 0.1
let clocal_end = c_open_end * 1e12
let ronc_end = ron * c_open_end * 1e9
let leg_sd = (c_sd - c_open) * 1e15
let leg_sr = (c_sr - c_open) * 1e15
let leg_sa = (c_sa - c_open) * 1e15
let leg_sb = (c_sb - c_open) * 1e15
let dsa = (c_sa - c_sd) * 1e15
let dsr = (c_sr - c_sd) * 1e15
let dsb = (c_sb - c_sd) * 1e15
let ronc = ron * c_open * 1e9
echo "cpar_vct0_pf = $&cpar"
echo "cpar_vct0_sr_pf = $&csr"
echo "cpar_vct0_sa_pf = $&csa"
echo "cpar_vct0_sb_pf = $&csb"
echo "cpar_vct0_max_pf = $&cmax"
echo "c_local_vct0_pf = $&clocal"
echo "c_leg_sd_ff = $&leg_sd"
echo "c_leg_sr_ff = $&leg_sr"
echo "c_leg_sa_ff = $&leg_sa"
echo "c_leg_sb_ff = $&leg_sb"
echo "dc_sa_sd_ff = $&dsa"
echo "dc_sr_sd_ff = $&dsr"
echo "dc_sb_sd_ff = $&dsb"
echo "ron_leg_ohm = $&ron"
echo "ron_x_clocal_ns = $&ronc"
echo "c_local_end_vct0_pf = $&clocal_end"
echo "ron_x_clocal_end_ns = $&ronc_end"
echo "vct0_held_v = $&v_pre_sd"
echo "vct0_held_open_v = $&v_pre_open"
.endc
.end
