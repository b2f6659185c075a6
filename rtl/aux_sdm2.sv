// Auxiliary second-order modulator
`timescale 1ns/1ps

module aux_sdm2 (
  input  wire                clk,
  input  wire                rst_n,
  input  wire         [9:0]  fraction,
  output wire  signed [2:0]  correction
);

  // Error feedback loop
  // The error is kept in [-1/2, 1/2), so u + 2 e1 - e2 stays in [-1.5, 2.5) and rounds to -1 .. +2.
  logic signed [10:0] error1, error2;

  wire signed [12:0] sum = $signed({3'b000, fraction}) + $signed({error1[10], error1, 1'b0})
                         - $signed({{2{error2[10]}}, error2});
  wire signed [12:0] error_now;

  assign correction = 3'((sum + 13'sd512) >>> 10);
  assign error_now = sum - $signed({correction, 10'd0});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error1 <= '0;
      error2 <= '0;
    end else begin
      error1 <= error_now[10:0];
      error2 <= error1;
    end
  end

endmodule
