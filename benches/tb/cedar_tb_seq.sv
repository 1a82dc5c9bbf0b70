// cedar_tb_seq: the SoC's side of a converter bench, as firmware would run it: a list of
// conversions, each started a few CLK after the last one's DONE (review of the first cut, RV2:
// no slots sized for the slow corner). Bench code, not part of the IP; co-simulated beside the
// logic (benches/tb/cedar_tb_cosim.sv, subcircuit cedar_tb_soc of benches/cedar_tb.inc).
//
// Each bench picks its list by a 3-bit number ID. An entry sets SEL, RANGE and three lines K that
// the bench uses for its own switches (a sensor capacitor).
//
// din  bit: 5..3 ID, 2 DONE, 1 RST_N, 0 CLK
// dout bit: 9 END, 8..6 K[2:0], 5 RANGE, 4..2 SEL[2:0], 1 spare (0), 0 START
// END rises GAP CLK after the last conversion's DONE: the deck stops its transient there.
module cedar_tb_seq (
  input  logic [5:0] din,
  output logic [9:0] dout
);
  localparam int GAP = 3;          // CLK between DONE and the next entry, and entry and START
  localparam int START_LEN = 2;    // START pulse, CLK

  logic       clk, rst_n, done;
  logic [2:0] id;
  assign clk = din[0];
  assign rst_n = din[1];
  assign done = din[2];
  assign id = din[5:3];

  // One entry: {K[2:0], RANGE, SEL[2:0]}. SEL: 0 offset, 1 reference, 2 A with B grounded,
  // 3 B with A grounded, 4 A and B, 5 A alone.
  typedef logic [6:0] entry_t;
  localparam entry_t OFFSET = {3'b000, 1'b0, 3'd0};
  localparam entry_t REFER  = {3'b000, 1'b0, 3'd1};
  localparam entry_t A_FINE = {3'b000, 1'b0, 3'd5};

  logic [2:0] count;               // entries in the list
  entry_t     list [6];
  always_comb begin
    list = '{default: A_FINE};
    count = 3'd1;
    case (id)
      3'd0: begin  // cal: offset, reference, then 5, 15 and 20 pF on A (K0, K1, K2)
        list[0] = OFFSET;
        list[1] = REFER;
        list[2] = {3'b001, 1'b0, 3'd5};
        list[3] = {3'b010, 1'b0, 3'd5};
        list[4] = {3'b100, 1'b0, 3'd5};
        count = 3'd5;
      end
      3'd1: count = 3'd1;  // finish, ripple, short: one conversion on A
      3'd2: begin  // float: offset, reference, A, B, A and B
        list[0] = OFFSET;
        list[1] = REFER;
        list[2] = {3'b000, 1'b0, 3'd2};
        list[3] = {3'b000, 1'b0, 3'd3};
        list[4] = {3'b000, 1'b0, 3'd4};
        count = 3'd5;
      end
      3'd3: begin  // ratio: A in the fine range, then in the coarse range
        list[1] = {3'b000, 1'b1, 3'd5};
        count = 3'd2;
      end
      3'd4: begin  // energy: a priming conversion on A, the offset run, A again
        list[1] = OFFSET;
        count = 3'd3;
      end
      3'd5: begin  // demo: offset, reference, A
        list[0] = OFFSET;
        list[1] = REFER;
        count = 3'd3;
      end
      3'd6: begin  // sweep, coarse: offset and reference (fine), the coarse offset, A coarse
        list[0] = OFFSET;
        list[1] = REFER;
        list[2] = {3'b000, 1'b1, 3'd0};
        list[3] = {3'b000, 1'b1, 3'd5};
        count = 3'd4;
      end
      default: begin  // 7: bottom of each range: offset, reference (fine), A fine (K0), the coarse
        // offset, A coarse (K1), A coarse (K2)
        list[0] = OFFSET;
        list[1] = REFER;
        list[2] = {3'b001, 1'b0, 3'd5};
        list[3] = {3'b000, 1'b1, 3'd0};
        list[4] = {3'b010, 1'b1, 3'd5};
        list[5] = {3'b100, 1'b1, 3'd5};
        count = 3'd6;
      end
    endcase
  end

  typedef enum logic [1:0] {WAIT, PULSE, BUSY, OVER} phase_t;
  phase_t     phase;
  logic [2:0] step;                // entry now applied
  logic [3:0] wait_q;              // CLK left in WAIT or PULSE
  logic       done_q;              // DONE one CLK ago
  entry_t     now;

  assign now = list[step];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= WAIT;
      step <= 3'd0;
      wait_q <= 4'(GAP);
      done_q <= 1'b0;
    end else begin
      done_q <= done;
      case (phase)
        WAIT:  if (wait_q != 0) wait_q <= wait_q - 4'd1;
               else begin phase <= PULSE; wait_q <= 4'(START_LEN - 1); end
        PULSE: if (wait_q == 0) phase <= BUSY;
               else wait_q <= wait_q - 4'd1;
        BUSY:  if (done && !done_q) begin             // DONE rose: next entry, or the end
                 if (step + 3'd1 == count) begin phase <= OVER; wait_q <= 4'(GAP); end
                 else begin phase <= WAIT; wait_q <= 4'(2 * GAP); end
               end
        default: if (wait_q != 0) wait_q <= wait_q - 4'd1;   // OVER
      endcase
      // The next entry is applied GAP CLK after DONE, at least GAP CLK before its START.
      if (phase == WAIT && wait_q == 4'(GAP) && done && step + 3'd1 < count) step <= step + 3'd1;
    end
  end

  assign dout[0]   = (phase == PULSE);
  assign dout[1]   = 1'b0;
  assign dout[4:2] = now[2:0];
  assign dout[5]   = now[3];
  assign dout[8:6] = now[6:4];
  assign dout[9]   = (phase == OVER) && (wait_q == 0);
endmodule
