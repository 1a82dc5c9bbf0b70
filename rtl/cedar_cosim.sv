// cedar_cosim: cedar_ctrl with one input vector and one output vector, for ngspice's d_cosim
// (ngspice's vlnggen script builds it with Verilator). No logic of its own.
//
// din  bit: 12  11  10   9    8    7    6      5      4      3      2      1      0
//           P1  P0  FIN  CK2  CK1  CKM  SEL[2] SEL[1] SEL[0] RANGE  START  RST_N  CLK
// dout bit: 25  24  23    22..10     9    8   7    6   5   4   3   2   1   0
//           ERR OVF DONE  CODE[12:0] RSTC EN  RNG  GB  GA  SD  SR  SB  SA  PRE
//
// In a d_cosim instance the node lists go most significant bit first:
//   [din12 din11 ... din0] [dout25 dout24 ... dout0]
module cedar_cosim (
  input  logic [12:0] din,
  output logic [25:0] dout
);
  cedar_ctrl u_ctrl (
    .CLK  (din[0]),
    .RST_N(din[1]),
    .START(din[2]),
    .RANGE(din[3]),
    .SEL  (din[6:4]),
    .CKM  (din[7]),
    .CK1  (din[8]),
    .CK2  (din[9]),
    .FIN  (din[10]),
    .P0   (din[11]),
    .P1   (din[12]),
    .PRE  (dout[0]),
    .SA   (dout[1]),
    .SB   (dout[2]),
    .SR   (dout[3]),
    .SD   (dout[4]),
    .GA   (dout[5]),
    .GB   (dout[6]),
    .RNG  (dout[7]),
    .EN   (dout[8]),
    .RSTC (dout[9]),
    .CODE (dout[22:10]),
    .DONE (dout[23]),
    .OVF  (dout[24]),
    .ERR  (dout[25])
  );
endmodule
