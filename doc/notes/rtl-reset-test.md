# Reset test of the logic

The reset bench (`benches/reset.py`, testbench `tb/reset_tb.sv`) runs the whole logic in Icarus: the register block, the word crossing and `pll_logic`, joined as they will be on the chip (word, pump code, cancellation enable, trim value and band from the register block, the word through `word_sync`). Every top-level input is driven from time 0 and both clocks run from power-up, so registers start at x. The testbench asserts rst_n for eight reference cycles, releases it between edges, runs 100 reference cycles, writes N.f = 12.5 and runs 300 more. Every output bit (147 in all, `dout` included) is sampled 0.5 ns after each edge of either clock from the assertion of reset to the end, and each bit that is ever x or z counts once. The bench prints the count as `unknown_outputs`, and the row logic_reset requires 0.

A count of 0 is trusted only if the logic ran. The testbench checks that the word reached clk_div, that the pump code on `dout` became 11, that the ratio reached 11 and 14 and that the enables changed at least 100 times. When these checks fail with no unknown output, or when the simulation or its log cannot be read, the bench exits with an error.

## Result

`signoff sim signoff/pll.toml reset` gives `unknown_outputs = 0` (0 of 147 bits over 1667 samples) with the present RTL. It takes under 2 s of CPU.

On a scratch copy with the rotation pointer's reset value removed from `rtl/dwa.sv`, the same command gave `unknown_outputs = 32` and the row missed. The 32 bits are the enables, which stay known during reset (their own registers are reset) and turn x at the first divider edge after release.

## Failure met

The first version of the bench exited with an error on that scratch copy instead of printing the count. The activity checks read the outputs too, so unknown enables failed them and the bench took the run for one that had not worked. The bench now prints any count above zero as it is, and the activity checks decide only whether a zero can be trusted.
