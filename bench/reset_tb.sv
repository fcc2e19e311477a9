// Reset test of the model and its control logic in Icarus, counting outputs left unknown.

`timescale 1ns / 1ps

module reset_tb #(
    parameter int CHANNELS = 8                   // 8 or 16, the top under test
);

  localparam int SELECT_BITS = $clog2(CHANNELS);
  localparam real INPUT_STEP_V = 0.56 / CHANNELS;
  localparam int OUTPUTS = 9;
  localparam int RESET_CYCLES = 3;
  localparam int RUN_CYCLES = 90;                // past cal_done on edge 69

  real inputs[CHANNELS];
  real out;
  logic clk;
  logic rst_n;
  logic [SELECT_BITS-1:0] sel;
  logic en;
  logic cal_done;
  logic [OUTPUTS-1:0] unknown;                   // one bit an output, set once seen unknown
  int x_outputs;
  int failures;

  // TOP UNDER TEST
  if (CHANNELS == 16) begin : g_top
    bamchanmux16 dut (
        .vdd(1.8),
        .vss(0.0),
        .in0(inputs[0]),
        .in1(inputs[1]),
        .in2(inputs[2]),
        .in3(inputs[3]),
        .in4(inputs[4]),
        .in5(inputs[5]),
        .in6(inputs[6]),
        .in7(inputs[7]),
        .in8(inputs[8]),
        .in9(inputs[9]),
        .in10(inputs[10]),
        .in11(inputs[11]),
        .in12(inputs[12]),
        .in13(inputs[13]),
        .in14(inputs[14]),
        .in15(inputs[15]),
        .vref(0.4),
        .out(out),
        .clk(clk),
        .rst_n(rst_n),
        .sel0(sel[0]),
        .sel1(sel[1]),
        .sel2(sel[2]),
        .sel3(sel[3]),
        .en(en),
        .cal_done(cal_done)
    );
  end else begin : g_top
    bamchanmux dut (
        .vdd(1.8),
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
  end

  initial clk = 1'b0;
  always #500 clk = ~clk;

  task automatic note(input int index, input string name, input bit bad);
    if (bad && !unknown[index]) begin
      unknown[index] = 1'b1;
      $display("reset_tb: %s unknown at %0.0f ns", name, $realtime);
    end
  endtask

  task automatic check_outputs;
    note(0, "ctrl.on", $isunknown(g_top.dut.model.ctrl.on));
    note(1, "ctrl.cal", $isunknown(g_top.dut.model.ctrl.cal));
    note(2, "ctrl.sp", $isunknown(g_top.dut.model.ctrl.sp));
    note(3, "ctrl.eq", $isunknown(g_top.dut.model.ctrl.eq));
    note(4, "ctrl.bypass", $isunknown(g_top.dut.model.ctrl.bypass));
    note(5, "ctrl.trim", $isunknown(g_top.dut.model.ctrl.trim));
    note(6, "ctrl.cal_done", $isunknown(g_top.dut.model.ctrl.cal_done));
    note(7, "cal_done", $isunknown(cal_done));
    note(8, "out", !(out >= -1.0e30 && out <= 1.0e30));
  endtask

  initial begin
    unknown = '0;
    for (int k = 0; k < CHANNELS; k++) inputs[k] = 0.15 + INPUT_STEP_V * k;
    sel = SELECT_BITS'(5);
    en = 1'b1;

    // RESET
    // rst_n is driven here, 1 ns in, because a declaration initialiser gives
    // Icarus no falling edge and leaves every register unknown.
    #1 rst_n = 1'b0;
    #1 check_outputs();
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check_outputs();
    end
    rst_n = 1'b1;

    // CALIBRATION AND CHANNEL CHANGES
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(posedge clk);
      #1 check_outputs();
      @(negedge clk);
      check_outputs();
      if (cycle % 4 == 3) sel = sel + SELECT_BITS'(3);
    end
    failures = 0;
    if (cal_done !== 1'b1) begin
      failures++;
      $display("reset_tb: cal_done not high after %0d cycles", RUN_CYCLES);
    end

    x_outputs = $countones(unknown);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
