v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_mux: sensor multiplexer, precharge and pin grounding.
Slice k (VCTk) has four legs, to ina, inb, cref and the dummy node dum; each leg is a transmission
gate: a standard-Vt PMOS 144/0.17 um in 8 fingers with its well on its own VCTk, and an LVT NMOS
10/0.5 um in 2 fingers on the substrate. Slice 0's legs close on sa, sb, sr, sd alone; legs of slices 1-3 close on the
same control AND rng, so slice 0's droop is the same in both ranges. SR and SD legs are exact copies
of SA; ina, inb, cref and dum each carry four legs, one 2/0.15 grounding NMOS (GA, GB, or a
gate-grounded copy on cref and dum) and one wire estimate, so the three runs see the same switch
capacitance. PRE (the same pair, PMOS well on vhigh) ties vhigh to each VCTk.
Every switch gate swings 0-VHIGH from VHIGH-supplied inverters / NANDs that take the VDD-level
controls (PMOS gates), and from a second VHIGH inverter after each of them (NMOS gates): no VDD
gate, well or junction reaches a VCTk. Controls high = switch closed.
Why the PMOS carries the leg: with its gate at VHIGH = 1.6 V and both sides at >= 1.0 V, an NMOS
has Vgs <= 0.6 V and 1 V of source-body bias; the kit's LVT NMOS then gives 0.67 Mohm um at 1.0 V,
slow (1.8 Mohm um at L = 0.15, 36 Mohm um standard Vt), so the NMOS half carries 0.3-0.8 % of a
leg's current at 1.0 V (mux_ron: nhalf_share_1v0_pct) and cannot let the PMOS shrink; the five
NMOS halves on VCT0 add 56 fF to it at slow (0.89 against 0.83 pF without them). It conducts when a side is below about 0.9 V (power-up).
Figures (signoff sim signoff/cedar.toml mux_ron|mux_cap|mux_leak --corner tt|slow|fast, schematic):
leg Ron at 1.0 V 126 / 232 / 76 ohm; VCT0 parasitic 0.86 / 0.89 / 0.84 pF; Ron x local C of VCT0
at the run's end 0.08 / 0.16 / 0.05 ns; off leg, grounded bus, VCT0 at 1.6 V: 0.08 / 0.01 / 31 nA.} 0 -900 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=ML0[3:0] L=0.17 W=144 nf=8 mult=1
ad=20.88 as=26.1 pd=146.32 ps=182.92
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l100 lab=vct0}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l101 lab=vct0}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l102 lab=gsa0,gsb0,gsr0,gsd0}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l103 lab=ina,inb,cref,dum}
T {Leg PMOS: standard Vt, 144/0.17 um as 8 fingers of 18 um, well on its VCTk, one instance per leg
(matched legs, own mismatch draws). The bus is on the four inner drain diffusions, VCTk on the
outer and the other inner ones (shorted to the well): an off leg's bus-to-well junction, which
couples VCT0 to an idle bus, is half what separate fingers give (ad, pd as drawn that way). At the run's end (1.0 V, gate at 0) it alone sets Ron: 33.7 kohm um at
slow, so 144 um gives 232 ohm <= 250 (mux_ron). L = 0.17, not 0.15: off with its gate at VHIGH
and VCT at 1.6 V over an idle bus at 0 V, L = 0.15 leaks 10 nA/um at ff, 70 C (the 64 um first
cut 630 nA a leg) and L = 0.17 0.23 nA/um: 31 nA a leg (mux_leak; doc/failures.md F5).
Not longer: an off leg's gate accumulates its well, so VCT0's local C grows as W x L and Ron x
local C as L x (Ron um): 0.16 ns at slow for L = 0.17 against the 0.2 ns budget (mux_cap).
LVT (min L 0.35) leaks 100 nA/um there; HVT would need 340 um.} 260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MN0[3:0] L=0.5 W=10 nf=2 mult=1
ad=2.9 as=1.45 pd=21.16 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l104 lab=ina,inb,cref,dum}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l106 lab=nsa0,nsb0,nsr0,nsd0}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l107 lab=vct0}
T {Leg NMOS half: LVT 10/0.5 um in 2 fingers (VCTk on the inner diffusion), gate 0-VHIGH (nsa0.. from the second inverters). LVT for the
most current at Vgs 0.6 V with 1 V of body bias (standard Vt: 50x less); L = 0.5, because the
kit's LVT NMOS at L = 0.15 conducts less at slow (1.8 against 0.67 Mohm um, halo) and leaks 60x
more: off (gate 0, VCT 1.6 V, bus 0 V) 18 pA/um at ff, 70 C, 0.2 nA a leg (mux_leak). Small: it
gives 0.3-0.8 % of a leg's current (mux_ron); the five on VCT0 (four legs, PRE) add 56 fF, slow.} 660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=ML1[3:0] L=0.17 W=144 nf=8 mult=1
ad=20.88 as=26.1 pd=146.32 ps=182.92
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l108 lab=vct1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l109 lab=vct1}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l110 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l111 lab=ina,inb,cref,dum}
T {Slice 1 legs: copies of slice 0s, gates from the rng NANDs.} 260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -150 0 0 {name=MN1[3:0] L=0.5 W=10 nf=2 mult=1
ad=2.9 as=1.45 pd=21.16 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l112 lab=ina,inb,cref,dum}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l114 lab=nsa1,nsb1,nsr1,nsd1}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l115 lab=vct1}
T {Slice 1 NMOS halves: copies, gates from the inverted NANDs.} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 50 0 0 {name=ML2[3:0] L=0.17 W=144 nf=8 mult=1
ad=20.88 as=26.1 pd=146.32 ps=182.92
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l116 lab=vct2}
C {devices/lab_pin.sym} 220 50 0 1 {name=l117 lab=vct2}
C {devices/lab_pin.sym} 180 50 0 0 {name=l118 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 220 80 0 1 {name=l119 lab=ina,inb,cref,dum}
T {Slice 2 legs: copies of slice 0s.} 260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 50 0 0 {name=MN2[3:0] L=0.5 W=10 nf=2 mult=1
ad=2.9 as=1.45 pd=21.16 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l120 lab=ina,inb,cref,dum}
C {devices/lab_pin.sym} 620 50 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 580 50 0 0 {name=l122 lab=nsa1,nsb1,nsr1,nsd1}
C {devices/lab_pin.sym} 620 80 0 1 {name=l123 lab=vct2}
T {Slice 2 NMOS halves: copies.} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=ML3[3:0] L=0.17 W=144 nf=8 mult=1
ad=20.88 as=26.1 pd=146.32 ps=182.92
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 1 {name=l124 lab=vct3}
C {devices/lab_pin.sym} 220 250 0 1 {name=l125 lab=vct3}
C {devices/lab_pin.sym} 180 250 0 0 {name=l126 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 220 280 0 1 {name=l127 lab=ina,inb,cref,dum}
T {Slice 3 legs: copies of slice 0s.} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=MN3[3:0] L=0.5 W=10 nf=2 mult=1
ad=2.9 as=1.45 pd=21.16 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l128 lab=ina,inb,cref,dum}
C {devices/lab_pin.sym} 620 250 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l130 lab=nsa1,nsb1,nsr1,nsd1}
C {devices/lab_pin.sym} 620 280 0 1 {name=l131 lab=vct3}
T {Slice 3 NMOS halves: copies.} 660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPR[3:0] L=0.17 W=24 nf=2 mult=1
ad=3.48 as=6.96 pd=24.58 ps=49.16
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l132 lab=vhigh}
C {devices/lab_pin.sym} 220 480 0 1 {name=l133 lab=vhigh}
C {devices/lab_pin.sym} 180 480 0 0 {name=l134 lab=gpre}
C {devices/lab_pin.sym} 220 510 0 1 {name=l135 lab=vct3,vct2,vct1,vct0}
T {PRE PMOS: standard Vt, 24/0.17 um in 2 fingers (VCTk on the inner diffusion), well on vhigh. Source at VHIGH, so it always sees
1.6 V of gate drive: 180 ohm slow, and Ron(PRE + leg) 210 ohm at the end of precharge and 386 ohm
with the pin at 1.0 V, slow, <= 500 (mux_ron). L = 0.17: off during the run it has VHIGH - VCT (up
to 0.6 V) across it and leaks into the isolated VCTk; L = 0.15 would leak about 0.7 nA/um at ff,
70 C, L = 0.17 about 0.03 nA/um.} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 480 0 0 {name=MNPR[3:0] L=0.5 W=5 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l136 lab=vhigh}
C {devices/lab_pin.sym} 620 480 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 580 480 0 0 {name=l138 lab=npre}
C {devices/lab_pin.sym} 620 510 0 1 {name=l139 lab=vct3,vct2,vct1,vct0}
T {PRE NMOS half: LVT 5/0.5 um, gate npre. It conducts only while a VCTk is below about 0.9 V
(power-up); from 1.0 V to VHIGH its Vgs is 0.6 V or less. Off, its source (VCTk >= 1.0 V) is
above its gate and body, so it leaks nothing of note.} 660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MPI[4:0] L=0.15 W=3.36 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l140 lab=vhigh}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l141 lab=vhigh}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l142 lab=pre,sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l143 lab=gpre,gsa0,gsb0,gsr0,gsd0}
T {VHIGH inverters for PRE and slice 0's leg PMOS gates, 3.36/1.68 um: input at VDD level (0 or
1.62-2.03 V) from a kit buffer, output 0-VHIGH. A leg PMOS gate is about 0.3 pF (24 um2 of
channel): twice the first cut's inverter turns it in about 1 ns (CLK is 31 ns). A VDD-level high
only turns this PMOS further off (Vgs up to +0.43 V).} 960 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MNI[4:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l144 lab=gpre,gsa0,gsb0,gsr0,gsd0}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l146 lab=pre,sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l147 lab=vss}
T {Inverter NMOS, half the PMOS width.} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPA[3:0] L=0.15 W=3.36 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l148 lab=vhigh}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l149 lab=vhigh}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l150 lab=sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l151 lab=gsa1,gsb1,gsr1,gsd1}
T {VHIGH NAND(control, rng) for the leg PMOS gates of slices 1-3 (three legs, about 0.9 pF):
gate low (legs closed) only when the control and rng are both high. 3.36 um devices: about 2 ns edges.} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPB[3:0] L=0.15 W=3.36 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l152 lab=vhigh}
C {devices/lab_pin.sym} 920 100 0 1 {name=l153 lab=vhigh}
C {devices/lab_pin.sym} 880 100 0 0 {name=l154 lab=rng}
C {devices/lab_pin.sym} 920 130 0 1 {name=l155 lab=gsa1,gsb1,gsr1,gsd1}
T {NAND PMOS on rng.} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNA[3:0] L=0.15 W=3.36 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l156 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 920 300 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l158 lab=sa,sb,sr,sd}
C {devices/lab_pin.sym} 920 330 0 1 {name=l159 lab=na1,nb1,nr1,nd1}
T {NAND series NMOS, control (two in series: twice the inverter NMOS).} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNB[3:0] L=0.15 W=3.36 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l160 lab=na1,nb1,nr1,nd1}
C {devices/lab_pin.sym} 920 500 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 880 500 0 0 {name=l162 lab=rng}
C {devices/lab_pin.sym} 920 530 0 1 {name=l163 lab=vss}
T {NAND series NMOS, rng.} 960 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -500 0 0 {name=MPJ[4:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -530 0 1 {name=l164 lab=vhigh}
C {devices/lab_pin.sym} 1270 -500 0 1 {name=l165 lab=vhigh}
C {devices/lab_pin.sym} 1230 -500 0 0 {name=l166 lab=gpre,gsa0,gsb0,gsr0,gsd0}
C {devices/lab_pin.sym} 1270 -470 0 1 {name=l167 lab=npre,nsa0,nsb0,nsr0,nsd0}
T {Second VHIGH inverters, 1.68/0.84 um: the complementary gate (0-VHIGH, high = closed) for the
NMOS halves of PRE and slice 0, taken from the first inverter's 0-VHIGH output, so no VDD-level
signal reaches an NMOS half. Load: four 5/0.5 gates (PRE) or one 10/0.5 (a leg), up to 0.1 pF.} 1310 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -300 0 0 {name=MNJ[4:0] L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l168 lab=npre,nsa0,nsb0,nsr0,nsd0}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l170 lab=gpre,gsa0,gsb0,gsr0,gsd0}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l171 lab=vss}
T {Second inverter NMOS.} 1310 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -100 0 0 {name=MPK[3:0] L=0.15 W=1.68 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l172 lab=vhigh}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l173 lab=vhigh}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l174 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l175 lab=nsa1,nsb1,nsr1,nsd1}
T {VHIGH inverters after the rng NANDs: the NMOS-half gates of slices 1-3 (AND of control and rng),
three 10/0.5 gates each.} 1310 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=MNK[3:0] L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l176 lab=nsa1,nsb1,nsr1,nsd1}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l178 lab=gsa1,gsb1,gsr1,gsd1}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l179 lab=vss}
T {Inverter NMOS.} 1310 60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=XCW[3:0] model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l69 lab=ina,inb,cref,dum}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l70 lab=vss}
T {Estimated wire load, removed once the mux is drawn: each pin bus runs past the four slices'
transmission gates (each about 25 um wide with its NMOS half), about 125 um of metal 2 at
0.16 fF/um: 20 fF, as a 3.0 x 3.0 um MIM (20 fF). The same on
all four buses (dum included), so the level above adds only wire outside the mux.} 2340 -340 0 0 0.2 0.2 {}
