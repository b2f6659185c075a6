# Slow settling of the tail mirror

## Failure

In the first version of the gentle control stage, XPtd (60/0.5) fed XPtail (840/0.5) at a ratio of 14. In a transient of band 9 at tt the ring took about 12 ns after en, and 8 ns after each step of vctrl, to come within 0.5 % of its final frequency. The testbench, which waited 8 ns and 4 ns, read the ends of band 9 up to 0.6 % off and its span 6 % too small.

## Cause

The ptail node is loaded mostly by the gate of XPtail (about 3.6 pF) and driven by the transconductance of the diode XPtd, which carried only 1/15 of the ring current. Its time constant was about 3.3 ns. The long, wide tail that lowers flicker noise and supply pushing makes the gate larger than in the first ring.

## Fix

The ratio is now 7 (XPtd 120/0.5), so XPtd carries twice the current at the same current density and the time constant is about half. In band 10 at tt the ring is within 0.3 % of its final frequency 9 ns after en and 6 ns after a step of vctrl, and the testbench waits that long. Note that the loop also sees this pole, at roughly 100 MHz, well above its 2.5 MHz bandwidth.
