# Model step run: transient stalls next to a logic event

## Failure

In development runs at tt, the model's frequency-step run (`model/loop_model.sp` with the ring's drift on the oscillator's control input, 5 ps step limit, `reltol=1e-5`) stopped at 295.1 ns with "timestep too small; trouble with node vss#branch", the transient taking ever smaller steps at a logic event. The same deck with the drift as a table of points stopped at the same place, with a 1 fF capacitor on the oscillator's input at 277.6 ns, and with the drift as two exponential sources at 292.6 ns. Without the drift, or with the detector's delay at 10 ps in place of the fitted 270 ps, it ran through.

## Cause

Not traced. The stall comes at the comparisons where the modulator's first fractional ratios reach the divider and the DAC's enables start to move, next to the logic's events, as the model's reference delay once stalled its event scheduler (see the note on the model's reference delay stall). It depends on the exact waveform: 4 ps and 10 ps step limits both ran the same deck through (176675 and 110445 points).

## Fix

`fnpll.stepmodel.run_model` repeats a run that fails with "timestep too small" with the next step limit of 5, 4 and 10 ps and logs that it did; any other failure, or a stall at all three, stops the bench. The drift is given as a smooth law (two exponentials) rather than a table, so that it adds no breakpoints.
