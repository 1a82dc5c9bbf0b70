* mux_ron: on-resistance of one cedar_mux leg (a transmission gate) at 1.0 V and 1.6 V, and of PRE plus a leg
* X1: slice 0 leg to ina (sa high, fine range): vct0 = 1.005 V, ina = 0.995 V (the end of a run).
* X2: slice 1 leg to ina (sa and rng high): vct1 = 1.005 V, ina = vct0 = 0.995 V (slice 0's leg carries nothing).
* X3: PRE plus slice 0's leg (pre and sa high): vhigh through 1 ohm, ina held 10 mV below vhigh
*     (the end of precharge, which sets the settling tail); X4 once more with ina at 1.0 V (start).
* X5: slice 0 leg at 1.6 V (the start of a run): vct0 = vhigh, ina = vhigh - 10 mV (PRE has no voltage across).
* Ron = voltage across the switch nodes / current; the 1 ohm supply resistors are outside the nodes used.
* MNH: a bare copy of the leg's NMOS half (MN0 in cells/cedar_mux.sch: LVT 10/0.5 in 2 fingers, gate at vhigh,
*      body at 0) at 1.0 V, to show its share of the leg's current (ron_nhalf_1v0_ohm).
* gate_*_closed_v: the closed legs' PMOS gates (0) and NMOS-half gates (vhigh), slices 0 and 1.
* signoff supplies the models, the corner's vdd, vhigh and vlow, and the cells.

* each instance has its own VHIGH (through 1 ohm) so no instance's current moves another's rail
vhs vhs 0 {vhigh}
rh1 vhs vh1 1
rh2 vhs vh2 1
rh3 vhs vh3 1
rh4 vhs vh4 1
rh5 vhs vh5 1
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
* X5: slice 0 leg at 1.6 V
va5 a5 0 {vhigh}
vi5 i5 0 {vhigh-0.01}
X5 a5 vh5 vh5 vh5 vh5 i5 0 0 0 0 vd 0 0 0 0 0 0 0 cedar_mux
* MNH: bare NMOS half at 1.0 V
vah ah 0 1.005
vih ih 0 0.995
XMNH ih vhs ah 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58

.control
set num_threads=1
op
let ron_leg = (v(a1)-v(i1))/abs(i(va1))
let ron_leg1 = (v(a2)-v(i2))/abs(i(va2))
let ron_leg_1v6 = (v(a5)-v(i5))/abs(i(va5))
let ron_pre_leg = (v(vh3)-v(i3))/abs(i(vi3))
let ron_pre = (v(vh3)-v(c3))/abs(i(vi3))
let ron_pre_leg_1v0 = (v(vh4)-v(i4))/abs(i(vi4))
let ron_nhalf = (v(ah)-v(ih))/abs(i(vah))
let nhalf_share = 100 * ron_leg / ron_nhalf
echo "ron_leg_ohm = $&ron_leg"
echo "ron_leg1_ohm = $&ron_leg1"
echo "ron_leg_1v6_ohm = $&ron_leg_1v6"
echo "ron_pre_leg_ohm = $&ron_pre_leg"
echo "ron_pre_ohm = $&ron_pre"
echo "ron_pre_leg_1v0_ohm = $&ron_pre_leg_1v0"
echo "ron_nhalf_1v0_ohm = $&ron_nhalf"
echo "nhalf_share_1v0_pct = $&nhalf_share"
* the closed legs' gates: PMOS at 0, NMOS half at vhigh (slice 0 from the inverters, slice 1 from the NANDs)
let gp0 = v(x1.gsa0)
let gn0 = v(x1.nsa0)
let gp1 = v(x2.gsa1)
let gn1 = v(x2.nsa1)
echo "gate_p_closed_v = $&gp0"
echo "gate_n_closed_v = $&gn0"
echo "gate_p1_closed_v = $&gp1"
echo "gate_n1_closed_v = $&gn1"
.endc
.end
