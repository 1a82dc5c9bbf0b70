// Behavioural model of the kit clock gate sky130_fd_sc_hd__dlclkp_1, for simulation only
// (Verilator, Icarus, d_cosim). Synthesis reads the kit's Liberty for this cell instead.
// A latch transparent while CLK is low holds GATE; GCLK = CLK & latched GATE.
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);
  logic en;
  always_latch begin
    if (!CLK) en = GATE;
  end
  assign GCLK = CLK & en;
endmodule
