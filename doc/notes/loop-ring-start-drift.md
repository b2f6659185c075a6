# Loop bench: the transistor ring drifts after its start

## Failure

The first comparison of the ngspice model with the transistors on the phase step at tt (0.5 ns late at N = 16, 20 comparisons) differed by 22.7 % of the step: the transistors' phase error turned back to +100 ps at its largest, the model's to +183 ps. The model's frequency per cycle ran about 10 % past the transistors' in the first cycles and came back later.

## Cause

The transistor ring does not hold its frequency at a fixed control voltage over the first microsecond after it starts from its operating point. Taking the loop's own control voltage out of the transistors' frequency (gain 174.8 MHz/V from the oscillator bench) left a free-running frequency that rose by about 1340 ppm over the 380 ns of the run. The ring alone, from the same start (enabled at 1 ns, band 10, 0.822 V, tt, schematic, 25 ps steps), runs at 799.19 MHz at 18 ns, 799.94 at 118 ns, 800.24 at 218 ns and 800.64 at 568 ns, about 1820 ppm from the first comparison's time to 578 ns. With `reltol=1e-4` and a 10 ps step limit the ring runs about 0.8 MHz faster throughout and drifts alike (799.93 MHz at 20 ns to 801.01 at 270 ns), so the drift is not the integration's. The ring's supply, tail and floor nodes, the bias outputs and the band capacitors' floating bottom plates hold within a few millivolts from 20 ns on; the mean levels of the stages' outputs move by 5 to 9 mV with alternating signs along the ring, so the ring's waveform itself settles slowly. Where it settles was not traced further. A running chip sits at the end of this drift; a run that starts the ring at its operating point carries it.

## Fix

The loop bench runs the ring alone from the loop's start through the oscillator bench's circuit (run `ring_start`, 600 ns, about 95 s of CPU at tt and 137 s at ff_cold), fits its free-running frequency over each 40 ns, and gives the model's oscillator the same drift from the first comparison on: two rising exponentials fitted to the drift (the bench stops if they miss its points by more than 50 ppm rms; over 20 ns windows the edges' own timing scattered the points by up to 100 ppm at ff_cold, where the drift is +950 ppm by 578 ns), added to the model's control voltage over the oscillator's gain (`Bdrift` in place of `Vdrift` in `model/loop_model.sp`). The model starts at the transistors' free-running frequency at the first comparison: the probe's frequency over 8 to 27 ns moved by the ring's own change from that window to the first comparison. With the drift the phase step differs by 4.4 % at tt (20 ns windows, the model's comparisons from 165 ns) and 6.5 % at ff_cold (40 ns windows, from 400 ns), development runs of the loop bench's model side on the transistor records of `signoff sim signoff/pll.toml loop`, schematic.

A table of the drift's points in place of the fitted law stalled the model's transient next to the logic (see the note on the model's step stall).
