# Closed loop: a net shared by name

## Failure

In a settling run the detector's clear input fell 5 ns after the start instead of after the first ref_pfd edge. The detector then held dn through 120 ns of divider edges with no reference, and the control voltage fell to 0.1 V before the loop started.

## Cause

The behavioural divider of the settling run named its internal reset net `clear`, which the deck also used for the detector's clear input. The divider drove it low when its own reset was released.

## Fix

Every net of the behavioural divider carries the prefix `bd_`, so no net of the bench can meet it.
