// cedar_tb_cosim: what one d_cosim instance of a converter bench runs: the IP's logic (cedar_cosim,
// unchanged) beside the bench's SoC sequencer (cedar_tb_seq). Bench code. They share one Verilator
// library because two Verilator libraries in one ngspice process crash it (doc/failures.md F9);
// they share no signal inside: the sequencer's outputs leave through dac_bridges and kit buffers,
// and come back to the logic through adc_bridges, as the SoC's wires would.
//
// din   [12:0] cedar_cosim's inputs (rtl/cedar_cosim.sv), [18:13] cedar_tb_seq's (ID, DONE, RST_N, CLK)
// dout  cedar_cosim's 26 outputs;  dseq  cedar_tb_seq's 10 outputs
// Two output ports, since ngspice's Verilator shim handles a port of at most 32 bits (a wider one
// wraps bit 32 onto bit 0: doc/failures.md F10). vlnggen lists the outputs in Verilator's order,
// which puts the 16-bit dseq before the 32-bit dout: in the d_cosim instance, dseq's bits come
// first (most significant first), then dout's. The Makefile checks that order in vlnggen's
// outputs.h, so a change of it stops the build.
module cedar_tb_cosim (
  input  logic [18:0] din,
  output logic [25:0] dout,
  output logic [9:0]  dseq
);
  cedar_cosim u_ip (.din(din[12:0]), .dout(dout));
  cedar_tb_seq u_seq (.din(din[18:13]), .dout(dseq));
endmodule
