# Lock lost in fractional mode at a short window

## Failure

In the logic bench, the trim case with a 3.75 ns window at N.f = 10.001 lost lock once in its 1500 fractional cycles after the trim (`signoff sim` of the logic bench, twin on the tt table, with the lock detector as it was before the judge input). The loop itself stayed locked: the frequency error over the run was 0.1 ppm and the residual charge stayed below 50 fC. The same word with the 5 ns window, and 15.999 with the 3.75 ns window, kept lock.

## Cause

The lock detector judged every divider edge against the delay line's window, so a cycle counted as outside when the edge was more than half the window from ref_pfd (1.875 ns at 3.75 ns). In fractional mode the divider edge carries the modulator's phase error of up to ±2 VCO periods, which is ±4 ns at 500 MHz. Near an integer word the pattern can hold the edge near ±2 ns for several cycles. Around the loss the twin showed errors of −1.91, +2.09, +0.09, −1.92, +2.09, −1.91, +2.09, −1.92 ns, and the fourth edge outside in a row dropped lock, as the detector is built to do for a frequency error.

The trim has the same hazard with its dither of one VCO period, which is 2 ns at N = 10. A 3.07 ns window at N = 12 lost lock during the trim (four dithered edges in a row 1.57 ns late against a half window of 1.54 ns).

## Fix

The lock detector no longer counts the modulator's own phase as an error. The datapath flags every comparison whose expected phase error lies within 3/4 of a VCO period, and the detector holds only those to the window, while every comparison must still bring exactly one divider edge (see the note Lock detection in fractional mode). A first remedy in the trim, which stopped runs of dithered cycles at three, was taken out once the detector had the flag.

## Result

In `signoff sim signoff/pll.toml logic --corner tt` with the present RTL (Icarus around the loop twin), the trim case at 10.001 with the 3.75 ns window keeps lock over its 1500 fractional cycles (code −13 to 14, largest residual 50.2 fC, 0.2 ppm), and so do the other three trim cases. The calibration with a 3.07 ns window keeps lock from its first lock to 500 cycles after ready.
