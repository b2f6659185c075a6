# Settling run placing its own reference

## Failure

The settling run of the loop bench was changed to place its reference from its own edges instead of a separate 200 ns probe run. The run paused its transient after two reference cycles, read the reference path's delay, followed the divider edges from the latched and presented ratios until it knew the first edge after 140 ns, and moved the reference, the release and the word step with `alter`. It checked that every divider edge landed within 5 ps of where it expected it.

At tt (`signoff sim signoff/pll.toml loop --corner tt`, schematic) the first comparison came at the same divider edge as with the probe, 504.6 ps late, and the run saved the probe's 57 s of CPU. In the CI run of that change (`signoff run signoff/pll.toml` from `.ci/run` on a clean clone) the same run at ff_cold stopped with `settling_align_error: divider edge at 1.15723E-07, expected at 1.15697E-07`, 26 ps from the prediction, so the loop bench gave no figure at ff_cold.

## Cause

Not found. The prediction takes the oscillator's period from the divide-by-16 output while the detector is clear and assumes that the control voltage holds; at ff_cold the divider edge came 26 ps later than that period gave. The run was not repeated at ff_cold to find which assumption fails there.

## Fix

The settling probe is back, as it ran in every CI run before, and the settling run takes its reference from it. The bias enable's own tie cell, which came with the same change, stays. The saving was about 4 % of the settling run's CPU, so the probe costs little against the run's time.
