v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_lsup: VLOW (1.1 V) pulse in, VDD-level out (CKM, CK1, CK2, FIN to the counters).
A VLOW inverter makes inb. xb = NOT in at VDD: pulled low by in (MN1), pulled high through MC1 (gate in)
and MP1 (gate out). out: pulled high through MPO (gate xb) and MC2 (gate inb), pulled low by inb (MNO).
So out is itself one side of the cross-coupled pair: no separate x node and no output inverter on VDD,
the old cut's node x and the inverter's input were a third of its charge. Each cut (MC1, MC2) sits
at Vgs = -(VDD - VLOW) while its node is pulled low, so the pull-down wins with little fight.
Rise: in rises, xb falls, out rises (two stages). Fall: inb rises, out falls (MNO), then MP1 lets
xb rise and turns MPO off. Static: no path is on in either state.
The only VLOW-domain nodes are in and inb; VDD reaches in only through the gates of MN1 and MC1.} 0 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 120 0 1 {name=p3 lab=vlow}
C {devices/iopin.sym} 0 180 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 240 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPI L=0.35 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=inb}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vlow}
T {VLOW inverter PMOS, LVT 0.64/0.35 (was 1.26): inb rising starts every falling output; MNO now falls straight from inb} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=inb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {VLOW inverter NMOS: smallest LVT; inb falling turns MC2 on for the rise} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=xb}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vss}
T {pulls xb low from in (rising output): 0.64 um; 0.84 um gained nothing at slow, 1.57 V (sizing runs)} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=k1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=xb}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vdd}
T {cut between MP1 and xb, gate on in: weak while in is high; minimum} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 320 870 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=k1}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vdd}
T {restores xb once out has fallen: minimum, only xb to charge} 360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MPO L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l21 lab=xb}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l23 lab=k2}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l24 lab=vdd}
T {output pull-up (gate xb): the counter flop clock pin and 3 fF of wire through two PMOS; 1.26 um: 1.0 um rose in 324 ps at slow, 1.57 V (lsup bench)} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MC2 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l25 lab=inb}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l26 lab=k2}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l28 lab=vdd}
T {cut between MPO and out, gate on inb: weak once inb is high, so MNO pulls out down; standard Vt (high Vt rose 20 ps later at slow)} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=MNO L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l29 lab=inb}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l32 lab=vss}
T {output pull-down on inb, LVT 0.84 um: fights MPO through MC2 until xb rises} 360 1460 0 0 0.2 0.2 {}
