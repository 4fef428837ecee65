// The core model around eadc_ctrl, with one input and one output vector for d_cosim
module eadc_model_cosim (
    input  logic [12:0] pins,
    input  logic [15:0] vinp_code,
    input  logic [15:0] vinm_code,
    output logic [9:0]  dout
);

  // Input levels travel as codes of 20 uV
  localparam real VOLTS_PER_CODE = 20e-6;

  logic ramp_reset;
  logic pulsep;
  logic pulsem;
  real  vinp;
  real  vinm;
  logic fc_run;
  logic window_open;
  logic clear;
  logic window_sync;

  assign vinp = VOLTS_PER_CODE * vinp_code;
  assign vinm = VOLTS_PER_CODE * vinm_code;
  assign dout[9] = pulsep;
  assign dout[8] = pulsem;
  assign dout[7] = ramp_reset;

  eadc_model #(
      .PARAMETERS("eadc_model.txt")
  ) core (
      .vinp(vinp),
      .vinm(vinm),
      .ramp_rst(ramp_reset),
      .gtrim(pins[9:6]),
      .otrim(pins[5:0]),
      .pulsep(pulsep),
      .pulsem(pulsem)
  );

  eadc_ctrl ctrl (
      .FREF(pins[12]),
      .FC(pins[11]),
      .RST_N(pins[10]),
      .PULSEP(pulsep),
      .PULSEM(pulsem),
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
