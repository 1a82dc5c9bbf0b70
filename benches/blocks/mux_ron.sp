* mux_ron: on-resistance of one cedar_mux leg at 1.0 V on both sides, and of PRE plus a leg
* X1: slice 0 leg to ina (sa high, fine range): vct0 = 1.005 V, ina = 0.995 V.
* X2: slice 1 leg to ina (sa and rng high): vct1 = 1.005 V, ina = vct0 = 0.995 V (slice 0's leg carries nothing).
* X3: PRE plus slice 0's leg (pre and sa high): vhigh through 1 ohm, ina held 10 mV below vhigh
*     (the end of precharge, which sets the settling tail), and once more with ina at 1.0 V (start).
* Ron = voltage across the switch nodes / current; the 1 ohm supply resistors are outside the nodes used.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/cedar_mux.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1

* each instance has its own VHIGH (through 1 ohm) so no instance's current moves another's rail
vhs vhs 0 {vhigh}
rh1 vhs vh1 1
rh2 vhs vh2 1
rh3 vhs vh3 1
rh4 vhs vh4 1
vds vds 0 {vdd}
rd vds vd 1
* controls: VDD-level highs, lows at 0 (static: an operating point needs no edges)
* X1: slice 0 leg
va1 a1 0 1.005
vi1 i1 0 0.995
X1 a1 vh1 vh1 vh1 vh1 i1 0 0 0 0 vd 0 0 0 0 0 0 0 cedar_mux
* X2: slice 1 leg, rng high; vct2, vct3 held at ina too, so legs 2 and 3 carry nothing
va2 a2 0 1.005
vi2 i2 0 0.995
X2 i2 a2 i2 i2 vh2 i2 0 0 0 0 vd 0 0 0 0 0 vd 0 cedar_mux
* X3: PRE + slice 0 leg at the end of precharge
vi3 i3 0 {vhigh-0.01}
X3 c3 vh3 vh3 vh3 vh3 i3 0 0 0 vd vd 0 0 0 0 0 0 0 cedar_mux
* X4: PRE + slice 0 leg with the pin at 1.0 V
vi4 i4 0 1.0
X4 c4 vh4 vh4 vh4 vh4 i4 0 0 0 vd vd 0 0 0 0 0 0 0 cedar_mux

.control
set num_threads=1
op
let ron_leg = (v(a1)-v(i1))/abs(i(va1))
let ron_leg1 = (v(a2)-v(i2))/abs(i(va2))
let ron_pre_leg = (v(vh3)-v(i3))/abs(i(vi3))
let ron_pre = (v(vh3)-v(c3))/abs(i(vi3))
let ron_pre_leg_1v0 = (v(vh4)-v(i4))/abs(i(vi4))
echo "ron_leg_ohm = $&ron_leg"
echo "ron_leg1_ohm = $&ron_leg1"
echo "ron_pre_leg_ohm = $&ron_pre_leg"
echo "ron_pre_ohm = $&ron_pre"
echo "ron_pre_leg_1v0_ohm = $&ron_pre_leg_1v0"
.endc
.end
