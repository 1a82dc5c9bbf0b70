* droop: slice 0's supply droop during one edge, fine against coarse range (design review DR4)
* Two copies of the sensor side, each a cedar_mux with SA closed, four slices on VCT0-3 behind their
* own legs, 20 pF on pin A behind 10 ohm, all at 1.35 V: in the fine copy only slice 0 is launched
* (rng and the shifters' en low for slices 1-3), in the coarse copy all four. One rising edge from
* identical cedar_lshi. Prints droop_fine_mv and droop_coarse_mv (VCT0's deepest dip below its
* start during the edge) and droop_ratio = coarse / fine: 1 when each slice has its own leg.
.include ../../build/layout/cedar_core_lvs.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
* The launch edge, VLOW level, through 100 ohm.
vl launch_s 0 pulse(0 {vlow} 2n 100p 100p 4n 10n)
rl launch_s launch 100
* Fine copy: sa high, rng low.
xmf v0f v1f v2f v3f vhigh inaf inbf creff dumf 0 vdd 0 0 0 0 0 0 0 cedar_mux
rpaf inaf paf 10
caf paf 0 20p
xl0f launch vlow i0f vlow vhigh 0 cedar_lshi
xl1f launch 0 i1f vlow vhigh 0 cedar_lshi
xl2f launch 0 i2f vlow vhigh 0 cedar_lshi
xl3f launch 0 i3f vlow vhigh 0 cedar_lshi
xs0f i0f s0f v0f 0 cedar_chain
xs1f i1f s1f v1f 0 cedar_chain
xs2f i2f s2f v2f 0 cedar_chain
xs3f i3f s3f v3f 0 cedar_chain
xg0f s0f n0f vlow 0 cedar_core_inv
xg1f s1f n1f vlow 0 cedar_core_inv
xg2f s2f n2f vlow 0 cedar_core_inv
xg3f s3f n3f vlow 0 cedar_core_inv
* Coarse copy: sa and rng high.
xmc v0c v1c v2c v3c vhigh inac inbc crefc dumc 0 vdd 0 0 0 0 0 vdd 0 cedar_mux
rpac inac pac 10
cac pac 0 20p
xl0c launch vlow i0c vlow vhigh 0 cedar_lshi
xl1c launch vlow i1c vlow vhigh 0 cedar_lshi
xl2c launch vlow i2c vlow vhigh 0 cedar_lshi
xl3c launch vlow i3c vlow vhigh 0 cedar_lshi
xs0c i0c s0c v0c 0 cedar_chain
xs1c i1c s1c v1c 0 cedar_chain
xs2c i2c s2c v2c 0 cedar_chain
xs3c i3c s3c v3c 0 cedar_chain
xg0c s0c n0c vlow 0 cedar_core_inv
xg1c s1c n1c vlow 0 cedar_core_inv
xg2c s2c n2c vlow 0 cedar_core_inv
xg3c s3c n3c vlow 0 cedar_core_inv
.ic v(paf)=1.35 v(inaf)=1.35 v(v0f)=1.35 v(v1f)=1.35 v(v2f)=1.35 v(v3f)=1.35
.ic v(pac)=1.35 v(inac)=1.35 v(v0c)=1.35 v(v1c)=1.35 v(v2c)=1.35 v(v3c)=1.35
.control
set num_threads=1
save v(v0f) v(v0c) v(launch)
tran 5p 5n
meas tran v0f_start find v(v0f) at=1.9n
meas tran v0c_start find v(v0c) at=1.9n
meas tran v0f_min min v(v0f) from=2n to=4.5n
meas tran v0c_min min v(v0c) from=2n to=4.5n
let droop_fine_mv = (v0f_start - v0f_min) * 1000
let droop_coarse_mv = (v0c_start - v0c_min) * 1000
let droop_ratio = droop_coarse_mv / droop_fine_mv
print droop_fine_mv
print droop_coarse_mv
print droop_ratio
.endc
.end
