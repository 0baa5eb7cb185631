module open(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(A),
    .B(),
    .Y(Y)
  );
endmodule
