// Self-checking bench of cedar_ctrl (Verilator --binary --timing).
//
// The reference is written from the architecture's words, not from the RTL: a table of mux legs
// by SEL, the code formula with its clamp and saturation, the OVF thresholds, the precharge
// lengths and the watchdog, and an edge generator that, like cedar_edgegen, sends loop cycles
// only while EN is high. Each conversion is checked phase by phase (PRECHARGE length and
// controls, HOLD, RUN with CLK gated off, the way RUN ends, DONE outputs and their hold).
// Prints `failures = N` and exits non-zero on any failure.
`timescale 1ns / 1ps
module tb_cedar_ctrl;
  import cedar_pkg::*;

  localparam real TCLK = 31.25;            // 32 MHz

  logic CLK, RST_N, START, RANGE;
  logic [2:0] SEL;
  logic CKM, CK1, CK2, FIN;
  logic PRE, SA, SB, SR, SD, GA, GB, RNG, EN, RSTC, DONE, OVF, ERR;
  logic [CODE_W-1:0] CODE;

  cedar_ctrl dut (.*);

  initial begin
    {CLK, RST_N, START, RANGE, SEL, CKM, CK1, CK2, FIN} = '0;
    forever #(TCLK / 2) CLK = ~CLK;
  end

  int failures;
  int checks;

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

  function automatic exp_t model(input bit rng, input int sel, input int n_ckm, input int n1,
                                 input int n2, input bit fin);
    exp_t e;
    int thr = rng ? OVF_COARSE : OVF_FINE;
    int cycles = (n_ckm > n1) ? n_ckm : n1;
    if (n2 > cycles) cycles = n2;
    // The edge generator stops when EN drops: on the loop cycle that takes DMAIN past thr.
    if (n_ckm > thr) begin
      e.dm = thr + 1;
      cycles = thr + 1;
    end else begin
      e.dm = n_ckm;
    end
    e.n1  = (n1 < cycles) ? n1 : cycles;
    e.n2  = (n2 < cycles) ? n2 : cycles;
    e.ovf = (n_ckm > thr);
    e.fin = fin && !e.ovf;
    e.end_kind = e.ovf ? 1 : (e.fin ? 0 : 2);
    e.code = e.ovf ? 8191 : code_ref(e.dm, e.n1, e.n2);
    e.err = (sel >= 6) || (e.end_kind == 2) || (e.end_kind == 0 && e.dm < 4);
    return e;
  endfunction

  // ------------------------------------------------------------------ monitors
  // Controller clock edges (the gated clock inside the DUT) while RUN has not been woken.
  int  gclk_edges;
  always @(posedge dut.gclk) gclk_edges <= gclk_edges + 1;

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
  // EN, FIN (or none), DONE checks and the hold of the result.
  task automatic convert(input string name, input bit rng, input int sel, input int n_ckm,
                         input int n1, input int n2, input bit fin);
    exp_t e = model(rng, sel, n_ckm, n1, n2, fin);
    logic [5:0] legs = legs_ref(sel);
    int npre = 0, nhold = 0, ncyc, dm = 0, c1 = 0, c2 = 0, gclk0, wait_clk;
    realtime t_run, t_wake, t_done;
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

    // RUN: loop cycles of 3 ns while EN is high (the edge generator stops when EN drops).
    ncyc = (n_ckm > n1) ? n_ckm : n1;
    if (n2 > ncyc) ncyc = n2;
    for (int i = 0; i < ncyc; i++) begin
      if (!EN) break;
      if (i < n_ckm) begin CKM = 1'b1; dm++; end
      #0.5;
      if (i < n1) begin CK1 = 1'b1; c1++; end
      #0.5;
      if (i < n2) begin CK2 = 1'b1; c2++; end
      #0.1;
      if (!tripped && !EN) begin
        tripped = 1;
        t_wake = $realtime;
      end
      #0.4 CKM = 1'b0;
      #0.5 CK1 = 1'b0;
      #0.5 CK2 = 1'b0;
      #0.5;
    end
    check(gclk_edges == gclk0, $sformatf("%s: %0d controller clock edges in RUN before wake",
          name, gclk_edges - gclk0));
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

    // Wait for DONE.
    wait_clk = 0;
    while (!DONE && wait_clk < 700) begin
      @(negedge CLK);
      wait_clk++;
    end
    t_done = $realtime;
    check(DONE, {name, ": DONE reached"});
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
    $display("%-28s range=%0d sel=%0d sent %4d/%4d/%4d  CODE=%4d OVF=%0d ERR=%0d  RUN->DONE %0.1f CLK",
             name, rng, sel, dm, c1, c2, CODE, OVF, ERR, (t_done - t_run) / TCLK);
  endtask

  // ------------------------------------------------------------------ cases
  initial begin
    failures = 0;
    checks = 0;
    gclk_edges = 0;
    do_reset();

    // Normal conversions, both ranges, every SEL (6 and 7 give ERR and act as 0).
    convert("offset run fine",      0, 0,  20,   5,   6, 1);
    convert("reference fine",       0, 1, 185,  95,  90, 1);
    convert("A, B grounded, fine",  0, 2, 150,  60,  70, 1);
    convert("B, A grounded, fine",  0, 3, 151,  61,  71, 1);
    convert("A and B, fine",        0, 4, 300, 150, 149, 1);
    convert("A alone, fine",        0, 5,  99,  40,  41, 1);
    convert("SEL 6 (invalid)",      0, 6,  30,  10,  10, 1);
    convert("SEL 7 (invalid)",      0, 7,  30,  10,  10, 1);
    convert("offset run coarse",    1, 0,  12,   3,   4, 1);
    convert("reference coarse",     1, 1, 260, 130, 125, 1);
    convert("A, B grounded, coarse",1, 2,  77,  20,  30, 1);
    convert("B, A grounded, coarse",1, 3,  78,  21,  31, 1);
    convert("A and B, coarse",      1, 4, 300, 150, 149, 1);
    convert("A alone, coarse",      1, 5,  50,   0,   0, 1);
    convert("SEL 6 coarse",         1, 6,  30,  10,  10, 1);
    convert("SEL 7 coarse",         1, 7,  30,  10,  10, 1);

    // Over-range: at and past both thresholds; DONE through the reopened clock gate, no FIN.
    convert("fine at threshold",    0, 5, OVF_FINE, 100, 100, 1);
    convert("fine over-range",      0, 5, OVF_FINE + 164, 300, 300, 1);
    convert("coarse at threshold",  1, 5, OVF_COARSE, 100, 100, 1);
    convert("coarse over-range",    1, 5, OVF_COARSE + 69, 200, 200, 1);
    // Counters cleared between conversions: a small run right after the over-range one.
    convert("small after overflow", 0, 1,  10,   2,   3, 1);

    // Shorted pin: FIN after fewer than 4 loop cycles.
    convert("shorted pin, 0 cycles",0, 5,   0,   0,   0, 1);
    convert("shorted pin, 3 cycles",0, 5,   3,   1,   1, 1);
    convert("4 cycles, no error",   0, 5,   4,   1,   1, 1);

    // Watchdog: no FIN at all (missing VHIGH).
    convert("watchdog fine",        0, 1,  10,   3,   3, 0);
    convert("watchdog coarse",      1, 2,   0,   0,   0, 0);

    // Clamp at 0: DSUB1 + DSUB2 > 2 DMAIN.
    convert("clamp at 0",           0, 1,   5,   8,   7, 1);
    convert("after clamp",          0, 1,  33,  12,  13, 1);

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
    convert("after mid-run reset",  0, 4,  64,  30,  31, 1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "cedar_ctrl bench failed");
    $finish;
  end

  initial begin
    #5ms;
    $display("failures = %0d (bench timeout)", failures + 1);
    $fatal(1, "bench timeout");
  end
endmodule
