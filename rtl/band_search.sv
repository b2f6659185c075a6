// Oscillator band search
`timescale 1ns/1ps

module band_search #(
  parameter int WINDOW_CYCLES = 32,
  parameter int SETTLE_CYCLES = 4,
  parameter int PRESET_CYCLES = 192,
  parameter int HOLD_RANGE    = 20,
  parameter int RATIO_LEAST   = 7
) (
  input  wire        clk,
  input  wire        rst_n,

  input  wire        start,
  input  wire [4:0]  n_int,
  input  wire [19:0] frac,
  input  wire        preset_held,
  input  wire        release_divider,
  input  wire        clk_div,

  output logic [3:0]  band,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [17:0] kept_measure,

  output logic        hold_divider,
  output logic        own_divider,
  output logic [4:0]  divider_ratio,

  output wire         preset,
  output wire         clear,
  output wire         window_off
);

  localparam int COUNT_BITS = 10;
  localparam int MEASURE_BITS = 18;
  localparam int PRODUCT_BITS = 2 * MEASURE_BITS;
  localparam int WAIT_BITS = 9;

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

  // Count how long the filter has been preset
  logic [WAIT_BITS-1:0] preset_age;
  wire                  preset_settled = preset_age >= WAIT_BITS'(PRESET_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      preset_age <= '0;
    else if (!(preset_held || busy))
      preset_age <= '0;
    else if (!preset_settled)
      preset_age <= preset_age + 1'b1;
  end

  // Word of the search
  // It is taken at start, so a word written later cannot mix into the trials.
  logic [4:0]  word_n;
  logic [19:0] word_frac;

  // Target on the measure's scale
  // The divider restarts on a clk_ref edge and counts for WINDOW_CYCLES, so its count is the window's oscillator cycles over the ratio plus between 0 and 1. Twice the count less one, times the ratio, is twice the oscillator cycles, in 1/16.
  wire [31:0]             target_wide = {word_n, word_frac} * 9'(2 * WINDOW_CYCLES);
  wire [MEASURE_BITS-1:0] target = MEASURE_BITS'(target_wide >> 16);

  // Measure of the trial
  // A divider that gave no edge measures 0.
  logic [COUNT_BITS-1:0]   count_start;
  wire  [COUNT_BITS-1:0]   window_count = div_count - count_start;
  wire  [COUNT_BITS:0]     count_centred = {window_count, 1'b0} - (COUNT_BITS+1)'(window_count != '0);
  wire  [15:0]             cycles_twice = 16'(count_centred) * 16'(divider_ratio);
  wire  [MEASURE_BITS-1:0] measured = (cycles_twice >= 16'd16384) ? '1 : {cycles_twice[13:0], 4'd0};

  // Ratio for the search
  // Half of N doubles the count over N. The least ratio is 7, the least that the loop itself presents, so clk_div is
  // never faster than 7 ring periods.
  wire [4:0] half_ratio = 5'(word_n >> 1);
  wire [4:0] ratio_for_word = (half_ratio < 5'(RATIO_LEAST)) ? 5'(RATIO_LEAST) : half_ratio;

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
  logic [PRODUCT_BITS-1:0] target_squared;
  logic [PRODUCT_BITS-1:0] neighbour_product;
  logic [PRODUCT_BITS-1:0] target_shifted;
  logic [PRODUCT_BITS-1:0] below_shifted;
  logic [MEASURE_BITS-1:0] target_bits;
  logic [MEASURE_BITS-1:0] above_bits;

  wire take_above = have_above && (target_squared > neighbour_product);

  // Judge the kept band
  // With the ring's gain near 0.22 x f per volt, a band holds the target inside the control window of 0.5 to 1.3 V when its count at vmid lies within HOLD_RANGE/256 of the target.
  wire [MEASURE_BITS-1:0] kept = take_above ? measured_above : measured_below;
  wire [MEASURE_BITS+8:0] kept_scaled = {kept, 8'd0};
  wire [MEASURE_BITS+8:0] limit_low = target * (9'd256 - 9'(HOLD_RANGE));
  wire [MEASURE_BITS+8:0] limit_high = target * (9'd256 + 9'(HOLD_RANGE));
  wire [3:0]              band_kept = take_above ? band + 1'b1 : band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      band <= 4'd8;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      kept_measure <= '0;
      hold_divider <= 1'b0;
      own_divider <= 1'b0;
      divider_ratio <= 5'(RATIO_LEAST);
      word_n <= 5'd10;
      word_frac <= '0;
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

      // Take the divider over only once it is held, so its ratio never changes under a running count
      if (hold_divider && busy) begin
        own_divider <= 1'b1;
        divider_ratio <= ratio_for_word;
      end

      if (start) begin
        // Start, or start again with a new word
        word_n <= n_int;
        word_frac <= frac;
        band <= 4'b1000;
        bit_index <= 2'd3;
        last_trial <= 1'b0;
        have_below <= 1'b0;
        have_above <= 1'b0;
        busy <= 1'b1;
        fail <= 1'b0;
        hold_divider <= 1'b1;
        wait_count <= WAIT_BITS'(SETTLE_CYCLES - 1);
        state <= PRESET_WAIT;
      end else begin
        case (state)
          IDLE:
            if (release_divider)
              hold_divider <= 1'b0;

          // Wait until the filter has been preset long enough
          PRESET_WAIT:
            if (preset_settled)
              state <= SETTLE;

          // Let the new band settle with the divider held, then release it on this edge
          SETTLE:
            if (wait_count == 0) begin
              count_start <= div_count;
              hold_divider <= 1'b0;
              wait_count <= WAIT_BITS'(WINDOW_CYCLES + 1);
              state <= COUNT;
            end else begin
              wait_count <= wait_count - 1'b1;
            end

          // The count read two edges after the window's end is the one that clk_ref took at its end
          COUNT:
            if (wait_count == 0) begin
              measured_last <= measured;
              hold_divider <= 1'b1;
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

          // Keep the band and hand the divider back, still held, to the caller
          CHOOSE: begin
            band <= band_kept;
            kept_measure <= kept;
            fail <= (kept_scaled < limit_low) || (kept_scaled > limit_high);
            busy <= 1'b0;
            own_divider <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end

          default:
            state <= IDLE;
        endcase
      end
    end
  end

  // Hold the loop idle while searching
  assign preset = busy;
  assign clear = busy;
  assign window_off = busy;

endmodule
