// Conversion control of the error ADC. FS is FREF divided by two, and its high half releases
// the ramps and lets FC in, where the synchronised XOR of the two pulse-former outputs gates a
// saturating 5-bit counter and a three-state detector latches which edge came first. In the
// low half the word is registered, everything is cleared until FS rises, and DV marks the word
// from the first whole conversion after reset on. The two synchroniser flops are a cell of
// their own (eadc_sync) outside this module, between WINDOW_OPEN and WINDOW_SYNC.
module eadc_ctrl (
    input  logic       FREF,
    input  logic       FC,
    input  logic       RST_N,
    input  logic       PULSEP,
    input  logic       PULSEM,
    output logic       RAMP_RST,
    output logic       DV,
    output logic [1:0] SIGN,
    output logic [3:0] MAG,
    output logic       FC_RUN,
    output logic       WINDOW_OPEN,
    output logic       CLEAR,
    input  logic       WINDOW_SYNC
);

  logic [1:0] hold_sync;
  logic       hold;
  logic       fs;
  logic       clear_reg;
  logic       clear;
  logic       valid;
  logic       fc_run;
  logic       window;
  logic       opening_reset;
  logic       window_open;
  logic       count_clock;
  logic [4:0] count;
  logic       saturated;
  logic [3:0] count_upper;
  logic       up;
  logic       down;
  logic       both_edges;
  logic       detector_reset;
  logic       vinm_first;
  logic       vinp_first;
  logic       both;
  logic [1:0] sign_next;
  logic [3:0] mag_next;

  // Reset release in step with FREF
  always_ff @(posedge FREF or negedge RST_N)
    if (!RST_N) hold_sync <= 2'b11;
    else hold_sync <= {hold_sync[0], 1'b0};

  assign hold = hold_sync[1];

  // Divider
  always_ff @(posedge FREF or posedge hold)
    if (hold) fs <= 1'b0;
    else fs <= ~fs;

  // Clear from the read edge until FS rises
  always_ff @(negedge FREF or posedge fs)
    if (fs) clear_reg <= 1'b0;
    else clear_reg <= 1'b1;

  assign clear = clear_reg | hold;

  // FC runs in the high half only
  eadc_clock_gate fc_gate (.clock(FC), .enable(fs), .gated(fc_run));

  // Ramp reset
  // A second flop beside the divider, so it falls on the FREF edge that raises FS and rises on
  // the edge that drops it. The clear ends on the same edge, and a pulse former can set at the
  // moment of release, so eadc_core delays the release (eadc_release) to keep the detector
  // live first. FC must never time the release, because the gain search and the DNL
  // sweep need the FC phase to move against the ramp start.
  always_ff @(posedge FREF or posedge hold)
    if (hold) RAMP_RST <= 1'b1;
    else RAMP_RST <= fs;

  // Window synchroniser
  // The first stage is clocked on the falling FC edge and held clear while the window is shut,
  // so a rising edge counts only if the window was open at the falling edge before it and is
  // still open at it. We take the opening half an FC period late and the closing on time,
  // which removes half a count from the mean and puts the phase-averaged transitions at
  // exactly k times 5 mV. The two rising-edge stages after it are eadc_sync, whose latches
  // regenerate far faster than the kit's at ss_cold.
  assign window = PULSEP ^ PULSEM;
  assign opening_reset = ~window | clear;

  always_ff @(negedge fc_run or posedge opening_reset)
    if (opening_reset) window_open <= 1'b0;
    else window_open <= 1'b1;

  assign FC_RUN = fc_run;
  assign WINDOW_OPEN = window_open;
  assign CLEAR = clear;

  // Window clock gate and counter
  eadc_clock_gate window_gate (.clock(fc_run), .enable(WINDOW_SYNC), .gated(count_clock));

  always_ff @(posedge count_clock or posedge clear)
    if (clear) count <= 5'd0;
    else if (!saturated) count <= count + 5'd1;

  // Three-state detector
  assign both_edges = up & down;
  assign detector_reset = both_edges | clear;

  always_ff @(posedge PULSEM or posedge detector_reset)
    if (detector_reset) up <= 1'b0;
    else up <= 1'b1;

  always_ff @(posedge PULSEP or posedge detector_reset)
    if (detector_reset) down <= 1'b0;
    else down <= 1'b1;

  // Sign latches
  // The detector returns to idle after the second edge, so the lead is caught while it lasts.
  always_ff @(posedge up or posedge clear)
    if (clear) vinm_first <= 1'b0;
    else vinm_first <= ~down;

  always_ff @(posedge down or posedge clear)
    if (clear) vinp_first <= 1'b0;
    else vinp_first <= ~up;

  always_ff @(posedge both_edges or posedge clear)
    if (clear) both <= 1'b0;
    else both <= 1'b1;

  // Output word
  assign saturated = count == 5'd31;
  assign count_upper = count[4:1];

  always_comb begin
    if (both) begin
      sign_next = {~(vinm_first & ~vinp_first), ~(vinp_first & ~vinm_first)};
      mag_next = count_upper;
    end else if (saturated && (vinm_first ^ vinp_first)) begin
      sign_next = {vinp_first, vinm_first};
      mag_next = 4'd15;
    end else begin
      sign_next = 2'b00;
      mag_next = 4'd0;
    end
  end

  always_ff @(negedge FREF or posedge hold)
    if (hold) begin
      SIGN <= 2'b00;
      MAG <= 4'd0;
    end else if (!fs) begin
      SIGN <= sign_next;
      MAG <= mag_next;
    end

  // Data valid from the FS rising edge to the next FREF falling edge
  // The clear flop is set at every FREF falling edge with FS low, under reset too, and only FS
  // resets it. At a read edge it is therefore low only if a whole high half has passed since
  // the last read edge or reset, so DV skips the cleared word after reset and a conversion
  // that a reset cut.
  always_ff @(negedge FREF or posedge hold)
    if (hold) valid <= 1'b0;
    else valid <= ~fs & ~clear;

  always_ff @(posedge FREF or negedge valid)
    if (!valid) DV <= 1'b0;
    else DV <= 1'b1;

endmodule
