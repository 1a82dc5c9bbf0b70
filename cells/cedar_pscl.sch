v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_pscl: the loop-cycle prescaler (architecture, "Energy, second design", lever E1; energy review ER1).
Two toggle stages of the smallest devices on VLOW count the rising edges of ck (the loop's launch node);
bit0 = x1, bit1 = x2 (ripple: stage 2 is clocked by stage 1's own nodes, c2 = xb1, cb2 = x1, so it
toggles when bit0 falls). Each stage is a C2MOS master (mb = NOT xb while c low) and a C2MOS slave
(x = NOT mb while c high) with xb = NAND(x, clrb) and a clocked keeper (x = NOT xb while c low), so the
slave is static whenever ck is low, which is how every run ends (launch low from Finish through DONE).
Stage 1's master has no keeper: it holds mb1 only while ck is high (at most half a loop cycle, 10 ns at
slow) and is driven whenever ck is low; a keeper there would need its own inverter node (a keeper from
x1 fights the slave at the edge). Stage 2's master holds for as long as bit0 is 0, so it has one:
m2 = NOT mb2 and mb2 = NOT m2 while c2 high.
clr high: mb forced high (MPxC) with the master's pull-down cut at its foot (MNxF), xb forced high, so
x = 0 through the slave (c high) or the keeper (c low): both bits 0 from any state and any ck level;
released with ck low, the first rising ck gives count 1. clr is static while counting (PRECHARGE only).
Outputs: q0 = NOR(xb1, rdb) = bit0 AND rd, q1 = NOR(xb2, rdb) = bit1 AND rd: low while rd is low, so
their up-shifters switch only when read; the bits count and hold whatever rd does. co = NOT x2
(= NOT bit1): high after a clear, one rising edge each time the count wraps from 3 to 0.
Load on ck: five gates (stage 1's three clocked devices and the ckb inverter). No resistor; every
well on vlow or vss. A stuck-high launch (a run that ends in ERR) leaves mb1 floating: its count is
not used.
Cost (pscl block bench, tt, 27 C, VLOW 1.1 V; signoff sim pscl --corner tt): 13.8 fC (15.1 fJ) a loop
cycle from vlow at 3 ns cycles, 14.2 fC (15.6 fJ) at 20 ns, with co's, q0's and q1's up-shifter
inputs as its loads; launch gives ck a further 1.8-2.0 fC a cycle. Over the 12 fJ budget: ckb 1.8 fC,
stage 1 6.3 (xb1 carries ten gates: stage 2's clocks and q0), stage 2 3.9, the rest 1.7 (split-supply
run of the same bench, 3 ns).} 0 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=clr}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=rd}
C {devices/opin.sym} 0 180 0 1 {name=p4 lab=q0}
C {devices/opin.sym} 0 240 0 1 {name=p5 lab=q1}
C {devices/opin.sym} 0 300 0 1 {name=p6 lab=co}
C {devices/iopin.sym} 0 360 0 1 {name=p7 lab=vlow}
C {devices/iopin.sym} 0 420 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPCK L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vlow}
T {ckb = NOT ck for stage 1; smallest: one of the five gates on launch} 360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MNCK L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 320 170 0 1 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {ckb pull-down; smallest (launch load)} 360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPCL L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l9 lab=clr}
C {devices/lab_pin.sym} 320 370 0 1 {name=l10 lab=vlow}
C {devices/lab_pin.sym} 320 430 0 1 {name=l11 lab=clrb}
C {devices/lab_pin.sym} 320 400 0 1 {name=l12 lab=vlow}
T {clrb = NOT clr; static while counting: smallest} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MNCL L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l13 lab=clr}
C {devices/lab_pin.sym} 320 570 0 1 {name=l14 lab=clrb}
C {devices/lab_pin.sym} 320 630 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l16 lab=vss}
T {clrb pull-down: smallest} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPRD L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 800 0 0 {name=l17 lab=rd}
C {devices/lab_pin.sym} 320 770 0 1 {name=l18 lab=vlow}
C {devices/lab_pin.sym} 320 830 0 1 {name=l19 lab=rdb}
C {devices/lab_pin.sym} 320 800 0 1 {name=l20 lab=vlow}
T {rdb = NOT rd; static while counting: smallest} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MNRD L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l21 lab=rd}
C {devices/lab_pin.sym} 320 970 0 1 {name=l22 lab=rdb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l24 lab=vss}
T {rdb pull-down: smallest} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MP1M1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l25 lab=xb1}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l26 lab=vlow}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l27 lab=pm1}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l28 lab=vlow}
T {stage 1 master pull-up, data xb1: smallest PMOS} 360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MP1M2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l30 lab=pm1}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l31 lab=mb1}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l32 lab=vlow}
T {stage 1 master clock (ck), at the output end: smallest PMOS} 360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MN1M2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l34 lab=mb1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l35 lab=nm1}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 lab=vss}
T {stage 1 master clock (ckb), at the output end: smallest LVT NMOS} 1360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MN1M1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l37 lab=xb1}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l38 lab=nm1}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l39 lab=k1}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l40 lab=vss}
T {stage 1 master pull-down, data xb1: smallest LVT NMOS} 1360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MN1F L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l41 lab=clrb}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l42 lab=k1}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l44 lab=vss}
T {stage 1 foot: cuts the master pull-down while clr, so MP1C wins without a fight: smallest LVT NMOS} 1360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MP1C L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l45 lab=clrb}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l46 lab=vlow}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l47 lab=mb1}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l48 lab=vlow}
T {stage 1 clear: mb1 high while clr: smallest PMOS} 1360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MP1S1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l49 lab=mb1}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l50 lab=vlow}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l51 lab=ps1}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l52 lab=vlow}
T {stage 1 slave pull-up, data mb1: smallest PMOS} 1360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MP1S2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l54 lab=ps1}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l55 lab=x1}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l56 lab=vlow}
T {stage 1 slave clock (ckb): smallest PMOS} 1360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=MN1S2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l58 lab=x1}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l59 lab=ns1}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l60 lab=vss}
T {stage 1 slave clock (ck): smallest LVT NMOS} 1360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1400 0 0 {name=MN1S1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l61 lab=mb1}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l62 lab=ns1}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l64 lab=vss}
T {stage 1 slave pull-down, data mb1: smallest LVT NMOS} 1360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MP1G1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l65 lab=x1}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l66 lab=vlow}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l67 lab=xb1}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l68 lab=vlow}
T {stage 1 xb1 = NAND(x1, clrb): smallest PMOS} 2360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=MP1G2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l69 lab=clrb}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l70 lab=vlow}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l71 lab=xb1}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l72 lab=vlow}
T {stage 1 xb1 forced high while clr: smallest PMOS} 2360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 400 0 0 {name=MN1G1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l73 lab=x1}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l74 lab=xb1}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l75 lab=ng1}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l76 lab=vss}
T {stage 1 NAND pull-down, data x1: smallest LVT NMOS} 2360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 600 0 0 {name=MN1G2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l77 lab=clrb}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l78 lab=ng1}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l80 lab=vss}
T {stage 1 NAND pull-down, clrb at the rail end (static): smallest LVT NMOS} 2360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MP1L1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l81 lab=xb1}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l82 lab=vlow}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l83 lab=pl1}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l84 lab=vlow}
T {stage 1 slave keeper, x1 = NOT xb1 while ck low: smallest PMOS} 2360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MP1L2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l85 lab=ck}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l86 lab=pl1}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l87 lab=x1}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l88 lab=vlow}
T {stage 1 slave keeper clock (ck): smallest PMOS} 2360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1200 0 0 {name=MN1L2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l89 lab=ckb}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l90 lab=x1}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l91 lab=nl1}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l92 lab=vss}
T {stage 1 slave keeper clock (ckb): smallest LVT NMOS} 2360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1400 0 0 {name=MN1L1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l93 lab=xb1}
C {devices/lab_pin.sym} 2320 1370 0 1 {name=l94 lab=nl1}
C {devices/lab_pin.sym} 2320 1430 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2320 1400 0 1 {name=l96 lab=vss}
T {stage 1 slave keeper pull-down: smallest LVT NMOS} 2360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MP2M1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l97 lab=xb2}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l98 lab=vlow}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l99 lab=pm2}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l100 lab=vlow}
T {stage 2 master pull-up, data xb2: smallest PMOS} 3360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=MP2M2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l101 lab=xb1}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l102 lab=pm2}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l103 lab=mb2}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l104 lab=vlow}
T {stage 2 master clock (xb1), at the output end: smallest PMOS} 3360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 400 0 0 {name=MN2M2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l105 lab=x1}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l106 lab=mb2}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l107 lab=nm2}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l108 lab=vss}
T {stage 2 master clock (x1), at the output end: smallest LVT NMOS} 3360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 600 0 0 {name=MN2M1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l109 lab=xb2}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l110 lab=nm2}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l111 lab=k2}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l112 lab=vss}
T {stage 2 master pull-down, data xb2: smallest LVT NMOS} 3360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 800 0 0 {name=MN2F L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l113 lab=clrb}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l114 lab=k2}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l116 lab=vss}
T {stage 2 foot: cuts the master pull-down while clr, so MP2C wins without a fight: smallest LVT NMOS} 3360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1000 0 0 {name=MP2C L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=l117 lab=clrb}
C {devices/lab_pin.sym} 3320 970 0 1 {name=l118 lab=vlow}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=l119 lab=mb2}
C {devices/lab_pin.sym} 3320 1000 0 1 {name=l120 lab=vlow}
T {stage 2 clear: mb2 high while clr: smallest PMOS} 3360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1200 0 0 {name=MP2I L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l121 lab=mb2}
C {devices/lab_pin.sym} 3320 1170 0 1 {name=l122 lab=vlow}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l123 lab=m2}
C {devices/lab_pin.sym} 3320 1200 0 1 {name=l124 lab=vlow}
T {stage 2 master inverter m2 = NOT mb2 (the keeper's input): smallest} 3360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1400 0 0 {name=MN2I L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 1400 0 0 {name=l125 lab=mb2}
C {devices/lab_pin.sym} 3320 1370 0 1 {name=l126 lab=m2}
C {devices/lab_pin.sym} 3320 1430 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3320 1400 0 1 {name=l128 lab=vss}
T {stage 2 master inverter pull-down: smallest} 3360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=MP2K1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l129 lab=m2}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l130 lab=vlow}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l131 lab=pk2}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l132 lab=vlow}
T {stage 2 master keeper, mb2 = NOT m2 while c2 high: smallest} 4360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 200 0 0 {name=MP2K2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 200 0 0 {name=l133 lab=x1}
C {devices/lab_pin.sym} 4320 170 0 1 {name=l134 lab=pk2}
C {devices/lab_pin.sym} 4320 230 0 1 {name=l135 lab=mb2}
C {devices/lab_pin.sym} 4320 200 0 1 {name=l136 lab=vlow}
T {stage 2 master keeper clock (x1): smallest} 4360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 400 0 0 {name=MN2K2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l137 lab=xb1}
C {devices/lab_pin.sym} 4320 370 0 1 {name=l138 lab=mb2}
C {devices/lab_pin.sym} 4320 430 0 1 {name=l139 lab=nk2}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l140 lab=vss}
T {stage 2 master keeper clock (xb1): smallest} 4360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 600 0 0 {name=MN2K1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l141 lab=m2}
C {devices/lab_pin.sym} 4320 570 0 1 {name=l142 lab=nk2}
C {devices/lab_pin.sym} 4320 630 0 1 {name=l143 lab=k2}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l144 lab=vss}
T {stage 2 master keeper pull-down, on the foot k2 (cut while clr): smallest} 4360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 800 0 0 {name=MP2S1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 800 0 0 {name=l145 lab=mb2}
C {devices/lab_pin.sym} 4320 770 0 1 {name=l146 lab=vlow}
C {devices/lab_pin.sym} 4320 830 0 1 {name=l147 lab=ps2}
C {devices/lab_pin.sym} 4320 800 0 1 {name=l148 lab=vlow}
T {stage 2 slave pull-up, data mb2: smallest PMOS} 4360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1000 0 0 {name=MP2S2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 1000 0 0 {name=l149 lab=x1}
C {devices/lab_pin.sym} 4320 970 0 1 {name=l150 lab=ps2}
C {devices/lab_pin.sym} 4320 1030 0 1 {name=l151 lab=x2}
C {devices/lab_pin.sym} 4320 1000 0 1 {name=l152 lab=vlow}
T {stage 2 slave clock (x1): smallest PMOS} 4360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 1200 0 0 {name=MN2S2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 1200 0 0 {name=l153 lab=xb1}
C {devices/lab_pin.sym} 4320 1170 0 1 {name=l154 lab=x2}
C {devices/lab_pin.sym} 4320 1230 0 1 {name=l155 lab=ns2}
C {devices/lab_pin.sym} 4320 1200 0 1 {name=l156 lab=vss}
T {stage 2 slave clock (xb1): smallest LVT NMOS} 4360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 1400 0 0 {name=MN2S1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 1400 0 0 {name=l157 lab=mb2}
C {devices/lab_pin.sym} 4320 1370 0 1 {name=l158 lab=ns2}
C {devices/lab_pin.sym} 4320 1430 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 4320 1400 0 1 {name=l160 lab=vss}
T {stage 2 slave pull-down, data mb2: smallest LVT NMOS} 4360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 0 0 0 {name=MP2G1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l161 lab=x2}
C {devices/lab_pin.sym} 5320 -30 0 1 {name=l162 lab=vlow}
C {devices/lab_pin.sym} 5320 30 0 1 {name=l163 lab=xb2}
C {devices/lab_pin.sym} 5320 0 0 1 {name=l164 lab=vlow}
T {stage 2 xb2 = NAND(x2, clrb): smallest PMOS} 5360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 200 0 0 {name=MP2G2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 200 0 0 {name=l165 lab=clrb}
C {devices/lab_pin.sym} 5320 170 0 1 {name=l166 lab=vlow}
C {devices/lab_pin.sym} 5320 230 0 1 {name=l167 lab=xb2}
C {devices/lab_pin.sym} 5320 200 0 1 {name=l168 lab=vlow}
T {stage 2 xb2 forced high while clr: smallest PMOS} 5360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 400 0 0 {name=MN2G1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 400 0 0 {name=l169 lab=x2}
C {devices/lab_pin.sym} 5320 370 0 1 {name=l170 lab=xb2}
C {devices/lab_pin.sym} 5320 430 0 1 {name=l171 lab=ng2}
C {devices/lab_pin.sym} 5320 400 0 1 {name=l172 lab=vss}
T {stage 2 NAND pull-down, data x2: smallest LVT NMOS} 5360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 600 0 0 {name=MN2G2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 600 0 0 {name=l173 lab=clrb}
C {devices/lab_pin.sym} 5320 570 0 1 {name=l174 lab=ng2}
C {devices/lab_pin.sym} 5320 630 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 5320 600 0 1 {name=l176 lab=vss}
T {stage 2 NAND pull-down, clrb at the rail end (static): smallest LVT NMOS} 5360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 800 0 0 {name=MP2L1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 800 0 0 {name=l177 lab=xb2}
C {devices/lab_pin.sym} 5320 770 0 1 {name=l178 lab=vlow}
C {devices/lab_pin.sym} 5320 830 0 1 {name=l179 lab=pl2}
C {devices/lab_pin.sym} 5320 800 0 1 {name=l180 lab=vlow}
T {stage 2 slave keeper, x2 = NOT xb2 while xb1 low: smallest PMOS} 5360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 1000 0 0 {name=MP2L2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 1000 0 0 {name=l181 lab=xb1}
C {devices/lab_pin.sym} 5320 970 0 1 {name=l182 lab=pl2}
C {devices/lab_pin.sym} 5320 1030 0 1 {name=l183 lab=x2}
C {devices/lab_pin.sym} 5320 1000 0 1 {name=l184 lab=vlow}
T {stage 2 slave keeper clock (xb1): smallest PMOS} 5360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 1200 0 0 {name=MN2L2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 1200 0 0 {name=l185 lab=x1}
C {devices/lab_pin.sym} 5320 1170 0 1 {name=l186 lab=x2}
C {devices/lab_pin.sym} 5320 1230 0 1 {name=l187 lab=nl2}
C {devices/lab_pin.sym} 5320 1200 0 1 {name=l188 lab=vss}
T {stage 2 slave keeper clock (x1): smallest LVT NMOS} 5360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 1400 0 0 {name=MN2L1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 1400 0 0 {name=l189 lab=xb2}
C {devices/lab_pin.sym} 5320 1370 0 1 {name=l190 lab=nl2}
C {devices/lab_pin.sym} 5320 1430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 5320 1400 0 1 {name=l192 lab=vss}
T {stage 2 slave keeper pull-down: smallest LVT NMOS} 5360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=MPCO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l193 lab=x2}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l194 lab=vlow}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l195 lab=co}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l196 lab=vlow}
T {co = NOT bit1 into the CKM up-shifter; a buffer keeps that load and its kickback off x2: smallest} 6360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 200 0 0 {name=MNCO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 200 0 0 {name=l197 lab=x2}
C {devices/lab_pin.sym} 6320 170 0 1 {name=l198 lab=co}
C {devices/lab_pin.sym} 6320 230 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 6320 200 0 1 {name=l200 lab=vss}
T {co pull-down: smallest (co rises once every four cycles)} 6360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 400 0 0 {name=MPQ0A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 400 0 0 {name=l201 lab=rdb}
C {devices/lab_pin.sym} 6320 370 0 1 {name=l202 lab=vlow}
C {devices/lab_pin.sym} 6320 430 0 1 {name=l203 lab=y0}
C {devices/lab_pin.sym} 6320 400 0 1 {name=l204 lab=vlow}
T {q0 = NOR(xb1, rdb): rdb at the rail end, off while rd is low: smallest PMOS} 6360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 600 0 0 {name=MPQ0B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 600 0 0 {name=l205 lab=xb1}
C {devices/lab_pin.sym} 6320 570 0 1 {name=l206 lab=y0}
C {devices/lab_pin.sym} 6320 630 0 1 {name=l207 lab=q0}
C {devices/lab_pin.sym} 6320 600 0 1 {name=l208 lab=vlow}
T {q0 pull-up, data xb1: smallest PMOS} 6360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 800 0 0 {name=MNQ0A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 800 0 0 {name=l209 lab=xb1}
C {devices/lab_pin.sym} 6320 770 0 1 {name=l210 lab=q0}
C {devices/lab_pin.sym} 6320 830 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 6320 800 0 1 {name=l212 lab=vss}
T {q0 pull-down, data xb1: smallest LVT NMOS} 6360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 1000 0 0 {name=MNQ0B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 1000 0 0 {name=l213 lab=rdb}
C {devices/lab_pin.sym} 6320 970 0 1 {name=l214 lab=q0}
C {devices/lab_pin.sym} 6320 1030 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 6320 1000 0 1 {name=l216 lab=vss}
T {q0 held low while rd is low: smallest LVT NMOS} 6360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1200 0 0 {name=MPQ1A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 1200 0 0 {name=l217 lab=rdb}
C {devices/lab_pin.sym} 6320 1170 0 1 {name=l218 lab=vlow}
C {devices/lab_pin.sym} 6320 1230 0 1 {name=l219 lab=y1}
C {devices/lab_pin.sym} 6320 1200 0 1 {name=l220 lab=vlow}
T {q1 = NOR(xb2, rdb): rdb at the rail end, off while rd is low: smallest PMOS} 6360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1400 0 0 {name=MPQ1B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 1400 0 0 {name=l221 lab=xb2}
C {devices/lab_pin.sym} 6320 1370 0 1 {name=l222 lab=y1}
C {devices/lab_pin.sym} 6320 1430 0 1 {name=l223 lab=q1}
C {devices/lab_pin.sym} 6320 1400 0 1 {name=l224 lab=vlow}
T {q1 pull-up, data xb2: smallest PMOS} 6360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7300 0 0 0 {name=MNQ1A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7280 0 0 0 {name=l225 lab=xb2}
C {devices/lab_pin.sym} 7320 -30 0 1 {name=l226 lab=q1}
C {devices/lab_pin.sym} 7320 30 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 7320 0 0 1 {name=l228 lab=vss}
T {q1 pull-down, data xb2: smallest LVT NMOS} 7360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7300 200 0 0 {name=MNQ1B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7280 200 0 0 {name=l229 lab=rdb}
C {devices/lab_pin.sym} 7320 170 0 1 {name=l230 lab=q1}
C {devices/lab_pin.sym} 7320 230 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 7320 200 0 1 {name=l232 lab=vss}
T {q1 held low while rd is low: smallest LVT NMOS} 7360 160 0 0 0.2 0.2 {}
