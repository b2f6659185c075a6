// Datapath top for Icarus co-simulation
`timescale 1ns/1ps

// The ngspice Icarus shim carries at most 32 bits a port, so the 48-bit vectors are split.
module pll_logic_ivl (
  input  wire [31:0] din_low,
  input  wire [15:0] din_high,
  output wire [31:0] dout_low,
  output wire [15:0] dout_high
);

  pll_datapath core (.din({din_high, din_low}), .dout({dout_high, dout_low}));

endmodule
