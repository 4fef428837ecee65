/* Hand-written netlist in the form Yosys writes */
module tiny(A, B, Y, Q);
  input A;
  wire A;
  input [1:0] B;
  wire [1:0] B;
  output Y;
  wire Y;
  output Q;
  wire Q;
  wire _0_;
  wire \inner.reset ;
  sky130_fd_sc_hd__nand7_1 _1_ (
    .A(A),
    .B(B[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \inner.flop  (
    .CLK(B[0]),
    .D(1'h1),
    .Q(Q),
    .RESET_B(\inner.reset )
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(\inner.reset )
  );
  assign Y = _0_;
endmodule
