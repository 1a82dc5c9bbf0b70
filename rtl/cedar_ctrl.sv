// cedar_ctrl: the sequencer and counters of CEDAR.
//
// IDLE -START-> PRECHARGE (6 CLK fine, 16 coarse) -> HOLD (1 CLK) -> RUN -> DONE -START-> ...
//
// Clocking
//   gclk  CLK through the kit clock gate u_cg. Open in PRECHARGE and HOLD, on START in IDLE and
//         DONE, and in RUN only once FIN, OVF or the timeout has been latched (wake). So the
//         controller sees about 11 edges a fine conversion and none while idle.
//   tclk  CLK through a second kit clock gate, open in RUN only, until the timeout trips. It
//         clocks the ripple watchdog, which therefore needs no gated clock to end RUN.
//   CKM, CK1, CK2 clock the ripple counters DMAIN_hi, DSUB1, DSUB2 (two flop clocks a count).
//         CKM is the carry of the prescaler cedar_pscl at VLOW (architecture, Energy, second
//         design, E1): one rising edge a fourth loop cycle. The prescaler's two bits come in on P1,
//         P0 and are read in DONE only: DMAIN = 4 DMAIN_hi + {P1, P0}.
//   FIN clocks the flop fin_q (D = 1), and the overflow comparator clocks ovf_q (D = 1).
//   wake = fin_q | ovf_q | timeout reopens u_cg; two flops on gclk synchronise it before the
//   state machine leaves RUN for DONE.
//
// RSTC and the prescaler's bits: the prescaler shows its count on P1:P0 only while RSTC is high
// (its read gate is RSTC at VLOW), a few ns (at most about 3 ns at slow) after RSTC rises. RSTC
// therefore rises one CLK before DONE, as soon as the wake is synchronised (s2_q), and P1:P0 have
// settled a CLK before DONE raises the arithmetic. The loop has stopped by then: FIN stops the
// edge generator at once (its latched FIN is cleared by EN only, not by RSTC), OVF drops EN, and
// a watchdog trip means the loop stalled. In RUN before the wake RSTC is low, so P1:P0 read 0
// and their up-shifters do not switch while the loop counts.
//
// State encoding: four flops, one a signal, so that every control and every asynchronous
// clear is a single flop output or a function that cannot glitch on a state change:
//   p_q PRECHARGE, a_q active (PRECHARGE, HOLD, RUN), u_q RUN, d_q DONE; IDLE is all zero.
//   IDLE 0000, PRECHARGE 1100, HOLD 0100, RUN 0110, DONE 0001 (p a u d).
//
// Interface rules: START is a pulse of one or a few CLK, synchronous to CLK, low again before
// DONE (a START held high restarts the conversion at DONE). SEL is held from START to DONE.
// CODE, OVF and ERR are valid while DONE is high and read zero otherwise. P1:P0 are 0 while RSTC
// is low and hold the prescaler's count from RSTC's rise through DONE.
module cedar_ctrl
  import cedar_pkg::*;
(
  input  logic              CLK,    // 32 MHz from the SoC
  input  logic              RST_N,  // asynchronous reset, active low
  input  logic              START,
  input  logic              RANGE,  // 0 fine, 1 coarse
  input  logic [2:0]        SEL,
  input  logic              CKM,    // loop cycles (from cedar_lsup)
  input  logic              CK1,    // rising comparisons won by the reference
  input  logic              CK2,    // falling comparisons won by the reference
  input  logic              FIN,    // finish pulse, about 1 ns, asynchronous
  input  logic              P0,     // prescaler bit 0 (loop cycles mod 4), read in DONE only
  input  logic              P1,     // prescaler bit 1
  output logic              PRE,
  output logic              SA,
  output logic              SB,
  output logic              SR,
  output logic              SD,
  output logic              GA,
  output logic              GB,
  output logic              RNG,
  output logic              EN,
  output logic              RSTC,
  output logic [CODE_W-1:0] CODE,
  output logic              DONE,
  output logic              OVF,
  output logic              ERR
);

  // ---------------------------------------------------------------- state and clock gate
  logic p_q, a_q, u_q, d_q;        // see the encoding above
  logic gclk, tclk;
  logic go;                        // START seen in IDLE or DONE
  logic hold;                      // the HOLD state
  logic pre_last;                  // last CLK of PRECHARGE
  logic wake;                      // FIN, OVF or timeout latched
  logic s1_q, s2_q;                // wake synchroniser on gclk
  logic rng_q;                     // RANGE latched at START
  logic gate_en;

  assign go   = ~a_q & START;
  assign hold = a_q & ~p_q & ~u_q;

  // Clock enable, latched by the kit cell while CLK is low: its inputs change only just after
  // a rising CLK edge (state flops, START from the SoC) or asynchronously (wake).
  assign gate_en = (a_q & ~u_q) | go | (u_q & wake);

  sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(CLK), .GATE(gate_en), .GCLK(gclk));

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      {p_q, a_q, u_q, d_q} <= 4'b0000;                        // IDLE
    end else if (go) begin
      {p_q, a_q, u_q, d_q} <= 4'b1100;                        // PRECHARGE
    end else if (p_q) begin
      {p_q, a_q, u_q, d_q} <= pre_last ? 4'b0100 : 4'b1100;   // HOLD after the last one
    end else if (hold) begin
      {p_q, a_q, u_q, d_q} <= 4'b0110;                        // RUN
    end else if (u_q && s2_q) begin
      {p_q, a_q, u_q, d_q} <= 4'b0001;                        // DONE
    end
  end

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) rng_q <= 1'b0;
    else if (go) rng_q <= RANGE;
  end

  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      s1_q <= 1'b0;
      s2_q <= 1'b0;
    end else begin
      s1_q <= wake;
      s2_q <= s1_q;
    end
  end

  // ---------------------------------------------------------------- asynchronous clear
  // Counters, FIN and OVF flags and the watchdog clear in PRECHARGE (p_q is one flop output:
  // no glitch) and on reset.
  logic clr_n, pc_clr_n;
  assign clr_n    = RST_N & ~p_q;
  assign pc_clr_n = RST_N & p_q;   // the precharge counter runs in PRECHARGE only

  // ---------------------------------------------------------------- precharge length
  // Ripple counter on gclk, held clear outside PRECHARGE: after k gclk edges in PRECHARGE it
  // reads k, so PRECHARGE lasts N CLK when it ends on reading N - 1.
  logic [PRE_W-1:0] pc;
  cedar_ripple #(.W(PRE_W)) u_pc (.clk(gclk), .clr_n(pc_clr_n), .q(pc));
  assign pre_last = rng_q ? (pc == PRE_W'(PRE_COARSE - 1)) : (pc == PRE_W'(PRE_FINE - 1));

  // ---------------------------------------------------------------- counters
  // DMAIN_hi counts the prescaler's carries (CKM); a carry that comes while the prescaler is
  // cleared in PRECHARGE finds the counter held clear too.
  logic [DMAIN_HI_W-1:0] dmain_hi;
  logic [CNT_W-1:0]      dsub1, dsub2;
  cedar_ripple #(.W(DMAIN_HI_W)) u_dmain (.clk(CKM), .clr_n(clr_n), .q(dmain_hi));
  cedar_ripple #(.W(CNT_W)) u_dsub1 (.clk(CK1), .clr_n(clr_n), .q(dsub1));
  cedar_ripple #(.W(CNT_W)) u_dsub2 (.clk(CK2), .clr_n(clr_n), .q(dsub2));

  // ---------------------------------------------------------------- finish, overflow, watchdog
  logic fin_q, ovf_q, ovf_hit, to_trip;
  logic [TO_W-1:0] to;

  // FIN is a short pulse, asynchronous to CLK: it clocks a flop that holds it.
  always_ff @(posedge FIN or negedge clr_n) begin
    if (!clr_n) fin_q <= 1'b0;
    else        fin_q <= 1'b1;
  end

  // Overflow: DMAIN reaches the threshold of the range, in RUN, seen on DMAIN_hi (the thresholds
  // are multiples of four: cedar_pkg). A ripple counter only clears bits (lowest first) before it
  // sets the one new bit, and "DMAIN_hi >= T" is monotone in the bits, so the comparator cannot
  // pulse high on the way to a value below T. ovf_hit clocks ovf_q, which drops EN at once (no
  // clock involved).
  if (OVF_FINE_DM % PSCL_DIV != 0 || OVF_COARSE_DM % PSCL_DIV != 0 || DMAIN_MIN % PSCL_DIV != 0)
  begin : g_thresholds_not_multiples
    $error("cedar_pkg: OVF and DMAIN_MIN thresholds must be multiples of PSCL_DIV");
  end
  assign ovf_hit = u_q & (rng_q ? (dmain_hi >= DMAIN_HI_W'(OVF_COARSE_HI))
                                : (dmain_hi >= DMAIN_HI_W'(OVF_FINE_HI)));

  always_ff @(posedge ovf_hit or negedge clr_n) begin
    if (!clr_n) ovf_q <= 1'b0;
    else        ovf_q <= 1'b1;
  end

  // Watchdog: ripple counter on CLK gated open in RUN only; its top bit is the timeout
  // (WATCHDOG CLK after RUN began), which also closes its own gate.
  sky130_fd_sc_hd__dlclkp_1 u_cg_to (.CLK(CLK), .GATE(u_q & ~to_trip), .GCLK(tclk));
  cedar_ripple #(.W(TO_W)) u_to (.clk(tclk), .clr_n(clr_n), .q(to));
  assign to_trip = to[TO_W-1];

  assign wake = fin_q | ovf_q | to_trip;

  // ---------------------------------------------------------------- outputs
  // Mux legs by SEL in PRECHARGE, HOLD and RUN (a_q); SEL 6 and 7 act as 0 (offset run, the
  // dummy leg) and give ERR at DONE. SEL 2 closes the dummy leg beside A's: the floating read
  // DA + DB - DAB - Doff then takes the legs' capacitance out as often as it puts it in (A's and
  // the dummy's in DA, B's in DB, against A's and B's in DAB and the dummy's in Doff), where one
  // leg was left over before (review of the first cut, RV15).
  logic sel_bad;
  assign sel_bad = SEL[2] & SEL[1];

  always_comb begin
    {SA, SB, SR, SD, GA, GB} = 6'b0;
    case (SEL)
      3'd1:    SR = 1'b1;
      3'd2:    begin SA = 1'b1; SD = 1'b1; GB = 1'b1; end
      3'd3:    begin SB = 1'b1; GA = 1'b1; end
      3'd4:    begin SA = 1'b1; SB = 1'b1; end
      3'd5:    SA = 1'b1;
      default: SD = 1'b1;                  // 0, and the invalid 6, 7
    endcase
    {SA, SB, SR, SD, GA, GB} = {SA, SB, SR, SD, GA, GB} & {6{a_q}};
  end

  assign PRE  = p_q;
  assign RNG  = rng_q;
  assign EN   = u_q & ~ovf_q;              // drops with ovf_q, asynchronously
  // Comparators held clear except in RUN, and again from the synchronised wake (s2_q, one CLK
  // before DONE), so that the prescaler's bits are settled when DONE rises. Glitch-free: u_q and
  // s2_q never change on the same edge where the other one matters (s2_q is 0 through HOLD and
  // on into RUN, and stays 1 when u_q falls at DONE).
  assign RSTC = ~u_q | s2_q;
  assign DONE = d_q;
  assign OVF  = d_q & ovf_q;
  assign ERR  = d_q & (to_trip | (fin_q & (dmain_hi < DMAIN_HI_W'(DMAIN_MIN_HI))) | sel_bad);

  // CODE = 2*DMAIN - (DSUB1 + DSUB2), clamped at 0, saturated at CODE_MAX, CODE_MAX on OVF, with
  // DMAIN = 4 DMAIN_hi + {P1, P0}. The counters and the prescaler's bits enter the arithmetic
  // through AND gates on d_q, so the subtractor does not toggle with every count during RUN.
  logic [DMAIN_W-1:0] dmain, dm_i;
  logic [CNT_W-1:0]   ds1_i, ds2_i;
  logic [CODE_W:0]    pos, neg;            // 2*DMAIN and DSUB1 + DSUB2, one bit over CODE
  logic [CODE_W-1:0]  code_c;

  if (DMAIN_W + 1 > CODE_W + 1 || CNT_W + 1 > CODE_W + 1) begin : g_code_width
    $error("cedar_pkg: 2*DMAIN and DSUB1 + DSUB2 must fit CODE_W + 1 bits");
  end
  assign dmain = {dmain_hi, P1, P0};
  assign dm_i  = dmain & {DMAIN_W{d_q}};
  assign ds1_i = dsub1 & {CNT_W{d_q}};
  assign ds2_i = dsub2 & {CNT_W{d_q}};
  assign pos   = (CODE_W+1)'({dm_i, 1'b0});
  assign neg   = (CODE_W+1)'(ds1_i) + (CODE_W+1)'(ds2_i);

  always_comb begin
    if (neg > pos)                                   code_c = '0;
    else if ((pos - neg) > (CODE_W+1)'(CODE_MAX))    code_c = CODE_W'(CODE_MAX);
    else                                             code_c = CODE_W'(pos - neg);
  end

  assign CODE = (ovf_q ? CODE_W'(CODE_MAX) : code_c) & {CODE_W{d_q}};

endmodule
