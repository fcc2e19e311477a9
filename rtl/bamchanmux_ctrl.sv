// Channel register, power-up calibration sequencer and trim search of bamchanmux.

`timescale 1ns / 1ps

module bamchanmux_ctrl #(
    parameter int CHANNELS = 8,
    parameter int TRIM_BITS = 6,
    parameter int WAIT_CYCLES = 16,
    parameter int BIT_CYCLES = 8,
    parameter int DONE_DELAY = 3
) (
    input  logic                         clk,
    input  logic                         rst_n,     // asynchronous, active low
    input  logic [$clog2(CHANNELS)-1:0]  sel,
    input  logic                         en,
    input  logic                         cmp,       // low while out is high in calibration
    output logic [CHANNELS-1:0]          on,
    output logic                         cal,
    output logic                         sp,
    output logic                         eq,
    output logic                         bypass,    // shorts the bias filters until cal rises
    output logic [TRIM_BITS-1:0]         trim,
    output logic                         cal_done
);

  typedef enum logic [2:0] {
    WAIT,
    ARM,
    SEARCH,
    RECOVER,
    RUN
  } state_t;

  localparam int INDEX_WIDTH = $clog2(TRIM_BITS);
  localparam logic [INDEX_WIDTH-1:0] TRIM_MSB = INDEX_WIDTH'(TRIM_BITS - 1);

  state_t state;
  logic [7:0] count;
  logic [INDEX_WIDTH-1:0] bit_index;       // trim bit on trial, MSB first
  logic [1:0] cmp_sync;
  logic keep;

  // COMPARATOR SYNCHRONISER
  // cmp is asynchronous to clk and may sit near the threshold, so it passes
  // two flip-flops before the search reads it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sync <= 2'b11;
    else cmp_sync <= {cmp_sync[0], cmp};
  end

  assign keep = ~cmp_sync[1];

  // SEQUENCER AND SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT;
      count     <= '0;
      bit_index <= '0;
      on        <= '0;
      cal       <= 1'b0;
      sp        <= 1'b1;
      eq        <= 1'b0;
      bypass    <= 1'b1;
      trim      <= TRIM_BITS'(1) << (TRIM_BITS - 1);
      cal_done  <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          count <= count + 1'b1;
          if (count == 8'(WAIT_CYCLES - 1)) begin
            state  <= ARM;
            count  <= '0;
            cal    <= 1'b1;
            bypass <= 1'b0;
          end
        end

        // One cycle with both inputs on vref before the first trial.
        ARM: begin
          state     <= SEARCH;
          bit_index <= TRIM_MSB;
          eq        <= 1'b1;
        end

        SEARCH: begin
          count <= count + 1'b1;
          eq    <= 1'b0;
          if (count == 8'(BIT_CYCLES - 1)) begin
            count <= '0;
            if (!keep) trim[bit_index] <= 1'b0;
            if (bit_index == '0) begin
              state <= RECOVER;
              cal   <= 1'b0;
            end else begin
              bit_index <= bit_index - 1'b1;
              trim[bit_index-1'b1] <= 1'b1;
              eq <= 1'b1;
            end
          end
        end

        // SP holds mx at vref for one cycle while the buffer closes its loop.
        RECOVER: begin
          state <= RUN;
          sp    <= 1'b0;
          on    <= en ? CHANNELS'(1) << sel : '0;
        end

        RUN: begin
          on <= en ? CHANNELS'(1) << sel : '0;
          if (count != 8'(DONE_DELAY)) count <= count + 1'b1;
          if (count == 8'(DONE_DELAY - 1)) cal_done <= 1'b1;
        end

        default: state <= WAIT;
      endcase
    end
  end

endmodule
