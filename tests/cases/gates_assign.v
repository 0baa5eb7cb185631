module merges(A, B, Y, Z, ECHO, ZERO, PAIR);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  output Z;
  wire Z;
  output ECHO;
  wire ECHO;
  output ZERO;
  wire ZERO;
  output [1:0] PAIR;
  wire [1:0] PAIR;
  wire _0_;
  wire _1_;
  wire [1:0] inner;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(A),
    .B(B),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_1_),
    .Y(Y)
  );
  assign _1_ = _0_;
  assign Z = Y;
  assign ECHO = A;
  assign ZERO = 1'h0;
  assign inner = { _0_, A };
  assign PAIR = inner;
endmodule
