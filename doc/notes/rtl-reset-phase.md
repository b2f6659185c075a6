# Divider phase after reset

## Problem

The first version of the testbench placed each divider edge at the reference edge plus the phase it had accumulated since reset. The code checks then failed at every word except 10.001, and at 15.99 the edges drifted by nearly 6 VCO periods.

## Cause

For seven divider cycles after the reset is released, the divider counts ratios that carry no fraction. The first are n_int, presented until the ratio pipeline has filled, and the rest are the modulator's first outputs, which stay 0 while its own pipeline fills. The phase error `dphi` counts only modulator samples, so the divider ends up exactly 7 f VCO periods behind `dphi`. An attempt to fold the 7 f into `dphi` made things worse, because `dphi` then left its range of (−2, 2) and the code clipped.

## Fix

`dphi` stays the modulator's own phase error, which is bounded by 2 VCO periods at every word. The constant 7 f is a fixed phase step at release that a locked loop absorbs. The testbench applies it at release so that its ideal divider sits where a locked loop would hold it. You will see the same step in a closed-loop run each time the modulator leaves reset.
