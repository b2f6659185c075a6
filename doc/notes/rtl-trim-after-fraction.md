# Trim after a closed move to integer mode

## Failure

With the cold start reordered to lock at N.f first, the trim cases of the logic bench give the band (MODE[2]), so the loop first moved from N.f to N × 50 MHz as a word change with the loop closed. On the twin's design values (`vvp` of `tb/logic_tb.sv` with `+only=trim`, Icarus around the twin, model), the trims at 15.999 and at 13.7 ended with the fail flag and g still at its start value of 177, against 235.4 and 141.2 wanted, after their offset servo had made all its 48 decisions in about 1400 cycles. The trims at 10.001 and 12.3 passed. The same cases had passed when the loop closed in integer mode straight from the preset.

## Cause

On an integer word the modulator's first stage holds its sum and stops carrying (see `rtl/mash111.sv`), so its phase output stays at minus that sum, a constant between 0 and one ring period. After a run at N.f the sum is whatever the fraction left, up to 0.999 of a period at 15.999. The DAC then cancels a constant phase, and the loop locks with the divider edge that far from ref_pfd, which is right for the cancellation but puts the edge up to 1.25 ns from the sampler's threshold. The offset servo reaches only ±4 codes, about half a period, so it could not bring the lock point back to the threshold. A loop that closes from the preset starts with the datapath in reset, where the sum is 0.

## Fix

With the band held and a word with a fraction, the sequencer now opens the loop after the first lock at N.f, presets the filter for RESTORE_CYCLES with the divider held and the datapath in reset, and closes it in integer mode, as the search for N × 50 MHz does when the band is not held. At an integer word the first stage's sum stays 0, so the loop stays closed and its lock is kept.

## Result

`signoff sim signoff/pll.toml logic --corner tt` with the present RTL (pulsed run on the schematic, cases in Icarus around the twin, model) gives g = 245, 245, 183 and 146 against 248.8, 246.2, 185.8 and 148.3 from the pulsed fit, with no loss of lock from the lock in integer mode to the end of the trim, and the three calibrations that cannot succeed at 12.0 keep lock from their first lock to 500 cycles after ready.
