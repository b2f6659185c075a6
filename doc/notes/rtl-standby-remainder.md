# Standby remainder across wakes

## Failure

In the first version of the standby sequencer, the wake split the phase error that remained after the remainder still being restored (dphi − dphi_offset) rather than dphi itself, so that the first ratio would continue the divider's phase from before standby. When standby was entered again before the remainder had returned to zero, each wake added up to half a VCO period to the offset. In the standby testbench, which enters standby every 20 to 100 cycles, the offset grew to 2.8 VCO periods within 38 standby cycles, and the last remainder was not restored within 4200 cycles.

## Cause

The ring restarts from the ref_pfd edge at every wake, so the divider keeps no phase from before standby. Only the phase that the first ratio gives it after the release counts, and the old offset describes nothing that still exists. Carrying it let it grow without bound.

## Fix

The wake splits dphi alone: the first ratio carries round(dphi) and the offset is set to dphi − round(dphi), which lies in [−0.5, 0.5) whatever the offset was before. The standby testbench checks the remainder bit for bit at every wake, including three wakes that interrupt a restore, and all its checks pass in the Icarus run of `tests/test_control.py` with the present RTL.
