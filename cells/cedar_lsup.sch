v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_lsup: VLOW (1.1 V) pulse in, VDD-level out (CKM, CK1, CK2, FIN to the counters).
A VLOW inverter makes inb; a cross-coupled (DCVS) pair on VDD: in pulls xb low, inb pulls x low;
out = VDD inverter of xb, so out follows in. Each cross-coupled PMOS has a cut PMOS between it and its node,
gated by the VLOW signal that pulls that node low (in for xb, inb for x): while that signal is high the cut's
gate sits only VDD-VLOW (0.5-0.9 V) below its source, so the pull-down wins with little fight; the old
pair's fight was most of its 72 fJ a pulse. The only VLOW-domain nodes are in, inb and the VLOW inverter;
VDD reaches in only through the gates of MN1 and MC1 (on xb and k1), never the VDD rail directly.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 120 0 1 {name=p3 lab=vlow}
C {devices/iopin.sym} 0 180 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 240 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPI L=0.35 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=inb}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vlow}
T {VLOW inverter PMOS, LVT 1.26/0.35: inb rising starts every falling output; 273 ps falling at slow, 1.57 V (lsup bench), 1.0 um 288, 0.84 um 300; a standard 1.26/0.15 was 70 ps slower (sizing runs)} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=inb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {VLOW inverter NMOS: smallest LVT, drives two gates} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=xb}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vss}
T {pulls xb low straight from in (rising output, two stages); 0.64 um (was 1.5): MC1 leaves it little to fight; 0.84 um rose 9 ps sooner at slow and loaded in with 0.6 fC a pulse more} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=inb}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=x}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vss}
T {pulls x low from inb (falling output); 0.84 um, 1.26 gained nothing (sizing runs)} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MC1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 320 870 0 1 {name=l18 lab=k1}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=xb}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vdd}
T {cut between MP1 and xb, gate on in: weak while in is high; in the falling edge pull-up stack: 274 ps falling at slow, 1.57 V (lsup bench); here rather than above MP1, 5% less energy and 9 ps faster (sizing runs)} 360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l23 lab=k1}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l24 lab=vdd}
T {cross-coupled PMOS restoring xb on a falling input: 1.0 um; 0.84 um fell 7 ps later at slow} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l25 lab=inb}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l26 lab=k2}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l28 lab=vdd}
T {cut between MP2 and x, gate on inb: minimum, x only feeds MP1} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l29 lab=xb}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l31 lab=k2}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l32 lab=vdd}
T {cross-coupled PMOS on x: minimum} 360 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPO L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l33 lab=xb}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l36 lab=vdd}
T {VDD output inverter PMOS 0.64 um (was 1.0): a counter flop clock pin (dfxtp_1 CLK) and about 3 fF of wire} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNO L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 lab=xb}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l38 lab=out}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l40 lab=vss}
T {output NMOS, LVT 0.64 um: a standard 0.42 um one left the falling output 31 ps later at slow, 1.57 V (sizing runs)} 1060 260 0 0 0.2 0.2 {}
