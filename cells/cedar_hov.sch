v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cedar_hov: the coarse range's handover control, VLOW (architecture, "Risks and fallbacks": a fourth
comparator with D on the sense side hands a coarse run over to slice 0 alone, so its last codes are fine ones).
H: an SR latch set by h (the handover comparator's q) or by sd and reset by pre (PRECHARGE at VLOW):
hb = NOT(h OR sd OR (H AND NOT pre)) in one complex gate, H = NOT hb. sd sets it even while pre is high, so
an offset conversion (no 4x cycle) keeps c low through its DONE, where SD falls. h pulls hb low through one LVT NMOS, and H's inverter
drives nothing but the latch's own hold pair, so the loop closes fast; H then holds from the handover
through DONE, and the prescaler's bits are kept for the read. pre high lets hb rise once h is low (the
comparator is cleared in PRECHARGE).
c = rng AND NOT sd AND NOT H: rs = rng AND NOT sd (static in a run), and three copies of NAND(hb, rs),
each with its own load, so that the set's one rising edge (a NAND's PMOS) drives one gate pair on the
way to en and to clr: cbe into en = NOT cbe, cbl into clr = NAND(NOT pre, cbl) = pre OR c, cb into
c = NOT cb (the gates of sg, rg and the ckm mux) and into the mux's carry term (x2).
en = c: slices 1-3's launch shifters. clr = pre OR c: the prescaler held at 0 in the 4x phase, released at
the handover. c is low in the fine range and in the offset conversion (sd): no 4x cycle there.
sg = s AND c, rg = r AND c (NAND then inverter, the same devices on both): the handover comparator's
inputs, switching only in the 4x phase; s and r each see one smallest gate pair, c at the rail end of
each NAND stack, so in the fine range s and r switch nothing but those gates.
ckm = c ? NOT launch : co: lb = NAND(launch, c), x1 = NAND(c, lb), x2 = NAND(NOT c, co),
x3 = NAND3(lb, co, rs) (the consensus term: when c falls with launch low and co high, x3 stays low and
ckm holds at 1; rs low holds it high, so in the fine range only x2 and ckm move with the carry),
ckm = NAND3(x1, x2, x3). Before the handover one ckm rise a loop cycle (launch falling): each 4x cycle
counts four fine cycles in DMAIN_hi; after it the prescaler's carry (one rise in four cycles), so
DMAIN = 4 DMAIN_hi + P in fine units. c falling with launch high raises ckm once (that cycle counted
once, as a 4x cycle); c falling with launch low leaves ckm high (that cycle was counted at launch's
fall) and co, high after the clear, takes over.
Static CMOS, 74 devices, the kit's smallest (PMOS 01v8 and LVT NMOS 0.42/0.15) but for three on the
timed path h to en and clr (MNHS, MPE1, MPL1: 0.84 um) and two in the reset's pull-up (MPHD, MPHS: 0.84
um). Wells on vlow and vss.
Figures from the hov block bench (signoff sim signoff/cedar.toml hov) at tt, slow and fast: h (the
handover comparator's q, closed through two cedar_fdly) to en 234, 359, 169 ps and to clr 232, 360,
167 ps; the shortest h that sets H 120, 150, 100 ps, against the comparator's q of 2.1, 2.8, 1.5 ns;
PRE to en (the reset) 1.5, 2.9, 0.8 ns; en stays low when sd falls with rng high (an offset
conversion's DONE). DMAIN in fine units exact in every case (4 x ckm's rises +
the prescaler's read = launches + 3 x the 4x cycles); ckm's least while c falls with launch low and co
high 1085 mV; one ckm rise when c falls with launch high or as launch falls. Charge from vlow a loop
cycle in the fine range, launch, s and r toggling at 4 ns: 0.007, 0.006, 0.040 fC; with the
prescaler's carry toggling too 2.13, 1.97, 2.34 fC (x2 and ckm, which drives the CKM up-shifter in
place of co); a 4x cycle 23 fC. s, r and launch each take 0.65 fF at tt.} 0 -1100 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=s}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=r}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=h}
C {devices/ipin.sym} 0 180 0 0 {name=p4 lab=rng}
C {devices/ipin.sym} 0 240 0 0 {name=p5 lab=sd}
C {devices/ipin.sym} 0 300 0 0 {name=p6 lab=pre}
C {devices/ipin.sym} 0 360 0 0 {name=p7 lab=launch}
C {devices/ipin.sym} 0 420 0 0 {name=p8 lab=co}
C {devices/opin.sym} 0 480 0 1 {name=p9 lab=sg}
C {devices/opin.sym} 0 540 0 1 {name=p10 lab=rg}
C {devices/opin.sym} 0 600 0 1 {name=p11 lab=en}
C {devices/opin.sym} 0 660 0 1 {name=p12 lab=clr}
C {devices/opin.sym} 0 720 0 1 {name=p13 lab=ckm}
C {devices/iopin.sym} 0 780 0 1 {name=p14 lab=vlow}
C {devices/iopin.sym} 0 840 0 1 {name=p15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPRB L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1 lab=rng}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l2 lab=vlow}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=rngb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vlow}
T {rngb = NOT rng; rng is static in a run: smallest} 360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MNRB L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l5 lab=rng}
C {devices/lab_pin.sym} 320 170 0 1 {name=l6 lab=rngb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {rngb pull-down: smallest} 360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPRS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l9 lab=rngb}
C {devices/lab_pin.sym} 320 370 0 1 {name=l10 lab=vlow}
C {devices/lab_pin.sym} 320 430 0 1 {name=l11 lab=prs}
C {devices/lab_pin.sym} 320 400 0 1 {name=l12 lab=vlow}
T {rs = NOR(rngb, sd) = rng AND NOT sd (static in a run), pull-up on rngb: smallest} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPRS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l13 lab=sd}
C {devices/lab_pin.sym} 320 570 0 1 {name=l14 lab=prs}
C {devices/lab_pin.sym} 320 630 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 320 600 0 1 {name=l16 lab=vlow}
T {rs pull-up on sd, series with MPRS1: smallest} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MNRS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 800 0 0 {name=l17 lab=rngb}
C {devices/lab_pin.sym} 320 770 0 1 {name=l18 lab=rs}
C {devices/lab_pin.sym} 320 830 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l20 lab=vss}
T {rs pull-down on rngb: smallest} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MNRS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l21 lab=sd}
C {devices/lab_pin.sym} 320 970 0 1 {name=l22 lab=rs}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l24 lab=vss}
T {rs pull-down on sd: smallest} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPPR L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l25 lab=pre}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l26 lab=vlow}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l27 lab=preb}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l28 lab=vlow}
T {preb = NOT pre, into the latch and clr; pre is static in a run: smallest} 360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1400 0 0 {name=MNPR L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l29 lab=pre}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l30 lab=preb}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l32 lab=vss}
T {preb pull-down: smallest} 360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPHS L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l33 lab=h}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l34 lab=phd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 lab=ph}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 lab=vlow}
T {latch hb = NOT(h OR sd OR (H AND preb)), pull-up on h; hb rises only on the reset (pre), through three PMOS in series: 0.84 um, as MPHD, so that the reset is no slower than with two of the smallest} 1460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPHD L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l289 lab=sd}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l290 lab=vlow}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l291 lab=phd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l292 lab=vlow}
T {latch set by sd too, pull-up on sd at the rail end: sd (the dummy leg, SEL 0 and 2) sets H even while pre is high, so an offset conversion holds c low through its DONE, where SD falls (without it c rose there, cleared the prescaler and counted a carry: doc/failures.md F38); in the reset's three-PMOS pull-up: 0.84 um} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPHH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l37 lab=hh}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l38 lab=ph}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l39 lab=hb}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l40 lab=vlow}
T {latch hb pull-up on H: open once H is low (idle): smallest} 1460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPHP L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l41 lab=preb}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l42 lab=ph}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l43 lab=hb}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l44 lab=vlow}
T {latch reset: pre high (preb low) pulls hb high once h is low, whatever H; with MPHS it raises hb's four gate pairs in 2.9 ns at slow (PRE rising to en rising), against PRECHARGE's 6 CLK: smallest} 1460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MNHS L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l45 lab=h}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l46 lab=hb}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l48 lab=vss}
T {latch set: h pulls hb low alone (four gate pairs): 0.84 um, twice the smallest, for en and clr within 0.5 ns of h at every corner (563 ps at slow with the smallest here and in MPE1, MPL1) and a shorter pulse to latch} 1460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=MNHD L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l293 lab=sd}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l294 lab=hb}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l296 lab=vss}
T {latch set by sd: pulls hb low beside h's pull-down; static, set in PRECHARGE: smallest} 1460 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MNHH L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l49 lab=hh}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l50 lab=hb}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l51 lab=nh}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l52 lab=vss}
T {latch hold: H keeps hb low once h has fallen: smallest} 1460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MNHP L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l53 lab=preb}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l54 lab=nh}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l56 lab=vss}
T {latch hold released by pre (preb low), at the rail end: smallest} 1460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MPHI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l57 lab=hb}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l58 lab=vlow}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l59 lab=hh}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l60 lab=vlow}
T {H = NOT hb: the latch's feedback alone (one gate pair), so the loop closes fast; a pulse of 120 ps at VLOW/2 latches at tt (150 at slow, 100 at fast): smallest} 1460 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1400 0 0 {name=MNHI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l61 lab=hb}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l62 lab=hh}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l64 lab=vss}
T {H pull-down (the reset): smallest} 1460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l65 lab=hb}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l66 lab=vlow}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l67 lab=cbe}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l68 lab=vlow}
T {cbe = NAND(hb, rs) for en alone (one gate pair of load), pull-up on hb: the set's one rising edge on the way to en; 0.84 um, twice the smallest (see MNHS)} 2560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MPE2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l69 lab=rs}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l70 lab=vlow}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l71 lab=cbe}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l72 lab=vlow}
T {cbe pull-up on rs: smallest} 2560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 400 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l73 lab=hb}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l74 lab=cbe}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l75 lab=ne}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l76 lab=vss}
T {cbe pull-down on hb, at the output end: smallest} 2560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 600 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l77 lab=rs}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l78 lab=ne}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l80 lab=vss}
T {cbe pull-down on rs, at the rail end (static): smallest} 2560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MPEN L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l81 lab=cbe}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l82 lab=vlow}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l83 lab=en}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l84 lab=vlow}
T {en = NOT cbe = c, into the en gates of three launch shifters (0.42/0.15 each): smallest} 2560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1000 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l85 lab=cbe}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l86 lab=en}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l88 lab=vss}
T {en pull-down: smallest LVT; en falls 225 ps (347 at slow, 162 at fast) after h at tt} 2560 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MPL1 L=0.15 W=0.84 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l89 lab=hb}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l90 lab=vlow}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l91 lab=cbl}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l92 lab=vlow}
T {cbl = NAND(hb, rs) for clr alone (as cbe), pull-up on hb: 0.84 um as MPE1} 2560 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1400 0 0 {name=MPL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l93 lab=rs}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l94 lab=vlow}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l95 lab=cbl}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l96 lab=vlow}
T {cbl pull-up on rs: smallest} 2560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l97 lab=hb}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l98 lab=cbl}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l99 lab=nl1}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l100 lab=vss}
T {cbl pull-down on hb, at the output end: smallest} 3660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 200 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l101 lab=rs}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l102 lab=nl1}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l104 lab=vss}
T {cbl pull-down on rs: smallest} 3660 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MPCL1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l105 lab=preb}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l106 lab=vlow}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l107 lab=clr}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l108 lab=vlow}
T {clr = NAND(preb, cbl) = pre OR c, into the prescaler's clear; pull-up on preb: smallest} 3660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MPCL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l109 lab=cbl}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l110 lab=vlow}
C {devices/lab_pin.sym} 3620 630 0 1 {name=l111 lab=clr}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l112 lab=vlow}
T {clr pull-up on cbl: smallest} 3660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 800 0 0 {name=MNCL2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l113 lab=cbl}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l114 lab=clr}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l115 lab=ncl}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l116 lab=vss}
T {clr pull-down on cbl, at the output end: smallest; clr falls 223 ps (348 at slow, 159 at fast) after h at tt} 3660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1000 0 0 {name=MNCL1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l117 lab=preb}
C {devices/lab_pin.sym} 3620 970 0 1 {name=l118 lab=ncl}
C {devices/lab_pin.sym} 3620 1030 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3620 1000 0 1 {name=l120 lab=vss}
T {clr pull-down on preb, at the rail end (static): smallest} 3660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MPC1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l121 lab=hb}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l122 lab=vlow}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l123 lab=cb}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l124 lab=vlow}
T {cb = NAND(hb, rs) = NOT c, for c and the mux's carry term (two gate pairs): smallest} 3660 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1400 0 0 {name=MPC2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l125 lab=rs}
C {devices/lab_pin.sym} 3620 1370 0 1 {name=l126 lab=vlow}
C {devices/lab_pin.sym} 3620 1430 0 1 {name=l127 lab=cb}
C {devices/lab_pin.sym} 3620 1400 0 1 {name=l128 lab=vlow}
T {cb pull-up on rs: smallest} 3660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 0 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 0 0 0 {name=l129 lab=hb}
C {devices/lab_pin.sym} 4720 -30 0 1 {name=l130 lab=cb}
C {devices/lab_pin.sym} 4720 30 0 1 {name=l131 lab=nc}
C {devices/lab_pin.sym} 4720 0 0 1 {name=l132 lab=vss}
T {cb pull-down on hb, at the output end: smallest} 4760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 200 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 200 0 0 {name=l133 lab=rs}
C {devices/lab_pin.sym} 4720 170 0 1 {name=l134 lab=nc}
C {devices/lab_pin.sym} 4720 230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 4720 200 0 1 {name=l136 lab=vss}
T {cb pull-down on rs: smallest} 4760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 400 0 0 {name=MPCI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4680 400 0 0 {name=l137 lab=cb}
C {devices/lab_pin.sym} 4720 370 0 1 {name=l138 lab=vlow}
C {devices/lab_pin.sym} 4720 430 0 1 {name=l139 lab=c}
C {devices/lab_pin.sym} 4720 400 0 1 {name=l140 lab=vlow}
T {c = NOT cb, into four NAND gates (sgn, rgn, lb, x1): smallest} 4760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 600 0 0 {name=MNCI L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 600 0 0 {name=l141 lab=cb}
C {devices/lab_pin.sym} 4720 570 0 1 {name=l142 lab=c}
C {devices/lab_pin.sym} 4720 630 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 4720 600 0 1 {name=l144 lab=vss}
T {c pull-down: smallest} 4760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 800 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4680 800 0 0 {name=l145 lab=s}
C {devices/lab_pin.sym} 4720 770 0 1 {name=l146 lab=vlow}
C {devices/lab_pin.sym} 4720 830 0 1 {name=l147 lab=sgn}
C {devices/lab_pin.sym} 4720 800 0 1 {name=l148 lab=vlow}
T {sgn = NAND(s, c), pull-up on s: the one gate pair s sees, smallest, as on r} 4760 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 1000 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4680 1000 0 0 {name=l149 lab=c}
C {devices/lab_pin.sym} 4720 970 0 1 {name=l150 lab=vlow}
C {devices/lab_pin.sym} 4720 1030 0 1 {name=l151 lab=sgn}
C {devices/lab_pin.sym} 4720 1000 0 1 {name=l152 lab=vlow}
T {sgn pull-up on c: smallest, holds sgn high while c is low} 4760 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 1200 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 1200 0 0 {name=l153 lab=s}
C {devices/lab_pin.sym} 4720 1170 0 1 {name=l154 lab=sgn}
C {devices/lab_pin.sym} 4720 1230 0 1 {name=l155 lab=ns}
C {devices/lab_pin.sym} 4720 1200 0 1 {name=l156 lab=vss}
T {sgn pull-down on s, at the output end: s's gate pair, as MNR1 on r} 4760 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 1400 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 1400 0 0 {name=l157 lab=c}
C {devices/lab_pin.sym} 4720 1370 0 1 {name=l158 lab=ns}
C {devices/lab_pin.sym} 4720 1430 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 4720 1400 0 1 {name=l160 lab=vss}
T {sgn pull-down on c, at the rail end: off while c is low, so s switches no node but its own gates} 4760 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MPSG L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l161 lab=sgn}
C {devices/lab_pin.sym} 5820 -30 0 1 {name=l162 lab=vlow}
C {devices/lab_pin.sym} 5820 30 0 1 {name=l163 lab=sg}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l164 lab=vlow}
T {sg = NOT sgn into a cedar_fdly input (0.42 P + 0.84 N): smallest, as MPRG} 5860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 200 0 0 {name=MNSG L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5780 200 0 0 {name=l165 lab=sgn}
C {devices/lab_pin.sym} 5820 170 0 1 {name=l166 lab=sg}
C {devices/lab_pin.sym} 5820 230 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 5820 200 0 1 {name=l168 lab=vss}
T {sg pull-down: smallest, as MNRG} 5860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 400 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 400 0 0 {name=l169 lab=r}
C {devices/lab_pin.sym} 5820 370 0 1 {name=l170 lab=vlow}
C {devices/lab_pin.sym} 5820 430 0 1 {name=l171 lab=rgn}
C {devices/lab_pin.sym} 5820 400 0 1 {name=l172 lab=vlow}
T {rgn = NAND(r, c): device for device as sgn (equal loads on the race's outputs, equal delays into the comparator)} 5860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 600 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 600 0 0 {name=l173 lab=c}
C {devices/lab_pin.sym} 5820 570 0 1 {name=l174 lab=vlow}
C {devices/lab_pin.sym} 5820 630 0 1 {name=l175 lab=rgn}
C {devices/lab_pin.sym} 5820 600 0 1 {name=l176 lab=vlow}
T {as MPS2} 5860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 800 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5780 800 0 0 {name=l177 lab=r}
C {devices/lab_pin.sym} 5820 770 0 1 {name=l178 lab=rgn}
C {devices/lab_pin.sym} 5820 830 0 1 {name=l179 lab=nr}
C {devices/lab_pin.sym} 5820 800 0 1 {name=l180 lab=vss}
T {as MNS1} 5860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 1000 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5780 1000 0 0 {name=l181 lab=c}
C {devices/lab_pin.sym} 5820 970 0 1 {name=l182 lab=nr}
C {devices/lab_pin.sym} 5820 1030 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 5820 1000 0 1 {name=l184 lab=vss}
T {as MNS2} 5860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 1200 0 0 {name=MPRG L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 1200 0 0 {name=l185 lab=rgn}
C {devices/lab_pin.sym} 5820 1170 0 1 {name=l186 lab=vlow}
C {devices/lab_pin.sym} 5820 1230 0 1 {name=l187 lab=rg}
C {devices/lab_pin.sym} 5820 1200 0 1 {name=l188 lab=vlow}
T {rg = NOT rgn into a cedar_dcomp b input (the devices of a cedar_fdly input): as MPSG} 5860 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 1400 0 0 {name=MNRG L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5780 1400 0 0 {name=l189 lab=rgn}
C {devices/lab_pin.sym} 5820 1370 0 1 {name=l190 lab=rg}
C {devices/lab_pin.sym} 5820 1430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 5820 1400 0 1 {name=l192 lab=vss}
T {as MNSG} 5860 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 0 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l193 lab=launch}
C {devices/lab_pin.sym} 6920 -30 0 1 {name=l194 lab=vlow}
C {devices/lab_pin.sym} 6920 30 0 1 {name=l195 lab=lb}
C {devices/lab_pin.sym} 6920 0 0 1 {name=l196 lab=vlow}
T {lb = NAND(launch, c): the one gate pair launch sees; c low holds lb high, so nothing moves with launch in the fine range: smallest} 6960 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 200 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6880 200 0 0 {name=l197 lab=c}
C {devices/lab_pin.sym} 6920 170 0 1 {name=l198 lab=vlow}
C {devices/lab_pin.sym} 6920 230 0 1 {name=l199 lab=lb}
C {devices/lab_pin.sym} 6920 200 0 1 {name=l200 lab=vlow}
T {lb pull-up on c: smallest} 6960 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6900 400 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6880 400 0 0 {name=l201 lab=launch}
C {devices/lab_pin.sym} 6920 370 0 1 {name=l202 lab=lb}
C {devices/lab_pin.sym} 6920 430 0 1 {name=l203 lab=nb}
C {devices/lab_pin.sym} 6920 400 0 1 {name=l204 lab=vss}
T {lb pull-down on launch, at the output end: smallest} 6960 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6900 600 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6880 600 0 0 {name=l205 lab=c}
C {devices/lab_pin.sym} 6920 570 0 1 {name=l206 lab=nb}
C {devices/lab_pin.sym} 6920 630 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 6920 600 0 1 {name=l208 lab=vss}
T {lb pull-down on c, at the rail end: smallest} 6960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 800 0 0 {name=MPX1A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6880 800 0 0 {name=l209 lab=c}
C {devices/lab_pin.sym} 6920 770 0 1 {name=l210 lab=vlow}
C {devices/lab_pin.sym} 6920 830 0 1 {name=l211 lab=x1}
C {devices/lab_pin.sym} 6920 800 0 1 {name=l212 lab=vlow}
T {x1 = NAND(c, lb): the mux's NOT-launch term; smallest} 6960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 1000 0 0 {name=MPX1B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6880 1000 0 0 {name=l213 lab=lb}
C {devices/lab_pin.sym} 6920 970 0 1 {name=l214 lab=vlow}
C {devices/lab_pin.sym} 6920 1030 0 1 {name=l215 lab=x1}
C {devices/lab_pin.sym} 6920 1000 0 1 {name=l216 lab=vlow}
T {x1 pull-up on lb: smallest} 6960 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6900 1200 0 0 {name=MNX1B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6880 1200 0 0 {name=l217 lab=lb}
C {devices/lab_pin.sym} 6920 1170 0 1 {name=l218 lab=x1}
C {devices/lab_pin.sym} 6920 1230 0 1 {name=l219 lab=n1}
C {devices/lab_pin.sym} 6920 1200 0 1 {name=l220 lab=vss}
T {x1 pull-down on lb (moves every 4x cycle), at the output end: smallest} 6960 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6900 1400 0 0 {name=MNX1A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6880 1400 0 0 {name=l221 lab=c}
C {devices/lab_pin.sym} 6920 1370 0 1 {name=l222 lab=n1}
C {devices/lab_pin.sym} 6920 1430 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 6920 1400 0 1 {name=l224 lab=vss}
T {x1 pull-down on c: smallest} 6960 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 0 0 0 {name=MPX2A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l225 lab=cb}
C {devices/lab_pin.sym} 8020 -30 0 1 {name=l226 lab=vlow}
C {devices/lab_pin.sym} 8020 30 0 1 {name=l227 lab=x2}
C {devices/lab_pin.sym} 8020 0 0 1 {name=l228 lab=vlow}
T {x2 = NAND(NOT c, co): the mux's carry term, NOT c being cb: smallest} 8060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 200 0 0 {name=MPX2B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 200 0 0 {name=l229 lab=co}
C {devices/lab_pin.sym} 8020 170 0 1 {name=l230 lab=vlow}
C {devices/lab_pin.sym} 8020 230 0 1 {name=l231 lab=x2}
C {devices/lab_pin.sym} 8020 200 0 1 {name=l232 lab=vlow}
T {x2 pull-up on co: one of co's two gate pairs, smallest} 8060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 400 0 0 {name=MNX2B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 400 0 0 {name=l233 lab=co}
C {devices/lab_pin.sym} 8020 370 0 1 {name=l234 lab=x2}
C {devices/lab_pin.sym} 8020 430 0 1 {name=l235 lab=n2}
C {devices/lab_pin.sym} 8020 400 0 1 {name=l236 lab=vss}
T {x2 pull-down on co (moves after the handover and in the fine range), at the output end: smallest} 8060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 600 0 0 {name=MNX2A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 600 0 0 {name=l237 lab=cb}
C {devices/lab_pin.sym} 8020 570 0 1 {name=l238 lab=n2}
C {devices/lab_pin.sym} 8020 630 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 8020 600 0 1 {name=l240 lab=vss}
T {x2 pull-down on cb: smallest} 8060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 800 0 0 {name=MPX3A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 800 0 0 {name=l241 lab=lb}
C {devices/lab_pin.sym} 8020 770 0 1 {name=l242 lab=vlow}
C {devices/lab_pin.sym} 8020 830 0 1 {name=l243 lab=x3}
C {devices/lab_pin.sym} 8020 800 0 1 {name=l244 lab=vlow}
T {x3 = NAND3(lb, co, rs): the consensus term; it stays low while c falls with launch low and co high, so ckm holds: smallest} 8060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 1000 0 0 {name=MPX3B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 1000 0 0 {name=l245 lab=co}
C {devices/lab_pin.sym} 8020 970 0 1 {name=l246 lab=vlow}
C {devices/lab_pin.sym} 8020 1030 0 1 {name=l247 lab=x3}
C {devices/lab_pin.sym} 8020 1000 0 1 {name=l248 lab=vlow}
T {x3 pull-up on co: co's second gate pair, smallest} 8060 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 1200 0 0 {name=MPX3C L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 1200 0 0 {name=l249 lab=rs}
C {devices/lab_pin.sym} 8020 1170 0 1 {name=l250 lab=vlow}
C {devices/lab_pin.sym} 8020 1230 0 1 {name=l251 lab=x3}
C {devices/lab_pin.sym} 8020 1200 0 1 {name=l252 lab=vlow}
T {x3 pull-up on rs: rs low (fine range, offset conversion: c never moves, no hazard to cover) holds x3 high, so x3 does not switch with the carry there: smallest} 8060 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8000 1400 0 0 {name=MNX3B L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 1400 0 0 {name=l253 lab=co}
C {devices/lab_pin.sym} 8020 1370 0 1 {name=l254 lab=x3}
C {devices/lab_pin.sym} 8020 1430 0 1 {name=l255 lab=n3}
C {devices/lab_pin.sym} 8020 1400 0 1 {name=l256 lab=vss}
T {x3 pull-down on co, at the output end: smallest} 8060 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9100 0 0 0 {name=MNX3A L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9080 0 0 0 {name=l257 lab=lb}
C {devices/lab_pin.sym} 9120 -30 0 1 {name=l258 lab=n3}
C {devices/lab_pin.sym} 9120 30 0 1 {name=l259 lab=n3r}
C {devices/lab_pin.sym} 9120 0 0 1 {name=l260 lab=vss}
T {x3 pull-down on lb: smallest} 9160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9100 200 0 0 {name=MNX3C L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9080 200 0 0 {name=l261 lab=rs}
C {devices/lab_pin.sym} 9120 170 0 1 {name=l262 lab=n3r}
C {devices/lab_pin.sym} 9120 230 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 9120 200 0 1 {name=l264 lab=vss}
T {x3 pull-down on rs, at the rail end (static): smallest} 9160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9100 400 0 0 {name=MPK1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9080 400 0 0 {name=l265 lab=x1}
C {devices/lab_pin.sym} 9120 370 0 1 {name=l266 lab=vlow}
C {devices/lab_pin.sym} 9120 430 0 1 {name=l267 lab=ckm}
C {devices/lab_pin.sym} 9120 400 0 1 {name=l268 lab=vlow}
T {ckm = NAND3(x1, x2, x3) into the CKM up-shifter (cedar_lsup in, about 3 fF): smallest} 9160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9100 600 0 0 {name=MPK2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9080 600 0 0 {name=l269 lab=x2}
C {devices/lab_pin.sym} 9120 570 0 1 {name=l270 lab=vlow}
C {devices/lab_pin.sym} 9120 630 0 1 {name=l271 lab=ckm}
C {devices/lab_pin.sym} 9120 600 0 1 {name=l272 lab=vlow}
T {ckm pull-up on x2: smallest} 9160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9100 800 0 0 {name=MPK3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9080 800 0 0 {name=l273 lab=x3}
C {devices/lab_pin.sym} 9120 770 0 1 {name=l274 lab=vlow}
C {devices/lab_pin.sym} 9120 830 0 1 {name=l275 lab=ckm}
C {devices/lab_pin.sym} 9120 800 0 1 {name=l276 lab=vlow}
T {ckm pull-up on x3: smallest} 9160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9100 1000 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9080 1000 0 0 {name=l277 lab=x1}
C {devices/lab_pin.sym} 9120 970 0 1 {name=l278 lab=ckm}
C {devices/lab_pin.sym} 9120 1030 0 1 {name=l279 lab=nk1}
C {devices/lab_pin.sym} 9120 1000 0 1 {name=l280 lab=vss}
T {ckm pull-down on x1 (moves every 4x cycle), at the output end: smallest LVT} 9160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9100 1200 0 0 {name=MNK3 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9080 1200 0 0 {name=l281 lab=x3}
C {devices/lab_pin.sym} 9120 1170 0 1 {name=l282 lab=nk1}
C {devices/lab_pin.sym} 9120 1230 0 1 {name=l283 lab=nk2}
C {devices/lab_pin.sym} 9120 1200 0 1 {name=l284 lab=vss}
T {ckm pull-down on x3: smallest} 9160 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9100 1400 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9080 1400 0 0 {name=l285 lab=x2}
C {devices/lab_pin.sym} 9120 1370 0 1 {name=l286 lab=nk2}
C {devices/lab_pin.sym} 9120 1430 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 9120 1400 0 1 {name=l288 lab=vss}
T {ckm pull-down on x2, at the rail end: smallest} 9160 1360 0 0 0.2 0.2 {}
