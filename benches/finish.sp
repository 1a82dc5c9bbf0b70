* finish: one 2 pF conversion; VCT0 when Finish fires (rows finish, finish_mc)
* 2 pF on pin A behind 10 ohm, SEL 5 (A alone), fine range. Prints vfinish_v, and
* launch_end_v: the launch node at the end, low when the loop stopped on a whole cycle (second
* review, case 1), and err_v, the ERR output at the end (0: a 2 pF reading is no shorted pin).
* It also prints the counts of the run: dmain, the loop's cycles (rising edges of the launch node past
* half its swing; the prescaler counts them at VLOW and the logic gets every fourth as CKM), dsub1 and
* dsub2 (rising edges of CK1 and CK2 past VDD/2 as the logic gets them) and sub_split = dsub1 - dsub2;
* and p_read, the prescaler's two bits as the logic reads them 5 ns after DONE rises (2 P1 + P0),
* which must be dmain mod 4 (review of the energy work, ER1). The rising and the falling
* comparator each stop winning at their own balance point; a split of one or more says the two
* balance points lie about a step or more apart (second review, case 2). CK2 carries one extra
* pulse as the clear releases (signoff/pending, dcomp_budgets), which sub_split includes.
* The SoC side (benches/cedar_tb.inc) starts the conversion and ends the run one DONE later.
* The SoC side's list 1 (one conversion on A); the transient ends at seqend or 3 us.
.param list=1
.csparam tstop=3e-6
.include finish.inc
.end
