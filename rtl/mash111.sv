// MASH 1-1-1 modulator
`timescale 1ns/1ps

module mash111 (
  input  wire               clk,
  input  wire               rst_n,
  input  wire        [4:0]  n_int,
  input  wire        [19:0] frac,
  output wire  signed [3:0] y,
  output wire        [4:0]  ratio,
  output wire               ratio_valid,
  output wire signed [22:0] phase
);

  logic [19:0] sum1, sum2, sum3;
  logic [2:0]  carry1;
  logic [2:0]  carry2;
  logic [2:0]  carry3;

  // Accumulate, one stage a cycle
  // Each stage adds the previous stage's registered sum, so no carry chain spans two adders.
  logic [20:0] next1, next2, next3;
  assign next1 = {1'b0, sum1} + {1'b0, frac};
  assign next2 = {1'b0, sum2} + {1'b0, sum1};
  assign next3 = {1'b0, sum3} + {1'b0, sum2};

  // Idle the shaping stages on an integer word
  // With no fraction the first stage holds its sum and stops carrying, but the later stages would keep dithering on that sum. They are cleared instead, so y flushes to 0 within two cycles and stays there.
  wire integer_word = (frac == '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum1 <= '0;
      sum2 <= '0;
      sum3 <= '0;
      carry1 <= '0;
      carry2 <= '0;
      carry3 <= '0;
    end else begin
      sum1 <= next1[19:0];
      carry1 <= {carry1[1:0], next1[20]};
      if (integer_word) begin
        sum2 <= '0;
        sum3 <= '0;
        carry2 <= {carry2[1:0], 1'b0};
        carry3 <= {carry3[1:0], 1'b0};
      end else begin
        sum2 <= next2[19:0];
        sum3 <= next3[19:0];
        carry2 <= {carry2[1:0], next2[20]};
        carry3 <= {carry3[1:0], next3[20]};
      end
    end
  end

  // Cancel stage noise
  // y[n] = c1[n-2] + (c2[n-1] - c2[n-2]) + (c3[n] - 2 c3[n-1] + c3[n-2]), so y carries f[n-2], the word taken by carry1[2].
  assign y = $signed({3'b000, carry1[2]})
      + $signed({3'b000, carry2[1]}) - $signed({3'b000, carry2[2]})
      + $signed({3'b000, carry3[0]}) - $signed({2'b00, carry3[1], 1'b0})
      + $signed({3'b000, carry3[2]});

  // Delay the integer part with its fraction
  // The integer part sampled with f[n-2] joins y[n], so a word change moves both parts of the ratio in the same cycle.
  logic [4:0] n_delay [3];
  logic [2:0] valid_delay;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_delay[0] <= '0;
      n_delay[1] <= '0;
      n_delay[2] <= '0;
      valid_delay <= '0;
    end else begin
      n_delay[0] <= n_int;
      n_delay[1] <= n_delay[0];
      n_delay[2] <= n_delay[1];
      valid_delay <= {valid_delay[1:0], 1'b1};
    end
  end

  assign ratio = n_delay[2] + 5'($signed(y));
  assign ratio_valid = valid_delay[2];

  // Form the phase of the ratios
  // Summing y - f[n-2] telescopes to c2[n-1] + c3[n] - c3[n-1] - s1[n-2], in VCO periods (Q3.20). This holds for any carries of the later stages, also while they are idled or restarted, and lies within (-2, 2].
  logic [19:0] sum1_delay1, sum1_delay2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum1_delay1 <= '0;
      sum1_delay2 <= '0;
    end else begin
      sum1_delay1 <= sum1;
      sum1_delay2 <= sum1_delay1;
    end
  end

  wire signed [2:0] phase_whole = $signed({2'b00, carry2[1]}) + $signed({2'b00, carry3[0]})
                                - $signed({2'b00, carry3[1]});

  assign phase = $signed({phase_whole, 20'd0}) - $signed({3'b000, sum1_delay2});

endmodule
