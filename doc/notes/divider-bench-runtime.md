# Divider testbench: run time

The first version of the ratio-sequence testbench took about 325 s of CPU at tt, well over the 2 minutes a corner that CI allows for it. Two things cost the time.

The edge-counting loop in the `.control` block ran in the plot of the transient, which holds every node of the netlist, and each vector lookup inside the loop searched that plot. The testbench now copies the four waveforms it needs (clkp, out, rstb and the integrated supply current) into the `const` plot, deletes the transient plot and counts there. The current is taken from `integ()` at the first and last counted edge instead of being summed inside the loop.

Most of the remaining time is device evaluation, because most of the roughly 450 transistors are idle at any one step. The testbench sets `.option klu bypass=1 trtol=10` and limits the step to a 25th of the input period. It counts edges and reads no frequency, so the usual 50 steps a period for frequency work are not needed. A corner now takes 88 s (ss_hot) to 114 s (ff_cold) of CPU when run through `signoff sim` on a shared machine, which leaves little margin at ff_cold.
