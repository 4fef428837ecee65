// eadc_ctrl with one input and one output vector for d_cosim
module eadc_ctrl_cosim (
    input  logic [4:0] din,
    output logic [7:0] dout
);

  eadc_ctrl ctrl (
      .FREF(din[0]),
      .FC(din[1]),
      .RST_N(din[2]),
      .PULSEP(din[3]),
      .PULSEM(din[4]),
      .RAMP_RST(dout[7]),
      .DV(dout[6]),
      .SIGN(dout[5:4]),
      .MAG(dout[3:0])
  );

endmodule
