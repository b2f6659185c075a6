// Cancellation datapath
`timescale 1ns/1ps

module cancel (
  input  wire                clk,
  input  wire                rst_n,
  input  wire signed  [22:0] phase,
  input  wire         [4:0]  n_int,
  input  wire         [19:0] frac,
  input  wire         [3:0]  pump_code,
  input  wire         [7:0]  gain,
  input  wire  signed [8:0]  offset,
  output wire  signed [4:0]  code_int,
  output wire         [9:0]  code_frac
);

  // Register the phase error
  // Q3.20 in VCO periods, the sum of y - f up to the last cycle's y as the modulator forms it from its present state. No sum is kept here, so a wrong value stored by a late path is replaced at the next edge.
  logic signed [22:0] dphi;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dphi <= '0;
    else
      dphi <= phase;
  end

  // Channel factor by serial division
  // c = (pump_code + 1) / N.f in Q1.12, one quotient bit a cycle, restarted whenever the word changes.
  // The divisor drops the six low fraction bits, which moves c by less than 2^-17.
  logic [28:0] word_used;
  logic        busy;
  logic [3:0]  step;
  logic [20:0] remainder;
  logic [18:0] divisor;
  logic [11:0] quotient;
  logic [12:0] channel;

  wire  [28:0] word_now = {pump_code, n_int, frac};
  wire  [18:0] dividend_now = {pump_code + 5'd1, 14'd0};
  wire  [18:0] divisor_now = {n_int, frac[19:6]};
  wire  [21:0] difference = {1'b0, remainder} - {3'b000, divisor};
  wire         fits = !difference[21];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_used <= '0;
      busy <= 1'b0;
      step <= '0;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      channel <= '0;
    end else if (!busy) begin
      if (word_now != word_used) begin
        word_used <= word_now;

        // Clamp a factor of 2 or more
        // The restoring loop assumes a first remainder below twice the divisor.
        if ({1'b0, dividend_now} >= {divisor_now, 1'b0}) begin
          channel <= '1;
        end else begin
          busy <= 1'b1;
          step <= 4'd12;
          remainder <= {2'b00, dividend_now};
          divisor <= divisor_now;
          quotient <= '0;
        end
      end
    end else begin
      // Restoring step
      remainder <= fits ? {difference[19:0], 1'b0} : {remainder[19:0], 1'b0};
      quotient <= {quotient[10:0], fits};

      // Load the result
      if (step == 0) begin
        busy <= 1'b0;
        channel <= {quotient, fits};
      end else begin
        step <= step - 4'd1;
      end
    end
  end

  // Combined gain c x g
  // Q1.12, refreshed every cycle so a new trim word takes effect at once.
  logic [12:0] scale;
  wire  [20:0] scale_full = channel * gain;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      scale <= '0;
    else
      scale <= scale_full[20:8];
  end

  // Scale by 8 c g
  // dphi is cut to 12 fraction bits and the code keeps 10, so 8 x scale x dphi lands at bit 10 after a shift of 11.
  wire signed [27:0] product_full = $signed({1'b0, scale}) * $signed(dphi[22:8]);
  logic signed [16:0] product;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      product <= '0;
    else
      product <= product_full[27:11];
  end

  // Add the trim offset
  // The offset counts 1/64 of a code and goes in ahead of the clip, so no offset can push the code out of range.
  wire signed [17:0] shifted = product + $signed({offset, 4'd0});

  // Clip to -15 .. +14
  // The fraction is kept, so the top value is just below +15. Clipping follows the product register to keep the multiplier alone in its cycle.
  wire signed [15:0] clipped = (shifted < -18'sd15360) ? -16'sd15360
                             : (shifted > 18'sd15359) ? 16'sd15359
                             : shifted[15:0];

  assign code_int = clipped[14:10];
  assign code_frac = clipped[9:0];

endmodule
