// Oscillator band search
`timescale 1ns/1ps

module band_search #(
  parameter int WINDOW_LOG2   = 9,
  parameter int PRESET_CYCLES = 512,
  parameter int SETTLE_CYCLES = 16,
  parameter int HOLD_RANGE    = 26
) (
  input  wire        clk,
  input  wire        rst_n,

  input  wire        start,
  input  wire [4:0]  n_int,
  input  wire [19:0] frac,
  input  wire        clk_div,

  output logic [3:0] band,
  output logic       busy,
  output logic       done,
  output logic       fail,

  output wire        preset,
  output wire        clear,
  output wire        window_off
);

  localparam int COUNT_BITS = WINDOW_LOG2 + 6;
  localparam int WAIT_BITS = 16;

  // Count divider edges
  // The count runs in Gray code on clk_div, so clk_ref always samples a value that the counter held.
  logic [COUNT_BITS-1:0] div_binary;
  logic [COUNT_BITS-1:0] div_gray;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      div_binary <= '0;
      div_gray <= '0;
    end else begin
      div_binary <= div_binary + 1'b1;
      div_gray <= (div_binary + 1'b1) ^ ((div_binary + 1'b1) >> 1);
    end
  end

  // Synchronise the count to clk_ref
  logic [COUNT_BITS-1:0] gray_sync [2];
  logic [COUNT_BITS-1:0] div_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_sync[0] <= '0;
      gray_sync[1] <= '0;
    end else begin
      gray_sync[0] <= div_gray;
      gray_sync[1] <= gray_sync[0];
    end
  end

  always_comb
    for (int i = 0; i < COUNT_BITS; i++)
      div_count[i] = ^(gray_sync[1] >> i);

  // Scale the target
  // Over 2^WINDOW_LOG2 reference cycles the target holds that many times N.f oscillator cycles, and the count times N gives the same measure for the band under test.
  localparam int MEASURE_BITS = COUNT_BITS + 5;

  wire [MEASURE_BITS-1:0] target = MEASURE_BITS'({n_int, frac} >> (20 - WINDOW_LOG2));

  // The divider runs at n_int throughout the search, because the datapath is held in reset and presents n_int.
  logic [COUNT_BITS-1:0]   count_start;
  wire  [COUNT_BITS-1:0]   window_count = div_count - count_start;
  wire  [MEASURE_BITS-1:0] measured = window_count * n_int;

  // Search states
  typedef enum logic [2:0] {
    IDLE,
    PRESET_WAIT,
    SETTLE,
    COUNT,
    DECIDE,
    MULTIPLY,
    CHOOSE
  } state_t;

  state_t state;
  logic [WAIT_BITS-1:0]    wait_count;
  logic [1:0]              bit_index;
  logic                    last_trial;
  logic                    have_below;
  logic                    have_above;
  logic [MEASURE_BITS-1:0] measured_below;
  logic [MEASURE_BITS-1:0] measured_above;
  logic [MEASURE_BITS-1:0] measured_last;

  // Pick the nearer band
  // The two counts are compared on a ratio scale, because the ring's gain is close to proportional to frequency and so the band with the nearer ratio leaves vctrl nearer the middle of the window.
  // Both products are formed by shift and add, one bit a cycle, because the comparison is made once a search.
  localparam int PRODUCT_BITS = 2 * MEASURE_BITS;

  logic [PRODUCT_BITS-1:0] target_squared;
  logic [PRODUCT_BITS-1:0] neighbour_product;
  logic [PRODUCT_BITS-1:0] target_shifted;
  logic [PRODUCT_BITS-1:0] below_shifted;
  logic [MEASURE_BITS-1:0] target_bits;
  logic [MEASURE_BITS-1:0] above_bits;

  wire take_above = have_above && (target_squared > neighbour_product);

  // Judge the kept band
  // Only the end bands can miss the target, because adjacent bands overlap. HOLD_RANGE is the half-span of an end band in 1/256 of the target.
  wire [MEASURE_BITS+8:0] kept_scaled = (take_above ? measured_above : measured_below) << 8;
  wire [MEASURE_BITS+8:0] limit_low = target * (9'd256 - 9'(HOLD_RANGE));
  wire [MEASURE_BITS+8:0] limit_high = target * (9'd256 + 9'(HOLD_RANGE));
  wire [3:0]              band_kept = take_above ? band + 1'b1 : band;
  wire                    too_slow = (band_kept == 4'd15) && (kept_scaled < limit_low);
  wire                    too_fast = (band_kept == 4'd0) && (kept_scaled > limit_high);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      band <= 4'd8;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      wait_count <= '0;
      bit_index <= '0;
      last_trial <= 1'b0;
      have_below <= 1'b0;
      have_above <= 1'b0;
      measured_below <= '0;
      measured_above <= '0;
      measured_last <= '0;
      count_start <= '0;
      target_squared <= '0;
      neighbour_product <= '0;
      target_shifted <= '0;
      below_shifted <= '0;
      target_bits <= '0;
      above_bits <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            band <= 4'b1000;
            bit_index <= 2'd3;
            last_trial <= 1'b0;
            have_below <= 1'b0;
            have_above <= 1'b0;
            busy <= 1'b1;
            fail <= 1'b0;
            wait_count <= WAIT_BITS'(PRESET_CYCLES - 1);
            state <= PRESET_WAIT;
          end

        // Wait for vctrl to reach vmid
        PRESET_WAIT:
          if (wait_count == 0) begin
            wait_count <= WAIT_BITS'(SETTLE_CYCLES - 1);
            state <= SETTLE;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Let the new band settle, then open the window
        SETTLE:
          if (wait_count == 0) begin
            count_start <= div_count;
            wait_count <= WAIT_BITS'((1 << WINDOW_LOG2) - 1);
            state <= COUNT;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        COUNT:
          if (wait_count == 0) begin
            measured_last <= measured;
            state <= DECIDE;
          end else begin
            wait_count <= wait_count - 1'b1;
          end

        // Keep or drop the trial bit
        // The last kept trial is the band below the target and the last dropped trial is the band above it, so both counts are at hand at the end.
        DECIDE: begin
          wait_count <= WAIT_BITS'(SETTLE_CYCLES - 1);
          if (last_trial) begin
            measured_below <= measured_last;
            have_below <= 1'b1;
            wait_count <= WAIT_BITS'(MEASURE_BITS);
            state <= MULTIPLY;
          end else begin
            if (measured_last <= target) begin
              measured_below <= measured_last;
              have_below <= 1'b1;
            end else begin
              measured_above <= measured_last;
              have_above <= 1'b1;
              band[bit_index] <= 1'b0;
            end

            if (bit_index != 0) begin
              band[bit_index - 1'b1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
              state <= SETTLE;
            end else if (measured_last > target && !have_below) begin
              // Measure band 0, which no trial has kept
              last_trial <= 1'b1;
              state <= SETTLE;
            end else begin
              wait_count <= WAIT_BITS'(MEASURE_BITS);
              state <= MULTIPLY;
            end
          end
        end

        MULTIPLY: begin
          if (wait_count == WAIT_BITS'(MEASURE_BITS)) begin
            target_squared <= '0;
            neighbour_product <= '0;
            target_shifted <= PRODUCT_BITS'(target);
            below_shifted <= PRODUCT_BITS'(measured_below);
            target_bits <= target;
            above_bits <= measured_above;
          end else begin
            if (target_bits[0])
              target_squared <= target_squared + target_shifted;
            if (above_bits[0])
              neighbour_product <= neighbour_product + below_shifted;
            target_shifted <= target_shifted << 1;
            below_shifted <= below_shifted << 1;
            target_bits <= target_bits >> 1;
            above_bits <= above_bits >> 1;
          end

          if (wait_count == 0)
            state <= CHOOSE;
          else
            wait_count <= wait_count - 1'b1;
        end

        CHOOSE: begin
          band <= band_kept;
          fail <= too_slow || too_fast;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end
  end

  // Hold the loop idle while searching
  assign preset = busy;
  assign clear = busy;
  assign window_off = busy;

endmodule
