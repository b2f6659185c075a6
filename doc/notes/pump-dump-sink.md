# Dump buffer needs a standing sink

## Symptom

While dn alone was on for a long time at pump code 15, dump rose from 0.9 V to 1.5 V, and the replica of the DAC source, which servoes to dump, followed it.

## Cause

The dump buffer drives dump with a PMOS device, so it can only source current. The idle DAC units draw about 116 µA from dump, and the idle up and down currents cancel there. When dn is steered to out, the up current (up to 175 µA at code 15) still flows into dump and exceeds what the idle units draw, so nothing removes the excess.

## Fix

A 90 µA NMOS sink from the pump's bias stands on dump, so the buffer's PMOS keeps conducting in every state. During a long dn-only interval at code 15 inside the window, dump can still drift up. This only occurs during acquisition, where the exact dump level does not matter.
