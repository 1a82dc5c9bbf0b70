* mux_leak: off leakage of cedar_mux legs (transmission gates) and of VCT0, at every corner
* Failure F5 (doc/failures.md): off legs leaked from VCT0 into whatever idle bus sat lower and made
* the fast corner read low. Here every control is low (every switch open), vhigh at the corner's VHIGH, and
* signoff's corner sets process and temperature (ff, 70 C is the one that matters).
* 1) One leg of slice 0 (to ina) over a grid: VCT0 at 1.0, 1.3, 1.6 V against the ina bus at 0 V
*    (a grounded pin), 1.05 V (F5's bias: 0.55 V across at VCT0 = 1.6 V) and 1.6 V (an idle bus left
*    precharged while VCT0 falls: the bus-side junction of the PMOS is forward-biased into the well on
*    VCT0). The current is read in ina's source; vct1-3 sit at the bus voltage and inb, cref, dum at
*    VCT0, so no other leg has voltage across it into ina. Positive = out of VCT0 into the bus.
*    leak_leg_worst_na is the largest magnitude with the bus at or below VCT0 + 0.05 V (the run's
*    cases); the two with the bus 0.3 and 0.6 V above VCT0 are printed apart: they are the well's
*    forward-biased junction and channel (wells on VCTk), a hazard for any idle bus held high.
* 2) All of VCT0 in a run's worst case: ina, inb, cref grounded and dum at VCT0 (as if SD closed),
*    at VCT0 = 1.6 V (start of a run) and 1.0 V (end: PRE's 0.6 V pushes current in), and with the
*    three idle buses at 1.05 V (F5's bias). Read in VCT0's source; positive = out of VCT0.
* 3) Bare devices (W = 10 um), gate off, one side at 1.6 V and the other at 0 V (body at the source
*    for the PMOS well on VCT, at 0 for the NMOS), to show the choice of flavour and length: the leg's
*    PMOS (pfet_01v8 0.17) against the first cut's 0.15, and its NMOS half (nfet_01v8_lvt 0.5)
*    against LVT 0.15 and standard-Vt 0.15; with the on-resistance x width at 1.0 V of each
*    (gate at 0 for the PMOS, at vhigh for the NMOS, body as in the leg).
* signoff supplies the models, the corner's vdd, vhigh and vlow, and the cells.

vhs vh 0 {vhigh}
v10 n10 0 1.0
v13 n13 0 1.3
v16 n16 0 {vhigh}
vb0 b0 0 0
vb105 b105 0 1.05
* 1) leg grid
vl1v0_0v0 i1v0_0v0 0 0
vk1v0_0v0 k1v0_0v0 0 0
X1v0_0v0 n10 k1v0_0v0 k1v0_0v0 k1v0_0v0 vh i1v0_0v0 n10 n10 n10 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v0_1v05 i1v0_1v05 0 1.05
vk1v0_1v05 k1v0_1v05 0 1.05
X1v0_1v05 n10 k1v0_1v05 k1v0_1v05 k1v0_1v05 vh i1v0_1v05 n10 n10 n10 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v0_1v6 i1v0_1v6 0 {vhigh}
vk1v0_1v6 k1v0_1v6 0 {vhigh}
X1v0_1v6 n10 k1v0_1v6 k1v0_1v6 k1v0_1v6 vh i1v0_1v6 n10 n10 n10 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v3_0v0 i1v3_0v0 0 0
vk1v3_0v0 k1v3_0v0 0 0
X1v3_0v0 n13 k1v3_0v0 k1v3_0v0 k1v3_0v0 vh i1v3_0v0 n13 n13 n13 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v3_1v05 i1v3_1v05 0 1.05
vk1v3_1v05 k1v3_1v05 0 1.05
X1v3_1v05 n13 k1v3_1v05 k1v3_1v05 k1v3_1v05 vh i1v3_1v05 n13 n13 n13 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v3_1v6 i1v3_1v6 0 {vhigh}
vk1v3_1v6 k1v3_1v6 0 {vhigh}
X1v3_1v6 n13 k1v3_1v6 k1v3_1v6 k1v3_1v6 vh i1v3_1v6 n13 n13 n13 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v6_0v0 i1v6_0v0 0 0
vk1v6_0v0 k1v6_0v0 0 0
X1v6_0v0 n16 k1v6_0v0 k1v6_0v0 k1v6_0v0 vh i1v6_0v0 n16 n16 n16 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v6_1v05 i1v6_1v05 0 1.05
vk1v6_1v05 k1v6_1v05 0 1.05
X1v6_1v05 n16 k1v6_1v05 k1v6_1v05 k1v6_1v05 vh i1v6_1v05 n16 n16 n16 0 0 0 0 0 0 0 0 0 cedar_mux
vl1v6_1v6 i1v6_1v6 0 {vhigh}
vk1v6_1v6 k1v6_1v6 0 {vhigh}
X1v6_1v6 n16 k1v6_1v6 k1v6_1v6 k1v6_1v6 vh i1v6_1v6 n16 n16 n16 0 0 0 0 0 0 0 0 0 cedar_mux
* 2) VCT0 as a whole
vt16 t16 0 {vhigh}
Xt16 t16 n16 n16 n16 vh b0 b0 b0 t16 0 0 0 0 0 0 0 0 0 cedar_mux
vt10 t10 0 1.0
Xt10 t10 n10 n10 n10 vh b0 b0 b0 t10 0 0 0 0 0 0 0 0 0 cedar_mux
vtf5 tf5 0 {vhigh}
Xtf5 tf5 n16 n16 n16 vh b105 b105 b105 tf5 0 0 0 0 0 0 0 0 0 cedar_mux
* 3) bare devices, W = 10 um (off: d at 0 V through an ammeter, s at 1.6 V; on: 1 mV across at 1.0 V)
vd999 n999 0 0.999
vop015 oop015 0 0
XOp015 oop015 vh n16 n16 sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrp015 n999 orp015 0
XRp015 orp015 0 n10 n10 sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vop017 oop017 0 0
XOp017 oop017 vh n16 n16 sky130_fd_pr__pfet_01v8 L=0.17 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrp017 n999 orp017 0
XRp017 orp017 0 n10 n10 sky130_fd_pr__pfet_01v8 L=0.17 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
von015 oon015 0 0
XOn015 oon015 0 n16 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrn015 n999 orn015 0
XRn015 orn015 vh n10 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vonl015 oonl015 0 0
XOnl015 oonl015 0 n16 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrnl015 n999 ornl015 0
XRnl015 ornl015 vh n10 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vonl050 oonl050 0 0
XOnl050 oonl050 0 n16 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrnl050 n999 ornl050 0
XRnl050 ornl050 vh n10 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
op
let leak_leg_vct1v0_0v0 = i(vl1v0_0v0) * 1e9
let leak_leg_vct1v0_1v05 = i(vl1v0_1v05) * 1e9
let leak_leg_vct1v0_1v6 = i(vl1v0_1v6) * 1e9
let leak_leg_vct1v3_0v0 = i(vl1v3_0v0) * 1e9
let leak_leg_vct1v3_1v05 = i(vl1v3_1v05) * 1e9
let leak_leg_vct1v3_1v6 = i(vl1v3_1v6) * 1e9
let leak_leg_vct1v6_0v0 = i(vl1v6_0v0) * 1e9
let leak_leg_vct1v6_1v05 = i(vl1v6_1v05) * 1e9
let leak_leg_vct1v6_1v6 = i(vl1v6_1v6) * 1e9
let leak_leg_worst = 0
if abs(leak_leg_vct1v0_0v0) > leak_leg_worst
 let leak_leg_worst = abs(leak_leg_vct1v0_0v0)
end
if abs(leak_leg_vct1v0_1v05) > leak_leg_worst
 let leak_leg_worst = abs(leak_leg_vct1v0_1v05)
end
if abs(leak_leg_vct1v3_0v0) > leak_leg_worst
 let leak_leg_worst = abs(leak_leg_vct1v3_0v0)
end
if abs(leak_leg_vct1v3_1v05) > leak_leg_worst
 let leak_leg_worst = abs(leak_leg_vct1v3_1v05)
end
if abs(leak_leg_vct1v6_0v0) > leak_leg_worst
 let leak_leg_worst = abs(leak_leg_vct1v6_0v0)
end
if abs(leak_leg_vct1v6_1v05) > leak_leg_worst
 let leak_leg_worst = abs(leak_leg_vct1v6_1v05)
end
if abs(leak_leg_vct1v6_1v6) > leak_leg_worst
 let leak_leg_worst = abs(leak_leg_vct1v6_1v6)
end
echo "leak_leg_vct1v0_0v0_na = $&leak_leg_vct1v0_0v0"
echo "leak_leg_vct1v0_1v05_na = $&leak_leg_vct1v0_1v05"
echo "leak_leg_vct1v0_1v6_na = $&leak_leg_vct1v0_1v6"
echo "leak_leg_vct1v3_0v0_na = $&leak_leg_vct1v3_0v0"
echo "leak_leg_vct1v3_1v05_na = $&leak_leg_vct1v3_1v05"
echo "leak_leg_vct1v3_1v6_na = $&leak_leg_vct1v3_1v6"
echo "leak_leg_vct1v6_0v0_na = $&leak_leg_vct1v6_0v0"
echo "leak_leg_vct1v6_1v05_na = $&leak_leg_vct1v6_1v05"
echo "leak_leg_vct1v6_1v6_na = $&leak_leg_vct1v6_1v6"
echo "leak_leg_worst_na = $&leak_leg_worst"
let leak_vct0_1v6 = -i(vt16) * 1e9
let leak_vct0_1v0 = -i(vt10) * 1e9
let leak_vct0_f5 = -i(vtf5) * 1e9
echo "leak_vct0_1v6_na = $&leak_vct0_1v6"
echo "leak_vct0_1v0_na = $&leak_vct0_1v0"
echo "leak_vct0_f5_na = $&leak_vct0_f5"
let ioff_p015 = abs(i(vop015)) * 1e9 / 10
let ronw_p015 = 1e-3 / abs(i(vrp015)) * 10
echo "dev_p015_ioff_na_per_um = $&ioff_p015"
let ronwk_p015 = ronw_p015 / 1000
echo "dev_p015_ron_kohm_um = $&ronwk_p015"
let ioff_p017 = abs(i(vop017)) * 1e9 / 10
let ronw_p017 = 1e-3 / abs(i(vrp017)) * 10
echo "dev_p017_ioff_na_per_um = $&ioff_p017"
let ronwk_p017 = ronw_p017 / 1000
echo "dev_p017_ron_kohm_um = $&ronwk_p017"
let ioff_n015 = abs(i(von015)) * 1e9 / 10
let ronw_n015 = 1e-3 / abs(i(vrn015)) * 10
echo "dev_n015_ioff_na_per_um = $&ioff_n015"
let ronwk_n015 = ronw_n015 / 1000
echo "dev_n015_ron_kohm_um = $&ronwk_n015"
let ioff_nl015 = abs(i(vonl015)) * 1e9 / 10
let ronw_nl015 = 1e-3 / abs(i(vrnl015)) * 10
echo "dev_nl015_ioff_na_per_um = $&ioff_nl015"
let ronwk_nl015 = ronw_nl015 / 1000
echo "dev_nl015_ron_kohm_um = $&ronwk_nl015"
let ioff_nl050 = abs(i(vonl050)) * 1e9 / 10
let ronw_nl050 = 1e-3 / abs(i(vrnl050)) * 10
echo "dev_nl050_ioff_na_per_um = $&ioff_nl050"
let ronwk_nl050 = ronw_nl050 / 1000
echo "dev_nl050_ron_kohm_um = $&ronwk_nl050"
.endc
.end
