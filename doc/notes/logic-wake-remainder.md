# Wake remainder missing from the first three codes

## Failure

The standby cases of the logic bench entered standby with a kept phase remainder near +0.5 and −0.5 VCO periods (N.f = 12.002) and with a kept phase of 1.55 (N.f = 15.99, remainder −0.45). After the wake the first three comparisons should have left only the charge of the ring's start-up delay (0.3 ns in the twin, 36.5 fC at N = 12 and 45.5 fC at N = 15). They left the following (`signoff sim` of the logic bench, with the detector released at the first divider edge after the wake).

| Kept phase | Remainder | Residual of the first three comparisons (fC) | Mean | Expected |
|---|---|---|---|---|
| 0.4861 | +0.486 | −92.1, −33.6, −48.6 | −58.1 | 36.5 |
| −0.4839 | −0.484 | 127.0, 102.9, 147.2 | 125.7 | 36.5 |
| 1.5509 | −0.449 | 149.1, 125.7, 97.8 | 124.2 | 45.5 |

The difference from the expected charge was the remainder times Tvco times Icp (−97 fC, +97 fC and +84 fC), so for three comparisons the DAC cancelled the kept phase as if no remainder had been split off. From the fourth comparison on the residual was back within the usual quantization. The loop relocked and was within 10 ppm 1.5 µs after the wake. With a remainder near zero (0.016) the same check passed (32.3 fC against 36.5 fC).

## Cause

The first ratio after the wake carries round(Δφ), so the divider restarts with the remainder r as a real phase offset. The sequencer loads r into `dphi_offset` at the wake, and the datapath subtracts it from the phase error where it enters the cancellation pipeline. The codes that were in flight in that pipeline when the ring stopped (those of the first three divider edges after the wake) were formed without r, and clk_div does not run in standby, so they reached the DAC after the wake unchanged.

## Fix

The codes in flight cannot be corrected while clk_div is stopped, so those three edges are no longer compared. The standby sequencer releases the detector and the DAC window on the falling ref_pfd edge before the fourth divider edge after the release (SKIP_CYCLES = 3 in `rtl/standby.sv`), 70 ns after the ring starts. For those three cycles the loop is open and the ring holds the frequency that C1 holds. The first comparison is then the fourth edge, whose code is the first one formed with r.

## Result

In `signoff sim signoff/pll.toml logic --corner tt` with the present RTL (Icarus around the loop twin) the three standby cases pass. The residual is that of the first three compared edges, and the expected charge includes the 0.3 ns start-up delay of the twin's ring.

| Kept phase | Remainder | Residual of the first three comparisons (fC) | Mean | Expected |
|---|---|---|---|---|
| 0.4861 | +0.486 | 33.5, 49.2, −8.2 | 24.8 | 36.5 |
| −0.4839 | −0.484 | 34.6, 15.4, 30.9 | 27.0 | 36.5 |
| −1.7199 | +0.280 | 53.3, 46.4, 13.7 | 37.8 | 45.2 |

Lock returned 63 cycles after each wake, and the frequency was within 13.1 ppm from 1.5 µs to 2.5 µs. The kept phase of −1.7199 is the largest |Δφ| of the 256 edges ahead of the entry (see the note Standby entry at the largest phase error).
