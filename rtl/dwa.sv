// Rotated thermometer for the DAC units
`timescale 1ns/1ps

module dwa (
  input  wire               clk,
  input  wire               rst_n,
  input  wire signed [5:0]  code,
  output logic       [31:0] enable,
  output logic       [4:0]  pointer
);

  wire [5:0]  units;
  wire [31:0] thermometer;
  wire [63:0] doubled;
  wire [31:0] rotated;

  // Thermometer of 16 + code
  assign units = 6'(code + 6'sd16);
  assign thermometer = units[5] ? '1 : ((32'd1 << units[4:0]) - 32'd1);

  // Barrel shift by the pointer
  assign doubled = {thermometer, thermometer} << pointer;
  assign rotated = doubled[63:32];

  // Register and advance
  // Thirty-two units leave the pointer where it was (modulo 32).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 32'h0000_ffff;
      pointer <= '0;
    end else begin
      enable <= rotated;
      pointer <= pointer + units[4:0];
    end
  end

endmodule
