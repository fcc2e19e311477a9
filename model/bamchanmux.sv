// Real-number timed model of bamchanmux for chip-level simulation, around its own control logic.

`timescale 1ns / 1ps

// The defaults are the typical corner's, as in model/corners/tt.svh.
module bamchanmux #(
    // SOURCES AND CHANNELS
    parameter real SOURCE_OHMS        = 10.0e3,
    parameter real CHANNEL_OHMS       = 2.0343e3,
    parameter real MX_FARADS          = 898.25e-15,
    parameter real TURN_ON_NS         = 19.079,
    parameter real TURN_OFF_NS        = 0.6326,

    // LEAKAGE DRAWN FROM THE SELECTED SOURCE
    parameter real LEAK_LOW_27C_A     = -909.49e-15,
    parameter real LEAK_MID_27C_A     = 1.2506e-12,
    parameter real LEAK_HIGH_27C_A    = 1.4779e-12,
    parameter real LEAK_LOW_85C_A     = 46.555e-12,
    parameter real LEAK_MID_85C_A     = 54.285e-12,
    parameter real LEAK_HIGH_85C_A    = 56.843e-12,
    parameter real LEAK_LOW_105C_A    = 148.39e-12,
    parameter real LEAK_MID_105C_A    = 169.79e-12,
    parameter real LEAK_HIGH_105C_A   = 175.76e-12,
    parameter real LEAK_DOUBLING_C    = 12.0,
    parameter real TEMPERATURE_C      = 27.0,

    // STATIC ERROR OF THE FOLLOWER, STIFF SOURCE
    parameter real OFFSET_V           = -321.29e-6,
    parameter real GAIN_ERROR         = -30.077e-6,
    parameter real BOW_PER_V          = -7.6785e-6,
    parameter real TRIM_STEP_V        = -268.18e-6,
    parameter real OUT_FLOOR_V        = 1.0576e-3,
    parameter real OUT_CEILING_V      = 1.8,

    // OPEN-LOOP COMPARATOR IN CALIBRATION
    parameter real CAL_OFFSET_V       = -190.45e-6,
    parameter real CAL_STEP_V         = -267.65e-6,
    parameter real FIRST_GAIN         = 3.433e3,
    parameter real FIRST_POLE_HZ      = 1.9432e3,
    parameter real SECOND_GAIN        = 60.167,
    parameter real SECOND_POLE_HZ     = 399.28e3,
    parameter real READ_THRESHOLD_V   = 0.79826,
    parameter real EQ_OUT_V           = 0.59292,

    // DYNAMICS
    parameter real SLEW_V_PER_US      = 1.2211,
    parameter real BUFFER_POLE_HZ     = 4.2798e6,
    parameter real TIME_STEP_NS       = 2.0,
    parameter real STEP_PHASE_NS      = 0.5,

    // RANGE
    parameter real INPUT_LOW_V        = 0.1,
    parameter real INPUT_HIGH_V       = 0.7,
    parameter real SUPPLY_LOW_V       = 1.62,
    parameter real SUPPLY_HIGH_V      = 1.98,
    parameter real TEMPERATURE_LOW_C  = -40.0,
    parameter real TEMPERATURE_HIGH_C = 105.0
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

  bamchanmux_model #(
      .CHANNELS          (8),
      .SOURCE_OHMS       (SOURCE_OHMS),
      .CHANNEL_OHMS      (CHANNEL_OHMS),
      .MX_FARADS         (MX_FARADS),
      .TURN_ON_NS        (TURN_ON_NS),
      .TURN_OFF_NS       (TURN_OFF_NS),
      .LEAK_LOW_27C_A    (LEAK_LOW_27C_A),
      .LEAK_MID_27C_A    (LEAK_MID_27C_A),
      .LEAK_HIGH_27C_A   (LEAK_HIGH_27C_A),
      .LEAK_LOW_85C_A    (LEAK_LOW_85C_A),
      .LEAK_MID_85C_A    (LEAK_MID_85C_A),
      .LEAK_HIGH_85C_A   (LEAK_HIGH_85C_A),
      .LEAK_LOW_105C_A   (LEAK_LOW_105C_A),
      .LEAK_MID_105C_A   (LEAK_MID_105C_A),
      .LEAK_HIGH_105C_A  (LEAK_HIGH_105C_A),
      .LEAK_DOUBLING_C   (LEAK_DOUBLING_C),
      .TEMPERATURE_C     (TEMPERATURE_C),
      .OFFSET_V          (OFFSET_V),
      .GAIN_ERROR        (GAIN_ERROR),
      .BOW_PER_V         (BOW_PER_V),
      .TRIM_STEP_V       (TRIM_STEP_V),
      .OUT_FLOOR_V       (OUT_FLOOR_V),
      .OUT_CEILING_V     (OUT_CEILING_V),
      .CAL_OFFSET_V      (CAL_OFFSET_V),
      .CAL_STEP_V        (CAL_STEP_V),
      .FIRST_GAIN        (FIRST_GAIN),
      .FIRST_POLE_HZ     (FIRST_POLE_HZ),
      .SECOND_GAIN       (SECOND_GAIN),
      .SECOND_POLE_HZ    (SECOND_POLE_HZ),
      .READ_THRESHOLD_V  (READ_THRESHOLD_V),
      .EQ_OUT_V          (EQ_OUT_V),
      .SLEW_V_PER_US     (SLEW_V_PER_US),
      .BUFFER_POLE_HZ    (BUFFER_POLE_HZ),
      .TIME_STEP_NS      (TIME_STEP_NS),
      .STEP_PHASE_NS     (STEP_PHASE_NS),
      .INPUT_LOW_V       (INPUT_LOW_V),
      .INPUT_HIGH_V      (INPUT_HIGH_V),
      .SUPPLY_LOW_V      (SUPPLY_LOW_V),
      .SUPPLY_HIGH_V     (SUPPLY_HIGH_V),
      .TEMPERATURE_LOW_C (TEMPERATURE_LOW_C),
      .TEMPERATURE_HIGH_C(TEMPERATURE_HIGH_C)
  ) model (
      .vdd     (vdd),
      .vss     (vss),
      .inputs  ('{in0, in1, in2, in3, in4, in5, in6, in7}),
      .vref    (vref),
      .out     (out),
      .clk     (clk),
      .rst_n   (rst_n),
      .sel     ({sel2, sel1, sel0}),
      .en      (en),
      .cal_done(cal_done)
  );

endmodule
