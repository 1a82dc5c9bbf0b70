* cref: value of cedar_cref from a current step, dV/dt over 1.1-1.6 V (the span a run covers)
* 100 uA into the top plate from 1.0 V; C = I * dt / (1.6 - 1.1).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/cedar_cref.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1
.param istep=100u
X1 top 0 cedar_cref
* the step: on at 1 ns with a 100 ps edge
ist 0 top pwl(0 0 1n 0 1.1n {istep})
.ic v(top)=1.0
.control
set num_threads=1
save top
tran 10p 70n
meas tran dt TRIG v(top) VAL=1.1 RISE=1 TARG v(top) VAL=1.6 RISE=1
let cref = 100e-6 * dt / 0.5 * 1e12
echo "cref_pf = $&cref"
.endc
.end
