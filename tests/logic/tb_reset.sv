// Reset test of cedar_ctrl (Icarus, iverilog -g2012): four-state, every flop starts unknown.
// Inputs are driven to known levels and CLK runs while RST_N is held low; then every output bit
// is checked for X or Z during reset and for a few CLK after its release (START low).
// Prints `reset_unknowns = N` (unknown output bits summed over the sample points) and exits
// non-zero when N > 0.
`timescale 1ns / 1ps
module tb_reset;
  import cedar_pkg::*;

  logic CLK, RST_N, START, RANGE, CKM, CK1, CK2, FIN, P0, P1;
  logic [2:0] SEL;
  wire  PRE, SA, SB, SR, SD, GA, GB, RNG, EN, RSTC, DONE, OVF, ERR;
  wire  [CODE_W-1:0] CODE;

  cedar_ctrl dut (.*);

  wire [CODE_W+12:0] outs = {PRE, SA, SB, SR, SD, GA, GB, RNG, EN, RSTC, CODE, DONE, OVF, ERR};

  int unknowns = 0;

  task automatic sample(input string when);
    int n = 0;
    for (int i = 0; i < $bits(outs); i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) n++;
    if (n != 0) $display("%0d unknown output bits %s: %b", n, when, outs);
    unknowns += n;
  endtask

  initial begin
    CLK = 1'b0;
    forever #15.625 CLK = ~CLK;
  end

  initial begin
    RST_N = 1'b0;
    {START, RANGE, SEL, CKM, CK1, CK2, FIN, P0, P1} = '0;
    #1 sample("at once in reset");
    repeat (4) @(posedge CLK);
    #1 sample("in reset, 4 CLK");
    #5 RST_N = 1'b1;
    for (int k = 0; k < 4; k++) begin
      @(negedge CLK);
      sample($sformatf("%0d CLK after reset", k));
    end
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end
endmodule
