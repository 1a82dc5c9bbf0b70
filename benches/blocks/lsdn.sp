* lsdn: cedar_lsdn levels and delay, a VDD-level control to VLOW
* The input steps 0 -> VDD -> 0 with 150 ps edges through 200 ohm; the output drives 10 fF.
* Prints the output levels (must be 0 and VLOW) and the delays, 50 % of VDD in to 50 % of VLOW out.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/cedar_lsdn.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1
vds vds 0 {vdd}
rd vds vd 1
vls vls 0 {vlow}
rl vls vl 1
vin ins 0 pwl(0 0 2n 0 2.15n {vdd} 7n {vdd} 7.15n 0)
rin ins in 200
X1 in out vl 0 cedar_lsdn
cl out 0 10f
.control
set num_threads=1
save in out vd vl
tran 10p 12n
meas tran vout_hi FIND v(out) AT=6.5n
meas tran vout_lo FIND v(out) AT=11.5n
meas tran tlh TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.55 RISE=1
meas tran thl TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.55 FALL=1
let lh = tlh*1e12
let hl = thl*1e12
echo "lsdn_vout_hi_v = $&vout_hi"
echo "lsdn_vout_lo_v = $&vout_lo"
echo "lsdn_tpd_lh_ps = $&lh"
echo "lsdn_tpd_hl_ps = $&hl"
.endc
.end
