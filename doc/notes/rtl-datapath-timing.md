# Datapath timing at 13.5 ns

## Problem

The first netlist mapped by yosys and abc onto sky130_fd_sc_hd missed the 13.5 ns clk_div period at ss_100C_1v60 by 2.6 ns in OpenSTA. Two paths were too long. One ran through the multiplier and then the clip comparison, whose select drove 25 loads. The other was the serial divider, which compared and subtracted 27 bits and muxed the result in one cycle.

## Fix

The product of c x g and dphi is now registered before the clip, so clipping and splitting share the next cycle with the auxiliary modulator, which is short. The pipeline depth did not change, because the clip used to sit before a register of its own. The divider now works on 19 bits: the divisor drops the six low fraction bits, which moves c by less than 2^-17, and a single subtraction gives both the compare and the new remainder. dphi enters the multiplier with 12 fraction bits and c x g with 12, which leaves 10 fraction bits for the auxiliary modulator.

## Result

In the same mapping (no buffering, ideal clocks, 20 fF on each output), the worst clk_div setup slack is +0.66 ns at ss_100C_1v60 and +7.4 ns at tt_025C_1v80. The released reset still fans out unbuffered from one flip-flop to about 400 flip-flops and shows −3.4 ns of recovery slack at ss_100C_1v60. The place-and-route flow buffers that net, so the flow's own report is the one to use for sign-off.
