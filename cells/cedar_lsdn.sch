v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_lsdn: a static VDD-level control (0 or 1.62-1.98 V; EN, RNG, RSTC) to VLOW.
Two VLOW inverters: the first takes the VDD-level gate (safe: 1.98 V on a 1.8 V device; its PMOS
sees Vgs up to +0.88 V and stays off), the second restores the polarity, so out follows in.} 0 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -260 0 1 {name=p2 lab=out}
C {devices/iopin.sym} -200 -220 0 1 {name=p3 lab=vlow}
C {devices/iopin.sym} -200 -180 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 lab=vlow}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=inb}
T {Minimum standard-Vt PMOS: the control is static, so only size (overlap from the VDD-level gate onto VLOW) matters.} 160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=vss}
T {Minimum NMOS, gate at VDD level.} 160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 lab=vlow}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l10 lab=vlow}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l11 lab=inb}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l12 lab=out}
T {Output inverter PMOS, twice the NMOS: drives a few gates of VLOW logic (edge generator, core) in under 1 ns.} 660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 lab=vss}
T {Output inverter NMOS, minimum.} 660 -140 0 0 0.2 0.2 {}
