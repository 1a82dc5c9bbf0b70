// cedar_ripple: W-bit ripple counter, bit 0 toggles on the rising clk edge, bit i on the
// falling edge of bit i-1; clr_n clears it asynchronously. Two flop clocks a count on average.
module cedar_ripple #(
  parameter int W = 10
) (
  input  logic         clk,
  input  logic         clr_n,
  output logic [W-1:0] q
);
  for (genvar i = 0; i < W; i++) begin : g_bit
    logic b, c;
    if (i == 0) begin : g_first
      assign c = clk;
    end else begin : g_next
      assign c = ~q[i-1];                  // rising when bit i-1 falls
    end
    always_ff @(posedge c or negedge clr_n) begin
      if (!clr_n) b <= 1'b0;
      else        b <= ~b;
    end
    assign q[i] = b;
  end
endmodule
