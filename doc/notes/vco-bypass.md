# Oscillator bench: device bypass

## Failure

With `.option bypass=1` added to the oscillator bench to save time, bands 14 and 15 gave no oscillation at ff_cold, while the same deck without bypass measured band 15 at 978 MHz to 1.45 GHz.

## Cause

Device bypass skips the evaluation of a transistor whose terminal voltages moved less than the tolerances since the last iteration. The ring is released from a held state, and at ff_cold the fastest bands start from a small imbalance that bypass held back.

## Fix

The oscillator bench and every loop deck that contains the ring use KLU without bypass. Only the settling run of the loop bench, whose oscillator is behavioural, keeps bypass.
