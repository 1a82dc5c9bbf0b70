# Design failures

Each failure met while designing CEDAR, with its cause and its fix. Newest last.

## F1: slice too slow at VLOW with standard-Vt devices
- Seen: a first cedar_chain of nfet_01v8 0.42/0.15 and pfet_01v8 0.84/0.15 took 1.37 ns (rising) and
  1.45 ns (falling) at 1.1 V, tt, 27 C; the budget is 0.6-1.2 ns, and the edge period at VLOW must stay
  under 1.5 ns (typical, plain ngspice run of the slice alone while sizing).
- Cause: at 1.1 V the NMOS of standard Vt has little overdrive; halving the PMOS width only cut Q.
- Fix: nfet_01v8_lvt 0.42/0.15 (the kit's smallest LVT NMOS) with the same PMOS: 1.09/1.15 ns, and
  Q = 27 fC an edge at 1.35 V, inside the 25-30 fC budget.

## F2: transient runs twenty times slower than needed
- Seen: 400 ns of two slices took 50 s of ngspice time.
- Cause: `tran 2p 400n` caps ngspice's time step at the print step (2 ps) over the whole run.
- Fix: a coarse print step; ngspice still refines every edge by its truncation-error control. On the
  slice at 1.1 V, a 20 ps print step gave 1.086/1.146 ns against 1.080/1.146 ns with 2 ps (plain
  ngspice, tt), in a fifth of the time. How coarse the converter's benches may go is measured on their
  codes, not assumed.
