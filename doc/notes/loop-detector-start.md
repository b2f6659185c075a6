# Closed loop: detector state at start

## Failure

The first settling run held the pump off with its enable until just after the first reference edge, so that the divider edges that came before it could not pump. The control voltage still fell from 0.80 V to 0.25 V within 300 ns of the start, the loop slipped cycles, and it took about 2.4 µs to lock. A later run in which the detector was left set by divider edges for 115 ns with the pump on pulled the control voltage to 0.1 V.

## Cause

Nothing in the design could put the detector into a known state. Any edge of one input alone leaves up or dn set until an edge of the other arrives, and in band search or standby the divider is held in reset while the reference runs. Switching the pump's enable instead starts its replica and dump amplifiers from the off state. That start-up transient is the likely source of the first run's drop, and it was not traced further, because the fix below removes it.

## Fix

The detector has a clear input (`pfd` port `clear`, high holds up and dn low) that enters its reset gate. The pump stays biased from power-up, and the bench releases the detector 12 ns after a ref_pfd edge, when both of its inputs are low, so the first comparison is a real one. Standby and band search will assert the same input, and the window gate of the DAC that goes with it is listed in `signoff/pending`.
