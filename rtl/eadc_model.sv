// Real-number model of the analog core: two matched ramps, their comparators and pulse formers, and
// the release delay on ramp_rst. When the core's reset is released each ramp starts at its pedestal and
// rises at the slope of the gain code. A comparator trips where its ramp crosses its input plus its
// offset (the VINP side's offset moved by the OTRIM code), and answers after its delay, which moves with
// the input level. A pulse former holds the trip until ramp_rst rises, which clears both at once.
`timescale 1ns / 1fs

module eadc_model #(
    parameter PARAMETERS = "eadc_model.txt"
) (
    input  real        vinp,
    input  real        vinm,
    input  logic       ramp_rst,
    input  logic [3:0] gtrim,
    input  logic [5:0] otrim,
    output logic       pulsep,
    output logic       pulsem
);

  localparam int PLUS = 0;
  localparam int MINUS = 1;
  localparam real VREF = 0.3;

  // Block parameters, per side where there are two
  real release_delay_ns;
  real ramp_top_v;
  real pedestal_v[2];
  real offset_v[2];
  real delay_ns[2];
  real delay_ns_per_v[2];
  real slope_v_per_ns[2][16];
  real otrim_offset_v[64];

  // Parameter file: a name, then its values, one name a line; '#' starts a comment line
  initial begin : read_parameters
    int file;
    int count;
    int read;
    real value;
    logic [8*32-1:0] name;
    logic [8*200-1:0] rest;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "eadc_model: cannot open %0s", PARAMETERS);
    count = 0;
    while (!$feof(file)) begin
      if ($fscanf(file, "%s", name) != 1) break;
      read = 0;
      case (name)
        "#": void'($fgets(rest, file));
        "release_delay_ns": read = $fscanf(file, "%f", release_delay_ns) - 1;
        "ramp_top_v": read = $fscanf(file, "%f", ramp_top_v) - 1;
        "pedestal_v": read = $fscanf(file, "%f %f", pedestal_v[PLUS], pedestal_v[MINUS]) - 2;
        "offset_v": read = $fscanf(file, "%f %f", offset_v[PLUS], offset_v[MINUS]) - 2;
        "delay_ns": read = $fscanf(file, "%f %f", delay_ns[PLUS], delay_ns[MINUS]) - 2;
        "delay_ns_per_v": read = $fscanf(file, "%f %f", delay_ns_per_v[PLUS], delay_ns_per_v[MINUS]) - 2;
        "slope_v_per_ns_plus":
          for (int code = 0; code < 16; code++) begin
            read += $fscanf(file, "%f", value) - 1;
            slope_v_per_ns[PLUS][code] = value;
          end
        "slope_v_per_ns_minus":
          for (int code = 0; code < 16; code++) begin
            read += $fscanf(file, "%f", value) - 1;
            slope_v_per_ns[MINUS][code] = value;
          end
        "otrim_offset_v":
          for (int code = -32; code < 32; code++) begin
            read += $fscanf(file, "%f", value) - 1;
            otrim_offset_v[code + 32] = value;
          end
        default: $fatal(1, "eadc_model: unknown parameter %0s in %0s", name, PARAMETERS);
      endcase
      if (read != 0) $fatal(1, "eadc_model: %0s in %0s has too few values", name, PARAMETERS);
      if (name != "#") count++;
    end
    $fclose(file);
    if (count != 9) $fatal(1, "eadc_model: %0s holds %0d of the 9 parameters", PARAMETERS, count);
  end

  // Ramp level at which a comparator trips
  function automatic real threshold_v(input int side, input real vin);
    return vin + offset_v[side] + (side == PLUS ? otrim_offset_v[$signed(otrim) + 32] : 0.0);
  endfunction

  // Comparator edge after the ramp release, ns
  function automatic real edge_ns(input int side, input real vin);
    real threshold;
    real crossing;
    threshold = threshold_v(side, vin);
    crossing = threshold <= pedestal_v[side] ? 0.0 : (threshold - pedestal_v[side]) / slope_v_per_ns[side][gtrim];
    return crossing + delay_ns[side] + delay_ns_per_v[side] * (vin - VREF);
  endfunction

  // An input above the ramp's top is never crossed
  function automatic bit crossed(input int side, input real vin);
    return threshold_v(side, vin) < ramp_top_v;
  endfunction

  // Release delay, and the reset that asserts at once
  logic core_reset = 1'b1;
  int unsigned resets = 0;

  initial begin
    pulsep = 1'b0;
    pulsem = 1'b0;
  end

  always @(posedge ramp_rst) core_reset = 1'b1;

  always @(negedge ramp_rst) begin
    #(release_delay_ns);
    if (!ramp_rst) core_reset = 1'b0;
  end

  // Pulse formers
  // Every reset starts a new count, so an edge still pending from a ramp that was reset is dropped.
  always @(posedge core_reset) begin
    resets++;
    pulsep = 1'b0;
    pulsem = 1'b0;
  end

  always begin : vinp_side
    int unsigned ramp;
    @(negedge core_reset);
    ramp = resets;
    if (crossed(PLUS, vinp)) begin
      #(edge_ns(PLUS, vinp));
      if (!core_reset && resets == ramp) pulsep = 1'b1;
    end
  end

  always begin : vinm_side
    int unsigned ramp;
    @(negedge core_reset);
    ramp = resets;
    if (crossed(MINUS, vinm)) begin
      #(edge_ns(MINUS, vinm));
      if (!core_reset && resets == ramp) pulsem = 1'b1;
    end
  end

endmodule
