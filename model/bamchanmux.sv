// Real-number timed model of bamchanmux for chip-level simulation, around its own control logic.

`timescale 1ns / 1ps

module bamchanmux #(
    // SOURCES AND CHANNELS
    parameter real SOURCE_OHMS        = 10.0e3,     // resistance of the source on every input
    parameter real CHANNEL_OHMS       = 2.04e3,     // selected T channel, input to mx
    parameter real MX_FARADS          = 0.894e-12,  // everything on mx in follower operation
    parameter real TURN_ON_NS         = 19.1,       // on<k> edge to the channel conducting
    parameter real TURN_OFF_NS        = 0.63,       // on<k> edge to the channel open

    // LEAKAGE DRAWN FROM THE SELECTED SOURCE
    parameter real LEAK_LOW_A         = -0.948e-12, // with the input at 0.1 V
    parameter real LEAK_MID_A         = 1.25e-12,   // at 0.4 V
    parameter real LEAK_HIGH_A        = 1.51e-12,   // at 0.7 V
    parameter real LEAK_REFERENCE_C   = 27.0,       // temperature of the three values above
    parameter real LEAK_DOUBLING_C    = 12.0,       // rise that doubles the leakage, 85 to 105 C
    parameter real TEMPERATURE_C      = 27.0,

    // STATIC ERROR OF THE FOLLOWER, STIFF SOURCE
    parameter real OFFSET_V           = -0.357e-3,  // at 0.4 V and the middle code, before trim
    parameter real GAIN_ERROR         = -37.7e-6,   // slope of the error against the input, V/V
    parameter real BOW_PER_V          = -4.66e-6,   // curvature of the error, V/V^2
    parameter real TRIM_STEP_V        = -0.268e-3,  // change of the offset per code
    parameter real OUT_FLOOR_V        = 1.10e-3,    // output with the input at 0 V
    parameter real OUT_CEILING_V      = 1.80,       // output with the input at the supply

    // OPEN-LOOP COMPARATOR IN CALIBRATION
    parameter real CAL_OFFSET_V       = -227e-6,    // input-referred at the middle code, half-unit cell on fn
    parameter real CAL_STEP_V         = -0.268e-3,  // change of that offset per code
    parameter real OPEN_GAIN          = 139.5e3,    // V/V at the read-out threshold
    parameter real OPEN_UNITY_HZ      = 19.3e6,
    parameter real READ_THRESHOLD_V   = 0.798,      // out at which the NAND2 read-out turns

    // DYNAMICS
    parameter real SLEW_V_PER_US      = 0.761,
    parameter real BUFFER_POLE_HZ     = 4.02e6,     // closed-loop pole of the follower, out over mx
    parameter real TIME_STEP_NS       = 2.0,

    // RANGE
    parameter real INPUT_LOW_V        = 0.1,
    parameter real INPUT_HIGH_V       = 0.7,
    parameter real SUPPLY_LOW_V       = 1.62,
    parameter real SUPPLY_HIGH_V      = 1.98
) (
    input  real  vdd,
    input  real  vss,
    input  real  in0,
    input  real  in1,
    input  real  in2,
    input  real  in3,
    input  real  in4,
    input  real  in5,
    input  real  in6,
    input  real  in7,
    input  real  vref,
    output real  out,
    input  logic clk,
    input  logic rst_n,
    input  logic sel0,
    input  logic sel1,
    input  logic sel2,
    input  logic en,
    output logic cal_done
);

  localparam int CHANNELS = 8;
  localparam int TRIM_BITS = 6;
  localparam int MID_CODE = 32;
  localparam real PI = 3.14159265358979;
  localparam real COMMON_MODE_V = 0.4;

  // CONTROL LOGIC
  logic [CHANNELS-1:0] on;
  logic [TRIM_BITS-1:0] trim;
  logic cal, sp, eq, cmp;

  // The model leaves out the bias start-up, so only the benches read bypass.
  /* verilator lint_off UNUSEDSIGNAL */
  logic bypass;
  /* verilator lint_on UNUSEDSIGNAL */

  bamchanmux_ctrl ctrl (
      .clk     (clk),
      .rst_n   (rst_n),
      .sel     ({sel2, sel1, sel0}),
      .en      (en),
      .cmp     (cmp),
      .on      (on),
      .cal     (cal),
      .sp      (sp),
      .eq      (eq),
      .bypass  (bypass),
      .trim    (trim),
      .cal_done(cal_done)
  );

  // CHANNEL DRIVERS
  // Each channel opens fast and closes late, so a change of channel leaves a
  // dead time of TURN_ON_NS - TURN_OFF_NS with mx held by its capacitance.
  logic [CHANNELS-1:0] closed;

  initial closed = '0;

  for (genvar k = 0; k < CHANNELS; k++) begin : g_driver
    always @(on[k]) begin
      if (on[k] === 1'b1) begin
        #(TURN_ON_NS);
        if (on[k] === 1'b1) closed[k] = 1'b1;
      end else begin
        #(TURN_OFF_NS);
        if (on[k] !== 1'b1) closed[k] = 1'b0;
      end
    end
  end

  // EQUATIONS
  function automatic real input_of(int k);
    case (k)
      0: return in0;
      1: return in1;
      2: return in2;
      3: return in3;
      4: return in4;
      5: return in5;
      6: return in6;
      default: return in7;
    endcase
  endfunction

  // Piecewise linear between 0.1, 0.4 and 0.7 V, held beyond
  function automatic real leak_a(real v);
    real at_reference;
    if (v <= 0.1) at_reference = LEAK_LOW_A;
    else if (v <= 0.4) at_reference = LEAK_LOW_A + (LEAK_MID_A - LEAK_LOW_A) * (v - 0.1) / 0.3;
    else if (v <= 0.7) at_reference = LEAK_MID_A + (LEAK_HIGH_A - LEAK_MID_A) * (v - 0.4) / 0.3;
    else at_reference = LEAK_HIGH_A;
    return at_reference * 2.0 ** ((TEMPERATURE_C - LEAK_REFERENCE_C) / LEAK_DOUBLING_C);
  endfunction

  function automatic real code_of(logic [TRIM_BITS-1:0] bits);
    return real'(int'(bits) - MID_CODE);
  endfunction

  // Follower output against mx, settled
  function automatic real follower_target(real mx_v, logic [TRIM_BITS-1:0] bits);
    real error_v;
    error_v = OFFSET_V + TRIM_STEP_V * code_of(bits)
              + GAIN_ERROR * (mx_v - COMMON_MODE_V) + BOW_PER_V * (mx_v - COMMON_MODE_V) ** 2;
    return clip(mx_v + error_v, OUT_FLOOR_V, OUT_CEILING_V);
  endfunction

  function automatic real clip(real v, real low, real high);
    return v < low ? low : (v > high ? high : v);
  endfunction

  function automatic real settle_fraction(real tau_ns);
    return 1.0 - $exp(-TIME_STEP_NS / tau_ns);
  endfunction

  // STATE
  real mx;
  real out_v;
  int range_warnings;                             // entries of the selected input into out-of-range
  int supply_warnings;
  int overlaps;                                   // steps with two channels closed
  logic out_of_range;
  logic supply_bad;

  initial begin
    mx = COMMON_MODE_V;
    out_v = 0.0;
    range_warnings = 0;
    supply_warnings = 0;
    overlaps = 0;
    out_of_range = 1'b0;
    supply_bad = 1'b0;
  end

  assign out = out_v;
  assign cmp = !(cal && out_v > READ_THRESHOLD_V);

  real source_v, drive_v, tau_ns, target_v, move_v, differential_v;
  int count;

  always #(TIME_STEP_NS) begin
    // selected node
    source_v = 0.0;
    count = 0;
    for (int k = 0; k < CHANNELS; k++) begin
      if (closed[k]) begin
        source_v += input_of(k);
        count++;
      end
    end
    if (count > 1) overlaps++;

    if (count > 0) begin
      source_v = source_v / count;
      drive_v = source_v - leak_a(source_v) * SOURCE_OHMS;
      tau_ns = (SOURCE_OHMS / count + CHANNEL_OHMS) * MX_FARADS * 1.0e9;
      mx += (drive_v - mx) * settle_fraction(tau_ns);
    end else if (sp) begin
      mx += (vref - mx) * settle_fraction(CHANNEL_OHMS * MX_FARADS * 1.0e9);
    end

    // buffer, or bare comparator while cal is high
    if (cal) begin
      differential_v = (mx - vref) + CAL_OFFSET_V + CAL_STEP_V * code_of(trim);
      if (eq) out_v = READ_THRESHOLD_V;
      else begin
        target_v = clip(READ_THRESHOLD_V + OPEN_GAIN * differential_v, vss, vdd);
        out_v += (target_v - out_v) * settle_fraction(OPEN_GAIN / (2.0 * PI * OPEN_UNITY_HZ) * 1.0e9);
      end
    end else begin
      target_v = follower_target(mx, trim);
      move_v = (target_v - out_v) * settle_fraction(1.0e9 / (2.0 * PI * BUFFER_POLE_HZ));
      out_v += clip(move_v, -SLEW_V_PER_US * TIME_STEP_NS * 1.0e-3, SLEW_V_PER_US * TIME_STEP_NS * 1.0e-3);
    end

    // range checks
    if (count > 0 && (source_v < INPUT_LOW_V || source_v > INPUT_HIGH_V)) begin
      if (!out_of_range) begin
        range_warnings++;
        $warning("bamchanmux: selected input at %.3f V, outside %.1f to %.1f V", source_v,
                 INPUT_LOW_V, INPUT_HIGH_V);
      end
      out_of_range = 1'b1;
    end else out_of_range = 1'b0;

    if (vdd - vss < SUPPLY_LOW_V || vdd - vss > SUPPLY_HIGH_V) begin
      if (!supply_bad) begin
        supply_warnings++;
        $warning("bamchanmux: supply at %.3f V, outside %.2f to %.2f V", vdd - vss, SUPPLY_LOW_V,
                 SUPPLY_HIGH_V);
      end
      supply_bad = 1'b1;
    end else supply_bad = 1'b0;
  end

endmodule
