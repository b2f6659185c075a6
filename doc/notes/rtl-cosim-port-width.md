# Logic co-simulation with Icarus: port width

## Problem

Under ngspice's d_cosim with `simulation="ivlng"`, the datapath top with its 48-bit `din` and `dout` ports never finished a transient. A 200 ns run was still at its first time step after 5 minutes. A one-line test module showed the same hang at 33 bits and ran normally at 32 bits.

## Cause

The Icarus shim of ngspice 45 keeps one 32-bit value word (`aval`, `bval`) for each port. A wider port is read and written past that word, so its upper bits are garbage and the simulation can stall. The shim also takes the bits of each port most significant first, so the first node in a port's connection list is its highest bit.

## Fix

Compile each top under a shell module whose ports are at most 32 bits wide, and connect the nodes most significant bit first. The logic itself is unchanged, so the same compiled design runs in Icarus alone and in ngspice. `make rtl` builds both.

| Shell | Top inside | Ports | Used by |
|---|---|---|---|
| `pll_logic_ivl` (`rtl/pll_logic_ivl.sv`) | `pll_datapath`, 48 bits in and out | din_low [31:0], din_high [15:0], dout_low [31:0], dout_high [15:0] | the loop bench's co-simulation of the datapath |
| `pll_logic_shell` (`rtl/pll_logic_shell.sv`) | `pll_logic`, 48 bits in and 96 out | din_low [31:0], din_high [15:0], dout_low [31:0], dout_middle [31:0], dout_high [31:0] | co-simulation of the whole logic |

The datapath's shell is the following.

```systemverilog
`timescale 1ns/1ps

module pll_logic_ivl (
  input  wire [31:0] din_low,
  input  wire [15:0] din_high,
  output wire [31:0] dout_low,
  output wire [15:0] dout_high
);

  pll_datapath core (.din({din_high, din_low}), .dout({dout_high, dout_low}));

endmodule
```

The instance then lists `din31 .. din0 din47 .. din32` as inputs and `dout31 .. dout0 dout47 .. dout32` as outputs. Under `pll_logic_shell` the outputs are `dout31 .. dout0 dout63 .. dout32 dout95 .. dout64`. Note that d_cosim adds 1 ns to every output unless its model sets `delay`, so set it to a few picoseconds as for the bridges.

## Check

With the shell, a 2.2 µs run of the datapath at N.f = 10.25 and g = 177 took about 15 s. Its 110 ratio words and 110 enable words (sampled 1 ns after each falling reference edge) were identical to those of the same stimulus in Icarus alone. That run was made when the datapath was itself the top. `pll_datapath` now wraps `rtl/datapath.sv` with the trim and wake inputs tied to 0, and the datapath testbench (`tests/test_rtl.py`) runs against `pll_datapath`. No bench runs the whole logic under `pll_logic_shell` in ngspice yet.
