v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_pscl: the loop-cycle prescaler (architecture, "Energy, second design", lever E1; energy review ER1).
Two flops a and b on ck (the loop's launch node) in a twisted ring (Johnson counter): a takes NOT b, b
takes a, so ab goes 00, 10, 11, 01, 00 on ck's rising edges and only one flop switches a cycle.
bit1 = b, bit0 = a XOR b: counts 0, 1, 2, 3, 0. (A ripple cut, stage 2 clocked by stage 1's nodes,
took 13.8 fC a cycle at tt: stage 2's clocks and its static master sat on nodes that switch every cycle.)
Each flop is a C2MOS master (mb = NOT d while ck low) and a C2MOS slave (x = NOT mb while ck high), with
xn = NAND(x, clrb) and a clocked keeper (x = NOT xn while ck low), x being a or b: the slave is static whenever ck is
low, which is how every run ends (launch low from Finish through DONE), so both bits hold. The
masters have no keeper: each holds mb only while ck is high (at most half a loop cycle, 10 ns at
slow) and is driven whenever ck is low; a keeper there would need its own inverter node, since one
from x fights the slave at the edge.
clr high: mb forced high (MPaC, MPbC) with the master's pull-down cut at its foot (MNaF, MNbF), xn forced high, so
x = 0 through the slave (ck high) or the keeper (ck low): count 0 from any state and at either ck
level. clr is static while counting (PRECHARGE only); released with ck low, the first rising ck gives 1.
Outputs: q1 = NOR(bn, rdb) = bit1 AND rd; q0 = NOT q0n, q0n = NAND(rd, a XOR b) in one complex gate
(rd at the foot and as a parallel pull-up, so nothing in it switches while rd is low but the gates of
its data devices): both low while rd is low, so their up-shifters switch only when read; the flops
count and hold whatever rd does. co = NOT b (= NOT bit1): high after a clear, one rising edge each
time the count wraps from 3 to 0.
Load on ck: eight gates (three clocked devices in each flop and the ckb inverter). No resistor; every
well on vlow or vss. A stuck-high launch (a run that ends in ERR) leaves both masters floating: that
count is not used.
Cost, from the pscl block bench (signoff sim signoff/cedar.toml pscl, one run a corner, this cut): at tt
(27 C, VLOW 1.1 V) 10.6 fC (11.7 fJ) a loop cycle from vlow at 3 ns cycles, 10.9 fC at 7 ns and 11.0 fC
(12.1 fJ) at 20 ns (leakage), with co's, q0's and q1's up-shifter inputs as its loads; launch gives ck
about 3.1 fC a cycle besides (eight gates). slow 10.3-10.5 fC at 7 and 20 ns; fast 11.4-11.7 fC.
ck rising to co rising 0.61 ns at tt, 1.0 ns at slow, 0.40 ns at fast.} 0 -900 0 0 0.3 0.3 {}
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
T {ckb = NOT ck for both flops; smallest: one of the eight gates on launch} 360 -40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPaM1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l25 lab=bn}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l26 lab=vlow}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l27 lab=pma}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l28 lab=vlow}
T {flop a master pull-up, data bn (NOT b): smallest PMOS} 360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MPaM2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l30 lab=pma}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l31 lab=mba}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l32 lab=vlow}
T {flop a master clock (ck), at the output end: smallest PMOS} 360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MNaM2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l34 lab=mba}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l35 lab=nma}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 lab=vss}
T {flop a master clock (ckb), at the output end: smallest LVT NMOS} 1360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MNaM1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l37 lab=bn}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l38 lab=nma}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l39 lab=ka}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l40 lab=vss}
T {flop a master pull-down, data bn: smallest LVT NMOS} 1360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MNaF L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l41 lab=clrb}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l42 lab=ka}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l44 lab=vss}
T {flop a foot: cuts the master pull-down while clr, so MPaC wins without a fight: smallest LVT NMOS} 1360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPaC L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l45 lab=clrb}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l46 lab=vlow}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l47 lab=mba}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l48 lab=vlow}
T {flop a clear: mba high while clr: smallest PMOS} 1360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPaS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l49 lab=mba}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l50 lab=vlow}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l51 lab=psa}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l52 lab=vlow}
T {flop a slave pull-up, data mba: smallest PMOS} 1360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MPaS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l54 lab=psa}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l55 lab=a}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l56 lab=vlow}
T {flop a slave clock (ckb): smallest PMOS} 1360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1200 0 0 {name=MNaS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l58 lab=a}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l59 lab=nsa}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l60 lab=vss}
T {flop a slave clock (ck): smallest LVT NMOS} 1360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1400 0 0 {name=MNaS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l61 lab=mba}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l62 lab=nsa}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l64 lab=vss}
T {flop a slave pull-down, data mba: smallest LVT NMOS} 1360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPaG1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l66 lab=vlow}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l67 lab=an}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l68 lab=vlow}
T {flop a an = NAND(a, clrb): smallest PMOS} 2360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=MPaG2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l69 lab=clrb}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l70 lab=vlow}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l71 lab=an}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l72 lab=vlow}
T {flop a an forced high while clr: smallest PMOS} 2360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 400 0 0 {name=MNaG1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l74 lab=an}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l75 lab=nga}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l76 lab=vss}
T {flop a NAND pull-down, data a: smallest LVT NMOS} 2360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 600 0 0 {name=MNaG2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l77 lab=clrb}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l78 lab=nga}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l80 lab=vss}
T {flop a NAND pull-down, clrb at the rail end (static): smallest LVT NMOS} 2360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MPaL1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l81 lab=an}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l82 lab=vlow}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l83 lab=pla}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l84 lab=vlow}
T {flop a slave keeper, a = NOT an while ck low: smallest PMOS} 2360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MPaL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l85 lab=ck}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l86 lab=pla}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l87 lab=a}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l88 lab=vlow}
T {flop a slave keeper clock (ck): smallest PMOS} 2360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1200 0 0 {name=MNaL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l89 lab=ckb}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l90 lab=a}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l91 lab=nla}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l92 lab=vss}
T {flop a slave keeper clock (ckb): smallest LVT NMOS} 2360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1400 0 0 {name=MNaL1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l93 lab=an}
C {devices/lab_pin.sym} 2320 1370 0 1 {name=l94 lab=nla}
C {devices/lab_pin.sym} 2320 1430 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2320 1400 0 1 {name=l96 lab=vss}
T {flop a slave keeper pull-down: smallest LVT NMOS} 2360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MPbM1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l97 lab=a}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l98 lab=vlow}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l99 lab=pmb}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l100 lab=vlow}
T {flop b master pull-up, data a (a): smallest PMOS} 3360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=MPbM2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l101 lab=ck}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l102 lab=pmb}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l103 lab=mbb}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l104 lab=vlow}
T {flop b master clock (ck), at the output end: smallest PMOS} 3360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 400 0 0 {name=MNbM2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l105 lab=ckb}
C {devices/lab_pin.sym} 3320 370 0 1 {name=l106 lab=mbb}
C {devices/lab_pin.sym} 3320 430 0 1 {name=l107 lab=nmb}
C {devices/lab_pin.sym} 3320 400 0 1 {name=l108 lab=vss}
T {flop b master clock (ckb), at the output end: smallest LVT NMOS} 3360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 600 0 0 {name=MNbM1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l109 lab=a}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l110 lab=nmb}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l111 lab=kb}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l112 lab=vss}
T {flop b master pull-down, data a: smallest LVT NMOS} 3360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 800 0 0 {name=MNbF L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l113 lab=clrb}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l114 lab=kb}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l116 lab=vss}
T {flop b foot: cuts the master pull-down while clr, so MPbC wins without a fight: smallest LVT NMOS} 3360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1000 0 0 {name=MPbC L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=l117 lab=clrb}
C {devices/lab_pin.sym} 3320 970 0 1 {name=l118 lab=vlow}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=l119 lab=mbb}
C {devices/lab_pin.sym} 3320 1000 0 1 {name=l120 lab=vlow}
T {flop b clear: mbb high while clr: smallest PMOS} 3360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1200 0 0 {name=MPbS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1200 0 0 {name=l121 lab=mbb}
C {devices/lab_pin.sym} 3320 1170 0 1 {name=l122 lab=vlow}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l123 lab=psb}
C {devices/lab_pin.sym} 3320 1200 0 1 {name=l124 lab=vlow}
T {flop b slave pull-up, data mbb: smallest PMOS} 3360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1400 0 0 {name=MPbS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1400 0 0 {name=l125 lab=ckb}
C {devices/lab_pin.sym} 3320 1370 0 1 {name=l126 lab=psb}
C {devices/lab_pin.sym} 3320 1430 0 1 {name=l127 lab=b}
C {devices/lab_pin.sym} 3320 1400 0 1 {name=l128 lab=vlow}
T {flop b slave clock (ckb): smallest PMOS} 3360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 0 0 0 {name=MNbS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l129 lab=ck}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l130 lab=b}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l131 lab=nsb}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l132 lab=vss}
T {flop b slave clock (ck): smallest LVT NMOS} 4360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 200 0 0 {name=MNbS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 200 0 0 {name=l133 lab=mbb}
C {devices/lab_pin.sym} 4320 170 0 1 {name=l134 lab=nsb}
C {devices/lab_pin.sym} 4320 230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 4320 200 0 1 {name=l136 lab=vss}
T {flop b slave pull-down, data mbb: smallest LVT NMOS} 4360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 400 0 0 {name=MPbG1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l137 lab=b}
C {devices/lab_pin.sym} 4320 370 0 1 {name=l138 lab=vlow}
C {devices/lab_pin.sym} 4320 430 0 1 {name=l139 lab=bn}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l140 lab=vlow}
T {flop b bn = NAND(b, clrb): smallest PMOS} 4360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 600 0 0 {name=MPbG2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l141 lab=clrb}
C {devices/lab_pin.sym} 4320 570 0 1 {name=l142 lab=vlow}
C {devices/lab_pin.sym} 4320 630 0 1 {name=l143 lab=bn}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l144 lab=vlow}
T {flop b bn forced high while clr: smallest PMOS} 4360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 800 0 0 {name=MNbG1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 800 0 0 {name=l145 lab=b}
C {devices/lab_pin.sym} 4320 770 0 1 {name=l146 lab=bn}
C {devices/lab_pin.sym} 4320 830 0 1 {name=l147 lab=ngb}
C {devices/lab_pin.sym} 4320 800 0 1 {name=l148 lab=vss}
T {flop b NAND pull-down, data b: smallest LVT NMOS} 4360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 1000 0 0 {name=MNbG2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 1000 0 0 {name=l149 lab=clrb}
C {devices/lab_pin.sym} 4320 970 0 1 {name=l150 lab=ngb}
C {devices/lab_pin.sym} 4320 1030 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4320 1000 0 1 {name=l152 lab=vss}
T {flop b NAND pull-down, clrb at the rail end (static): smallest LVT NMOS} 4360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1200 0 0 {name=MPbL1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 1200 0 0 {name=l153 lab=bn}
C {devices/lab_pin.sym} 4320 1170 0 1 {name=l154 lab=vlow}
C {devices/lab_pin.sym} 4320 1230 0 1 {name=l155 lab=plb}
C {devices/lab_pin.sym} 4320 1200 0 1 {name=l156 lab=vlow}
T {flop b slave keeper, b = NOT bn while ck low: smallest PMOS} 4360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1400 0 0 {name=MPbL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 1400 0 0 {name=l157 lab=ck}
C {devices/lab_pin.sym} 4320 1370 0 1 {name=l158 lab=plb}
C {devices/lab_pin.sym} 4320 1430 0 1 {name=l159 lab=b}
C {devices/lab_pin.sym} 4320 1400 0 1 {name=l160 lab=vlow}
T {flop b slave keeper clock (ck): smallest PMOS} 4360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 0 0 0 {name=MNbL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l161 lab=ckb}
C {devices/lab_pin.sym} 5320 -30 0 1 {name=l162 lab=b}
C {devices/lab_pin.sym} 5320 30 0 1 {name=l163 lab=nlb}
C {devices/lab_pin.sym} 5320 0 0 1 {name=l164 lab=vss}
T {flop b slave keeper clock (ckb): smallest LVT NMOS} 5360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 200 0 0 {name=MNbL1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 200 0 0 {name=l165 lab=bn}
C {devices/lab_pin.sym} 5320 170 0 1 {name=l166 lab=nlb}
C {devices/lab_pin.sym} 5320 230 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 5320 200 0 1 {name=l168 lab=vss}
T {flop b slave keeper pull-down: smallest LVT NMOS} 5360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 400 0 0 {name=MPCO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 400 0 0 {name=l169 lab=b}
C {devices/lab_pin.sym} 5320 370 0 1 {name=l170 lab=vlow}
C {devices/lab_pin.sym} 5320 430 0 1 {name=l171 lab=co}
C {devices/lab_pin.sym} 5320 400 0 1 {name=l172 lab=vlow}
T {co = NOT bit1 into the CKM up-shifter; a buffer keeps that load and its kickback off b: smallest} 5360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 600 0 0 {name=MNCO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 600 0 0 {name=l173 lab=b}
C {devices/lab_pin.sym} 5320 570 0 1 {name=l174 lab=co}
C {devices/lab_pin.sym} 5320 630 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 5320 600 0 1 {name=l176 lab=vss}
T {co pull-down: smallest (co rises once every four cycles)} 5360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 800 0 0 {name=MPQ1A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 800 0 0 {name=l177 lab=rdb}
C {devices/lab_pin.sym} 5320 770 0 1 {name=l178 lab=vlow}
C {devices/lab_pin.sym} 5320 830 0 1 {name=l179 lab=y1}
C {devices/lab_pin.sym} 5320 800 0 1 {name=l180 lab=vlow}
T {q1 = NOR(bn, rdb): rdb at the rail end, off while rd is low: smallest PMOS} 5360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 1000 0 0 {name=MPQ1B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 1000 0 0 {name=l181 lab=bn}
C {devices/lab_pin.sym} 5320 970 0 1 {name=l182 lab=y1}
C {devices/lab_pin.sym} 5320 1030 0 1 {name=l183 lab=q1}
C {devices/lab_pin.sym} 5320 1000 0 1 {name=l184 lab=vlow}
T {q1 pull-up, data bn: smallest PMOS} 5360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 1200 0 0 {name=MNQ1A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 1200 0 0 {name=l185 lab=bn}
C {devices/lab_pin.sym} 5320 1170 0 1 {name=l186 lab=q1}
C {devices/lab_pin.sym} 5320 1230 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 5320 1200 0 1 {name=l188 lab=vss}
T {q1 pull-down, data bn: smallest LVT NMOS} 5360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 1400 0 0 {name=MNQ1B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5280 1400 0 0 {name=l189 lab=rdb}
C {devices/lab_pin.sym} 5320 1370 0 1 {name=l190 lab=q1}
C {devices/lab_pin.sym} 5320 1430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 5320 1400 0 1 {name=l192 lab=vss}
T {q1 held low while rd is low: smallest LVT NMOS} 5360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 0 0 0 {name=MNX1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l193 lab=a}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l194 lab=q0n}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l195 lab=z1}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l196 lab=vss}
T {q0n pull-down, a AND NOT b: smallest LVT NMOS} 6360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 200 0 0 {name=MNX2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 200 0 0 {name=l197 lab=bn}
C {devices/lab_pin.sym} 6320 170 0 1 {name=l198 lab=z1}
C {devices/lab_pin.sym} 6320 230 0 1 {name=l199 lab=z}
C {devices/lab_pin.sym} 6320 200 0 1 {name=l200 lab=vss}
T {q0n pull-down, a AND NOT b: smallest LVT NMOS} 6360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 400 0 0 {name=MNX3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 400 0 0 {name=l201 lab=an}
C {devices/lab_pin.sym} 6320 370 0 1 {name=l202 lab=q0n}
C {devices/lab_pin.sym} 6320 430 0 1 {name=l203 lab=z2}
C {devices/lab_pin.sym} 6320 400 0 1 {name=l204 lab=vss}
T {q0n pull-down, NOT a AND b: smallest LVT NMOS} 6360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 600 0 0 {name=MNX4 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 600 0 0 {name=l205 lab=b}
C {devices/lab_pin.sym} 6320 570 0 1 {name=l206 lab=z2}
C {devices/lab_pin.sym} 6320 630 0 1 {name=l207 lab=z}
C {devices/lab_pin.sym} 6320 600 0 1 {name=l208 lab=vss}
T {q0n pull-down, NOT a AND b: smallest LVT NMOS} 6360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 800 0 0 {name=MNXR L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6280 800 0 0 {name=l209 lab=rd}
C {devices/lab_pin.sym} 6320 770 0 1 {name=l210 lab=z}
C {devices/lab_pin.sym} 6320 830 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 6320 800 0 1 {name=l212 lab=vss}
T {q0n foot on rd: open while rd is low, so z is left charged and the data devices above switch no charge: smallest LVT NMOS} 6360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1000 0 0 {name=MPXR L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 1000 0 0 {name=l213 lab=rd}
C {devices/lab_pin.sym} 6320 970 0 1 {name=l214 lab=vlow}
C {devices/lab_pin.sym} 6320 1030 0 1 {name=l215 lab=q0n}
C {devices/lab_pin.sym} 6320 1000 0 1 {name=l216 lab=vlow}
T {holds q0n high while rd is low: smallest PMOS} 6360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1200 0 0 {name=MPX1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 1200 0 0 {name=l217 lab=an}
C {devices/lab_pin.sym} 6320 1170 0 1 {name=l218 lab=vlow}
C {devices/lab_pin.sym} 6320 1230 0 1 {name=l219 lab=w1}
C {devices/lab_pin.sym} 6320 1200 0 1 {name=l220 lab=vlow}
T {q0n pull-up, a AND b (XNOR): smallest PMOS} 6360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1400 0 0 {name=MPX2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 1400 0 0 {name=l221 lab=bn}
C {devices/lab_pin.sym} 6320 1370 0 1 {name=l222 lab=w1}
C {devices/lab_pin.sym} 6320 1430 0 1 {name=l223 lab=q0n}
C {devices/lab_pin.sym} 6320 1400 0 1 {name=l224 lab=vlow}
T {q0n pull-up, a AND b: smallest PMOS} 6360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 0 0 0 {name=MPX3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7280 0 0 0 {name=l225 lab=a}
C {devices/lab_pin.sym} 7320 -30 0 1 {name=l226 lab=vlow}
C {devices/lab_pin.sym} 7320 30 0 1 {name=l227 lab=w2}
C {devices/lab_pin.sym} 7320 0 0 1 {name=l228 lab=vlow}
T {q0n pull-up, NOT a AND NOT b: smallest PMOS} 7360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 200 0 0 {name=MPX4 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7280 200 0 0 {name=l229 lab=b}
C {devices/lab_pin.sym} 7320 170 0 1 {name=l230 lab=w2}
C {devices/lab_pin.sym} 7320 230 0 1 {name=l231 lab=q0n}
C {devices/lab_pin.sym} 7320 200 0 1 {name=l232 lab=vlow}
T {q0n pull-up, NOT a AND NOT b: smallest PMOS} 7360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 400 0 0 {name=MPQ0 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7280 400 0 0 {name=l233 lab=q0n}
C {devices/lab_pin.sym} 7320 370 0 1 {name=l234 lab=vlow}
C {devices/lab_pin.sym} 7320 430 0 1 {name=l235 lab=q0}
C {devices/lab_pin.sym} 7320 400 0 1 {name=l236 lab=vlow}
T {q0 = NOT q0n, into its up-shifter: smallest PMOS} 7360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7300 600 0 0 {name=MNQ0 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7280 600 0 0 {name=l237 lab=q0n}
C {devices/lab_pin.sym} 7320 570 0 1 {name=l238 lab=q0}
C {devices/lab_pin.sym} 7320 630 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 7320 600 0 1 {name=l240 lab=vss}
T {q0 pull-down: smallest LVT NMOS} 7360 560 0 0 0.2 0.2 {}
