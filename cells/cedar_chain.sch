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
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=MP[15:0] L=0.15 W=0.84 nf=1 mult=1
ad=0.244 as=0.244 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS 0.84/0.15 standard Vt, twice the NMOS width:
balances rise and fall so that both comparators see equal
edges; with the NMOS it sets Q near 27 fC an edge at 1.35 V
(budget 25-30 fC) and 1.1 ns a slice at 1.1 V (budget 0.6-1.2 ns).} 320 -260 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -120 0 0 {name=XCW model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l10 lab=vss}
T {Estimated wire load, removed once the core is drawn: the output runs
about 10 um to the sharpener at the slice's end (cedar_core), 0.16 fF/um:
2 fF, as the kit's 1 x 1 um MIM (2.6 fF with its edge).} 540 -160 0 0 0.2 0.2 {}
