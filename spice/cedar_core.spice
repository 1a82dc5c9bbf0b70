* cedar_core: the race. Five slices, three delay comparators and the finish delay.
* Hand-written level above the xschem leaves (architecture, Blocks). Ports:
*   in0-in3 inr  slice inputs, 0-VHIGH, from the five cedar_lshi
*   vct0-vct3    sense slices' supplies (the sensor node legs); slice k runs on vctk alone
*   rst          VLOW-level clear of the comparators (RSTC, down-shifted)
*   s0s rs       slice 0 and reference outputs, sharpened, to the edge generator
*   ck1 ck2 fin  rising, falling and finish decisions (VLOW-level pulses)
.subckt cedar_core in0 in1 in2 in3 inr vct0 vct1 vct2 vct3 rst s0s rs ck1 ck2 fin vlow vss
* Slice 0 races the reference slice; slices 1-3 add charge per edge in the coarse range only.
xs0 in0 s0 vct0 vss cedar_chain
xs1 in1 s1 vct1 vss cedar_chain
xs2 in2 s2 vct2 vss cedar_chain
xs3 in3 s3 vct3 vss cedar_chain
xsr inr r vlow vss cedar_chain
* Each chain output is sharpened once on VLOW, at the slice's end: a small inverter (the only load on
* the slice, so Q stays the slice's own) and a 2x inverter that drives the long wires. The inverted
* copies (s0i, ri) rise when the outputs fall: the falling comparator takes them.
xs0a s0 s0i vlow vss cedar_core_inv
xs0b s0i s0s vlow vss cedar_core_drv
xsra r ri vlow vss cedar_core_inv
xsrb ri rs vlow vss cedar_core_drv
* Rising edges: q pulses (ck1) when the reference leads slice 0.
xdr s0s rs rst ck1 vlow vss cedar_dcomp
* Falling edges: the same comparator on the inverted copies.
xdf s0i ri rst ck2 vlow vss cedar_dcomp
* Finish: the reference delayed by D still leads slice 0, so VCT0 is past Vbal by about 40 mV.
xfd rs rd vlow vss cedar_fdly
xdn s0s rd rst fin vlow vss cedar_dcomp
* Slices 1-3 drive the same first inverter as slice 0, so their charge per edge is slice 0's.
xd1 s1 nc1 vlow vss cedar_core_inv
xd2 s2 nc2 vlow vss cedar_core_inv
xd3 s3 nc3 vlow vss cedar_core_inv
.ends cedar_core

* The sharpener's first inverter, on VLOW: the one gate that a slice output drives.
* Same devices as a slice stage (PMOS and LVT NMOS 0.42/0.15, the kit's smallest): the slice's last
* stage sees the load of any other stage, so the charge an edge stays the slice's own.
.subckt cedar_core_inv a y vlow vss
xp y a vlow vlow sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cedar_core_inv

* The sharpener's driver: 2x a slice stage, for about 20 fF of wire and four gate inputs.
.subckt cedar_core_drv a y vlow vss
xp y a vlow vlow sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cedar_core_drv
