// Latch-based clock gate, the kit's dlclkp_1 in synthesis
module eadc_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clock) enable_latched = enable;

  assign gated = clock & enable_latched;
`endif

endmodule
