// Frequency word crossing to clk_div
`timescale 1ns/1ps

module word_sync #(
  parameter int               WIDTH = 29,
  parameter logic [WIDTH-1:0] RESET_WORD = WIDTH'({4'd9, 5'd10, 20'd0})
) (
  input  wire              clk_ref,
  input  wire              rst_ref_n,
  input  wire  [WIDTH-1:0] word_ref,
  output wire              busy,
  output wire              idle,

  input  wire              clk_div,
  input  wire              rst_div_n,
  output logic [WIDTH-1:0] word_div
);

  // Launch on clk_ref
  // The held word is loaded in the same edge as the request toggles and stays still until the acknowledge returns, so clk_div takes it whole after its two synchroniser flops.
  logic [WIDTH-1:0] word_held;
  logic             request;
  logic [1:0]       acknowledge_sync;
  logic             acknowledge;

  assign busy = request != acknowledge_sync[1];
  assign idle = !busy && word_ref == word_held;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      word_held <= RESET_WORD;
      request <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (!busy && word_ref != word_held) begin
        word_held <= word_ref;
        request <= !request;
      end
    end
  end

  // Take the word on clk_div
  logic [1:0] request_sync;

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      request_sync <= '0;
      acknowledge <= 1'b0;
      word_div <= RESET_WORD;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        word_div <= word_held;
        acknowledge <= request_sync[1];
      end
    end
  end

endmodule
