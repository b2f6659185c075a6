# Lock dropped after a trim at an integer word

## Failure

With the joined top, the logic bench counted one loss of lock in each of the four trim cases and in each of the three calibrations that cannot succeed (`signoff sim` of the logic bench, 8 failures with the standby case of the note Standby entry at the largest phase error). A probe of the sequencer's state in the same Icarus run put every loss in the first reference cycle after the trim's done flag reached clk_ref, when the sequencer entered the lock at N.f. Lock came back 66 cycles later at 12.0, and 66 to 103 cycles later in the trim cases. Nothing dropped lock during any trim.

In the three calibrations that cannot succeed the word is 12.0, so the word at the datapath did not change after the trim and the loop did not move (5.4, −6.5 and 3.9 ppm over 50 cycles taken 500 cycles after ready). The Operating modes guide says that a trim that fails leaves the loop closed and locked, and STATUS[0] still dropped for 66 cycles.

## Cause

Two faults met at the same edge.

- The sequencer cleared the lock detector on every move from the trim to the lock at N.f, so that a lock kept while the loop slews from N × 50 MHz is not taken for lock at N.f (see the note Lock reported while the loop slews to N.f). At an integer word there is no slew, and the clear only threw away a valid lock.
- The trim cases watched lock from the first lock to the first STATUS read with ready and lock. Before the change above that read came straight after the trim. Now ready waits for lock at N.f, so the watch went on past the end of the trim into the restart that the Operating modes guide describes for a word with a fraction.

## Fix

The sequencer clears the lock detector after the trim only when the word has a fraction (`rtl/pll_logic.sv`, state TRIM_RUN at the time, TRIM_END now). At an integer word it goes to the lock at N.f with lock still asserted and sets ready on the next cycle.

The trim cases watch lock from the first lock until the sequencer's trim flag drops, then wait for ready and lock, check the frequency over the next 50 cycles and watch lock from ready to the end of the case. The calibrations that cannot succeed keep one unbroken watch from the first lock to 500 cycles after ready.

## Result

`signoff sim signoff/pll.toml logic --corner tt` gives 0 failures in these seven cases with the present RTL (Icarus around the loop twin). The checks still catch what they were written for. On scratch copies run with `+only=trim` and `+only=fails` in the same testbench:

| Copy | Result |
|---|---|
| RTL before the fix | each of the three calibrations that cannot succeed reports one loss of lock |
| lock detector cleared once at the start of the trim | each of the four trim cases reports one loss between the first lock and the end of the trim |
| ready set at the end of the trim without a new lock at N.f | the trim at 12.3 reads 1381 ppm over the 50 cycles after ready |
