# Reset test of the logic

The reset bench (`benches/reset.py`, testbench `tb/reset_tb.sv`) runs the logic top `pll_logic` in Icarus around the cycle loop model `tb/cycle_loop.sv`, which gives the reference, the divider output, the detector outputs, the window and the sampler. Every top-level input is driven from time 0 and the reference runs from power-up, so the registers start at x. The testbench runs five reference cycles, asserts rst_n for eight, releases it between edges, and after 20 more cycles writes N.f = 12.5 and clears the standby request, as software would. It then runs the whole cold start until ready (the model's ring follows N during the trim and N.f after it), 300 cycles, a standby of 40 cycles, a wake and 300 cycles, and reads STATUS.

Every bit of `dout` (96 in all) is sampled 0.5 ns after each edge of either clock from the assertion of reset to the end, and each bit that is ever x or z counts once. The bench prints the count as `unknown_outputs`, and the row logic_reset requires 0.

A count of 0 is trusted only if the logic ran. The testbench checks that STATUS shows ready and lock at the end, that the pump code on `dout` is 11, that the ratio reached 11 and 14, that the enables changed at least 100 times and that the loop controls (`dout[52:45]`) changed at least 10 times. When these checks fail with no unknown output, or when the simulation or its log cannot be read, the bench exits with an error.

## Result

`signoff sim signoff/pll.toml reset --corner tt` gives `unknown_outputs = 0` (0 of 96 bits over 41308 samples) with the present RTL. The cold start takes 10674 reference cycles, STATUS reads 0x00B1_0609 at the end, the enables change 592 times and the loop controls 18 times. The run takes about 9 s of CPU.

On a scratch copy with the rotation pointer's reset value removed from `rtl/dwa.sv`, the same command gives `unknown_outputs = 32` (32 of 96 bits over 38198 samples) and the row misses. The 32 bits are the enables, which stay known during reset (their own registers are reset) and turn x at the first divider edge after the datapath's release.

## Failure met

The first version of the bench exited with an error on that scratch copy instead of printing the count. The activity checks read the outputs too, so unknown enables failed them and the bench took the run for one that had not worked. The bench now prints any count above zero as it is, and the activity checks decide only whether a zero can be trusted.
