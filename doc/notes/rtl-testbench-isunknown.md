# Icarus: unknown test of a concatenation

## Failure

The first band search testbench counted 46 cycles in which its outputs were unknown, although every output printed as 0 or 1 at those instants.

## Cause

In Icarus Verilog 13.0, `$isunknown` of a concatenation returned 1 for known operands. The same call on a single vector gave the right answer. A two-line module shows it: `$isunknown({a, b, c})` with a = 4'b1000, b = 1 and c = 0 returns 1.

## Fix

The testbenches of the band search, lock detector and standby sequencer test for unknown bits with the reduction XOR compared against x (`(^{a, b}) === 1'bx`) or bit by bit, never with `$isunknown` of a concatenation. The existing testbenches call `$isunknown` on single vectors only, which gives the right answer.
