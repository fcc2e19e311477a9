// Self-checking bench of the control logic around the real-number model, for Icarus and Verilator.

`timescale 1ns / 1ps

typedef enum int {
  CALIBRATE,
  RESET_IN_CALIBRATION,
  SELECT_IN_CALIBRATION,
  CHANNEL_WALK,
  INPUT_OUT_OF_RANGE
} script_t;

module logic_tb;

  localparam int CASES = 8;
  localparam int WATCHDOG_CYCLES = 400;

  logic clk;
  int case_failures[CASES];
  logic [CASES-1:0] case_done;
  int failures;

  initial clk = 1'b0;
  always #500 clk = ~clk;

  // CASES
  // The positive offset ends at code 42 and the negative one at code 25,
  // each half a step from a decision boundary.
  logic_case #(.NAME("positive_offset"), .OFFSET_V(2.31e-3)) positive_offset (
      .clk(clk), .failures(case_failures[0]), .done(case_done[0]));
  logic_case #(.NAME("negative_offset"), .OFFSET_V(-1.43e-3)) negative_offset (
      .clk(clk), .failures(case_failures[1]), .done(case_done[1]));
  logic_case #(.NAME("comparator_stuck_high"), .OFFSET_V(2.31e-3), .STUCK_CMP(1)) comparator_stuck_high (
      .clk(clk), .failures(case_failures[2]), .done(case_done[2]));
  logic_case #(.NAME("comparator_stuck_low"), .OFFSET_V(-1.43e-3), .STUCK_CMP(0)) comparator_stuck_low (
      .clk(clk), .failures(case_failures[3]), .done(case_done[3]));
  logic_case #(.NAME("reset_in_calibration"), .SCRIPT(RESET_IN_CALIBRATION), .OFFSET_V(0.75e-3)) reset_in_calibration (
      .clk(clk), .failures(case_failures[4]), .done(case_done[4]));
  logic_case #(.NAME("select_in_calibration"), .SCRIPT(SELECT_IN_CALIBRATION), .OFFSET_V(-0.35e-3)) select_in_calibration (
      .clk(clk), .failures(case_failures[5]), .done(case_done[5]));
  logic_case #(.NAME("channel_walk"), .SCRIPT(CHANNEL_WALK), .OFFSET_V(0.1e-3)) channel_walk (
      .clk(clk), .failures(case_failures[6]), .done(case_done[6]));
  logic_case #(.NAME("input_out_of_range"), .SCRIPT(INPUT_OUT_OF_RANGE), .OFFSET_V(1.21e-3)) input_out_of_range (
      .clk(clk), .failures(case_failures[7]), .done(case_done[7]));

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
    parameter string NAME       = "case",
    parameter script_t SCRIPT   = CALIBRATE,
    parameter real OFFSET_V     = 0.0,          // comparator offset at the middle code
    parameter int  STUCK_CMP    = -1            // level forced on cmp, -1 for none
) (
    input  logic clk,
    output int   failures,
    output logic done
);

  localparam int CHANNELS = 8;
  localparam int TRIM_BITS = 6;
  localparam int MID_CODE = 32;
  localparam real STEP_V = -0.22e-3;
  localparam real SUPPLY_V = 1.8;
  localparam real VREF_V = 0.4;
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
  logic [2:0] sel;
  logic en;
  logic cal_done;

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

  // Icarus rejects a force on cmp from inside a generate block, so the level
  // is chosen in the initial block.
  initial begin
    if (STUCK_CMP == 0) force dut.model.cmp = 1'b0;
    else if (STUCK_CMP == 1) force dut.model.cmp = 1'b1;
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
      if (dut.model.cal !== (edges >= CAL_RISE_EDGE && edges < CAL_FALL_EDGE))
        fail($sformatf("cal %b after edge %0d", dut.model.cal, edges));
      if (dut.model.sp !== (edges < FIRST_CHANNEL_EDGE)) fail($sformatf("sp %b after edge %0d", dut.model.sp, edges));
      if (dut.model.bypass !== (edges < CAL_RISE_EDGE)) fail($sformatf("bypass %b after edge %0d", dut.model.bypass, edges));
      if (dut.model.eq !== (edges >= FIRST_TRIAL_EDGE && edges < CAL_FALL_EDGE
                      && (edges - FIRST_TRIAL_EDGE) % BIT_CYCLES == 0))
        fail($sformatf("eq %b after edge %0d", dut.model.eq, edges));
      if (dut.model.trim !== trial_code(bits_decided(edges)))
        fail($sformatf("trim %b after edge %0d, expected %b", dut.model.trim, edges, trial_code(bits_decided(edges))));
      if (dut.model.on !== expected_on) fail($sformatf("on %b after edge %0d, expected %b", dut.model.on, edges, expected_on));
      if (dut.model.closed !== expected_on) fail($sformatf("closed %b after edge %0d, expected %b", dut.model.closed, edges, expected_on));
      if (dut.model.ctrl.cal_done !== (edges >= DONE_EDGE)) fail($sformatf("ctrl cal_done %b after edge %0d", dut.model.ctrl.cal_done, edges));
      if (cal_done !== dut.model.ctrl.cal_done) fail($sformatf("model cal_done %b against ctrl %b", cal_done, dut.model.ctrl.cal_done));
    end
  end

  // CONTINUOUS CHECKS
  always @(dut.model.on) if (!$onehot0(dut.model.on)) fail($sformatf("on %b is not one-hot", dut.model.on));

  always @(dut.model.closed) begin
    if ($countones(dut.model.closed) > 1) fail($sformatf("channels %b closed together", dut.model.closed));
    if (dut.model.closed != '0 && edges < FIRST_CHANNEL_EDGE)
      fail($sformatf("channels %b closed during calibration", dut.model.closed));
  end

  always @(out) if (!rails(out)) fail($sformatf("out %g V outside the rails", out));

  // Only a reset may raise bypass, even for less than a cycle. A loop, as
  // above, because an always block would make rst_n a synchronous input.
  initial forever begin
    @(posedge dut.model.bypass);
    if (rst_n !== 1'b0) fail("bypass rose out of reset");
  end

  // CHANNEL CHANGES SEEN
  logic [CHANNELS*CHANNELS-1:0] changes;
  int last_channel;

  initial begin
    changes = '0;
    last_channel = -1;
  end

  always @(dut.model.closed) begin
    for (int k = 0; k < CHANNELS; k++) begin
      if (dut.model.closed === CHANNELS'(1) << k) begin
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
    if (dut.model.trim !== trial_code(TRIM_BITS))
      fail($sformatf("code %0d %s, expected %0d", dut.model.trim, when, trial_code(TRIM_BITS)));
  endtask

  task automatic calibrate;
    repeat (DONE_EDGE - 1) @(posedge clk);
    #1;
    if (cal_done !== 1'b0) fail("cal_done high before edge 69");
    @(posedge clk);
    #1;
    if (cal_done !== 1'b1) fail("cal_done low after edge 69");
    check_code("at cal_done");
    $display("logic_tb: %s: code %0d at cal_done, expected %0d", NAME, dut.model.trim, trial_code(TRIM_BITS));
    @(negedge clk);
  endtask

  task automatic select(input int channel, input logic enable);
    sel = 3'(channel % CHANNELS);
    en = enable;
    @(negedge clk);
  endtask

  task automatic check_reset_state;
    if (dut.model.on !== '0) fail($sformatf("on %b in reset", dut.model.on));
    if (dut.model.cal !== 1'b0) fail("cal high in reset");
    if (dut.model.sp !== 1'b1) fail("sp low in reset");
    if (dut.model.eq !== 1'b0) fail("eq high in reset");
    if (dut.model.bypass !== 1'b1) fail("bypass low in reset");
    if (dut.model.trim !== 6'b100000) fail($sformatf("trim %b in reset", dut.model.trim));
    if (dut.model.ctrl.cal_done !== 1'b0 || cal_done !== 1'b0) fail("cal_done high in reset");
  endtask

  initial begin
    for (int k = 0; k < CHANNELS; k++) inputs[k] = 0.15 + 0.07 * k;
    sel = 3'd2;
    en = 1'b1;
    reset_and_release();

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
      if (dut.model.closed !== '0) fail($sformatf("closed %b in reset", dut.model.closed));
      rst_n = 1'b1;
      calibrate();
      repeat (4) @(negedge clk);
      if (dut.model.closed !== CHANNELS'(1) << 2) fail($sformatf("closed %b after calibration, expected channel 2", dut.model.closed));

    end else if (SCRIPT == SELECT_IN_CALIBRATION) begin
      // sel and en move at every falling edge, and the values taken on the
      // edge that ends calibration (edge 66) set the first channel.
      for (int cycle = 0; cycle < FIRST_CHANNEL_EDGE + 8; cycle++) begin
        if (cycle == FIRST_CHANNEL_EDGE) begin
          if (dut.model.on !== CHANNELS'(1) << 4) fail($sformatf("first channel on %b, expected channel 4", dut.model.on));
          if (dut.model.closed !== CHANNELS'(1) << 4) fail($sformatf("first channel closed %b, expected channel 4", dut.model.closed));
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

      // en low with sel moving, then en toggling
      for (int cycle = 0; cycle < 6; cycle++) select(cycle, 1'b0);
      for (int cycle = 0; cycle < 8; cycle++) select(7 - cycle, cycle % 2 == 1);

    end else if (SCRIPT == INPUT_OUT_OF_RANGE) begin
      calibrate();
      select(2, 1'b1);
      if (dut.model.range_warnings != 0) fail($sformatf("%0d range warnings in range", dut.model.range_warnings));

      // an off channel out of range gives no warning
      inputs[6] = 2.5;
      repeat (3) @(negedge clk);
      if (dut.model.range_warnings != 0) fail($sformatf("%0d range warnings from an off channel", dut.model.range_warnings));

      // each entry of the selected input out of range counts once
      inputs[2] = 0.05;
      repeat (5) @(negedge clk);
      if (dut.model.range_warnings != 1) fail($sformatf("%0d range warnings at 0.05 V, expected 1", dut.model.range_warnings));
      inputs[2] = 0.4;
      repeat (3) @(negedge clk);
      inputs[2] = 0.85;
      repeat (5) @(negedge clk);
      if (dut.model.range_warnings != 2) fail($sformatf("%0d range warnings at 0.85 V, expected 2", dut.model.range_warnings));
      select(6, 1'b1);
      repeat (5) @(negedge clk);
      if (dut.model.range_warnings != 3) fail($sformatf("%0d range warnings at 2.5 V, expected 3", dut.model.range_warnings));
      inputs[6] = -0.3;
      repeat (5) @(negedge clk);
      if (dut.model.range_warnings != 3) fail($sformatf("%0d range warnings held out of range, expected 3", dut.model.range_warnings));
      select(1, 1'b1);
      repeat (3) @(negedge clk);
      if (dut.model.range_warnings != 3) fail($sformatf("%0d range warnings back in range, expected 3", dut.model.range_warnings));

    end else fail($sformatf("unknown script %0d", SCRIPT));

    if (dut.model.overlaps != 0) fail($sformatf("%0d model steps with two channels closed", dut.model.overlaps));
    done = 1'b1;
  end

  // The continuous checks run on until the last case ends, so the count is
  // printed at the end of the simulation.
  final $display("case %s failures = %0d", NAME, failures);

endmodule
/* verilator lint_on DECLFILENAME */
