// Self-checking bench of cedar_ctrl (Verilator --binary --timing).
//
// The reference is written from the architecture's words, not from the RTL: a table of mux legs
// by SEL, the code formula with its clamp and saturation, the OVF thresholds (multiples of four,
// lever E1), the precharge lengths and the watchdog, an edge generator that, like cedar_edgegen,
// sends loop cycles only while EN is high, and the prescaler cedar_pscl: it counts loop cycles
// modulo 4, is held clear while PRE is high, sends its carry NOT bit1 on CKM (a rising edge at
// each wrap 3 -> 0, and one when it is cleared from 2 or 3), and shows its bits on P1:P0 only
// while RSTC is high, TP after RSTC rises (the read gate and the up-shifters). A coarse run (not
// the offset conversion) starts with 4x cycles, until the handover to slice 0 alone (cedar_hov):
// in them the prescaler is held clear and CKM is NOT launch, one rising edge a loop cycle, which
// the logic counts as four fine cycles (DMAIN += 4); the handover comes while the launch is low,
// and the prescaler counts the cycles after it. Each conversion
// is checked phase by phase (PRECHARGE length and controls, HOLD, RUN with CLK gated off and
// RSTC low, the way RUN ends, RSTC high a CLK before DONE, DONE outputs just after DONE rises and
// their hold). Fixed cases first, then random runs from a fixed seed that cover every DMAIN mod
// 4, both OVF thresholds and the shorted pin. Prints `failures = N` and exits non-zero on any
// failure.
`timescale 1ns / 1ps
module tb_cedar_ctrl;
  import cedar_pkg::*;

  localparam real TCLK = 31.25;            // 32 MHz
  localparam real TP   = 3.0;              // RSTC rising to P1:P0 (at most about 3 ns at slow)

  logic CLK, RST_N, START, RANGE;
  logic [2:0] SEL;
  logic CKM, CK1, CK2, FIN, P0, P1;
  logic PRE, SA, SB, SR, SD, GA, GB, RNG, EN, RSTC, DONE, OVF, ERR;
  logic [CODE_W-1:0] CODE;

  cedar_ctrl dut (.*);

  initial begin
    {CLK, RST_N, START, RANGE, SEL, CK1, CK2, FIN} = '0;
    forever #(TCLK / 2) CLK = ~CLK;
  end

  // ------------------------------------------------------------------ prescaler (cedar_pscl)
  // pscl: its two bits; starts at 3 (an unknown power-up state that is not 0). pscl_step() is one
  // loop cycle (the launch edge it counts); PRE holds it clear. CKM = NOT bit1, or NOT launch in a
  // coarse run's 4x phase (x4), where the prescaler is held clear (cedar_hov).
  logic [1:0] pscl = 2'd3;
  logic       rd_q;                        // the read gate, RSTC delayed by TP
  logic       x4 = 1'b0;                   // a coarse run's 4x phase, before the handover
  logic       lnch = 1'b0;                 // the launch node in the 4x phase
  always @(posedge PRE) pscl = 2'd0;
  always @(posedge x4) pscl = 2'd0;
  assign CKM = x4 ? ~lnch : ~pscl[1];
  always @(RSTC) begin
    if (!RSTC) rd_q = 1'b0;                // the gate closes at once
    else       rd_q <= #(TP) 1'b1;
  end
  assign {P1, P0} = rd_q ? pscl : 2'b00;
  task automatic pscl_step();
    if (!PRE) pscl = pscl + 2'd1;
  endtask

  // A fixed-seed generator for the random runs (xorshift32), the same in any simulator.
  int unsigned rng_state = 32'h2545_f491;
  function automatic int unsigned rnd(input int unsigned n);   // 0 .. n-1
    rng_state ^= rng_state << 13;
    rng_state ^= rng_state >> 17;
    rng_state ^= rng_state << 5;
    return rng_state % n;
  endfunction

  int failures;
  int checks;
  localparam int N_RANDOM = 400;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL t=%0.1f ns: %s", $realtime, what);
    end
  endtask

  // ------------------------------------------------------------------ reference model
  // Mux legs {SA, SB, SR, SD, GA, GB} by SEL, from the lead's table.
  function automatic logic [5:0] legs_ref(input int sel);
    case (sel)
      0: return 6'b000100;   // SD, the offset run
      1: return 6'b001000;   // SR
      2: return 6'b100101;   // SA, SD, GB (the dummy leg too: RV15)
      3: return 6'b010010;   // SB, GA
      4: return 6'b110000;   // SA, SB
      5: return 6'b100000;   // SA
      default: return 6'b000100;  // 6, 7: as 0, ERR at DONE
    endcase
  endfunction

  function automatic int code_ref(input int dm, input int n1, input int n2);
    int c = 2 * dm - (n1 + n2);
    if (c < 0) c = 0;
    if (c > 8191) c = 8191;
    return c;
  endfunction

  // Expected outcome of one conversion, given what the edge generator was asked to send.
  typedef struct {
    int  dm, n1, n2;      // counts delivered
    bit  ovf, err, fin;   // flags and whether FIN was sent
    int  code;
    int  end_kind;        // 0 FIN, 1 OVF, 2 watchdog
  } exp_t;

  // OVF when DMAIN reaches 496 (fine) or 1484 (coarse, fine cycles): the model's loop cycles at
  // 60 and 180 pF, multiples of four. n4 4x cycles (each four fine ones) come before n_loop fine
  // cycles.
  function automatic exp_t model(input bit rng, input int sel, input int n4, input int n_loop,
                                 input int n1, input int n2, input bit fin);
    exp_t e;
    int thr = rng ? 1484 : 496;
    int cycles = (n4 + n_loop > n1) ? n4 + n_loop : n1;
    if (n2 > cycles) cycles = n2;
    // The edge generator stops when EN drops: on the loop cycle that takes DMAIN to thr.
    if (4 * n4 >= thr) begin
      e.dm = thr;
      cycles = thr / 4;
    end else if (4 * n4 + n_loop >= thr) begin
      e.dm = thr;
      cycles = n4 + thr - 4 * n4;
    end else begin
      e.dm = 4 * n4 + n_loop;
    end
    e.n1  = (n1 < cycles) ? n1 : cycles;
    e.n2  = (n2 < cycles) ? n2 : cycles;
    e.ovf = (4 * n4 + n_loop >= thr);
    e.fin = fin && !e.ovf;
    e.end_kind = e.ovf ? 1 : (e.fin ? 0 : 2);
    e.code = e.ovf ? 8191 : code_ref(e.dm, e.n1, e.n2);
    e.err = (sel >= 6) || (e.end_kind == 2) || (e.end_kind == 0 && e.dm < 4);
    return e;
  endfunction

  // ------------------------------------------------------------------ monitors
  // Controller clock edges (the gated clock inside the DUT) while RUN has not been woken.
  int  gclk_edges;
  int  gclk_at_en_fall;
  always @(posedge dut.gclk) gclk_edges <= gclk_edges + 1;
  always @(negedge EN) gclk_at_en_fall = gclk_edges;

  realtime t_rstc_m = -1;
  logic [CODE_W-1:0] code_m;
  logic ovf_m, err_m;
  always @(posedge RSTC) t_rstc_m = $realtime;
  always @(posedge DONE) begin
    #0.1;
    code_m = CODE;
    ovf_m = OVF;
    err_m = ERR;
  end

  // ------------------------------------------------------------------ stimulus
  task automatic do_reset();
    RST_N = 1'b0;
    START = 1'b0;
    repeat (3) @(posedge CLK);
    #1 RST_N = 1'b1;
    repeat (2) @(posedge CLK);
    #1;
    check({PRE, SA, SB, SR, SD, GA, GB, RNG, EN, DONE, OVF, ERR} == '0 && RSTC && CODE == '0,
          "idle outputs after reset");
  endtask

  // One conversion: START, PRECHARGE and HOLD checks, RUN with an edge generator that obeys
  // EN, FIN (or none), DONE checks and the hold of the result. n4 4x cycles (a coarse run before
  // its handover: CKM once a cycle) and then n_loop loop cycles are asked for (each counted by
  // the prescaler), n1 and n2 comparisons won on the rising and falling edges.
  task automatic convert(input string name, input bit rng, input int sel, input int n4,
                         input int n_loop, input int n1, input int n2, input bit fin);
    exp_t e = model(rng, sel, n4, n_loop, n1, n2, fin);
    logic [5:0] legs = legs_ref(sel);
    int npre = 0, nhold = 0, ncyc, dm = 0, c1 = 0, c2 = 0, gclk0, wait_clk;
    int rstc_run = 0;
    int gclk_trip = -1;                    // controller clock edges when EN was seen dropped
    realtime t_run, t_wake, t_done, t_rstc;
    bit tripped = 0;

    // START for one CLK, driven just after a rising edge as a synchronous SoC does.
    @(posedge CLK);
    #2;
    RANGE = rng;
    SEL   = 3'(sel);
    START = 1'b1;
    @(posedge CLK);
    #2;
    START = 1'b0;
    RANGE = ~rng;          // RNG must keep the value latched at START
    check(!DONE && CODE == '0 && !OVF && !ERR, {name, ": DONE, CODE, flags cleared by START"});

    // PRECHARGE and HOLD, sampled mid-cycle.
    forever begin
      @(negedge CLK);
      if (EN) break;
      if (PRE) begin
        npre++;
        check(nhold == 0, {name, ": PRE after HOLD"});
      end else nhold++;
      check({SA, SB, SR, SD, GA, GB} == legs, $sformatf("%s: legs %b in PRECHARGE/HOLD, want %b",
            name, {SA, SB, SR, SD, GA, GB}, legs));
      check(RSTC && !DONE && RNG == rng, {name, ": RSTC, DONE, RNG in PRECHARGE/HOLD"});
      if (npre + nhold > 40) break;
    end
    check(npre == (rng ? 16 : 6), $sformatf("%s: PRECHARGE %0d CLK, want %0d", name, npre,
          rng ? 16 : 6));
    check(nhold == 1, $sformatf("%s: HOLD %0d CLK, want 1", name, nhold));
    check(EN && !RSTC && !PRE && {SA, SB, SR, SD, GA, GB} == legs && RNG == rng,
          {name, ": RUN controls"});
    t_run = $realtime;
    gclk0 = gclk_edges;

    // RUN: loop cycles of 3 ns while EN is high (the edge generator stops when EN drops). A
    // loop cycle the prescaler counts only where n_loop asks for one (the comparators' counts may
    // be asked for beyond it, to test the clamp).
    ncyc = (n4 + n_loop > n1) ? n4 + n_loop : n1;
    if (n2 > ncyc) ncyc = n2;
    x4 = (n4 > 0);
    for (int i = 0; i < ncyc; i++) begin
      if (!EN) begin
        // EN dropped at the end of the last cycle (a 4x cycle's count comes as its launch falls)
        if (!tripped) begin tripped = 1; t_wake = $realtime; end
        break;
      end
      if (RSTC || P0 || P1) rstc_run++;
      if (i < n4) begin lnch = 1'b1; dm += 4; end
      else if (i < n4 + n_loop) begin pscl_step(); dm++; end
      #0.5;
      if (i < n1) begin CK1 = 1'b1; c1++; end
      #0.5;
      if (i < n2) begin CK2 = 1'b1; c2++; end
      #0.1;
      if (!tripped && !EN) begin
        tripped = 1;
        t_wake = $realtime;
      end
      #0.9 CK1 = 1'b0;
      lnch = 1'b0;                         // the 4x cycle's count (CKM rises)
      #0.5 CK2 = 1'b0;
      // the handover, with the launch low, after the last 4x cycle
      if (i + 1 == n4) x4 = 1'b0;
      #0.5;
    end
    x4 = 1'b0;
    check(rstc_run == 0, $sformatf("%s: RSTC or P1:P0 high in %0d loop cycles of RUN", name,
          rstc_run));
    // (where EN dropped, the gate reopened at the wake: count the edges up to the drop)
    if (!tripped && !EN) begin tripped = 1; t_wake = $realtime; end
    gclk_trip = tripped ? gclk_at_en_fall : gclk_edges;
    check(gclk_trip == gclk0, $sformatf("%s: %0d controller clock edges in RUN before wake",
          name, gclk_trip - gclk0));
    check(dm == e.dm && c1 == e.n1 && c2 == e.n2,
          $sformatf("%s: edge generator sent %0d/%0d/%0d, model %0d/%0d/%0d", name, dm, c1, c2,
          e.dm, e.n1, e.n2));
    check(tripped == e.ovf, $sformatf("%s: EN dropped during the run = %0d, want %0d", name,
          tripped, e.ovf));

    if (e.fin) begin
      #2 FIN = 1'b1;
      t_wake = $realtime;
      #1 FIN = 1'b0;
    end
    if (e.end_kind == 2) t_wake = t_run;

    // Wait for DONE. The monitors below note when RSTC last rose (the prescaler's read) and take
    // CODE and the flags 0.1 ns after DONE rises: they must be valid when it rises.
    wait_clk = 0;
    while (!DONE && wait_clk < 700) begin
      @(negedge CLK);
      wait_clk++;
    end
    t_done = $realtime;
    check(DONE, {name, ": DONE reached"});
    t_rstc = t_rstc_m;
    // DONE is seen half a CLK after it rose: RSTC must have risen at least 0.9 CLK before DONE.
    check(t_rstc > t_run && t_done - t_rstc >= 1.4 * TCLK,
          $sformatf("%s: RSTC rose %0.2f CLK before DONE, want at least 0.9", name,
          (t_done - t_rstc) / TCLK - 0.5));
    check(int'(code_m) == e.code && ovf_m == e.ovf && err_m == e.err,
          $sformatf("%s: CODE %0d OVF %0d ERR %0d just after DONE rose, want %0d %0d %0d", name,
          code_m, ovf_m, err_m, e.code, e.ovf, e.err));
    if (e.end_kind == 2) begin
      // Watchdog: WATCHDOG CLK of RUN, then the synchroniser and one edge.
      check(t_done - t_run >= 512 * TCLK && t_done - t_run <= 518 * TCLK,
            $sformatf("%s: watchdog DONE after %0.1f CLK of RUN, want 512-518", name,
            (t_done - t_run) / TCLK));
    end else begin
      check(t_done - t_wake >= 1.5 * TCLK && t_done - t_wake <= 4 * TCLK,
            $sformatf("%s: DONE %0.2f CLK after %s, want 1.5-4", name,
            (t_done - t_wake) / TCLK, e.end_kind == 0 ? "FIN" : "OVF"));
    end

    // DONE outputs.
    check(int'(CODE) == e.code, $sformatf("%s: CODE %0d, want %0d", name, CODE, e.code));
    check(OVF == e.ovf, $sformatf("%s: OVF %0d, want %0d", name, OVF, e.ovf));
    check(ERR == e.err, $sformatf("%s: ERR %0d, want %0d", name, ERR, e.err));
    check(!EN && !PRE && {SA, SB, SR, SD, GA, GB} == '0 && RSTC,
          {name, ": controls released at DONE"});

    // DONE holds with the controller clock stopped, until the next START.
    gclk0 = gclk_edges;
    repeat (8) @(negedge CLK);
    check(DONE && int'(CODE) == e.code && OVF == e.ovf && ERR == e.err && RNG == rng,
          {name, ": DONE, CODE, flags held"});
    check(gclk_edges == gclk0, $sformatf("%s: %0d controller clock edges in DONE", name,
          gclk_edges - gclk0));
    $display("%-28s range=%0d sel=%0d 4x %4d sent %4d/%4d/%4d  CODE=%4d OVF=%0d ERR=%0d  RUN->DONE %0.1f CLK",
             name, rng, sel, n4, dm, c1, c2, CODE, OVF, ERR, (t_done - t_run) / TCLK);
  endtask

  // ------------------------------------------------------------------ cases
  initial begin
    failures = 0;
    checks = 0;
    gclk_edges = 0;
    do_reset();

    // Normal conversions, both ranges, every SEL (6 and 7 give ERR and act as 0). A coarse run
    // closes the dummy leg (SEL 0, 2, 6, 7) with no 4x cycle at all.
    convert("offset run fine",      0, 0,   0,  20,   5,   6, 1);
    convert("reference fine",       0, 1,   0, 185,  95,  90, 1);
    convert("A, B grounded, fine",  0, 2,   0, 150,  60,  70, 1);
    convert("B, A grounded, fine",  0, 3,   0, 151,  61,  71, 1);
    convert("A and B, fine",        0, 4,   0, 300, 150, 149, 1);
    convert("A alone, fine",        0, 5,   0,  99,  40,  41, 1);
    convert("SEL 6 (invalid)",      0, 6,   0,  30,  10,  10, 1);
    convert("SEL 7 (invalid)",      0, 7,   0,  30,  10,  10, 1);
    convert("offset run coarse",    1, 0,   0,  12,   3,   4, 1);
    convert("reference coarse",     1, 1,  50, 260, 130, 125, 1);
    convert("A, B grounded, coarse",1, 2,   0,  77,  20,  30, 1);
    convert("B, A grounded, coarse",1, 3,  19,  78,  21,  31, 1);
    convert("A and B, coarse",      1, 4,  66, 300, 150, 149, 1);
    convert("A alone, coarse",      1, 5,  40,  50,   0,   0, 1);
    convert("A alone, coarse, 1x4", 1, 5,   1,  27,   9,  10, 1);
    convert("SEL 6 coarse",         1, 6,   0,  30,  10,  10, 1);
    convert("SEL 7 coarse",         1, 7,   0,  30,  10,  10, 1);

    // Over-range: just below, at and past both thresholds (coarse: in the fine phase and in the
    // 4x phase); DONE through the reopened clock gate, no FIN.
    convert("fine below threshold", 0, 5,   0, 495, 100, 100, 1);
    convert("fine at threshold",    0, 5,   0, 496, 100, 100, 1);
    convert("fine over-range",      0, 5,   0, 660, 300, 300, 1);
    convert("coarse below threshold",1, 5, 300, 283, 100, 100, 1);
    convert("coarse at threshold",  1, 5, 300, 284, 100, 100, 1);
    convert("coarse over-range",    1, 5, 330, 250, 200, 200, 1);
    convert("coarse over-range 4x", 1, 5, 380,  10,   0,   0, 1);
    convert("coarse at threshold 4x",1, 5, 371,  0,   0,   0, 1);
    // Counters cleared between conversions: a small run right after the over-range one.
    convert("small after overflow", 0, 1,   0,  10,   2,   3, 1);

    // Shorted pin: FIN after fewer than 4 loop cycles.
    convert("shorted pin, 0 cycles",0, 5,   0,   0,   0,   0, 1);
    convert("shorted pin, 3 cycles",0, 5,   0,   3,   1,   1, 1);
    convert("4 cycles, no error",   0, 5,   0,   4,   1,   1, 1);
    convert("shorted pin, coarse",  1, 5,   0,   0,   0,   0, 1);

    // Watchdog: no FIN at all (missing VHIGH).
    convert("watchdog fine",        0, 1,   0,  10,   3,   3, 0);
    convert("watchdog coarse",      1, 2,   0,   0,   0,   0, 0);
    convert("watchdog coarse 4x",   1, 5,  12,   5,   0,   0, 0);

    // Clamp at 0: DSUB1 + DSUB2 > 2 DMAIN.
    convert("clamp at 0",           0, 1,   0,   5,   8,   7, 1);
    convert("after clamp",          0, 1,   0,  33,  12,  13, 1);

    // Reset in the middle of RUN returns to IDLE.
    @(posedge CLK);
    #2 RANGE = 1'b0;
    START = 1'b1;
    @(posedge CLK);
    #2 START = 1'b0;
    repeat (9) @(posedge CLK);
    #2 check(EN, "EN before the mid-run reset");
    RST_N = 1'b0;
    #1 check({PRE, SA, SB, SR, SD, GA, GB, RNG, EN, DONE, OVF, ERR} == '0 && RSTC && CODE == '0,
             "idle outputs during a mid-run reset");
    do_reset();
    convert("after mid-run reset",  0, 4,   0,  64,  30,  31, 1);

    // Random runs from the fixed seed: every DMAIN mod 4 with and without carries, near both
    // thresholds, the shorted pin, the clamp, a few watchdogs. Each kind must have come up.
    begin
      int n_mod[4] = '{default: 0};
      int n_ovf[2] = '{default: 0};
      int n_short = 0, n_wd = 0, n_clamp = 0;
      for (int k = 0; k < N_RANDOM; k++) begin
        // (assigned, not initialised: a declaration's initialiser runs once in a static block)
        bit r, f;
        int sel, thr, kind, nl, a, b, n4;
        r = 1'(rnd(2));
        sel = (rnd(8) == 0) ? 6 + int'(rnd(2)) : int'(rnd(6));
        thr = r ? 1484 : 496;
        kind = int'(rnd(20));
        f = 1'b1;
        if (kind < 3)       nl = int'(rnd(9));                       // 0..8: the shorted pin
        else if (kind < 6)  nl = thr - 6 + int'(rnd(13));            // near the threshold
        else if (kind < 7)  nl = thr + int'(rnd(200));               // over the range
        else                nl = int'(rnd(thr));                     // in range
        a = int'(rnd(nl + 1));
        b = int'(rnd(nl + 1));
        if (kind == 19) begin a = nl + int'(rnd(20)); b = nl + int'(rnd(20)); end   // clamp
        if (k % 97 == 50) f = 1'b0;                                  // watchdog
        // a coarse run that is not the offset conversion: part of nl in 4x cycles
        n4 = (r && sel != 0 && sel != 2 && sel < 6) ? int'(rnd(nl / 4 + 1)) : 0;
        convert($sformatf("random %0d", k), r, sel, n4, nl - 4 * n4, a, b, f);
        if (f && nl < thr) begin
          n_mod[nl % 4]++;
          if (nl < 4) n_short++;
          if (2 * nl < a + b) n_clamp++;
        end
        if (nl >= thr) n_ovf[r]++;
        if (!f) n_wd++;
      end
      $display("random runs: DMAIN mod 4: %0d %0d %0d %0d, OVF fine %0d coarse %0d, shorted %0d, clamp %0d, watchdog %0d",
               n_mod[0], n_mod[1], n_mod[2], n_mod[3], n_ovf[0], n_ovf[1], n_short, n_clamp, n_wd);
      check(n_mod[0] > 0 && n_mod[1] > 0 && n_mod[2] > 0 && n_mod[3] > 0 && n_ovf[0] > 0 &&
            n_ovf[1] > 0 && n_short > 0 && n_clamp > 0 && n_wd > 0, "random runs cover every kind");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "cedar_ctrl bench failed");
    $finish;
  end

  initial begin
    #20ms;
    $display("failures = %0d (bench timeout)", failures + 1);
    $fatal(1, "bench timeout");
  end
endmodule
