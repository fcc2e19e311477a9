// Calibration and settled output of the real-number model at one corner, or its error over the input range.

`timescale 1ns / 1ps

module model_tb;

  localparam int CHANNELS = 8;
  localparam int CAL_CHANNEL = 5;
  localparam real RELEASE_NS = 3200.0;
  localparam real SETTLE_NS = 20000.0;
  localparam int SWEEP_POINTS = 61;
  localparam real SWEEP_FIRST_V = 0.1;
  localparam real SWEEP_STEP_V = 0.01;
  localparam real SWEEP_DWELL_NS = 5000.0;
  localparam real LEAK_CHECK_C = 95.0;

  real levels[5] = '{0.1, 0.25, 0.4, 0.55, 0.7};
  real fitted_levels[3] = '{0.1, 0.4, 0.7};
  real supply = 1.8;
  real inputs[CHANNELS];
  real out;
  logic clk = 1'b0;
  logic rst_n;
  logic [2:0] sel = 3'(CAL_CHANNEL);
  logic en = 1'b1;
  logic cal_done;

  bamchanmux #(
`include "model_parameters.svh"
  ) dut (
      .vdd(supply),
      .vss(0.0),
      .in0(inputs[0]),
      .in1(inputs[1]),
      .in2(inputs[2]),
      .in3(inputs[3]),
      .in4(inputs[4]),
      .in5(inputs[5]),
      .in6(inputs[6]),
      .in7(inputs[7]),
      .vref(0.4),
      .out(out),
      .clk(clk),
      .rst_n(rst_n),
      .sel0(sel[0]),
      .sel1(sel[1]),
      .sel2(sel[2]),
      .en(en),
      .cal_done(cal_done)
  );

  always #500 clk = ~clk;

  // DEAD TIME
  // From a channel opening to the next one closing, shortest of every change
  realtime opened_at = -1.0;
  realtime dead_ns = -1.0;
  logic [CHANNELS-1:0] was_closed = '0;

  always @(dut.model.closed) begin
    if ((was_closed & ~dut.model.closed) != '0) opened_at = $realtime;
    if ((dut.model.closed & ~was_closed) != '0 && opened_at >= 0.0) begin
      if (dead_ns < 0.0 || $realtime - opened_at < dead_ns) dead_ns = $realtime - opened_at;
      opened_at = -1.0;
    end
    was_closed = dut.model.closed;
  end

  initial begin
    if (!$value$plusargs("supply=%f", supply)) supply = 1.8;
    for (int k = 0; k < CHANNELS; k++) inputs[k] = k == CAL_CHANNEL ? 0.4 : 0.2;

    // CALIBRATION FROM RESET
    rst_n = 1'b0;
    #(RELEASE_NS);
    rst_n = 1'b1;
    wait (cal_done === 1'b1);
    $display("code = %0d", dut.model.trim);

    // SWEEP OF CHANNEL 0
    // The other inputs sit at 0.4 V, and each step is small enough to settle in its dwell.
    if ($test$plusargs("sweep")) begin
      sel = 3'd0;
      for (int k = 0; k < CHANNELS; k++) inputs[k] = 0.4;
      for (int point = 0; point < SWEEP_POINTS; point++) begin
        inputs[0] = SWEEP_FIRST_V + SWEEP_STEP_V * point;
        #(SWEEP_DWELL_NS);
        $display("point %.4f %.9e", inputs[0], out);
      end
      $finish;
    end

    // SETTLED OUTPUT
    // Seven channels sit at the other end of the range, as in the transistor run.
    foreach (levels[l]) begin
      for (int channel = 0; channel < CHANNELS; channel++) begin
        for (int k = 0; k < CHANNELS; k++)
          inputs[k] = k == channel ? levels[l] : (levels[l] < 0.4 ? 0.7 : 0.1);
        sel = 3'(channel);
        #(SETTLE_NS);
        $display("out_%0d_%03d = %.9e", channel, $rtoi(levels[l] * 1000.0 + 0.5), out);
      end
    end
    if (dead_ns >= 0.0) $display("dead_ns = %.6f", dead_ns);
    foreach (fitted_levels[l])
      $display("model_leak_%0dc_%03d = %.9e", $rtoi(LEAK_CHECK_C), $rtoi(fitted_levels[l] * 1000.0 + 0.5),
               dut.model.leak_a(fitted_levels[l], LEAK_CHECK_C));
    $finish;
  end

endmodule
