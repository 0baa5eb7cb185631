module dinqa_ctrl (A,
    Y);
 input A;
 output Y;

 wire net1;

 sky130_fd_sc_hd__buf_2 input1 (.A(A),
    .X(net1));
 sky130_fd_sc_hd__inv_1 _1_ (.A(net1),
    .Y(Y));
endmodule
