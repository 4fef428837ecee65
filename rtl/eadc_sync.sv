// Window synchroniser, two flops on the rising edge of CK with an asynchronous clear (the
// transistors are spice/eadc_sync.sp)
module eadc_sync (
    input  logic CK,
    input  logic D,
    input  logic CLEAR,
    output logic Q
);

  logic first;

  always_ff @(posedge CK or posedge CLEAR)
    if (CLEAR) first <= 1'b0;
    else first <= D;

  always_ff @(posedge CK or posedge CLEAR)
    if (CLEAR) Q <= 1'b0;
    else Q <= first;

endmodule
