// eadc_ctrl and the window synchroniser with one input and one output vector for d_cosim
module eadc_ctrl_cosim (
    input  logic [4:0] din,
    output logic [7:0] dout
);

  logic ramp_reset;
  logic fc_run;
  logic window_open;
  logic clear;
  logic window_sync;

  // ramp_rst leaves inverted, so that the output node's starting value of 0 at the operating
  // point reads as reset and the ramps start discharged
  assign dout[7] = ~ramp_reset;

  eadc_ctrl ctrl (
      .FREF(din[0]),
      .FC(din[1]),
      .RST_N(din[2]),
      .PULSEP(din[3]),
      .PULSEM(din[4]),
      .RAMP_RST(ramp_reset),
      .DV(dout[6]),
      .SIGN(dout[5:4]),
      .MAG(dout[3:0]),
      .FC_RUN(fc_run),
      .WINDOW_OPEN(window_open),
      .CLEAR(clear),
      .WINDOW_SYNC(window_sync)
  );

  eadc_sync sync (.CK(fc_run), .D(window_open), .CLEAR(clear), .Q(window_sync));

endmodule
