# Lock reported while the loop slews to N.f

## Failure

With the band given (MODE[2]) and the trim running, the cold start ends with the fraction reaching the datapath as a word change from N to N.f. STATUS then shows ready and lock (STATUS[3] and [0]) while the oscillator is still far from N.f. In the trim cases of the logic bench, the frequency error over the five cycles after the first STATUS read with both bits set was −48,135 ppm at 15.999, −35,885 ppm at 13.7, −14,266 ppm at 12.3 and +219 ppm at 10.001, and a second read still showed both bits (twin on the tt table, a probe run of the trim cases). At 15.999 the loop then slews 50 MHz, its phase error grows to 6.5 ns and lock drops for a while before it returns.

## Cause

STATUS[3] follows the sequencer's run state, which it enters as soon as the trim is done, and the lock detector stays enabled across the word change, so it keeps its last verdict until four edges in a row have left the window.

## Fix

Not made here. The sequencer should clear the lock detector (drop its enable for a cycle) when it moves the word from N to N.f, or set STATUS[3] only once lock has been found again at N.f. Until then you should read lock as valid only from 300 cycles after STATUS[3] rises. The logic bench waits that long, and for lock again, before it judges a case.
