v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_dcomp: delay comparator on rising edges, VLOW. q pulses (high until a and b are both low
again) when b (reference) rises before a (sense); a near tie gives one full pulse or none.
Input: one inverter a -> a1 (the devices of the cedar_fdly input, so every chain output sees the same
load, and the latch's decision never kicks back onto the chain nets), then a2 = NOT a1, the same for b.
Latch: ya = NAND(a2, yb), yb = NAND(b2, ya) on a shared tail (rstb): the input that rises first pulls
its side low and holds the other side high. Each side's release pull-up is in series with a PMOS on
the other input, so the latch returns to idle only once both inputs are low (doc/failures.md, F3).
Filter (mutual-exclusion element): nb = low only when ya is above yb by more than an NMOS threshold
(MNFB, gate ya, source yb). At a tie ya = yb, MNFB is off and nb stays high, so q does not move until
the latch has left the metastable point by a threshold, after which it cannot come back: q rises
fully or not at all. nb is released (pulled high) once both inputs are low, or by rst.
q = NOT nb. rst high: tail off, ya = yb = nb = high, q low.} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=rst}
C {devices/opin.sym} 0 180 0 0 {name=p4 lab=q}
C {devices/iopin.sym} 0 240 0 0 {name=p5 lab=vlow}
C {devices/iopin.sym} 0 300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPRI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l1 lab=rst}
C {devices/lab_pin.sym} 420 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 420 130 0 1 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 420 100 0 1 {name=l4 lab=vlow}
T {rst inverter: smallest, rst is static during a run} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNRI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l5 lab=rst}
C {devices/lab_pin.sym} 420 270 0 1 {name=l6 lab=rstb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l8 lab=vss}
T {rst inverter pull-down: smallest} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 420 470 0 1 {name=l10 lab=vlow}
C {devices/lab_pin.sym} 420 530 0 1 {name=l11 lab=a1}
C {devices/lab_pin.sym} 420 500 0 1 {name=l12 lab=vlow}
T {input inverter a: as cedar_fdly MP1 (equal load on every chain output); standard Vt is off above a = 0.3 V, so no crowbar with MNA1 on a 450 ps edge} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 700 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 420 670 0 1 {name=l14 lab=a1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 700 0 1 {name=l16 lab=vss}
T {input inverter a: as cedar_fdly MN1, LVT 2x to act early on the slow rising edge} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MPA2 L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l17 lab=a1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l18 lab=vlow}
C {devices/lab_pin.sym} 420 930 0 1 {name=l19 lab=a2}
C {devices/lab_pin.sym} 420 900 0 1 {name=l20 lab=vlow}
T {second inverter a: LVT (L >= 0.35) conducts once a1 < 0.65 V, a standard PMOS waits for a1 < 0.25 V; 0.84 um: 1.26 gained 8 ps of resolution for 1 fC an edge} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l22 lab=a2}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l24 lab=vss}
T {second inverter a pull-down: smallest, a2 falls only on the release} 460 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l26 lab=vlow}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l27 lab=b1}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l28 lab=vlow}
T {input inverter b: device for device as on a} 460 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l30 lab=b1}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l32 lab=vss}
T {input inverter b: as MNA1} 460 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=MPB2 L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l33 lab=b1}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l34 lab=vlow}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l35 lab=b2}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l36 lab=vlow}
T {second inverter b: as MPA2} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l38 lab=b2}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l40 lab=vss}
T {second inverter b: as MNA2} 1860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=MNA L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l41 lab=a2}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l42 lab=sa1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l44 lab=vss}
T {latch A input, at the foot: 1.68 um, 4x minimum: the regenerative current runs through it; 0.84 um left 159 ps between the decisions at 20 and 2 ps, 1.68 um 127 ps} 1860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=MNAF L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l45 lab=yb}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l46 lab=ya}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l47 lab=sa1}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l48 lab=vss}
T {latch A regenerative NMOS (gate yb), at the output end; wider was slower (its gate loads yb)} 1860 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=MPAH L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l49 lab=b2}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l50 lab=vlow}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l51 lab=pua}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l52 lab=vlow}
T {release A, series with MPA: ya returns high only once both inputs are low (F3); LVT 0.42/0.35: two standard PMOS in series at ss, 0 C left q high 4 ns after the inputs fell} 1860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1100 0 0 {name=MPA L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l53 lab=a2}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l54 lab=pua}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l55 lab=ya}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l56 lab=vlow}
T {release A, input PMOS: as MPAH} 1860 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1300 0 0 {name=MPAF L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l57 lab=yb}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l58 lab=vlow}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l59 lab=ya}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l60 lab=vlow}
T {latch A regenerative PMOS: LVT, at 1.1 V a standard PMOS is off at the metastable point (about 0.6 V); 0.84 um against the 0.84 um NMOS} 1860 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=MPAR L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l61 lab=rstb}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l62 lab=vlow}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l63 lab=ya}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l64 lab=vlow}
T {rst pull-up A: LVT, smallest (a standard one took 1.1 ns to clear q at ss, 0 C)} 1860 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 100 0 0 {name=MNB L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l65 lab=b2}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l66 lab=sb1}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l68 lab=vss}
T {latch B input: as MNA} 3260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 300 0 0 {name=MNBF L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l69 lab=ya}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l70 lab=yb}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l71 lab=sb1}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l72 lab=vss}
T {latch B regenerative NMOS: as MNAF} 3260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 500 0 0 {name=MPBH L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l73 lab=a2}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l74 lab=vlow}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l75 lab=pub}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l76 lab=vlow}
T {release B: as MPAH} 3260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 700 0 0 {name=MPB L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l77 lab=b2}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l78 lab=pub}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l79 lab=yb}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l80 lab=vlow}
T {release B input PMOS: as MPA} 3260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 900 0 0 {name=MPBF L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l81 lab=ya}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l82 lab=vlow}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l83 lab=yb}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l84 lab=vlow}
T {latch B regenerative PMOS: as MPAF} 3260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1100 0 0 {name=MPBR L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 1100 0 0 {name=l85 lab=rstb}
C {devices/lab_pin.sym} 3220 1070 0 1 {name=l86 lab=vlow}
C {devices/lab_pin.sym} 3220 1130 0 1 {name=l87 lab=yb}
C {devices/lab_pin.sym} 3220 1100 0 1 {name=l88 lab=vlow}
T {rst pull-up B: as MPAR} 3260 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1300 0 0 {name=MNT L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 1300 0 0 {name=l89 lab=rstb}
C {devices/lab_pin.sym} 3220 1270 0 1 {name=l90 lab=tail}
C {devices/lab_pin.sym} 3220 1330 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3220 1300 0 1 {name=l92 lab=vss}
T {shared tail, off in rst: one device for both sides (no mismatch between them); 1.68 um, a wider tail slowed the regeneration} 3260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1500 0 0 {name=MNFB L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l93 lab=ya}
C {devices/lab_pin.sym} 3220 1470 0 1 {name=l94 lab=nb}
C {devices/lab_pin.sym} 3220 1530 0 1 {name=l95 lab=yb}
C {devices/lab_pin.sym} 3220 1500 0 1 {name=l96 lab=vss}
T {filter b won: conducts only when ya is above yb by a threshold (0.6 V), so no runt at a tie; smallest, it dumps nb into yb} 3260 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 100 0 0 {name=MPNB L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l97 lab=b2}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l98 lab=pub}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l99 lab=nb}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l100 lab=vlow}
T {filter b release: from pub (after MPBH), so nb returns high only once both inputs are low; LVT as MPB} 4660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 300 0 0 {name=MPNBR L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 300 0 0 {name=l101 lab=rstb}
C {devices/lab_pin.sym} 4620 270 0 1 {name=l102 lab=vlow}
C {devices/lab_pin.sym} 4620 330 0 1 {name=l103 lab=nb}
C {devices/lab_pin.sym} 4620 300 0 1 {name=l104 lab=vlow}
T {filter b rst pull-up: clears q with the inputs high; LVT as MPAR} 4660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 500 0 0 {name=MNFA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 500 0 0 {name=l105 lab=yb}
C {devices/lab_pin.sym} 4620 470 0 1 {name=l106 lab=na}
C {devices/lab_pin.sym} 4620 530 0 1 {name=l107 lab=ya}
C {devices/lab_pin.sym} 4620 500 0 1 {name=l108 lab=vss}
T {filter a won: unused output, loads ya and yb as MNFB does} 4660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 700 0 0 {name=MPNA L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 700 0 0 {name=l109 lab=a2}
C {devices/lab_pin.sym} 4620 670 0 1 {name=l110 lab=pua}
C {devices/lab_pin.sym} 4620 730 0 1 {name=l111 lab=na}
C {devices/lab_pin.sym} 4620 700 0 1 {name=l112 lab=vlow}
T {filter a release: as MPNB} 4660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 900 0 0 {name=MPNAR L=0.35 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 900 0 0 {name=l113 lab=rstb}
C {devices/lab_pin.sym} 4620 870 0 1 {name=l114 lab=vlow}
C {devices/lab_pin.sym} 4620 930 0 1 {name=l115 lab=na}
C {devices/lab_pin.sym} 4620 900 0 1 {name=l116 lab=vlow}
T {filter a rst pull-up: as MPNBR} 4660 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1100 0 0 {name=MPQ L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 1100 0 0 {name=l117 lab=nb}
C {devices/lab_pin.sym} 4620 1070 0 1 {name=l118 lab=vlow}
C {devices/lab_pin.sym} 4620 1130 0 1 {name=l119 lab=q}
C {devices/lab_pin.sym} 4620 1100 0 1 {name=l120 lab=vlow}
T {q driver: q drives cedar_lsup (about 5 fF); LVT so it turns on as nb falls past 0.65 V} 4660 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 1300 0 0 {name=MNQ L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 1300 0 0 {name=l121 lab=nb}
C {devices/lab_pin.sym} 4620 1270 0 1 {name=l122 lab=q}
C {devices/lab_pin.sym} 4620 1330 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 4620 1300 0 1 {name=l124 lab=vss}
T {q pull-down: smallest, q falls only on the release} 4660 1260 0 0 0.2 0.2 {}
