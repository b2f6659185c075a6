# Wake remainder missing from the first three codes

## Failure

The standby cases of the logic bench enter standby with a kept phase remainder near +0.5 and −0.5 VCO periods (N.f = 12.002) and with a kept phase of 1.55 (N.f = 15.99, remainder −0.45). After the wake the first three comparisons should leave only the charge of the ring's start-up delay (0.3 ns in the twin, 36.5 fC at N = 12 and 45.5 fC at N = 15). They leave the following (`signoff sim` of the logic bench).

| Kept phase | Remainder | Residual of the first three comparisons (fC) | Mean | Expected |
|---|---|---|---|---|
| 0.4861 | +0.486 | −92.1, −33.6, −48.6 | −58.1 | 36.5 |
| −0.4839 | −0.484 | 127.0, 102.9, 147.2 | 125.7 | 36.5 |
| 1.5509 | −0.449 | 149.1, 125.7, 97.8 | 124.2 | 45.5 |

The difference from the expected charge is the remainder times Tvco times Icp (−97 fC, +97 fC and +84 fC), so for three comparisons the DAC cancels the kept phase as if no remainder had been split off. From the fourth comparison on the residual is back within the usual quantization. The loop relocks and is within 10 ppm 1.5 µs after the wake. With a remainder near zero (0.016) the same check passes (32.3 fC against 36.5 fC).

## Cause

The first ratio after the wake carries round(Δφ), so the divider restarts with the remainder r as a real phase offset. The sequencer loads r into `dphi_offset` at the wake, and the datapath subtracts it from the phase error where it enters the cancellation pipeline. The codes that were in flight in that pipeline when the ring stopped were formed without r, and clk_div does not run in standby, so they reach the DAC after the wake unchanged.

## Fix

Not made here. The remainder must also reach the codes in flight, for example by subtracting r × 8 c g at the code register for the cycles after the release until the first code formed with r arrives. The logic bench keeps the three cases as failing checks until the datapath is changed.
