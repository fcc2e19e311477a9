// Real-number timed model of bamchanmux at any channel count, under the tops bamchanmux and bamchanmux16.

`timescale 1ns / 1ps

// Every parameter comes from the top, which holds the defaults.
module bamchanmux_model #(
    parameter int CHANNELS,

    // SOURCES AND CHANNELS
    parameter real SOURCE_OHMS,       // resistance of the source on every input
    parameter real CHANNEL_OHMS,      // selected T channel, input to mx
    parameter real MX_FARADS,         // everything on mx in follower operation
    parameter real TURN_ON_NS,        // on<k> edge to the channel conducting
    parameter real TURN_OFF_NS,       // on<k> edge to the channel open

    // LEAKAGE DRAWN FROM THE SELECTED SOURCE
    // With the input at 0.1, 0.4 and 0.7 V, and the other channels at the far end of the range
    parameter real LEAK_LOW_27C_A,
    parameter real LEAK_MID_27C_A,
    parameter real LEAK_HIGH_27C_A,
    parameter real LEAK_LOW_85C_A,
    parameter real LEAK_MID_85C_A,
    parameter real LEAK_HIGH_85C_A,
    parameter real LEAK_LOW_105C_A,
    parameter real LEAK_MID_105C_A,
    parameter real LEAK_HIGH_105C_A,
    parameter real LEAK_DOUBLING_C,   // fall that halves the leakage below 27 C
    parameter real TEMPERATURE_C,

    // STATIC ERROR OF THE FOLLOWER, STIFF SOURCE
    parameter real OFFSET_V,          // at 0.4 V and the middle code, before trim
    parameter real GAIN_ERROR,        // slope of the error against the input, V/V
    parameter real BOW_PER_V,         // curvature of the error, V/V^2
    parameter real TRIM_STEP_V,       // change of the offset per code
    parameter real OUT_FLOOR_V,       // output with the input at 0 V
    parameter real OUT_CEILING_V,     // output with the input at the supply

    // OPEN-LOOP COMPARATOR IN CALIBRATION
    parameter real CAL_OFFSET_V,      // input-referred at the middle code, half-unit cell on fn
    parameter real CAL_STEP_V,        // change of that offset per code
    parameter real FIRST_GAIN,        // o1 over the input, V/V at the read-out threshold
    parameter real FIRST_POLE_HZ,
    parameter real SECOND_GAIN,       // out over o1
    parameter real SECOND_POLE_HZ,
    parameter real READ_THRESHOLD_V,  // out at which the NAND2 read-out turns
    parameter real EQ_OUT_V,          // out while eq holds the first stage, where each trial starts

    // DYNAMICS
    parameter real SLEW_V_PER_US,
    parameter real BUFFER_POLE_HZ,    // closed-loop pole of the follower, out over mx
    parameter real TIME_STEP_NS,
    parameter real STEP_PHASE_NS,     // off the integer nanoseconds of clock edges

    // RANGE
    parameter real INPUT_LOW_V,
    parameter real INPUT_HIGH_V,
    parameter real SUPPLY_LOW_V,
    parameter real SUPPLY_HIGH_V,
    parameter real TEMPERATURE_LOW_C,
    parameter real TEMPERATURE_HIGH_C
) (
    input  real                         vdd,
    input  real                         vss,
    input  real                         inputs[CHANNELS],
    input  real                         vref,
    output real                         out,
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic [$clog2(CHANNELS)-1:0] sel,
    input  logic                        en,
    output logic                        cal_done
);

  localparam int TRIM_BITS = 6;
  localparam int MID_CODE = 32;
  localparam real PI = 3.14159265358979;
  localparam real COMMON_MODE_V = 0.4;
  localparam real LEAK_SCALE_A = 1.0e-12;

  // CONTROL LOGIC
  logic [CHANNELS-1:0] on;
  logic [TRIM_BITS-1:0] trim;
  logic cal, sp, eq, cmp;

  // The model leaves out the bias start-up, so only the benches read bypass.
  /* verilator lint_off UNUSEDSIGNAL */
  logic bypass;
  /* verilator lint_on UNUSEDSIGNAL */

  bamchanmux_ctrl #(
      .CHANNELS(CHANNELS)
  ) ctrl (
      .clk     (clk),
      .rst_n   (rst_n),
      .sel     (sel),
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
  // Piecewise linear between 0.1, 0.4 and 0.7 V, held beyond
  function automatic real on_levels(real v, real low_a, real mid_a, real high_a);
    if (v <= 0.1) return low_a;
    else if (v <= 0.4) return low_a + (mid_a - low_a) * (v - 0.1) / 0.3;
    else if (v <= 0.7) return mid_a + (high_a - mid_a) * (v - 0.4) / 0.3;
    else return high_a;
  endfunction

  // The leakage is a sum of currents of either sign and changes sign near
  // room temperature at the low end, so it is interpolated in asinh(I / 1 pA):
  // logarithmic for a large current of either sign, linear through zero.
  function automatic real blend(real first_a, real second_a, real fraction);
    return LEAK_SCALE_A * $sinh((1.0 - fraction) * $asinh(first_a / LEAK_SCALE_A)
                                + fraction * $asinh(second_a / LEAK_SCALE_A));
  endfunction

  // Below 27 C the 27 C value halves every LEAK_DOUBLING_C, and above 105 C
  // the 85 to 105 C line is extended.
  function automatic real leak_a(real v, real temperature_c);
    real at_27, at_85, at_105;
    at_27 = on_levels(v, LEAK_LOW_27C_A, LEAK_MID_27C_A, LEAK_HIGH_27C_A);
    at_85 = on_levels(v, LEAK_LOW_85C_A, LEAK_MID_85C_A, LEAK_HIGH_85C_A);
    at_105 = on_levels(v, LEAK_LOW_105C_A, LEAK_MID_105C_A, LEAK_HIGH_105C_A);
    if (temperature_c <= 27.0) return at_27 * 2.0 ** ((temperature_c - 27.0) / LEAK_DOUBLING_C);
    else if (temperature_c <= 85.0) return blend(at_27, at_85, (temperature_c - 27.0) / 58.0);
    else return blend(at_85, at_105, (temperature_c - 85.0) / 20.0);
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
  real first_v;                                   // o1 in calibration, from its level at the read-out threshold
  int range_warnings;                             // entries of the selected input into out-of-range
  int supply_warnings;
  int overlaps;                                   // steps with two channels closed
  logic out_of_range;
  logic supply_bad;

  initial begin
    mx = COMMON_MODE_V;
    out_v = 0.0;
    first_v = 0.0;
    range_warnings = 0;
    supply_warnings = 0;
    overlaps = 0;
    out_of_range = 1'b0;
    supply_bad = 1'b0;
    if (TEMPERATURE_C < TEMPERATURE_LOW_C || TEMPERATURE_C > TEMPERATURE_HIGH_C)
      $warning("bamchanmux: TEMPERATURE_C at %.1f C, outside %.0f to %.0f C, where the leakage was characterised",
               TEMPERATURE_C, TEMPERATURE_LOW_C, TEMPERATURE_HIGH_C);
  end

  assign out = out_v;
  assign cmp = !(cal && out_v > READ_THRESHOLD_V);

  real source_v, drive_v, tau_ns, target_v, move_v, differential_v;
  int count;

  // TIME STEPS
  // The steps are offset from the clock edges, so a step never races the
  // control logic's registers.
  initial begin
    #(STEP_PHASE_NS);
    forever #(TIME_STEP_NS) advance();
  end

  task advance;
    // selected node
    source_v = 0.0;
    count = 0;
    for (int k = 0; k < CHANNELS; k++) begin
      if (closed[k]) begin
        source_v += inputs[k];
        count++;
      end
    end
    if (count > 1) overlaps++;

    if (count > 0) begin
      source_v = source_v / count;
      drive_v = source_v - leak_a(source_v, TEMPERATURE_C) * SOURCE_OHMS;
      tau_ns = (SOURCE_OHMS / count + CHANNEL_OHMS) * MX_FARADS * 1.0e9;
      mx += (drive_v - mx) * settle_fraction(tau_ns);
    end else if (sp) begin
      mx += (vref - mx) * settle_fraction(CHANNEL_OHMS * MX_FARADS * 1.0e9);
    end

    // buffer, or bare comparator while cal is high
    if (cal) begin
      differential_v = (mx - vref) + CAL_OFFSET_V + CAL_STEP_V * code_of(trim);
      if (eq) begin
        first_v = (EQ_OUT_V - READ_THRESHOLD_V) / SECOND_GAIN;
        out_v = EQ_OUT_V;
      end else begin
        first_v += (FIRST_GAIN * differential_v - first_v) * settle_fraction(1.0e9 / (2.0 * PI * FIRST_POLE_HZ));
        target_v = READ_THRESHOLD_V + SECOND_GAIN * first_v;
        out_v = clip(out_v + (target_v - out_v) * settle_fraction(1.0e9 / (2.0 * PI * SECOND_POLE_HZ)), vss, vdd);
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
  endtask

endmodule
