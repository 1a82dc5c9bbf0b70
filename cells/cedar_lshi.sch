v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_lshi: launch shifter, VLOW edge in, 0-VHIGH edge out at a slice input.
x = NAND(in, en) on VLOW; a DCVS pair on VHIGH: nb pulled low straight by in (with en), nt by x;
out = NOT(nb) on VHIGH. Each cross-coupled PMOS has a cut PMOS between it and its node, gated by the VLOW
signal that pulls that node low (in for nb, x for nt): that gate then sits only VHIGH-VLOW = 0.5 V
below the source, so the pair barely fights the pull-down (the old pair's fight was half its charge).
Rise: in rises, nb falls, out rises (two stages). Fall: x rises, nt falls, nb rises, out falls.
en low: x high, nt low, nb's pull-down open, out low; in then moves gates only. No VCT node.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=en}
C {devices/opin.sym} 0 120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 180 0 1 {name=p4 lab=vlow}
C {devices/iopin.sym} 0 240 0 1 {name=p5 lab=vhigh}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPA L=0.15 W=0.64 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 320 70 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vlow}
T {NAND pull-up on in: x rising starts every falling output; 0.64 um: 274 ps falling (lshi bench, tt), 0.84 um 254 ps but more load: launch drives five inputs} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPE L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 320 270 0 1 {name=l6 lab=vlow}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vlow}
T {NAND, en side: en is static during a run, so minimum} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 lab=x}
C {devices/lab_pin.sym} 320 530 0 1 {name=l11 lab=sn}
C {devices/lab_pin.sym} 320 500 0 1 {name=l12 lab=vss}
T {NAND pull-down, in at the output end: minimum, x falling only releases nt} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 320 670 0 1 {name=l14 lab=sn}
C {devices/lab_pin.sym} 320 730 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l16 lab=vss}
T {NAND pull-down, en: as MNA} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 320 870 0 1 {name=l18 lab=nb}
C {devices/lab_pin.sym} 320 930 0 1 {name=l19 lab=s1}
C {devices/lab_pin.sym} 320 900 0 1 {name=l20 lab=vss}
T {pulls nb low straight from in, so the rising edge skips the NAND: minimum, MC1 leaves it little to fight} 360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1100 0 0 {name=MN1E L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l22 lab=s1}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l24 lab=vss}
T {en low opens the pull-down of nb: out held low; minimum, as MN1} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1300 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l26 lab=nt}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l28 lab=vss}
T {pulls nt low from x (falling edge): minimum, MC2 cuts its opponent} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l29 lab=in}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l30 lab=c1}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l31 lab=nb}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l32 lab=vhigh}
T {cut between MP1 and nb, gate on in: weak while in is high, fully on once in falls; without a cut MN1 cannot flip the pair; here 4.2 fC an edge, above MP1 4.9 fC and 25 ps slower rising (lshi bench, tt)} 360 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l33 lab=nt}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l34 lab=vhigh}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l36 lab=vhigh}
T {cross-coupled load of nb: minimum, only nb and one gate to charge} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l38 lab=c2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l39 lab=nt}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l40 lab=vhigh}
T {cut between MP2 and nt, gate on x: weak while x is high (nt pulled low)} 1060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l42 lab=vhigh}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l43 lab=c2}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l44 lab=vhigh}
T {cross-coupled load of nt: minimum; 0.64 um in both pairs and cuts cost 1.1 fC an edge more and was 40 ps slower rising (sizing runs, tt)} 1060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 700 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l46 lab=vhigh}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l48 lab=vhigh}
T {output inverter: a slice stage (0.42/0.42, was 0.84/0.42), so the edge into stage 0 looks like one inside the slice} 1060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l50 lab=out}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l52 lab=vss}
T {output pull-down: as the slice stage NMOS} 1060 860 0 0 0.2 0.2 {}
