module dinqa_ctrl(A, B, Y, Z, ZERO);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  output Z;
  wire Z;
  output ZERO;
  wire ZERO;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A),
    .B(B),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(Y)
  );
  assign Z = Y;
  assign ZERO = 1'h0;
endmodule
