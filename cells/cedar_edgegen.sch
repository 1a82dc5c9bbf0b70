v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_edgegen: launch = C(NOT s, NOT r) while running, on VLOW.
C-element: m = NOT MAJ(s, r, launchn): m high once s and r are both low, low once both high.
launch = NOT launchn, launchn = OAI21(go, launch; m): launch rises on m only when go; it falls on m
always, so a cycle under way completes and every run ends with launch low after a whole cycle.
launchn is also the C-element's hold input (it equals NOT m while go or launch is high; stopped,
m is a NOR of s and r that nothing reads), so no separate inverter of m switches each edge.
go = en AND NOT finl; finl is an SR latch set by the first fin pulse, cleared while en is low.
s and r see identical devices (one series and one hold device of each type).} 0 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=s}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=r}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 180 0 0 {name=p4 lab=fin}
C {devices/opin.sym} 0 240 0 0 {name=p5 lab=launch}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=vlow}
C {devices/iopin.sym} 0 360 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPS1 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=s}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=x1}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vlow}
T {C-element pull-up stack, s: the launch rise waits on it (two PMOS in series at 1.1 V); 1.0 um: 849 ps r-to-launch rise, 0.84 um 887 ps (loop sizing runs, tt)} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPR1 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=r}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=x1}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=m}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vlow}
T {C-element pull-up stack, r: as MPS1} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MNS1 L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=s}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=m}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=y1}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vss}
T {C-element pull-down stack, s: 0.64 um (was 0.84); 0.42 um slowed the launch fall by 61 ps (loop sizing runs)} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MNR1 L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=r}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=y1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vss}
T {C-element pull-down stack, r: as MNS1} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l17 lab=launchn}
C {devices/lab_pin.sym} 320 870 0 1 {name=l18 lab=vlow}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=x2}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vlow}
T {hold path (majority with launchn): minimum, holds only} 360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l21 lab=s}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l22 lab=x2}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l23 lab=m}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l24 lab=vlow}
T {hold path, s: minimum} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l25 lab=r}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l26 lab=x2}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l27 lab=m}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l28 lab=vlow}
T {hold path, r: minimum} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l29 lab=s}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l30 lab=m}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l31 lab=y2}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l32 lab=vss}
T {hold path, s: minimum} 360 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l33 lab=r}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l34 lab=m}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l35 lab=y2}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l36 lab=vss}
T {hold path, r: minimum} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 lab=launchn}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l38 lab=y2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l40 lab=vss}
T {hold path pull-down: minimum} 1060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MPM L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l41 lab=m}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l42 lab=vlow}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l43 lab=launchn}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l44 lab=vlow}
T {OAI21: m low pulls launchn high at once (launch falls whatever go is); 0.84 um, 0.64 um slowed the fall 39 ps (loop sizing runs)} 1060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MPG L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 700 0 0 {name=l45 lab=go}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l46 lab=vlow}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l47 lab=w}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l48 lab=vlow}
T {OAI21 pull-up stack with MPL: holds launchn high while stopped; minimum} 1060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MPL L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l49 lab=launch}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l50 lab=w}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l51 lab=launchn}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l52 lab=vlow}
T {OAI21 pull-up stack, launch feedback: minimum} 1060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MNM L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l53 lab=m}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l54 lab=launchn}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l55 lab=z}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l56 lab=vss}
T {OAI21 pull-down: m high starts a launch rise; minimum (was 0.84): the whole OAI at 0.64 um cost 0.8 fC an edge (loop sizing runs)} 1060 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=MNG L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l57 lab=go}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l58 lab=z}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l60 lab=vss}
T {OAI21: a launch rise starts only when go; minimum} 1060 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MNL L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l61 lab=launch}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l62 lab=z}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l64 lab=vss}
T {OAI21: launch high holds itself until m falls; minimum} 1060 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPO L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l65 lab=launchn}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l66 lab=vlow}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l67 lab=launch}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l68 lab=vlow}
T {launch driver: five cedar_lshi inputs and the CKM cedar_lsup input, about 17 fF; 1.26 um (was 1.68): 0.6 fC an edge less, the rise 31 ps slower (loop sizing runs)} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=MNO L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l69 lab=launchn}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l70 lab=launch}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l72 lab=vss}
T {launch driver pull-down: half the PMOS} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MPEI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l73 lab=en}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l74 lab=vlow}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l75 lab=enb}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l76 lab=vlow}
T {en inverter: minimum, en is slow} 1760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 700 0 0 {name=MNEI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l77 lab=en}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l78 lab=enb}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l80 lab=vss}
T {en inverter pull-down} 1760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 900 0 0 {name=MPF1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l81 lab=enb}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l82 lab=vlow}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l83 lab=f1}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l84 lab=vlow}
T {latch: finl = NOR(enb, finlb): series pull-up, 2x minimum} 1760 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1100 0 0 {name=MPF2 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l85 lab=finlb}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l86 lab=f1}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l87 lab=finl}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l88 lab=vlow}
T {latch NOR, finlb side} 1760 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1300 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l89 lab=enb}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l90 lab=finl}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l92 lab=vss}
T {latch: en low clears finl} 1760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1500 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l93 lab=finlb}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l94 lab=finl}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l96 lab=vss}
T {latch NOR pull-down, finlb side} 1760 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MPF3 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l97 lab=fin}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l98 lab=vlow}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l99 lab=f2}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l100 lab=vlow}
T {latch: finlb = NOR(fin, finl): series pull-up} 2460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPF4 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l101 lab=finl}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l102 lab=f2}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l103 lab=finlb}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l104 lab=vlow}
T {latch NOR, finl side} 2460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=MNF3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l105 lab=fin}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l106 lab=finlb}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l108 lab=vss}
T {latch: a fin pulse sets finl} 2460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=MNF4 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l109 lab=finl}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l110 lab=finlb}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l112 lab=vss}
T {latch NOR pull-down, finl side} 2460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPG1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l113 lab=enb}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l114 lab=vlow}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l115 lab=g1}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l116 lab=vlow}
T {go = NOR(enb, finl): series pull-up} 2460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1100 0 0 {name=MPG2 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l117 lab=finl}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l118 lab=g1}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l119 lab=go}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l120 lab=vlow}
T {go NOR, finl side} 2460 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1300 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l121 lab=enb}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l122 lab=go}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l124 lab=vss}
T {go NOR pull-down, en side} 2460 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1500 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l125 lab=finl}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l126 lab=go}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l128 lab=vss}
T {go NOR pull-down, fin side} 2460 1460 0 0 0.2 0.2 {}
