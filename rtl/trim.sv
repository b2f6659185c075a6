// Start-up trim of the cancellation gain
`timescale 1ns/1ps

module trim #(
  parameter int OFFSET_SETTLE = 32,
  parameter int OFFSET_COUNT  = 32,
  parameter int OFFSET_BLOCKS = 48,
  parameter int OFFSET_STEP   = 16,
  parameter int GAIN_CYCLES   = 4096,
  parameter int GAIN_BLOCK    = 32,
  parameter int GAIN_STEP     = 4,
  parameter int SAMPLE_DELAY  = 7
) (
  input  wire               clk,
  input  wire               rst_n,
  input  wire               run,
  input  wire        [7:0]  gain_start,
  input  wire               sample,

  output logic       [7:0]  gain,
  output logic signed [8:0] offset,
  output wire               dither,
  output logic              active,
  output logic              done,
  output logic              fail
);

  localparam logic [7:0] GAIN_RESET = 8'd177;
  localparam logic [7:0] GAIN_LOW = 8'd128;
  localparam logic [7:0] GAIN_HIGH = 8'd255;
  localparam logic signed [8:0] OFFSET_LOW = -9'sd256;
  localparam logic signed [8:0] OFFSET_HIGH = 9'sd255;
  localparam int WAIT_BITS = 13;
  localparam int QUARTER = GAIN_CYCLES / 4;
  localparam logic [WAIT_BITS-1:0] FLUSH = WAIT_BITS'(SAMPLE_DELAY + 1);

  // Synchronise the sampler
  // The sampler changes on ref_pfd, which in lock falls on a clk_div edge.
  logic [1:0] sample_sync;
  wire        early = sample_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sample_sync <= '0;
    else
      sample_sync <= {sample_sync[0], sample};
  end

  // Dither source and its history
  // history[0] drives the datapath. The sample that reaches early belongs to the divider edge whose dither bit is now in history[SAMPLE_DELAY].
  logic [14:0]           lfsr;
  logic [SAMPLE_DELAY:0] history;
  logic                  dithering;

  assign dither = history[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr <= 15'h5a3c;
      history <= '0;
    end else begin
      lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      history <= {history[SAMPLE_DELAY-1:0], dithering && lfsr[14]};
    end
  end

  // Use a sample only if its edge and the next were undithered
  // A late dithered edge can let the sampler's next result reach the synchroniser first, so both neighbours must be clean.
  wire sample_clean = !history[SAMPLE_DELAY] && !history[SAMPLE_DELAY-1];

  // Trim states
  typedef enum logic [2:0] {
    IDLE,
    OFFSET_WAIT,
    OFFSET_MEASURE,
    OFFSET_DECIDE,
    GAIN_RUN,
    FINISH
  } state_t;

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;
  logic [7:0]           block_count;
  logic [WAIT_BITS-1:0] early_count;
  logic [8:0]           offset_step;
  logic                 moved_up;
  logic                 have_direction;
  logic signed [WAIT_BITS:0] tally;
  logic [WAIT_BITS-1:0] gain_cycle;

  // Offset servo decision
  wire        offset_early = early_count > WAIT_BITS'(OFFSET_COUNT / 2);
  wire        offset_tie = early_count == WAIT_BITS'(OFFSET_COUNT / 2);
  wire        toggled = offset_tie || (have_direction && (offset_early != moved_up));
  wire signed [9:0] offset_raised = 10'(offset) + 10'($signed({1'b0, offset_step}));
  wire signed [9:0] offset_lowered = 10'(offset) - 10'($signed({1'b0, offset_step}));

  // Gain step for this quarter
  wire [1:0] quarter = 2'(gain_cycle / QUARTER);
  wire [7:0] gain_step = (8'(GAIN_STEP) >> quarter) == 0 ? 8'd1 : (8'(GAIN_STEP) >> quarter);
  wire signed [WAIT_BITS:0] tally_next = tally + (!sample_clean ? 0 : early ? 1 : -1);
  wire [8:0] gain_raised = {1'b0, gain} + {1'b0, gain_step};
  wire [8:0] gain_lowered = {1'b0, gain} - {1'b0, gain_step};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      gain <= GAIN_RESET;
      offset <= '0;
      dithering <= 1'b0;
      active <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      wait_count <= '0;
      block_count <= '0;
      early_count <= '0;
      offset_step <= '0;
      moved_up <= 1'b0;
      have_direction <= 1'b0;
      tally <= '0;
      gain_cycle <= '0;
    end else begin
      case (state)
        IDLE:
          if (run && !done) begin
            gain <= gain_start;
            offset <= '0;
            offset_step <= 9'(OFFSET_STEP);
            have_direction <= 1'b0;
            block_count <= '0;
            active <= 1'b1;
            fail <= 1'b0;
            wait_count <= WAIT_BITS'(OFFSET_SETTLE - 1);
            state <= OFFSET_WAIT;
          end else if (!run) begin
            done <= 1'b0;
          end

        // Let the loop settle on the new offset
        OFFSET_WAIT:
          if (wait_count == 0) begin
            early_count <= '0;
            wait_count <= WAIT_BITS'(OFFSET_COUNT - 1);
            state <= OFFSET_MEASURE;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Count early samples
        OFFSET_MEASURE: begin
          early_count <= early_count + WAIT_BITS'(early);
          if (wait_count == 0)
            state <= OFFSET_DECIDE;
          else
            wait_count <= wait_count - 1'b1;
        end

        // Step the offset towards the threshold
        // An early divider edge needs more sink charge, so the offset rises. Each reversal halves the step, and a reversal at the smallest step ends the servo.
        OFFSET_DECIDE: begin
          block_count <= block_count + 1'b1;
          wait_count <= WAIT_BITS'(OFFSET_SETTLE - 1);
          state <= OFFSET_WAIT;
          if (toggled && offset_step == 9'd1) begin
            gain_cycle <= '0;
            tally <= '0;
            dithering <= 1'b1;
            state <= GAIN_RUN;
          end else if (block_count == 8'(OFFSET_BLOCKS - 1)) begin
            fail <= 1'b1;
            wait_count <= FLUSH;
            state <= FINISH;
          end else begin
            if (toggled)
              offset_step <= offset_step >> 1;
            have_direction <= 1'b1;
            moved_up <= offset_early;
            if (offset_early) begin
              if (offset == OFFSET_HIGH) begin
                fail <= 1'b1;
                wait_count <= FLUSH;
                state <= FINISH;
              end else begin
                offset <= (offset_raised > 10'(OFFSET_HIGH)) ? OFFSET_HIGH : 9'(offset_raised);
              end
            end else begin
              if (offset == OFFSET_LOW) begin
                fail <= 1'b1;
                wait_count <= FLUSH;
                state <= FINISH;
              end else begin
                offset <= (offset_lowered < 10'(OFFSET_LOW)) ? OFFSET_LOW : 9'(offset_lowered);
              end
            end
          end
        end

        // Step the gain by sign-sign LMS
        // An early undithered edge means the dithered cycles are under-cancelled, so g rises.
        GAIN_RUN: begin
          gain_cycle <= gain_cycle + 1'b1;
          if (gain_cycle % WAIT_BITS'(GAIN_BLOCK) == WAIT_BITS'(GAIN_BLOCK - 1)) begin
            tally <= '0;
            if (tally_next > 0)
              gain <= (gain_raised > 9'(GAIN_HIGH)) ? GAIN_HIGH : gain_raised[7:0];
            else if (tally_next < 0)
              gain <= (gain_lowered < 9'(GAIN_LOW)) ? GAIN_LOW : gain_lowered[7:0];
          end else begin
            tally <= tally_next;
          end
          if (gain_cycle == WAIT_BITS'(GAIN_CYCLES - 1)) begin
            dithering <= 1'b0;
            wait_count <= FLUSH;
            state <= FINISH;
          end
        end

        // Hold g and report
        // Cancellation stays forced until the last dither bit has left the datapath.
        FINISH:
          if (wait_count == 0) begin
            if (!fail)
              fail <= (gain == GAIN_LOW) || (gain == GAIN_HIGH);
            offset <= '0;
            active <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
