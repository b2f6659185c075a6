# Divider: modulus extension across powers of two

## What failed

The first cut of the divider was the chain of four 2/3 cells with modulus extension, which covers 4 to 31 by forcing the modulus input of the last active cell high. A cycle-level model of that chain, with the ratio register loaded on the output edge, gave wrong cycle lengths whenever two neighbouring ratios sit on different sides of 8 or 16, so the sequence 7, 12, 7, 8, 19, 13 was miscounted at every change of range.

## Cause

In such a chain the program bits are read by a wave of modulus pulses that runs from the last active cell down to the first. With L + 1 active cells the wave takes 2^L - 1 input periods, so the output edge sits at a distance from the start of the wave that depends on how many cells are active. When the number of active cells changes, the cycle in between is lengthened or shortened by the difference. The error cannot be trimmed out by forcing the idle cells, because the lower cells would then have to count one cycle differently depending on the ratio of the next one. A 7 followed by a 19 needs the 19-cycle wave to start in the same input period as the 7-cycle ends, which the first two cells cannot do.

## Fix

The divider now uses one 2/3 TSPC cell as a prescaler and a 4-bit down counter that loads the upper four bits of the word at a single edge, see the divider design note. Every cycle then depends only on its own word, and the ratio-sequence testbench (sequence 7, 12, 7, 8, 19, 13, crossing 8 and 16 in both directions) checks it at 500 and 800 MHz.
