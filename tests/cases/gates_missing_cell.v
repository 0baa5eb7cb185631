module missing(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__inv_7 _0_ (
    .A(A),
    .Y(Y)
  );
endmodule
