module tiny (Q,
    CLK,
    RST_N,
    D,
    OUT);
 output Q;
 input CLK;
 input RST_N;
 input [1:0] D;
 output [1:0] OUT;

 wire net1;
 wire net2;
 wire clknet_0_CLK;
 wire \state[0] ;
 wire \gate.enable ;
 wire _1_;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(D[0]),
    .Q(\state[0] ),
    .RESET_B(net1),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(RST_N),
    .X(net1));
 sky130_fd_sc_hd__nand2_1 _2_ (.A(\state[0] ),
    .B(D[1]),
    .Y(\gate.enable ));
 sky130_fd_sc_hd__ha_1 _3_ (.A(\gate.enable ),
    .B(net2),
    .COUT(OUT[1]),
    .SUM(_1_));
 sky130_fd_sc_hd__conb_1 tie1 (.HI(net2));
 sky130_fd_sc_hd__buf_4 output2 (.A(\state[0] ),
    .X(Q));
 sky130_fd_sc_hd__inv_1 _4_ (.A(\gate.enable ),
    .Y(OUT[0]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_5 ();
endmodule
