v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_fdly: finish delay D = T_slice(Vbal - 40 mV) - T_slice(Vbal) on VLOW, about 200 ps at tt.
Two inverters of the slice's own devices (PMOS 01v8, NMOS 01v8 LVT), so D tracks the slice over
corners. The first stage has the devices of a cedar_dcomp input (0.42 P + 0.84 N), so R sees the
same load as S0; D is the two stages' own delay (236 ps at tt with a dcomp b input as load; 1.26 um on MP2 moved it by 1 ps). In the drawn core D follows the slow rs edge: rd crosses VLOW/2 264 ps after rs at fast (extracted), 46 mV of the slice there; a high-Vt input PMOS and 3 output PMOS fingers took off 19 ps (doc/failures.md F41).} 0 -240 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 120 0 1 {name=p3 lab=vlow}
C {devices/iopin.sym} 0 180 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=d1}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vlow}
T {input stage: the devices of a cedar_dcomp input, equal load on R and S0} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=d1}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {input stage pull-down: as the dcomp input NMOS} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=vlow}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vlow}
T {output stage: the slice PMOS; drives a cedar_dcomp b input (1.26 um gained 1 ps: D is set by the slow R edge at stage 1)} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vss}
T {output stage: slice NMOS} 360 660 0 0 0.2 0.2 {}
