v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_chain: one 16-stage inverter slice of the race, wells on vsup.
Sense slices run from VCTk (1.6 V falling to 1.0 V), the reference slice from VLOW (1.1 V).
Nets are joined by labels; stage k drives n[k+1], stage 15 drives out.} 0 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 560 -200 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -140 0 1 {name=p3 lab=vsup}
C {devices/iopin.sym} 0 -80 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=MP[15:0] L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS 0.42/0.15 standard Vt, the kit's smallest: the charge an edge
from VCTk is the stages' own gate and junction charge, so the smallest
devices give the finest step (about 24.5 codes a pF, architecture,
Budgets: Q <= 20.5 fC at 1.35 V); the rising and falling comparators
each compare their own kind of edge, so rise and fall need not match.} 320 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l1 lab=n[15:1],in}
C {devices/lab_pin.sym} 280 -190 0 1 {name=l2 lab=vsup}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l3 lab=vsup}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l4 lab=out,n[15:1]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -20 0 0 {name=MN[15:0] L=0.15 W=0.42 nf=1 mult=1
ad=0.122 as=0.122 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS 0.42/0.15 LVT: the kit's smallest LVT device; low Vt keeps
the slice at 1.1 ns with 1.1 V on it (standard Vt gave 1.45 ns).
Minimum size keeps the charge an edge, so the energy, low.} 320 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l5 lab=n[15:1],in}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l6 lab=out,n[15:1]}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 10 0 1 {name=l8 lab=vss}
T {No wire load on out: the sharpener's first inverter (cedar_core) abuts the
last stage, under 3 um of metal 1 (about 0.4 fF); the extracted core carries it.
The first cut's 1 x 1 um MIM estimate (2.6 fF) drew about 10% of a step.} 540 -160 0 0 0.2 0.2 {}
