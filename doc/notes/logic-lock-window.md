# Lock lost in fractional mode at a short window

## Failure

In the logic bench, the trim case with a 3.75 ns window at N.f = 10.001 loses lock once in its 1500 fractional cycles after the trim (`signoff sim` of the logic bench, twin on the tt table). The loop itself stays locked: the frequency error over the run is 0.1 ppm and the residual charge stays below 50 fC. The same word with the 5 ns window, and 15.999 with the 3.75 ns window, keep lock.

## Cause

The lock detector judges the divider edge against the delay line's window, so a cycle counts as outside when the edge is more than half the window from ref_pfd (1.875 ns at 3.75 ns). In fractional mode the divider edge carries the modulator's phase error of up to ±2 VCO periods, which is ±4 ns at 500 MHz. Near an integer word the pattern can hold the edge near ±2 ns for several cycles. Around the loss the twin shows errors of −1.91, +2.09, +0.09, −1.92, +2.09, −1.91, +2.09, −1.92 ns, and the fourth edge outside in a row drops lock, as the detector is built to do for a frequency error.

The trim has the same hazard with its dither of one VCO period, which is 2 ns at N = 10, and `rtl/trim.sv` now stops runs of dithered cycles at three. Before that change a 3.07 ns window at N = 12 lost lock during the trim (four dithered edges in a row 1.57 ns late against a half window of 1.54 ns).

## Fix

Not made here. The lock detector must not count the modulator's own phase as an error. Either it judges the edge against the phase that the datapath expects (Δφ × Tvco, which the datapath already forms), or it widens its criterion in fractional mode to half the window plus two VCO periods and keeps the narrow window for integer mode and the trim. The logic bench keeps the case as a failing check until the detector is changed.
