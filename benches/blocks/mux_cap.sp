* mux_cap: capacitance that VCT0 sees through cedar_mux in the fine range, for the three run types
* Each 100 ns phase starts with pre and all four of slice 0's legs closed for 20 ns, so every pin
* bus starts from vhigh and the idle buses float alike in every phase (an idle bus's voltage moves
* the junction between it and VCT0's well, which would otherwise differ with the phase's history);
* then all legs but the phase's own open, pre and one leg close (precharge vct0 to vhigh), pre opens at 40 ns, a 10 uA
* current step pulls vct0 down from 50 ns, and C = I * dt / dV over 1.55 -> 1.05 V (the run's span).
*   phase 1  offset run:    sd closed (dum loaded by nothing but the mux)
*   phase 2  reference run: sr closed (the cref pin loaded by nothing else)
*   phase 3  reading:       sa closed (the ina pin itself unloaded)
* vct1-3 carry 1 pF each as a stand-in for their slices; they are precharged by pre and then isolated.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/cedar_mux.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1
.param isink=10u

vhs vhs 0 {vhigh}
rh vhs vh 1
* controls at VDD level, 150 ps edges, through 200 ohm of source impedance
vpre pres 0 pwl(0 0 1n 0 1.15n {vdd} 41n {vdd} 41.15n 0 101n 0 101.15n {vdd} 141n {vdd} 141.15n 0
+ 201n 0 201.15n {vdd} 241n {vdd} 241.15n 0)
vsa sas 0 pwl(0 0 1n 0 1.15n {vdd} 21n {vdd} 21.15n 0 101n 0 101.15n {vdd} 121n {vdd} 121.15n 0 201n 0 201.15n {vdd} 296n {vdd} 296.15n 0)
vsb sbs 0 pwl(0 0 1n 0 1.15n {vdd} 21n {vdd} 21.15n 0 101n 0 101.15n {vdd} 121n {vdd} 121.15n 0 201n 0 201.15n {vdd} 221n {vdd} 221.15n 0)
vsr srs 0 pwl(0 0 1n 0 1.15n {vdd} 21n {vdd} 21.15n 0 101n 0 101.15n {vdd} 196n {vdd} 196.15n 0 201n 0 201.15n {vdd} 221n {vdd} 221.15n 0)
vsd sds 0 pwl(0 0 1n 0 1.15n {vdd} 96n {vdd} 96.15n 0 101n 0 101.15n {vdd} 121n {vdd} 121.15n 0 201n 0 201.15n {vdd} 221n {vdd} 221.15n 0)
rpre pres pre 200
rsd sds sd 200
rsr srs sr 200
rsa sas sa 200
rsb sbs sb 200

X1 vct0 vct1 vct2 vct3 vh ina inb cref dum pre sa sb sr sd 0 0 0 0 cedar_mux
c1 vct1 0 1p
c2 vct2 0 1p
c3 vct3 0 1p
* the current step: 0 until 50 ns into each phase, isink for 40 ns
isk vct0 0 pwl(0 0 50n 0 50.1n {isink} 90n {isink} 90.1n 0 150n 0 150.1n {isink} 190n {isink} 190.1n 0
+ 250n 0 250.1n {isink} 290n {isink} 290.1n 0)

.control
set num_threads=1
save vct0
tran 10p 300n
meas tran t_sd TRIG v(vct0) VAL=1.55 FALL=1 TD=45n TARG v(vct0) VAL=1.05 FALL=1 TD=45n
meas tran t_sr TRIG v(vct0) VAL=1.55 FALL=1 TD=145n TARG v(vct0) VAL=1.05 FALL=1 TD=145n
meas tran t_sa TRIG v(vct0) VAL=1.55 FALL=1 TD=245n TARG v(vct0) VAL=1.05 FALL=1 TD=245n
meas tran v_pre_sd FIND v(vct0) AT=49n
meas tran v_pre_sa FIND v(vct0) AT=249n
let c_sd = 10e-6 * t_sd / 0.5
let c_sr = 10e-6 * t_sr / 0.5
let c_sa = 10e-6 * t_sa / 0.5
let cpar = c_sd * 1e12
let dsa = (c_sa - c_sd) * 1e15
let dsr = (c_sr - c_sd) * 1e15
let csa = c_sa * 1e12
let csr = c_sr * 1e12
echo "cpar_vct0_pf = $&cpar"
echo "cpar_vct0_sr_pf = $&csr"
echo "cpar_vct0_sa_pf = $&csa"
echo "dc_sa_sd_ff = $&dsa"
echo "dc_sr_sd_ff = $&dsr"
echo "vct0_held_v = $&v_pre_sa"
.endc
.end
