# Cancellation range with a raised pump table

## Failure

A pump table with code 15 at N = 10 and 11 (codes 15, 15, 14, 12, 13, 14 and 15) brings the word step at ss_hot and N = 10 to 75.2 ppm 1 µs after the step, but it pushes the cancellation out of its range. At N.f = 10.02 the DAC code before clipping falls outside −15 to +15 in 0.49 % of cycles at the reset trim gain (g = 0.69) and in 2.0 % at g = 0.78, and at 11.02 in 0.055 % and 0.71 %. These are model figures from the settling_table run on the model_peaking runs at tt, ss_hot and ff_cold (see *Pump table for word steps at the ratio ends*), with dphi from `fnpll.linear.mash_phase_error` over 20000 cycles.

## Cause

The logic scales dphi by 8 c g, with c = (code + 1) / N.f, so that the DAC charge follows the pump current, and clips the product to −15 to +15. dphi lies within (−2, 2] (see *Logic datapath*), so no cycle is clipped only while 16 c g ≤ 15. The delay line's window needs g from 0.60 to 0.78 over the corners and crossings (see *Reference delay line*), which sets c ≤ 15 / (16 × 0.78) = 1.20. The reset table keeps c close to 1. Code 15 at N = 10 gives c = 1.60, and clipping begins at |dphi| = 1.70 VCO periods at g = 0.69 and 1.51 at g = 0.78. A clipped cycle leaves up to half a VCO period of the pump's charge uncancelled (about 160 fC at N = 10 with 160 µA), against a residual of a few fC rms in the jitter budget. The trim's offset code is added ahead of the clip and takes a little more of the range.

## Fix

settling_table allows only codes with (code + 1) / N ≤ 1.20, that is at most code 11 at N = 10, 12 at N = 11 and 13 at N = 12, and the chosen table clips no cycle at either gain. More current at N = 10 needs a wider code range. Code 15 at N = 10 and g = 0.78 would need codes to ±20, about 40 units in place of 32, or a unit current that follows the pump code with c taken back to N / N.f in the logic. Neither is built.
