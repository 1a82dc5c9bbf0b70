v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_edgegen: launch = NOT C(s, r) in one static stage on VLOW, while running.
Main stacks: launch is pulled up through MPT (stop), MPS (s), MPR (r) once s and r are both low, and down
through MNS (s), MNR (r) once both are high. The hold paths keep launch while s and r differ: up
through (MPSH | MPRH) and MPH (launchn), down through (MNSH | MNRH | MNTH) and MNH (launchn).
launchn = NOT launch (MPK, MNK), the hold input only.
stop = NAND(en, finlb) = NOT en OR finl; finl is an SR latch set by the first fin pulse, cleared while
en is low (finlb falls during the pulse itself, so stop rises at once). stop only opens the pull-up
(MPT); it holds launch low through MNTH only once launch is low, so a falling launch already due
still goes out, no rising one follows, and every run ends on a whole cycle with launch low.
MNEL pulls launch low while en is low, so every run starts from launch low, whatever the state at
power-up (a launch left high with EN low was held by MPH and cleared only at the first precharge:
review of the drawn core, RV21).
The old cut (C-element node m, an OAI21 and a driver, three stages) is gone: the loop's edge
waits on one stage and the launch node carries only the shifters and one inverter.
s and r see identical devices (one series and one hold device of each type).} 0 -450 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=s}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=r}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 180 0 0 {name=p4 lab=fin}
C {devices/opin.sym} 0 240 0 0 {name=p5 lab=launch}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=vlow}
C {devices/iopin.sym} 0 360 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPT L=0.15 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=stop}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=vp}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vlow}
T {header of the pull-up stack, gate on stop: static while running, so 4 um costs no charge an edge and leaves two devices in the stack} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MPS L=0.35 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=s}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=vp}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=xp}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vlow}
T {pull-up on s, LVT 1.0/0.35: at 1.1 V it carries 39 uA against 26 for a standard 1.0/0.15 (Vds 0.55 V) and turns on earlier; the rise waits on it; same gate area as the old 1.0 + 0.42 um on s} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MPR L=0.35 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=r}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=xp}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=launch}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vlow}
T {pull-up on r: as MPS; 1.5 um rose 120 ps sooner but cost 0.4 fC an edge (edgegen bench, tt)} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MNS L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=launch}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=yn}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vss}
T {pull-down on s, LVT 0.64: 0.42 um slowed the launch fall 86 ps for 0.15 fC an edge (edgegen bench, tt)} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=MNR L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l17 lab=r}
C {devices/lab_pin.sym} 320 870 0 1 {name=l18 lab=yn}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vss}
T {pull-down on r: as MNS} 360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MPSH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l21 lab=s}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l22 lab=vlow}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l23 lab=xh}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l24 lab=vlow}
T {hold high while s and r differ: minimum} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPRH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l25 lab=r}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l26 lab=vlow}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l27 lab=xh}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l28 lab=vlow}
T {hold high, r: minimum} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l29 lab=launchn}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l30 lab=xh}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l31 lab=launch}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l32 lab=vlow}
T {hold high, launchn at the output end: one drain on launch; minimum} 360 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MNSH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l33 lab=s}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l34 lab=yh}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l36 lab=vss}
T {hold low while s and r differ: minimum} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNRH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 lab=r}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l38 lab=yh}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l40 lab=vss}
T {hold low, r: minimum} 1060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MNTH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l41 lab=stop}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l42 lab=yh}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l44 lab=vss}
T {hold low while stopped (s and r low, the pull-up open at MPT): minimum} 1060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 700 0 0 {name=l45 lab=launchn}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l46 lab=launch}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l47 lab=yh}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l48 lab=vss}
T {hold low, launchn at the output end: minimum} 1060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MPK L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l49 lab=launch}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l50 lab=vlow}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l51 lab=launchn}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l52 lab=vlow}
T {launchn for the hold paths: minimum, the one load on launch beside the shifters} 1060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MNK L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l53 lab=launch}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l54 lab=launchn}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l56 lab=vss}
T {launchn pull-down: minimum} 1060 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MPEI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l58 lab=vlow}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l59 lab=enb}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l60 lab=vlow}
T {en inverter: minimum, en is slow} 1060 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MNEI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l62 lab=enb}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l64 lab=vss}
T {en inverter pull-down} 1060 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPF1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l65 lab=enb}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l66 lab=vlow}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l67 lab=f1}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l68 lab=vlow}
T {latch: finl = NOR(enb, finlb): series pull-up, 2x minimum} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MPF2 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l69 lab=finlb}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l70 lab=f1}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l71 lab=finl}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l72 lab=vlow}
T {latch NOR, finlb side} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 500 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l73 lab=enb}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l74 lab=finl}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l76 lab=vss}
T {latch: en low clears finl} 1760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 700 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l77 lab=finlb}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l78 lab=finl}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l80 lab=vss}
T {latch NOR pull-down, finlb side} 1760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 900 0 0 {name=MPF3 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l81 lab=fin}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l82 lab=vlow}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l83 lab=f2}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l84 lab=vlow}
T {latch: finlb = NOR(fin, finl): series pull-up} 1760 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1100 0 0 {name=MPF4 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l85 lab=finl}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l86 lab=f2}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l87 lab=finlb}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l88 lab=vlow}
T {latch NOR, finl side} 1760 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1300 0 0 {name=MNF3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l89 lab=fin}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l90 lab=finlb}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l92 lab=vss}
T {latch: a fin pulse pulls finlb low, so stop rises within the pulse} 1760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1500 0 0 {name=MNF4 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l93 lab=finl}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l94 lab=finlb}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l96 lab=vss}
T {latch NOR pull-down, finl side} 1760 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l97 lab=en}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l98 lab=vlow}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l99 lab=stop}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l100 lab=vlow}
T {stop = NAND(en, finlb): minimum, static during a run} 2460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l101 lab=finlb}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l102 lab=vlow}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l103 lab=stop}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l104 lab=vlow}
T {stop NAND, finlb side} 2460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l105 lab=en}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l106 lab=stop}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l107 lab=t1}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l108 lab=vss}
T {stop NAND pull-down, en} 2460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l109 lab=finlb}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l110 lab=t1}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l112 lab=vss}
T {stop NAND pull-down, finlb} 2460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1700 0 0 {name=MNEL L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l113 lab=enb}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l114 lab=launch}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l116 lab=vss}
T {launch cleared while en is low (RV21): minimum LVT, gate on enb, static during the run (enb low), so it costs only its drain's 0.1 fF an edge; it beats the minimum hold pull-up MPH in series with MPSH or MPRH} 1060 1660 0 0 0.2 0.2 {}
