// Output error of the real-number model over the input range after calibration, at one corner.

`timescale 1ns / 1ps

module model_sweep_tb;

  localparam int CHANNELS = 8;
  localparam int POINTS = 61;
  localparam real FIRST_V = 0.1;
  localparam real STEP_V = 0.01;
  localparam real DWELL_NS = 5000.0;

  real supply = 1.8;
  real inputs[CHANNELS];
  real out;
  logic clk = 1'b0;
  logic rst_n;
  logic [2:0] sel = 3'd0;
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

  // Channel 0 steps through the range, the others sit at 0.4 V
  initial begin
    if (!$value$plusargs("supply=%f", supply)) supply = 1.8;
    for (int k = 0; k < CHANNELS; k++) inputs[k] = 0.4;
    rst_n = 1'b0;
    #3200;
    rst_n = 1'b1;
    wait (cal_done === 1'b1);
    $display("code = %0d", dut.trim);
    for (int point = 0; point < POINTS; point++) begin
      inputs[0] = FIRST_V + STEP_V * point;
      #(DWELL_NS);
      $display("point %.4f %.9e", inputs[0], out);
    end
    $finish;
  end

endmodule
