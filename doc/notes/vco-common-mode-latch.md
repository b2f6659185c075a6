# Common-mode latch with a bank on half the stages

## Failure

To halve the number of bank switches, and the testbench's run time with them, the band capacitors were placed only on stages 2 and 4, each at twice the size, while stages 1 and 3 kept their own capacitance. At tt, bands 0 to 9 ran, but bands 10 to 15 gave no oscillation. In band 15, a1 and b1 both sat at 35 mV and a2 and b2 both at about 1.09 V, with vtop at 1.23 V.

## Cause

With a and b equal at every stage, the loop through all eight inverters has an even number of inversions, so the ring can hold a static common-mode state. The quarter-strength keepers make that state unstable only while the stages are alike. With light bank loading the unloaded stages switched much faster than the loaded ones after en rose, and the ring fell into the latch before the keepers could pull a and b apart.

## Fix

Every ring node carries its own bank again, with equal loading on all eight nodes. If you change the bank or the keepers, check band 15 at every corner, where the loading is lightest.
