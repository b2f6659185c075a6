# Loop bench: the frequency step on transistors is too long for CI

## Failure

The frequency step on transistors (word 16.0 to 15.96, 25 comparisons, `transistor_step`) took 2916 s of CPU at tt and about as long at ff_cold (development runs of that run alone on the schematic, two processes on the machine). The phase step's run of 21.5 reference cycles at the integer word took 946 s at tt and 1062 s at ff_cold there, and 873 to 1169 s in the CI run of the commit that added it, whose whole `.ci/run` took 50 minutes. The CI run before that, on a busier machine, took about twice the CPU for the same transistor work and 78 minutes in all. Added to CI, the frequency step would put about 150 minutes of CPU more on the 8 cores and make the loop bench's longest chain about 55 minutes: about 70 minutes of CI on the quiet machine and well over 75 on the busy one.

## Cause

Its first eight cycles run at the integer word (the ratio's pipeline takes seven cycles to present the new word) at about 44 s each, as the phase step's do. The 18.5 fractional cycles after them cost about 140 s each: the pump and DAC then pulse for up to 1.3 ns every cycle with the out node swinging, where in lock at an integer word they pulse only for the reset. The response that the row compares needs about 15 fractional cycles (the frequency's extreme comes about 13 cycles after the new ratio).

## What is done

The loop bench runs the frequency step only when `LOOP_FREQUENCY_STEP=1` is set, which `make frequency-step` does for the three corners side by side, each corner's log and run folder in `runs/frequency_step/`. CI runs the phase step, its model run and every other part of the bench; row model_frequency_step gets no figure there and stays in `signoff/pending` with its figures: 8.1 % at tt and 12.0 % at ff_cold (development runs) and 14.5 % at ss_hot (the bench under `LOOP_FREQUENCY_STEP=1`, 2896 s of CPU for the step run). Shortening the comparison to fit CI (the first four or five fractional cycles) would compare the start of the response only, so it was not done.

Not tried: a cheaper stimulus (a word with a short modulator pattern such as 15.5, or a step at the low end of the range where the ring runs 11 cycles a reference period, about a third cheaper).
