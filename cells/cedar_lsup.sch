v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_lsup: VLOW (1.1 V) pulse in, VDD-level out (CKM, CK1, CK2, FIN to the counters).
A VLOW inverter makes inb; a cross-coupled (DCVS) pair on VDD: in pulls xb low, inb pulls x low;
out = VDD inverter of xb, so out follows in. The only VLOW-domain nodes are in, inb and the
VLOW inverter; VDD reaches them only through the pull-down NMOS drain overlap.} 0 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -260 0 1 {name=p2 lab=out}
C {devices/iopin.sym} -200 -220 0 1 {name=p3 lab=vlow}
C {devices/iopin.sym} -200 -180 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -140 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPI L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 lab=vlow}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=inb}
T {VLOW input inverter PMOS, standard Vt, 1.26 um: inb rises first on a falling input, the slow path.} 160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=vss}
T {VLOW input inverter NMOS, smallest LVT: drives only one pull-down gate.} 160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l9 lab=xb}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 620 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=vss}
T {DCVS pull-down on xb, LVT: only 1.1 V of gate drive against MP1 with up to 2.03 V;
1.5 um beats the 0.84 um MP1 quickly at 2.03 V (rising delay 135 ps).} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 980 100 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l16 lab=vss}
T {Pull-down on x, LVT 1.0 um: fights only the 0.42 um MP2.} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l20 lab=xb}
T {Cross-coupled PMOS on xb, 0.84 um: restores xb fast on a falling input, the slow edge (falling delay 240 ps at 1.57 V, 300 with 0.42 um).} 660 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l23 lab=xb}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l24 lab=x}
T {Cross-coupled PMOS on x, minimum 0.42 um: x only feeds MP1, so it needs little.} 1060 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MPO L=0.15 W=1.0 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l28 lab=out}
T {VDD output inverter PMOS 1.0 um, NMOS 0.64 um: a counter flop clock pin (1.8 fF) and its wire (about 5 fF).} 1460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNO L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l30 lab=xb}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l32 lab=vss}
T {VDD output inverter NMOS.} 1460 60 0 0 0.2 0.2 {}
