# Lock detection in fractional mode

## Failure

Joined to the datapath, the lock detector never reported lock at N.f = 10.001 with a 3.75 ns window (the short end of the delay line), and it did not report lock within 200 cycles at N.f = 11.25 with the nominal 5 ns window. In the logic top's testbench, 1595 of 2000 cycles at 10.001 passed without lock, although the cycle loop model was locked and its code stayed within −14 to +14. The trim's dither at N = 10 with the short window puts up to nine edges in a row outside the window, which drops lock. The logic bench met the same failure in its twin of the loop (see the note Lock lost in fractional mode at a short window). A first remedy stopped runs of dithered cycles at three, and it is no longer needed.

## Cause

The detector held every comparison to the window, so it took a divider edge more than half a window from ref_pfd as a phase error. In fractional mode the modulator moves the locked edge by up to two VCO periods, and the trim's dither moves it by one. At N = 10 a VCO period is 2 ns, against a half window of 1.9 ns at 3.75 ns and 2.5 ns at 5 ns, so many locked edges fell outside. Each one restarted the count of 64 clean cycles, and four in a row dropped lock.

## Fix

The datapath knows the phase error of every edge. It flags each comparison whose phase error, after the wake remainder, lies within 3/4 of a VCO period, and the flag travels with the unit enables to the falling reference edge. The lock detector (`judge` input) holds only flagged comparisons to the window, and counts an unflagged one as clean if exactly one divider edge came in its cycle. A cycle slip still drops lock at once in every cycle. Note that at a constant word whose phase error sits beyond 3/4 of a period (an integer word after a fraction whose first-stage sum is above 0.75) no comparison is held to the window, and lock then rests on the edge count alone.

## Result

In the Icarus run of `tests/test_control.py` with the present RTL, the logic top's testbench keeps lock over 2000 cycles at 10.001 with the 3.75 ns window and at 12.5 with 5 ns, and the lock detector testbench passes a run in which every third edge lies 3.5 ns from ref_pfd, flagged, and fails to lock on the same edges unflagged. The trim testbench keeps lock through every trim, with up to nine dithered edges in a row outside the short window.
