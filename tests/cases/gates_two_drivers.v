module shorted(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(A),
    .Y(Y)
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(B),
    .Y(Y)
  );
endmodule
