// Logic top for Icarus co-simulation
`timescale 1ns/1ps

// The ngspice Icarus shim carries at most 32 bits a port, so the vectors are split.
module pll_logic_shell (
  input  wire [31:0] din_low,
  input  wire [15:0] din_high,
  output wire [31:0] dout_low,
  output wire [31:0] dout_middle,
  output wire [31:0] dout_high
);

  pll_logic core (.din({din_high, din_low}), .dout({dout_high, dout_middle, dout_low}));

endmodule
