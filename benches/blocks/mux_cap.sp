* mux_cap: capacitance that VCT0 sees through cedar_mux in the fine range, leg by leg, and alone
* Each 200 ns phase starts with every leg open and the four pin buses set to 1.05 V by the bench
* (1-21 ns: where a run leaves an idle bus, so the idle buses sit alike in every phase and none
* sits above VCT0 by more than 0.05 V, which would forward-bias an off leg's bus-side junction
* into its well on VCT0); pre is closed 1-41 ns and the phase's own leg from 22 ns (precharge vct0
* and its bus to vhigh); a 20 uA current sink pulls vct0 down from 50 ns, and C = I * dt / dV
* over 1.55 -> 1.05 V (the run's span).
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
* X1 reads the mux alone (every pin bare); X3-X5 below.
* X3-X5: the three runs as the converter loads the pins (cal bench): pin A behind 10 ohm, pin B's
* 1 pF behind 10 ohm, 10 pF on cref (ideal capacitors here, so they subtract exactly), dum bare.
* Idle buses start at 1.05 V (where a run leaves them), the closed leg's bus and VCT0 are
* precharged by pre (1-41 ns), and a 100 uA sink pulls VCT0 from 50 ns; Cpar = the charge drawn
* less what the closed bus's ideal 10 pF gave up (10 pF x its own swing, which lags VCT0's by the
* leg's I x Ron(V)), over VCT0's 0.5 V; the bus-side parasitics (about 0.3 pF) swing with the bus,
* so they carry an error of about 0.3 pF x (change of I x Ron) / 0.5 V, a few fF. An off leg's bus-side junction sits between VCT0 (its well) and its bus: a
* loaded idle bus holds it to ground, a bare one rides along, so the runs' Cpar differ by the idle
* buses' loading (architecture budget: <= 15 fF unmatched between the input, reference and dummy legs).
*   X3 offset run (SD closed; pin A open: the sensor not yet switched in, as in the cal bench)
*   X4 reference run (SR closed, 10 pF on cref)
*   X5 reading (SA closed, 10 pF behind pin A's 10 ohm; SEL 5: pin B open)
* signoff supplies the models, the corner's vdd, vhigh and vlow, and the cells.
.param isink=20u

vhs vhs 0 {vhigh}
rh vhs vh 1
* controls at VDD level, 150 ps edges, through 200 ohm of source impedance
vpre pres 0 pwl(0 0 1n 0 1.15n {vdd} 41n {vdd} 41.15n 0 201n 0 201.15n {vdd} 241n {vdd} 241.15n 0 401n 0 401.15n {vdd} 441n {vdd}
+ 441.15n 0 601n 0 601.15n {vdd} 641n {vdd} 641.15n 0 801n 0 801.15n {vdd} 841n {vdd} 841.15n 0)
vsa sas 0 pwl(0 0 422n 0 422.15n {vdd} 596n {vdd} 596.15n 0)
vsb sbs 0 pwl(0 0 622n 0 622.15n {vdd} 796n {vdd} 796.15n 0)
vsr srs 0 pwl(0 0 222n 0 222.15n {vdd} 396n {vdd} 396.15n 0)
vsd sds 0 pwl(0 0 22n 0 22.15n {vdd} 196n {vdd} 196.15n 0)
rpre pres pre 200
rsd sds sd 200
rsr srs sr 200
rsa sas sa 200
rsb sbs sb 200
* the bench's reset of the pin buses to 1.05 V (where a run leaves an idle bus), 1-21 ns of each
* phase, through ideal switches outside the mux
vrst rst 0 pwl(0 0 1n 0 1.15n 1 21n 1 21.15n 0 201n 0 201.15n 1 221n 1 221.15n 0 401n 0 401.15n 1 421n 1
+ 421.15n 0 601n 0 601.15n 1 621n 1 621.15n 0 801n 0 801.15n 1 821n 1 821.15n 0)
vbr vbr 0 1.05
sra ina vbr rst 0 swrst
srb inb vbr rst 0 swrst
src cref vbr rst 0 swrst
srd dum vbr rst 0 swrst
.model swrst sw vt=0.5 vh=0.1 ron=10 roff=1e13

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

* X3-X5: the converter's loading (static controls, one pre pulse, own sinks)
vpre2 pre2s 0 pwl(0 0 1n 0 1.15n {vdd} 41n {vdd} 41.15n 0)
rpre2 pre2s pre2 200
vhi2 vhi2 0 {vdd}
vwin2 win2 0 pwl(0 0 50n 0 50.1n 1 980n 1 980.1n 0)
* offset run
X3 w3 w31 w32 w33 vh a3 b3 r3 d3 pre2 0 0 0 vhi2 0 0 0 0 cedar_mux
rpb3 b3 pb3 10
cpb3 pb3 0 1p
ccr3 r3 0 10p
bs3 w3 0 i = 100u * v(win2) * (0.5 + 0.5 * tanh((v(w3) - 0.9) / 0.02))
* reference run
X4 w4 w41 w42 w43 vh a4 b4 r4 d4 pre2 0 0 vhi2 0 0 0 0 0 cedar_mux
rpb4 b4 pb4 10
cpb4 pb4 0 1p
ccr4 r4 0 10p
bs4 w4 0 i = 100u * v(win2) * (0.5 + 0.5 * tanh((v(w4) - 0.9) / 0.02))
* reading, pin A
X5 w5 w51 w52 w53 vh a5 b5 r5 d5 pre2 vhi2 0 0 0 0 0 0 0 cedar_mux
rpa5 a5 pa5 10
cpa5 pa5 0 10p
rpb5 b5 pb5 10
cpb5 pb5 0 1p
ccr5 r5 0 10p
bs5 w5 0 i = 100u * v(win2) * (0.5 + 0.5 * tanh((v(w5) - 0.9) / 0.02))
c31 w31 0 1p
c32 w32 0 1p
c33 w33 0 1p
c41 w41 0 1p
c42 w42 0 1p
c43 w43 0 1p
c51 w51 0 1p
c52 w52 0 1p
c53 w53 0 1p
.ic v(a3)=1.05 v(pb3)=1.05 v(b3)=1.05 v(r3)=1.05 v(a4)=1.05 v(pb4)=1.05 v(b4)=1.05 v(d4)=1.05
.ic v(pb5)=1.05 v(b5)=1.05 v(r5)=1.05 v(d5)=1.05

.control
set num_threads=1
save vct0 a2 i2 i(va2) w3 w4 w5 r4 pa5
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
meas tran t_off_l TRIG v(w3) VAL=1.55 FALL=1 TD=45n TARG v(w3) VAL=1.05 FALL=1 TD=45n
meas tran t4a WHEN v(w4)=1.55 FALL=1 TD=45n
meas tran t4b WHEN v(w4)=1.05 FALL=1 TD=45n
meas tran t5a WHEN v(w5)=1.55 FALL=1 TD=45n
meas tran t5b WHEN v(w5)=1.05 FALL=1 TD=45n
meas tran v4a FIND v(r4) AT=$&t4a
meas tran v4b FIND v(r4) AT=$&t4b
meas tran v5a FIND v(pa5) AT=$&t5a
meas tran v5b FIND v(pa5) AT=$&t5b
* the ideal 10 pF gives up exactly 10 pF x its own swing, which lags VCT0's by the leg's I x Ron(V)
let cpar_off_l = 100e-6 * t_off_l / 0.5 * 1e12
let cpar_ref_l = (100e-6 * (t4b - t4a) - 10e-12 * (v4a - v4b)) / 0.5 * 1e12
let cpar_read_l = (100e-6 * (t5b - t5a) - 10e-12 * (v5a - v5b)) / 0.5 * 1e12
let dc_ref_off_l = (cpar_ref_l - cpar_off_l) * 1e3
let dc_read_off_l = (cpar_read_l - cpar_off_l) * 1e3
let dc_read_ref_l = (cpar_read_l - cpar_ref_l) * 1e3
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
echo "cpar_loaded_off_pf = $&cpar_off_l"
echo "cpar_loaded_ref_pf = $&cpar_ref_l"
echo "cpar_loaded_read_pf = $&cpar_read_l"
echo "dc_loaded_ref_off_ff = $&dc_ref_off_l"
echo "dc_loaded_read_off_ff = $&dc_read_off_l"
echo "dc_loaded_read_ref_ff = $&dc_read_ref_l"
echo "vct0_held_v = $&v_pre_sd"
echo "vct0_held_open_v = $&v_pre_open"
.endc
.end
