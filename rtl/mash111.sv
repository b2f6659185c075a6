// MASH 1-1-1 modulator
`timescale 1ns/1ps

module mash111 (
  input  wire               clk,
  input  wire               rst_n,
  input  wire        [19:0] frac,
  output wire  signed [3:0] y,
  output wire        [19:0] residue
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
      sum2 <= next2[19:0];
      sum3 <= next3[19:0];
      carry1 <= {carry1[1:0], next1[20]};
      carry2 <= {carry2[1:0], next2[20]};
      carry3 <= {carry3[1:0], next3[20]};
    end
  end

  // Cancel stage noise
  // y[n] = c1[n-2] + (c2[n-1] - c2[n-2]) + (c3[n] - 2 c3[n-1] + c3[n-2]), which equals f[n-2] minus the third difference of the last error
  assign y = $signed({3'b000, carry1[2]})
      + $signed({3'b000, carry2[1]}) - $signed({3'b000, carry2[2]})
      + $signed({3'b000, carry3[0]}) - $signed({2'b00, carry3[1], 1'b0})
      + $signed({3'b000, carry3[2]});

  // Expose the last residue
  // With f[n-2] the word taken by carry1[2], y - f = -(1 - z^-1)^3 of sum3 exactly, also while the word changes.
  assign residue = sum3;

endmodule
