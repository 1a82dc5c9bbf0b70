v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_mux: sensor multiplexer, precharge and pin grounding.
Slice k (VCTk) has four legs, to ina, inb, cref and the dummy node dum; each leg is one LVT PMOS
(4 x 12/0.35 um) with its well on its own VCTk. Slice 0's legs close on sa, sb, sr, sd alone;
legs of slices 1-3 close on the same control AND rng, so slice 0's droop is the same in both ranges.
SR and SD legs are exact copies of SA; ina, inb, cref and dum each carry four legs, one 2/0.15
grounding NMOS (GA, GB, or a gate-grounded copy on cref and dum) and one wire estimate, so the
three runs see the same switch capacitance. PRE (standard-Vt PMOS, well on vhigh) ties vhigh to each VCTk.
Every switch gate swings 0-VHIGH from VHIGH-supplied inverters / NANDs that take the VDD-level
controls: no VDD gate, well or junction reaches a VCTk. Controls high = switch closed.} 0 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 0 1 {name=p1 lab=vct0}
C {devices/iopin.sym} -200 -360 0 1 {name=p2 lab=vct1}
C {devices/iopin.sym} -200 -320 0 1 {name=p3 lab=vct2}
C {devices/iopin.sym} -200 -280 0 1 {name=p4 lab=vct3}
C {devices/iopin.sym} -200 -240 0 1 {name=p5 lab=vhigh}
C {devices/iopin.sym} -200 -200 0 1 {name=p6 lab=ina}
C {devices/iopin.sym} -200 -160 0 1 {name=p7 lab=inb}
C {devices/iopin.sym} -200 -120 0 1 {name=p8 lab=cref}
C {devices/iopin.sym} -200 -80 0 1 {name=p9 lab=dum}
C {devices/ipin.sym} -200 -40 0 0 {name=p10 lab=pre}
C {devices/ipin.sym} -200 0 0 0 {name=p11 lab=sa}
C {devices/ipin.sym} -200 40 0 0 {name=p12 lab=sb}
C {devices/ipin.sym} -200 80 0 0 {name=p13 lab=sr}
C {devices/ipin.sym} -200 120 0 0 {name=p14 lab=sd}
C {devices/ipin.sym} -200 160 0 0 {name=p15 lab=ga}
C {devices/ipin.sym} -200 200 0 0 {name=p16 lab=gb}
C {devices/ipin.sym} -200 240 0 0 {name=p17 lab=rng}
C {devices/iopin.sym} -200 280 0 1 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=ML0[3:0] L=0.15 W=16 nf=1 mult=4
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=vct0}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l2 lab=vct0}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l3 lab=gsa0,gsb0,gsr0,gsd0}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l4 lab=ina,inb,cref,dum}
T {Leg: standard-Vt PMOS 4 x 16/0.15 (64 um), well on its VCTk. An off LVT leg (48/0.35) leaked
2 uA at ff, 70 C with 0.55 V across it, into whichever bus was idle, and made the fast corner read
3-12% low (docs/failures.md F5); this one leaks about 40 nA there. Ron at 1.0 V is about 230 ohm tt
and 420 ohm ss, over the 250 ohm slow budget (pending); Ron x local C stays far under 0.2 ns. An NMOS half was left out:
with its gate at VHIGH and its source at >= 1.0 V an LVT NMOS has Vgs <= 0.6 V and body effect
(20 kohm for 10 um at 1.0 V, tt), so it would add junction and channel C on VCT for under 5 % of Ron.} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=ML1[3:0] L=0.15 W=16 nf=1 mult=4
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=vct1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l6 lab=vct1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l8 lab=ina,inb,cref,dum}
T {Slice 1 legs: copies of slice 0s, gates from the rng NANDs.} 260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=ML2[3:0] L=0.15 W=16 nf=1 mult=4
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=vct2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l10 lab=vct2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l12 lab=ina,inb,cref,dum}
T {Slice 2 legs: copies of slice 0s, gates from the rng NANDs.} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=ML3[3:0] L=0.15 W=16 nf=1 mult=4
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=vct3}
C {devices/lab_pin.sym} 220 200 0 1 {name=l14 lab=vct3}
C {devices/lab_pin.sym} 180 200 0 0 {name=l15 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l16 lab=ina,inb,cref,dum}
T {Slice 3 legs: copies of slice 0s, gates from the rng NANDs.} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MPR[3:0] L=0.15 W=8 nf=1 mult=2
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l17 lab=vhigh}
C {devices/lab_pin.sym} 220 450 0 1 {name=l18 lab=vhigh}
C {devices/lab_pin.sym} 180 450 0 0 {name=l19 lab=gpre}
C {devices/lab_pin.sym} 220 480 0 1 {name=l20 lab=vct3,vct2,vct1,vct0}
T {PRE: standard-Vt PMOS 2 x 8/0.15 (16 um), well on vhigh. Source at VHIGH, so it sees 1.6 V of
gate drive: no low Vt needed, and it leaks about 100x less into the isolated VCTk during the run
than an LVT device. 210 ohm tt, 236 ss at 1.6 V: Ron(PRE + leg) 295 tt, 331 ss <= 500 (mux_ron).} 260 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MNI[4:0] L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l21 lab=gpre,gsa0,gsb0,gsr0,gsd0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 lab=pre,sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l24 lab=vss}
T {VHIGH inverters for PRE and slice 0's legs: input at VDD level (0 or 1.62-2.03 V) from a kit
buffer, output 0-VHIGH on the switch gate. 0.84/1.68 um turn a 150 fF leg gate in under 1 ns
(CLK is 31 ns). A VDD-level high only turns the PMOS further off (Vgs up to +0.43 V).} 960 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MPI[4:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l25 lab=vhigh}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l26 lab=vhigh}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l27 lab=pre,sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l28 lab=gpre,gsa0,gsb0,gsr0,gsd0}
T {Inverter PMOS, twice the NMOS width.} 960 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPA[3:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l29 lab=vhigh}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l30 lab=vhigh}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l31 lab=sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l32 lab=gsa1,gsb1,gsr1,gsd1}
T {VHIGH NAND(control, rng) for the legs of slices 1-3 (three 48 um legs, about 450 fF):
gate low (legs closed) only when the control and rng are both high. 1.68 um devices: about 2 ns edges.} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPB[3:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l33 lab=vhigh}
C {devices/lab_pin.sym} 920 100 0 1 {name=l34 lab=vhigh}
C {devices/lab_pin.sym} 880 100 0 0 {name=l35 lab=rng}
C {devices/lab_pin.sym} 920 130 0 1 {name=l36 lab=gsa1,gsb1,gsr1,gsd1}
T {NAND PMOS on rng.} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNA[3:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l37 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 330 0 1 {name=l39 lab=na1,nb1,nr1,nd1}
C {devices/lab_pin.sym} 920 300 0 1 {name=l40 lab=vss}
T {NAND series NMOS, control.} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNB[3:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l41 lab=na1,nb1,nr1,nd1}
C {devices/lab_pin.sym} 880 500 0 0 {name=l42 lab=rng}
C {devices/lab_pin.sym} 920 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l44 lab=vss}
T {NAND series NMOS, rng.} 960 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MNG1[1:0] L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l45 lab=gan,gbn}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l46 lab=ga,gb}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l48 lab=vss}
T {GA, GB drivers: two minimum VHIGH inverters (the switch gate is about 3 fF).} 1660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MPG1[1:0] L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l49 lab=vhigh}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l50 lab=vhigh}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l51 lab=ga,gb}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l52 lab=gan,gbn}
T {First inverter PMOS.} 1660 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNG2[1:0] L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l53 lab=gga,ggb}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l54 lab=gan,gbn}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l56 lab=vss}
T {Second inverter NMOS.} 1660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPG2[1:0] L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l57 lab=vhigh}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l58 lab=vhigh}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l59 lab=gan,gbn}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l60 lab=gga,ggb}
T {Second inverter PMOS.} 1660 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MGA[1:0] L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l61 lab=ina,inb}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l62 lab=gga,ggb}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l64 lab=vss}
T {GA, GB: 2/0.15 NMOS grounds the idle pin of a floating sensor (a few hundred ohm with 1.6 V on its gate):
20 pF moving 0.6 V in 1 us draws 12 uA, so the grounded pin stays within a few mV. Small, so 1 fF of drain.} 1660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MGD[1:0] L=0.15 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l65 lab=cref,dum}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l68 lab=vss}
T {Gate-grounded copies of GA/GB on cref and dum, so the four pin buses carry the same
drain junction and overlap and the reference and offset runs match a reading.} 1660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=XCW[3:0] model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l69 lab=ina,inb,cref,dum}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l70 lab=vss}
T {Estimated wire load, removed once the mux is drawn: each pin bus runs past the four slices'
legs, about 80 um of metal 2 at 0.16 fF/um: 13 fF, as a 2.4 x 2.4 um MIM (13.0 fF). The same on
all four buses (dum included), so the level above adds only wire outside the mux.} 2340 -340 0 0 0.2 0.2 {}
