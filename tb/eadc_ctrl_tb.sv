// Self-checking testbench of eadc_ctrl around the real-number model of the analog core
`timescale 1ns / 1ps

module eadc_ctrl_tb #(
    parameter MODEL_PARAMETERS = "tb/eadc_model_ideal.txt"
);

  logic       FREF = 1'b0;
  logic       FC = 1'b0;
  logic       RST_N = 1'b1;
  logic       PULSEP;
  logic       PULSEM;
  logic       RAMP_RST;
  logic       DV;
  logic [1:0] SIGN;
  logic [3:0] MAG;
  logic       FC_RUN;
  logic       WINDOW_OPEN;
  logic       CLEAR;
  logic       WINDOW_SYNC;

  eadc_ctrl dut (.*);
  eadc_sync sync (.CK(FC_RUN), .D(WINDOW_OPEN), .CLEAR(CLEAR), .Q(WINDOW_SYNC));

  // Bench settings, changed only in the FS low half
  real fs_high = 1000.0;
  real fc_shift = 0.0;
  real vinp = 0.3;
  real vinm = 0.3;
  real common_delay = 0.0;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

  // FREF, one period per FS half
  // The period is chosen just after the rising edge, once the divider has moved, so a
  // shortened period lands exactly on an FS high half.
  initial begin : fref_source
    real period;
    forever begin
      FREF = 1'b1;
      #0.001;
      period = dut.fs ? fs_high : 1000.0;
      #(period / 2.0 - 0.001);
      FREF = 1'b0;
      #(period / 2.0);
    end
  end

  // FC at 200 MHz, with an optional one-off phase step
  initial begin : fc_source
    #0.37;
    forever begin
      #2.5 FC = 1'b1;
      #2.5 FC = 1'b0;
      if (fc_shift > 0.0) begin
        #(fc_shift);
        fc_shift = 0.0;
      end
    end
  end

  // Analog core, from the real-number model with an ideal core's parameters
  // The common lag moves both edges against FC by raising the common mode of both inputs.
  localparam real RAMP_SLOPE_V_PER_NS = 0.0005;

  logic core_reset;

  eadc_model #(.PARAMETERS(MODEL_PARAMETERS)) core (
      .vinp(vinp + common_delay * RAMP_SLOPE_V_PER_NS),
      .vinm(vinm + common_delay * RAMP_SLOPE_V_PER_NS),
      .ramp_rst(RAMP_RST),
      .gtrim(4'd7),
      .otrim(6'd0),
      .pulsep(PULSEP),
      .pulsem(PULSEM)
  );

  assign core_reset = core.core_reset;

  // Unknown outputs once reset has been asserted
  // Icarus reads $isunknown of a concatenation wrongly, so the XOR reduction is used.
  always @(negedge RST_N) reset_seen = 1'b1;

  always @(RAMP_RST, DV, SIGN, MAG, reset_seen)
    if (reset_seen && (^{RAMP_RST, DV, SIGN, MAG}) === 1'bx) begin
      #0.001;
      if ((^{RAMP_RST, DV, SIGN, MAG}) === 1'bx) unknown_outputs++;
    end

  // Clear released ahead of the release at the core
  realtime clear_released = 0.0;
  real clear_lead_min = 1.0e9;
  int clear_late = 0;

  always @(negedge dut.clear) clear_released = $realtime;

  always @(negedge core_reset) begin
    if (dut.clear) clear_late++;
    else if ($realtime - clear_released < clear_lead_min)
      clear_lead_min = $realtime - clear_released;
  end

  // DV edges and data held under DV
  realtime fs_rose = 0.0;
  realtime fref_fell = 0.0;
  int dv_errors = 0;
  int dv_pulses = 0;

  always @(posedge dut.fs) fs_rose = $realtime;
  always @(negedge FREF) fref_fell = $realtime;

  always @(posedge DV) begin
    dv_pulses++;
    if ($realtime != fs_rose) dv_errors++;
  end

  always @(negedge DV)
    if (RST_N && $realtime != fref_fell) dv_errors++;

  always @(SIGN, MAG)
    if (DV === 1'b1 && RST_N) dv_errors++;

  // Ramp reset edges against FS, and the FC phase at each release
  // The edges are compared a step later, once every flop of the time slot has moved.
  realtime fs_fell = 0.0;
  realtime last_fc_rise = 0.0;
  int releases = 0;
  int release_errors = 0;
  int assert_errors = 0;
  int release_phases[5];
  int fewest_phase;

  always @(negedge dut.fs) fs_fell = $realtime;
  always @(posedge FC) last_fc_rise = $realtime;

  always @(negedge RAMP_RST) begin
    realtime fell;
    fell = $realtime;
    releases++;
    release_phases[$rtoi(fell - last_fc_rise) % 5]++;
    #0.001;
    if (fs_rose != fell || dut.fs !== 1'b1) release_errors++;
  end

  always @(posedge RAMP_RST) begin
    realtime rose;
    rose = $realtime;
    #0.001;
    if (reset_seen && (fs_fell != rose || dut.fs !== 1'b0)) assert_errors++;
  end

  // Checks

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else failed++;
    $display("%s  %-34s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  function automatic int ideal_mag(input real difference_mv);
    real size;
    size = difference_mv < 0.0 ? -difference_mv : difference_mv;
    if (size >= 75.0) return 15;
    return $rtoi(size / 5.0);
  endfunction

  function automatic logic [1:0] ideal_sign(input real difference_mv);
    return difference_mv > 0.0 ? 2'b01 : difference_mv < 0.0 ? 2'b10 : 2'b11;
  endfunction

  // One conversion: set up in the low half, read after the FREF falling edge that loads it
  task automatic convert(input real plus, input real minus, input real high, input real delay,
                         input real shift, output logic [1:0] sign, output logic [3:0] mag);
    if (dut.fs !== 1'b0) @(negedge dut.fs);
    vinp = plus;
    vinm = minus;
    fs_high = high;
    common_delay = delay;
    fc_shift = shift;
    @(posedge dut.fs);
    @(negedge dut.fs);
    @(negedge FREF);
    #1;
    sign = SIGN;
    mag = MAG;
  endtask

  function automatic string word(input logic [1:0] sign, input logic [3:0] mag);
    return $sformatf("SIGN %b MAG %0d", sign, mag);
  endfunction

  task automatic expect_word(input string name, input real plus, input real minus,
                             input real high, input real delay, input logic [1:0] sign_ok,
                             input logic [3:0] mag_ok);
    logic [1:0] sign;
    logic [3:0] mag;
    convert(plus, minus, high, delay, 0.0, sign, mag);
    check(name, sign === sign_ok && mag === mag_ok,
          $sformatf("%s, expected %s", word(sign, mag), word(sign_ok, mag_ok)));
  endtask

  // Reset asserted and released at given times after an FS rise
  // The conversion under way is lost, the first FS rise after the release starts a whole
  // conversion, and the first DV must come exactly one FS period after that rise.
  task automatic reset_case(input string name, input real assert_offset,
                            input real release_offset);
    logic [1:0] sign;
    logic [3:0] mag;
    realtime start;
    realtime first_rise;
    realtime first_dv;
    bit quiet;
    int pulses;
    if (dut.fs !== 1'b0) @(negedge dut.fs);
    vinp = 0.3775;
    vinm = 0.3;
    fs_high = 1000.0;
    common_delay = 1.3;
    @(posedge dut.fs);
    start = $realtime;
    #(assert_offset) RST_N = 1'b0;
    pulses = dv_pulses;
    #(start + 4000.0 + release_offset - $realtime);
    quiet = RAMP_RST === 1'b1 && DV === 1'b0 && dv_pulses == pulses;
    RST_N = 1'b1;
    @(posedge dut.fs);
    first_rise = $realtime;
    @(posedge DV);
    first_dv = $realtime;
    #0.001;
    sign = SIGN;
    mag = MAG;
    check(name, quiet && dv_pulses == pulses + 1 && first_dv - first_rise == 2000.0 &&
          sign === 2'b01 && mag === 4'd15,
          $sformatf("%0d early DV pulses, first DV %0.0f ns after the first FS rise, %s, expected none, 2000 ns, SIGN 01 MAG 15",
                    dv_pulses - pulses - 1, first_dv - first_rise, word(sign, mag)));
  endtask

  initial begin : cases
    logic [1:0] sign;
    logic [3:0] mag;
    real difference;
    real delays[4];
    int transitions[3];
    int target;

    delays = '{0.3, 1.55, 2.8, 4.05};
    transitions = '{1, 8, 15};

    // Power-up reset, and the first DV after it
    #10 RST_N = 1'b0;
    #3130 RST_N = 1'b1;
    begin
      realtime first_rise;
      realtime first_dv;
      int pulses;
      pulses = dv_pulses;
      @(posedge dut.fs);
      first_rise = $realtime;
      @(posedge DV);
      first_dv = $realtime;
      #0.001;
      check("first DV after power-up", dv_pulses == pulses + 1 && first_dv - first_rise == 2000.0 &&
            SIGN === 2'b11 && MAG === 4'd0,
            $sformatf("%0d DV pulses, %0.0f ns after the first FS rise, %s, expected one, 2000 ns, SIGN 11 MAG 0",
                      dv_pulses - pulses, first_dv - first_rise, word(SIGN, MAG)));
    end

    // Code centres at four FC phases
    for (int code = 0; code < 16; code++)
      for (int side = 0; side < 2; side++)
        foreach (delays[phase]) begin
          difference = (side ? -1.0 : 1.0) * (5.0 * code + 2.5);
          convert(0.3 + difference / 1000.0, 0.3, 1000.0, delays[phase], 0.9 * phase, sign, mag);
          check($sformatf("centre %+0.1f mV, phase %0d", difference, phase),
                sign === ideal_sign(difference) && mag === ideal_mag(difference),
                $sformatf("%s, expected %s", word(sign, mag),
                          word(ideal_sign(difference), ideal_mag(difference))));
        end

    // Fine sweep, within one code
    for (int step = -63; step <= 63; step++)
      for (int phase = 0; phase < 2; phase++) begin
        difference = 1.3 * step;
        convert(0.3 + difference / 1000.0, 0.3, 1000.0, delays[2 * phase + 1], 0.0, sign, mag);
        target = ideal_mag(difference);
        check($sformatf("sweep %+0.1f mV, phase %0d", difference, 2 * phase + 1),
              sign === ideal_sign(difference) && int'(mag) >= target - 1 &&
              int'(mag) <= target + 1,
              $sformatf("%s, ideal MAG %0d", word(sign, mag), target));
      end

    // Width of the +0 and -0 codes at five FC phases
    for (int side = 0; side < 2; side++)
      for (int phase = 0; phase < 5; phase++) begin
        real width;
        width = 0.0;
        for (int step = 30; step <= 70 && width == 0.0; step++) begin
          difference = (side ? -0.1 : 0.1) * step;
          convert(0.3 + difference / 1000.0, 0.3, 1000.0, 0.3 + phase, 0.0, sign, mag);
          if (mag !== 4'd0) width = 0.1 * step;
        end
        check($sformatf("%s0 code width, phase %0d", side ? "-" : "+", phase),
              width >= 3.75 && width <= 6.25,
              $sformatf("%0.1f mV, expected 3.75 to 6.25 mV", width));
      end

    // Transitions averaged over ten FC phases sit at k times 5 mV
    foreach (transitions[index])
      for (int side = 0; side < 2; side++) begin
        int below;
        int above;
        below = 0;
        above = 0;
        for (int phase = 0; phase < 10; phase++) begin
          difference = (side ? -1.0 : 1.0) * (5.0 * transitions[index] - 1.0);
          convert(0.3 + difference / 1000.0, 0.3, 1000.0, 0.25 + 0.5 * phase, 0.0, sign, mag);
          if (int'(mag) >= transitions[index]) below++;
          difference = (side ? -1.0 : 1.0) * (5.0 * transitions[index] + 1.0);
          convert(0.3 + difference / 1000.0, 0.3, 1000.0, 0.25 + 0.5 * phase, 0.0, sign, mag);
          if (int'(mag) >= transitions[index]) above++;
        end
        check($sformatf("transition to %s%0d", side ? "-" : "+", transitions[index]),
              below >= 1 && below <= 2 && above >= 8 && above <= 9,
              $sformatf("reached in %0d of 10 phases 1 mV inside, %0d of 10 1 mV outside",
                        below, above));
      end

    // Edge order
    convert(0.31, 0.3, 1000.0, 0.3, 0.0, sign, mag);
    check("VINM first by 20 ns", sign === 2'b01 && (mag === 4'd1 || mag === 4'd2),
          $sformatf("%s, expected SIGN 01 MAG 1 or 2", word(sign, mag)));
    convert(0.29, 0.3, 1000.0, 0.3, 0.0, sign, mag);
    check("VINP first by 20 ns", sign === 2'b10 && (mag === 4'd1 || mag === 4'd2),
          $sformatf("%s, expected SIGN 10 MAG 1 or 2", word(sign, mag)));
    expect_word("edges together", 0.3, 0.3, 1000.0, 0.3, 2'b11, 4'd0);
    expect_word("edges together, phase 2", 0.3, 0.3, 1000.0, 2.8, 2'b11, 4'd0);
    convert(0.30005, 0.3, 1000.0, 0.3, 0.0, sign, mag);
    check("VINM first by 0.1 ns", (sign === 2'b01 || sign === 2'b11) && mag === 4'd0,
          $sformatf("%s, expected SIGN 01 or 11 MAG 0", word(sign, mag)));
    convert(0.29995, 0.3, 1000.0, 0.3, 0.0, sign, mag);
    check("VINP first by 0.1 ns", (sign === 2'b10 || sign === 2'b11) && mag === 4'd0,
          $sformatf("%s, expected SIGN 10 or 11 MAG 0", word(sign, mag)));

    // One edge and no edge
    expect_word("VINM edge only, count 31", 0.55, 0.3, 1000.0, 0.3, 2'b01, 4'd15);
    expect_word("VINP edge only, count 31", 0.3, 0.55, 1000.0, 0.3, 2'b10, 4'd15);
    expect_word("VINM edge only, short FS", 0.34, 0.3, 650.0, 0.3, 2'b00, 4'd0);
    expect_word("VINP edge only, short FS", 0.26, 0.3, 560.0, 0.3, 2'b00, 4'd0);
    expect_word("no edge", 0.55, 0.55, 1000.0, 0.3, 2'b00, 4'd0);
    expect_word("no edge, short FS", 0.3, 0.3, 400.0, 0.3, 2'b00, 4'd0);

    // Over-range inputs at the ramp start
    expect_word("VINP at 0 V", 0.0, 0.3, 1000.0, 0.0, 2'b10, 4'd15);
    expect_word("VINP at 5 mV", 0.005, 0.3, 1000.0, 0.0, 2'b10, 4'd15);
    expect_word("VINM at 0 V", 0.3, 0.0, 1000.0, 0.0, 2'b01, 4'd15);

    // Detector cleared after a single edge
    expect_word("VINP at 0.55 V", 0.55, 0.3, 1000.0, 0.3, 2'b01, 4'd15);
    expect_word("then VINP 27.5 mV below", 0.2725, 0.3, 1000.0, 0.3, 2'b10, 4'd5);
    expect_word("then VINP 57.5 mV below", 0.2425, 0.3, 1000.0, 1.55, 2'b10, 4'd11);

    // Short FS high half at +40 mV
    convert(0.34, 0.3, 700.0, 0.3, 0.0, sign, mag);
    check("FS high 700 ns, +40 mV",
          (sign === 2'b01 && (mag === 4'd7 || mag === 4'd8)) || (sign === 2'b00 && mag === 4'd0),
          $sformatf("%s, expected SIGN 01 MAG 7 or 8, or SIGN 00 MAG 0", word(sign, mag)));
    for (int high = 600; high <= 850; high += 25)
      foreach (delays[phase]) begin
        convert(0.34, 0.3, real'(high), delays[phase], 0.0, sign, mag);
        check($sformatf("FS high %0d ns, phase %0d", high, phase),
              (sign === 2'b01 && (mag === 4'd7 || mag === 4'd8)) ||
              (sign === 2'b00 && mag === 4'd0),
              $sformatf("%s, expected SIGN 01 MAG 7 or 8, or SIGN 00 MAG 0", word(sign, mag)));
      end

    // Reset inside a conversion, released in each quarter of FS and next to FREF edges
    reset_case("reset release at 180 ns", 650.0, 180.0);
    reset_case("reset release at 680 ns", 650.0, 680.0);
    reset_case("reset release at 1180 ns", 650.0, 1180.0);
    reset_case("reset release at 1680 ns", 650.0, 1680.0);
    reset_case("reset release 1 ps after FREF", 650.0, 1000.001);
    reset_case("reset release 1 ps before FREF", 650.0, 999.999);

    // Reset before the read edge, after it, and for one FREF period only
    reset_case("reset at 1200 ns, before the read", 1200.0, 680.0);
    reset_case("reset at 1700 ns, before DV", 1700.0, 180.0);
    reset_case("reset of 450 ns at 650 ns", 650.0, -2900.0);

    // Bench-wide checks
    convert(0.3, 0.3, 1000.0, 0.3, 0.0, sign, mag);
    check("ramp release at FS rising", release_errors == 0 && releases > 500,
          $sformatf("%0d releases, %0d away from an FS rising edge", releases, release_errors));
    check("ramp reset at FS falling", assert_errors == 0,
          $sformatf("%0d assertions away from an FS falling edge", assert_errors));
    fewest_phase = release_phases[0];
    foreach (release_phases[phase])
      if (release_phases[phase] < fewest_phase) fewest_phase = release_phases[phase];
    check("ramp release at every FC phase", fewest_phase > 20,
          $sformatf("releases in 1 ns steps of FC phase: %0d %0d %0d %0d %0d", release_phases[0],
                    release_phases[1], release_phases[2], release_phases[3], release_phases[4]));
    check("clear ends before core release", clear_late == 0 && clear_lead_min >= 2.0,
          $sformatf("shortest lead %0.2f ns, %0d releases inside the clear", clear_lead_min,
                    clear_late));
    check("DV edges and held data", dv_errors == 0 && dv_pulses > 0,
          $sformatf("%0d DV pulses, %0d errors", dv_pulses, dv_errors));
    check("no unknown output after reset", unknown_outputs == 0,
          $sformatf("%0d unknown outputs", unknown_outputs));

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

  initial begin : watchdog
    #20ms;
    $display("FAIL  watchdog                           bench did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
