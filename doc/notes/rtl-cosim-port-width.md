# Logic co-simulation with Icarus: port width

## Problem

Under ngspice's d_cosim with `simulation="ivlng"`, the logic top `pll_logic` with its 48-bit `din` and `dout` ports never finished a transient. A 200 ns run was still at its first time step after 5 minutes. A one-line test module showed the same hang at 33 bits and ran normally at 32 bits.

## Cause

The Icarus shim of ngspice 45 keeps one 32-bit value word (`aval`, `bval`) for each port. A wider port is read and written past that word, so its upper bits are garbage and the simulation can stall. The shim also takes the bits of each port most significant first, so the first node in a port's connection list is its highest bit.

## Fix

Compile `pll_logic` under a shell module whose ports are at most 32 bits wide, and connect the nodes most significant bit first. The logic itself is unchanged, so the same compiled design runs in Icarus alone and in ngspice.

```systemverilog
`timescale 1ns/1ps

module pll_logic_ivl (
  input  wire [31:0] din_low,
  input  wire [15:0] din_high,
  output wire [31:0] dout_low,
  output wire [15:0] dout_high
);

  pll_logic core (.din({din_high, din_low}), .dout({dout_high, dout_low}));

endmodule
```

The instance then lists `din31 .. din0 din47 .. din32` as inputs and `dout31 .. dout0 dout47 .. dout32` as outputs. Note that d_cosim adds 1 ns to every output unless its model sets `delay`, so set it to a few picoseconds as for the bridges.

## Check

With the shell, a 2.2 µs run at N.f = 10.25 and g = 177 took about 15 s. Its 110 ratio words and 110 enable words (sampled 1 ns after each falling reference edge) were identical to those of the same stimulus in Icarus alone.
