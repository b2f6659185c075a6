# Lock reported while the loop slews to N.f

## Failure

With the band given (MODE[2]) and the trim running, the cold start ends with the fraction reaching the datapath as a word change from N to N.f. STATUS showed ready and lock (STATUS[3] and [0]) while the oscillator was still far from N.f. In the trim cases of the logic bench, the frequency error over the five cycles after the first STATUS read with both bits set was −48,135 ppm at 15.999, −35,885 ppm at 13.7, −14,266 ppm at 12.3 and +219 ppm at 10.001, and a second read still showed both bits (twin on the tt table, a probe run of the trim cases with the sequencer as it was then). At 15.999 the loop then slewed 50 MHz, its phase error grew to 6.5 ns and lock dropped for a while before it returned.

## Cause

STATUS[3] followed the sequencer's run state, which it entered as soon as the trim was done, and the lock detector stayed enabled across the word change, so it kept its last verdict until four judged edges in a row had left the window.

## Fix

When the trim ends with the band given and the word has a fraction, the sequencer drops the lock detector's enable for one cycle and waits for lock at N.f before it sets STATUS[3]. The cold start ends after 2048 cycles without lock, which STATUS[0] then shows. At an integer word nothing moves after the trim, so the detector is left as it is (see the note Lock dropped after a trim at an integer word). STATUS[0] therefore drops once between the end of the trim and ready when the band is given and the word has a fraction, and you should read it as lock at N.f only once STATUS[3] is set.

## Result

In `signoff sim signoff/pll.toml logic --corner tt` with the present RTL (Icarus around the loop twin), ready and lock are read 96 to 128 cycles after the end of the trim (STATUS read every 32 cycles), and the frequency error over the next 50 cycles is −2.7 ppm at 10.001, 19.2 ppm at 15.999, 25.9 ppm at 12.3 and 1.4 ppm at 13.7. The trim cases check it against 100 ppm. A scratch copy that sets ready at the end of the trim without a new lock reads 1381 ppm at 12.3.
