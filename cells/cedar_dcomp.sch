v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_dcomp: delay comparator on rising edges. Each input is first sharpened by two inverters
(a chain output rises in about 500 ps; a latch fed that slowly lets both sides fall together and
resolves late): a1 = NOT a, a2 = NOT a1, the same for b. ya = NAND3(a2, yb, rstb), yb = NAND3(b2, ya, rstb):
the input that rises first pulls its own side low and holds the other side high until both fall.
Mutual-exclusion filter: gb = yb low and ya high by more than |Vtp| (MPFB source on ya), so a near tie
(ya = yb, metastable) keeps gb low; ga mirrors it for equal loading. q = gb buffered: high for the rest
of the cycle when b (reference) won, one pulse a cycle. rst high forces ya = yb = high (idle), q low.} 0 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=rst}
C {devices/opin.sym} 0 180 0 0 {name=p4 lab=q}
C {devices/iopin.sym} 0 240 0 1 {name=p5 lab=vlow}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPRI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=rst}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vlow}
T {rst inverter: minimum, rst is static during a run} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MNRI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=rst}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=rstb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {rst inverter pull-down: minimum} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=vlow}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=a1}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vlow}
T {input inverter: a sees 0.42 P + 0.84 N, the same as the cedar_fdly input} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=a1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vss}
T {input inverter: strong NMOS, low threshold, acts early on a slow rising edge} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MPA2 L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l17 lab=a1}
C {devices/lab_pin.sym} 320 870 0 1 {name=l18 lab=vlow}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=a2}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vlow}
T {second inverter: LVT PMOS (L >= 0.35); a standard one waits for a1 below 0.2 V at 1.1 V, 270 ps behind a} 360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1100 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l22 lab=a2}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l24 lab=vss}
T {second inverter pull-down} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l26 lab=vlow}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l27 lab=b1}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l28 lab=vlow}
T {input inverter b: device for device as on a} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l30 lab=b1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l32 lab=vss}
T {input inverter b} 360 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MPB2 L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l33 lab=b1}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l34 lab=vlow}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l35 lab=b2}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l36 lab=vlow}
T {second inverter b: as MPA2} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l38 lab=b2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l40 lab=vss}
T {second inverter b pull-down} 1060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l41 lab=a2}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l42 lab=pua}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l43 lab=ya}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l44 lab=vlow}
T {NAND3 A, input: minimum PMOS, in series with MPAH} 1060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=MPAH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l200 lab=b2}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l201 lab=vlow}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l202 lab=pua}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l203 lab=vlow}
T {Release only when both inputs are low: minimum, as MPA. Without it, ya returned high as soon
as a fell, and a b still high then won the latch: a false 'b leads' on every falling phase.} 3260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MPBH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l204 lab=a2}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l205 lab=vlow}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l206 lab=pub}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l207 lab=vlow}
T {B side's release, mirror of MPAH} 3260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=MPAF L=0.35 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 700 0 0 {name=l45 lab=yb}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l46 lab=vlow}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l47 lab=ya}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l48 lab=vlow}
T {NAND3 A, feedback from yb: LVT, 1.0/0.35: a standard PMOS has about 0.2 V of overdrive at 1.1 V and left the loser low for 300 ps} 1060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MPAR L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l49 lab=rstb}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l50 lab=vlow}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l51 lab=ya}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l52 lab=vlow}
T {NAND3 A, reset pull-up} 1060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MNA L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l53 lab=a2}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l54 lab=ya}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l55 lab=sa1}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l56 lab=vss}
T {NAND3 A stack, a2 at the output end so the latest input acts fastest: 3x minimum, the winner side must fall fast} 1060 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=MNAF L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l57 lab=yb}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l58 lab=sa1}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l59 lab=sa2}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l60 lab=vss}
T {NAND3 A stack, feedback from yb: as MNA} 1060 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MNAR L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l61 lab=rstb}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l62 lab=sa2}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l64 lab=vss}
T {NAND3 A stack, rstb: as MNA} 1060 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPB L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l65 lab=b2}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l66 lab=pub}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l67 lab=yb}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l68 lab=vlow}
T {NAND3 B: mirror of A, device for device, in series with MPBH} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 300 0 0 {name=MPBF L=0.35 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l69 lab=ya}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l70 lab=vlow}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l71 lab=yb}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l72 lab=vlow}
T {NAND3 B, feedback from ya: as MPAF} 1760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MPBR L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l73 lab=rstb}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l74 lab=vlow}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l75 lab=yb}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l76 lab=vlow}
T {NAND3 B, reset pull-up} 1760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 700 0 0 {name=MNB L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l77 lab=b2}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l78 lab=yb}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l79 lab=sb1}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l80 lab=vss}
T {NAND3 B stack, b at the output end} 1760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 900 0 0 {name=MNBF L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l81 lab=ya}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l82 lab=sb1}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l83 lab=sb2}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l84 lab=vss}
T {NAND3 B stack, feedback from ya} 1760 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1100 0 0 {name=MNBR L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l85 lab=rstb}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l86 lab=sb2}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l88 lab=vss}
T {NAND3 B stack, rstb} 1760 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1300 0 0 {name=MPFB L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l89 lab=yb}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l90 lab=ya}
C {devices/lab_pin.sym} 1720 1330 0 1 {name=l91 lab=gb}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l92 lab=vlow}
T {filter, b won: conducts only when yb is below ya by |Vtp|, no runt at a tie; LVT (L >= 0.35) because a standard PMOS at 1.1 V needed ya fully back up and took 300 ps} 1760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=MNFB L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l93 lab=yb}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l94 lab=gb}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l96 lab=vss}
T {filter pull-down: standard Vt holds gb low through a metastable tie} 1760 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 100 0 0 {name=MPFA L=0.35 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l97 lab=ya}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l98 lab=yb}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l99 lab=ga}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l100 lab=vlow}
T {filter, a won: unused output, keeps ya and yb loaded alike} 2460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNFA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l101 lab=ya}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l102 lab=ga}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l104 lab=vss}
T {filter pull-down, a side} 2460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MPGA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l105 lab=ga}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l106 lab=vlow}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l107 lab=gan}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l108 lab=vlow}
T {dummy inverter on ga: equal load on both filter outputs} 2460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=MNGA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l109 lab=ga}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l110 lab=gan}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l112 lab=vss}
T {dummy inverter pull-down} 2460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPGB L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l113 lab=gb}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l114 lab=vlow}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l115 lab=gbn}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l116 lab=vlow}
T {first buffer on gb: minimum, as the dummy on ga} 2460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1100 0 0 {name=MNGB L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l117 lab=gb}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l118 lab=gbn}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l120 lab=vss}
T {first buffer pull-down} 2460 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1300 0 0 {name=MPQ L=0.15 W=1.26 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l121 lab=gbn}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l122 lab=vlow}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l123 lab=q}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l124 lab=vlow}
T {output driver: q goes to cedar_lsup and cedar_edgegen fin, about 10 fF} 2460 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1500 0 0 {name=MNQ L=0.15 W=0.63 nf=1 mult=1
ad=0.1827 as=0.1827 pd=1.84 ps=1.84
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l125 lab=gbn}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l126 lab=q}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l128 lab=vss}
T {output pull-down: half the PMOS} 2460 1460 0 0 0.2 0.2 {}
