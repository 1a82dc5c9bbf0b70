v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_lshi: launch shifter, VLOW edge in, 0-VHIGH edge out at a slice input.
nb = NAND(in, en) on VHIGH, with high-Vt PMOS; out = NOT nb on VHIGH (a slice stage).
VHIGH and VLOW are the SoC's fixed rails (1.6 and 1.1 V at every corner), so a high input leaves the
high-Vt PMOS at Vgs = -0.5 V, in weak inversion: 2.4 nA (tt), 110 nA (ff, 70 C) for 0.42/0.15 with
1.6 V across (plain ngspice, DC), and it leaks only while nb is low. No cross-coupled pair, no cut,
no VLOW device: two gates on the launch node, two stages each way.
Rise: in rises, nb falls (MNI, MNE), out rises. Fall: in falls, nb rises (MPI, full 1.6 V drive), out falls.
en low: MPE holds nb at VHIGH and MNE opens the pull-down: out held low whatever in does.
vlow is kept in the port list (architecture) and connects to no device.} 0 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=en}
C {devices/opin.sym} 0 120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 180 0 1 {name=p4 lab=vlow}
C {devices/iopin.sym} 0 240 0 1 {name=p5 lab=vhigh}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 100 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vhigh}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=nb}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vhigh}
T {pull-up on in, high Vt: off enough at Vgs -0.5 V (above); minimum, full drive on a falling in: 89 ps falling (lshi bench, tt), was 274 through the old pair} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 300 0 0 {name=MPE L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=vhigh}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vhigh}
T {en low holds nb high (out low); high Vt as MPI, minimum, en is static} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=nb}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=sn}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vss}
T {pull-down on in, at the output end: minimum LVT; no pair to fight, 149 ps rising (lshi bench, tt)} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=sn}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vss}
T {en: opens the pull-down of a held slice; minimum, static} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 320 870 0 1 {name=l18 lab=vhigh}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vhigh}
T {output inverter: a slice stage (0.42/0.42), so the edge into stage 0 looks like one inside the slice} 360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1100 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l22 lab=out}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l24 lab=vss}
T {output pull-down: as the slice stage NMOS} 360 1060 0 0 0.2 0.2 {}
