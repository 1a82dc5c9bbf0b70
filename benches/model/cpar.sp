* cpar: the model's node tables (tools/cedar_model.py runs it; architecture, Model)
* The whole front end (spice/cedar_afe.spice, the race core as signoff gives it) with its controls
* held by the bench, idle (EN low, comparators cleared), nothing on pin A, pin B as in the converter
* benches. One run for each mux setting that the model reads (sd: the offset run, SEL 0; sr: the
* reference, SEL 1; sa: pin A, SEL 5; each in the fine range, and sd and sa in the coarse range;
* the tool runs the deck once for each, with its .param line of legs, range and sink):
* PRE precharges VCT0 (and in the coarse range VCT1-3) to VHIGH until 30 ns, then opens, as the
* logic's PRECHARGE and HOLD do; 1 CLK later (61.25 ns, where RUN would start) the node's level
* after PRE's charge injection and leakage is read (vhold). From 65 ns a current {isink} pulls the
* node down through the vct0 probe port to below 0.95 V: the node's capacitance against its voltage
* is isink / (-dV/dt) (the slices' internal nodes that follow their supply are part of it, as they
* are between the edges of a conversion). Each run writes cpar.txt: time, VCT0 and PRE.
.include ../../spice/cedar_afe.spice
* KLU, ngspice's solver for circuit matrices (doc/failures.md F42): the same tables to the printed
* digits at fast in less CPU.
.option klu
.param vdd=1.8 vhigh=1.6 vlow=1.1 lsa=0 lsr=0 lsd=1 lrng=0 isink=10u tsink=200n
* the run's length (s): the sink's end and 10 ns
.csparam tstop=300e-9
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
rpb inb pb 10
cb pb 0 1p
vpre pre 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vsa sa 0 {lsa*vdd}
vsb sb 0 0
vsr sr 0 {lsr*vdd}
vsd sd 0 {lsd*vdd}
vga ga 0 0
vgb gb 0 0
vrng rng 0 {lrng*vdd}
ven en 0 0
vrst rstc 0 {vdd}
* the sink: 0 until 65 ns, then {isink} out of the node until 65 ns + {tsink}
isk vct0 0 pwl(0 0 65n 0 65.1n {isink} {65.1n+tsink} {isink} {65.2n+tsink} 0)
xafe vdd vhigh vlow 0 ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0 cedar_afe
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* twelve digits, so that time rises from row to row at any tolerance (review of the energy work, RV24)
set numdgt=12
save v(vct0) v(pre)
tran 0.1n $&tstop 0 0.5n
wrdata cpar.txt v(vct0) v(pre)
.endc
.end
