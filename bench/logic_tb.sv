// Self-checking bench of the control logic around the real-number model, for Icarus and Verilator.

`timescale 1ns / 1ps

typedef enum int {
  CALIBRATE,
  RESET_IN_CALIBRATION,
  SELECT_IN_CALIBRATION,
  CHANNEL_WALK,
  INPUT_OUT_OF_RANGE
} script_t;

module logic_tb #(
    parameter int CHANNELS = 8                  // 8 or 16, the top under test
);

  localparam int CASES = 8;
  localparam int WATCHDOG_CYCLES = 50 * CHANNELS;

  logic clk;
  int case_failures[CASES];
  logic [CASES-1:0] case_done;
  int failures;

  initial clk = 1'b0;
  always #500 clk = ~clk;

  // CASES
  // The positive offset ends at code 42 and the negative one at code 25,
  // each half a step from a decision boundary.
  logic_case #(.NAME("positive_offset"), .OFFSET_V(2.31e-3), .CHANNELS(CHANNELS))
      positive_offset (.clk(clk), .failures(case_failures[0]), .done(case_done[0]));
  logic_case #(.NAME("negative_offset"), .OFFSET_V(-1.43e-3), .CHANNELS(CHANNELS))
      negative_offset (.clk(clk), .failures(case_failures[1]), .done(case_done[1]));
  logic_case #(.NAME("comparator_stuck_high"), .OFFSET_V(2.31e-3), .STUCK_CMP(1), .CHANNELS(CHANNELS))
      comparator_stuck_high (.clk(clk), .failures(case_failures[2]), .done(case_done[2]));
  logic_case #(.NAME("comparator_stuck_low"), .OFFSET_V(-1.43e-3), .STUCK_CMP(0), .CHANNELS(CHANNELS))
      comparator_stuck_low (.clk(clk), .failures(case_failures[3]), .done(case_done[3]));
  logic_case #(.NAME("reset_in_calibration"), .SCRIPT(RESET_IN_CALIBRATION), .OFFSET_V(0.75e-3),
               .CHANNELS(CHANNELS))
      reset_in_calibration (.clk(clk), .failures(case_failures[4]), .done(case_done[4]));
  logic_case #(.NAME("select_in_calibration"), .SCRIPT(SELECT_IN_CALIBRATION), .OFFSET_V(-0.35e-3),
               .CHANNELS(CHANNELS))
      select_in_calibration (.clk(clk), .failures(case_failures[5]), .done(case_done[5]));
  logic_case #(.NAME("channel_walk"), .SCRIPT(CHANNEL_WALK), .OFFSET_V(0.1e-3), .CHANNELS(CHANNELS))
      channel_walk (.clk(clk), .failures(case_failures[6]), .done(case_done[6]));
  logic_case #(.NAME("input_out_of_range"), .SCRIPT(INPUT_OUT_OF_RANGE), .OFFSET_V(1.21e-3),
               .CHANNELS(CHANNELS))
      input_out_of_range (.clk(clk), .failures(case_failures[7]), .done(case_done[7]));

  // TOTAL
  initial begin
    for (int cycle = 0; cycle < WATCHDOG_CYCLES && case_done !== '1; cycle++) @(posedge clk);
    $finish;
  end

  final begin
    failures = 0;
    for (int k = 0; k < CASES; k++) begin
      failures += case_failures[k];
      if (case_done[k] !== 1'b1) begin
        $display("logic_tb: case %0d did not finish within %0d cycles", k, WATCHDOG_CYCLES);
        failures++;
      end
    end
    $display("failures = %0d", failures);
  end

endmodule

// The case module shares the bench's file, so its name is not the file's.
/* verilator lint_off DECLFILENAME */
module logic_case #(
    parameter int  CHANNELS     = 8,
    parameter string NAME       = "case",
    parameter script_t SCRIPT   = CALIBRATE,
    parameter real OFFSET_V     = 0.0,          // comparator offset at the middle code
    parameter int  STUCK_CMP    = -1            // level forced on cmp, -1 for none
) (
    input  logic clk,
    output int   failures,
    output logic done
);

  localparam int SELECT_BITS = $clog2(CHANNELS);
  localparam int TRIM_BITS = 6;
  localparam int MID_CODE = 32;
  localparam real STEP_V = -0.22e-3;
  localparam real SUPPLY_V = 1.8;
  localparam real VREF_V = 0.4;
  localparam real INPUT_STEP_V = 0.56 / CHANNELS; // inputs from 0.15 V, all below 0.7 V
  localparam int HIGH_CHANNEL = CHANNELS - 2;      // the off input taken out of range
  localparam real FOLLOW_LIMIT_V = 2.0e-3;         // out against the selected input, well inside one input step
  localparam int SETTLE_CYCLES = 3;
  localparam int PRINT_LIMIT = 8;

  // RTL EDGE COUNTS AFTER RELEASE
  localparam int CAL_RISE_EDGE = 16;
  localparam int FIRST_TRIAL_EDGE = 17;
  localparam int BIT_CYCLES = 8;
  localparam int CAL_FALL_EDGE = 65;
  localparam int FIRST_CHANNEL_EDGE = 66;
  localparam int DONE_EDGE = 69;
  localparam int EDGE_LIMIT = 1000;

  real inputs[CHANNELS];
  real out;
  logic rst_n;
  logic [SELECT_BITS-1:0] sel;
  logic en;
  logic cal_done;

  // TOP UNDER TEST
  // Both branches carry the same labels, so one path reaches the model's
  // internals at either channel count.
`define MODEL g_top.dut.model

  if (CHANNELS == 16) begin : g_top
    bamchanmux16 #(
        .CAL_OFFSET_V(OFFSET_V),
        .CAL_STEP_V  (STEP_V)
    ) dut (
        .vdd(SUPPLY_V),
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
        .vref(VREF_V),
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
    bamchanmux #(
        .CAL_OFFSET_V(OFFSET_V),
        .CAL_STEP_V  (STEP_V)
    ) dut (
        .vdd(SUPPLY_V),
        .vss(0.0),
        .in0(inputs[0]),
        .in1(inputs[1]),
        .in2(inputs[2]),
        .in3(inputs[3]),
        .in4(inputs[4]),
        .in5(inputs[5]),
        .in6(inputs[6]),
        .in7(inputs[7]),
        .vref(VREF_V),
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

  // Icarus rejects a force on cmp from inside a generate block, so the level
  // is chosen in the initial block.
  initial begin
    if (STUCK_CMP == 0) force `MODEL.cmp = 1'b0;
    else if (STUCK_CMP == 1) force `MODEL.cmp = 1'b1;
  end

  initial begin
    failures = 0;
    done = 1'b0;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT) $display("logic_tb: %s: %s at %0.0f ns", NAME, what, $realtime);
  endtask

  // EXPECTED SEARCH
  // The bit on trial is kept when the comparator offset at the trial code is
  // positive, which drives out high and cmp low.
  function automatic bit kept(logic [TRIM_BITS-1:0] code);
    if (STUCK_CMP == 0) return 1'b1;
    if (STUCK_CMP == 1) return 1'b0;
    return OFFSET_V + STEP_V * real'(int'(code) - MID_CODE) > 0.0;
  endfunction

  function automatic logic [TRIM_BITS-1:0] trial_code(int decided);
    logic [TRIM_BITS-1:0] code;
    int position;
    code = TRIM_BITS'(1) << (TRIM_BITS - 1);
    for (int k = 0; k < decided; k++) begin
      position = TRIM_BITS - 1 - k;
      if (!kept(code)) code[position] = 1'b0;
      if (position > 0) code[position-1] = 1'b1;
    end
    return code;
  endfunction

  function automatic int bits_decided(int edge_count);
    if (edge_count < FIRST_TRIAL_EDGE + BIT_CYCLES) return 0;
    if (edge_count >= CAL_FALL_EDGE) return TRIM_BITS;
    return (edge_count - FIRST_TRIAL_EDGE) / BIT_CYCLES;
  endfunction

  function automatic bit rails(real v);
    return v >= 0.0 && v <= SUPPLY_V;
  endfunction

  // REFERENCE SEQUENCE
  int edges;                                     // rising edges since reset release
  logic [CHANNELS-1:0] expected_on;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges <= 0;
      expected_on <= '0;
    end else begin
      if (edges < EDGE_LIMIT) edges <= edges + 1;
      if (edges + 1 >= FIRST_CHANNEL_EDGE) expected_on <= en ? CHANNELS'(1) << sel : '0;
    end
  end

  // Outputs settle long before the falling edge, and the stimulus moves only
  // there, so every output is compared with the reference at each falling edge.
  // A forever loop, not an always block on the edge, keeps Verilator from
  // reading the signals that the continuous checks wait on as flip-flop inputs.
  initial begin
    wait (rst_n === 1'b0);
    forever begin
      @(negedge clk);
      if (`MODEL.cal !== (edges >= CAL_RISE_EDGE && edges < CAL_FALL_EDGE))
        fail($sformatf("cal %b after edge %0d", `MODEL.cal, edges));
      if (`MODEL.sp !== (edges < FIRST_CHANNEL_EDGE)) fail($sformatf("sp %b after edge %0d", `MODEL.sp, edges));
      if (`MODEL.bypass !== (edges < CAL_RISE_EDGE)) fail($sformatf("bypass %b after edge %0d", `MODEL.bypass, edges));
      if (`MODEL.eq !== (edges >= FIRST_TRIAL_EDGE && edges < CAL_FALL_EDGE
                      && (edges - FIRST_TRIAL_EDGE) % BIT_CYCLES == 0))
        fail($sformatf("eq %b after edge %0d", `MODEL.eq, edges));
      if (`MODEL.trim !== trial_code(bits_decided(edges)))
        fail($sformatf("trim %b after edge %0d, expected %b", `MODEL.trim, edges, trial_code(bits_decided(edges))));
      if (`MODEL.on !== expected_on) fail($sformatf("on %b after edge %0d, expected %b", `MODEL.on, edges, expected_on));
      if (`MODEL.closed !== expected_on) fail($sformatf("closed %b after edge %0d, expected %b", `MODEL.closed, edges, expected_on));
      if (`MODEL.ctrl.cal_done !== (edges >= DONE_EDGE)) fail($sformatf("ctrl cal_done %b after edge %0d", `MODEL.ctrl.cal_done, edges));
      if (cal_done !== `MODEL.ctrl.cal_done) fail($sformatf("model cal_done %b against ctrl %b", cal_done, `MODEL.ctrl.cal_done));
    end
  end

  // CONTINUOUS CHECKS
  always @(`MODEL.on) if (!$onehot0(`MODEL.on)) fail($sformatf("on %b is not one-hot", `MODEL.on));

  always @(`MODEL.closed) begin
    if ($countones(`MODEL.closed) > 1) fail($sformatf("channels %b closed together", `MODEL.closed));
    if (`MODEL.closed != '0 && edges < FIRST_CHANNEL_EDGE)
      fail($sformatf("channels %b closed during calibration", `MODEL.closed));
  end

  always @(out) if (!rails(out)) fail($sformatf("out %g V outside the rails", out));

  // Only a reset may raise bypass, even for less than a cycle. A loop, as
  // above, because an always block would make rst_n a synchronous input.
  initial forever begin
    @(posedge `MODEL.bypass);
    if (rst_n !== 1'b0) fail("bypass rose out of reset");
  end

  // CHANNEL CHANGES SEEN
  logic [CHANNELS*CHANNELS-1:0] changes;
  int last_channel;

  initial begin
    changes = '0;
    last_channel = -1;
  end

  always @(`MODEL.closed) begin
    for (int k = 0; k < CHANNELS; k++) begin
      if (`MODEL.closed === CHANNELS'(1) << k) begin
        if (last_channel >= 0 && last_channel != k) changes[last_channel*CHANNELS+k] = 1'b1;
        last_channel = k;
      end
    end
  end

  // STIMULUS
  task automatic reset_and_release;
    // rst_n starts unknown and falls 1 ns later, after every process waits on
    // it, so the asynchronous reset sees a falling edge in both simulators.
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic check_code(input string when);
    if (`MODEL.trim !== trial_code(TRIM_BITS))
      fail($sformatf("code %0d %s, expected %0d", `MODEL.trim, when, trial_code(TRIM_BITS)));
  endtask

  task automatic calibrate;
    repeat (DONE_EDGE - 1) @(posedge clk);
    #1;
    if (cal_done !== 1'b0) fail("cal_done high before edge 69");
    @(posedge clk);
    #1;
    if (cal_done !== 1'b1) fail("cal_done low after edge 69");
    check_code("at cal_done");
    $display("logic_tb: %s: code %0d at cal_done, expected %0d", NAME, `MODEL.trim, trial_code(TRIM_BITS));
    @(negedge clk);
  endtask

  task automatic select(input int channel, input logic enable);
    sel = SELECT_BITS'(channel % CHANNELS);
    en = enable;
    @(negedge clk);
  endtask

  task automatic check_reset_state;
    if (`MODEL.on !== '0) fail($sformatf("on %b in reset", `MODEL.on));
    if (`MODEL.cal !== 1'b0) fail("cal high in reset");
    if (`MODEL.sp !== 1'b1) fail("sp low in reset");
    if (`MODEL.eq !== 1'b0) fail("eq high in reset");
    if (`MODEL.bypass !== 1'b1) fail("bypass low in reset");
    if (`MODEL.trim !== 6'b100000) fail($sformatf("trim %b in reset", `MODEL.trim));
    if (`MODEL.ctrl.cal_done !== 1'b0 || cal_done !== 1'b0) fail("cal_done high in reset");
  endtask

  initial begin
    for (int k = 0; k < CHANNELS; k++) inputs[k] = 0.15 + INPUT_STEP_V * k;
    sel = SELECT_BITS'(2);
    en = 1'b1;
    reset_and_release();
    if ($bits(`MODEL.ctrl.sel) != SELECT_BITS || $bits(`MODEL.ctrl.on) != CHANNELS)
      fail($sformatf("ctrl with %0d select bits and %0d channels", $bits(`MODEL.ctrl.sel), $bits(`MODEL.ctrl.on)));

    if (SCRIPT == CALIBRATE) begin
      calibrate();

    end else if (SCRIPT == RESET_IN_CALIBRATION) begin
      // Reset falls in the trial of bit 3, between clock edges.
      repeat (40) @(posedge clk);
      #250 rst_n = 1'b0;
      #1 check_reset_state();
      repeat (4) @(posedge clk);
      #1 check_reset_state();
      @(negedge clk);
      if (`MODEL.closed !== '0) fail($sformatf("closed %b in reset", `MODEL.closed));
      rst_n = 1'b1;
      calibrate();
      repeat (4) @(negedge clk);
      if (`MODEL.closed !== CHANNELS'(1) << 2) fail($sformatf("closed %b after calibration, expected channel 2", `MODEL.closed));

    end else if (SCRIPT == SELECT_IN_CALIBRATION) begin
      // sel and en move at every falling edge, and the values taken on the
      // edge that ends calibration (edge 66) set the first channel.
      for (int cycle = 0; cycle < FIRST_CHANNEL_EDGE + 8; cycle++) begin
        if (cycle == FIRST_CHANNEL_EDGE) begin
          if (`MODEL.on !== CHANNELS'(1) << 4) fail($sformatf("first channel on %b, expected channel 4", `MODEL.on));
          if (`MODEL.closed !== CHANNELS'(1) << 4) fail($sformatf("first channel closed %b, expected channel 4", `MODEL.closed));
        end
        select((3 * cycle + 1) % CHANNELS, cycle % 4 != 3);
      end

    end else if (SCRIPT == CHANNEL_WALK) begin
      calibrate();

      // every ordered pair of channels, one cycle each
      for (int first = 0; first < CHANNELS; first++) begin
        select(first, 1'b1);
        for (int second = first + 1; second < CHANNELS; second++) begin
          select(second, 1'b1);
          select(first, 1'b1);
        end
      end
      for (int from = 0; from < CHANNELS; from++)
        for (int to = 0; to < CHANNELS; to++)
          if (from != to && !changes[from*CHANNELS+to]) fail($sformatf("change from %0d to %0d not seen", from, to));

      // each input at out, which catches inputs wired to the wrong channel
      for (int channel = 0; channel < CHANNELS; channel++) begin
        select(channel, 1'b1);
        repeat (SETTLE_CYCLES) @(negedge clk);
        if (out - inputs[channel] > FOLLOW_LIMIT_V || inputs[channel] - out > FOLLOW_LIMIT_V)
          fail($sformatf("out %.4f V with channel %0d at %.4f V", out, channel, inputs[channel]));
      end

      // en low with sel moving, then en toggling
      for (int cycle = 0; cycle < 6; cycle++) select(cycle, 1'b0);
      for (int cycle = 0; cycle < 8; cycle++) select(CHANNELS - 1 - cycle, cycle % 2 == 1);

    end else if (SCRIPT == INPUT_OUT_OF_RANGE) begin
      calibrate();
      select(2, 1'b1);
      if (`MODEL.range_warnings != 0) fail($sformatf("%0d range warnings in range", `MODEL.range_warnings));

      // an off channel out of range gives no warning
      inputs[HIGH_CHANNEL] = 2.5;
      repeat (3) @(negedge clk);
      if (`MODEL.range_warnings != 0) fail($sformatf("%0d range warnings from an off channel", `MODEL.range_warnings));

      // each entry of the selected input out of range counts once
      inputs[2] = 0.05;
      repeat (5) @(negedge clk);
      if (`MODEL.range_warnings != 1) fail($sformatf("%0d range warnings at 0.05 V, expected 1", `MODEL.range_warnings));
      inputs[2] = 0.4;
      repeat (3) @(negedge clk);
      inputs[2] = 0.85;
      repeat (5) @(negedge clk);
      if (`MODEL.range_warnings != 2) fail($sformatf("%0d range warnings at 0.85 V, expected 2", `MODEL.range_warnings));
      select(HIGH_CHANNEL, 1'b1);
      repeat (5) @(negedge clk);
      if (`MODEL.range_warnings != 3) fail($sformatf("%0d range warnings at 2.5 V, expected 3", `MODEL.range_warnings));
      inputs[HIGH_CHANNEL] = -0.3;
      repeat (5) @(negedge clk);
      if (`MODEL.range_warnings != 3) fail($sformatf("%0d range warnings held out of range, expected 3", `MODEL.range_warnings));
      select(1, 1'b1);
      repeat (3) @(negedge clk);
      if (`MODEL.range_warnings != 3) fail($sformatf("%0d range warnings back in range, expected 3", `MODEL.range_warnings));

    end else fail($sformatf("unknown script %0d", SCRIPT));

    if (`MODEL.overlaps != 0) fail($sformatf("%0d model steps with two channels closed", `MODEL.overlaps));
    done = 1'b1;
  end

  // The continuous checks run on until the last case ends, so the count is
  // printed at the end of the simulation.
  final $display("case %s failures = %0d", NAME, failures);

endmodule
/* verilator lint_on DECLFILENAME */

`undef MODEL
