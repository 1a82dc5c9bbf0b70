* finish_off: the offset conversion (SEL 0, fine range, only the dummy leg on VCT0); VCT0 when Finish fires (row finish_offset)
* The offset conversion carries the least capacitance on VCT0 (the slice's own supply, the dummy leg
* and the dummy node: about 1 pF), so each edge takes its largest step there (about 25 mV, 50 mV a
* loop cycle near the balance point), and Finish, which a rising comparison fires, can land up to a
* loop cycle past its point. The body of benches/finish.sp (benches/finish.inc) on the SoC side's
* list 0 (the cal bench's: the offset conversion first), whose transient ends at 0.8 us: after the
* offset conversion's DONE (0.52 to 0.61 us at tt, slow and fast) and in the reference conversion's
* precharge, so every figure is the offset conversion's.
.param list=0
.csparam tstop=0.8e-6
.include finish.inc
.end
