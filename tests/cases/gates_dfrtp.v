module one_flop(CLK, RST_N, D, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input D;
  wire D;
  output Q;
  wire Q;
  sky130_fd_sc_hd__dfrtp_1 _0_ (
    .Q(Q),
    .RESET_B(RST_N),
    .D(D),
    .CLK(CLK)
  );
endmodule
