# Loop bench: a word step written while the logic's pipelines fill

## Failure

Development runs at tt of the loop bench's frequency-step run on the schematic and of the ngspice model's run beside it (the bench's functions on the transistor probe of `signoff sim signoff/pll.toml loop --corner tt`). The first frequency step on transistors (word 16.0 to 15.96 half a period after the first comparison, about 1.5 reference cycles after the logic's reset) showed the divider counting 15 for seven cycles and then the modulator's sequence. The phase error grew to −6.2 ns and the oscillator fell by 53000 ppm before the loop caught it. The model, whose step came after its logic had run eight cycles, counted 16 for seven cycles and then the same sequence, and barely moved. After the logic's pipelines were filled in the transistor run (below), the model still left the first four fractional comparisons uncancelled (the DAC held code 0 through cycle 11, the filter's out jumping −21 and +24 mV) while the transistors cancelled from the first (out moving −2.1 and +0.6 mV).

## Cause

Two start-up behaviours of the logic, both in the product:

- The presented ratio is the integer part until the ratio pipeline has filled (8 divider cycles after reset: two for the reset synchroniser, three for the modulator's valid and three for the ratio's delay line), so a word written before then reaches the divider as its integer part alone.
- The cancellation's channel factor (pump code + 1) / N.f is a serial division of 13 divider cycles, started at reset and restarted whenever the word changes, and the DAC code is zero until the first division has finished (about 17 divider cycles after reset). A word written while a division runs waits for it, so the old factor serves for up to 13 more cycles.

A loop in lock has both finished. The transistor run, which starts at the logic's reset to save transistor time, had not; the model had finished the first but not the second.

## Fix

The frequency step's transistor run gives the logic alone 25 clock pulses 60 ps apart between its reset (2 ns) and the divider's first edge (3.8 ns at ff_cold, 4.1 ns at tt), ORed into its divider clock input in the logic fragment (`Vroll`, `Aroll`, `Adiv_roll` in `benches/loop_logic.sp`; the other decks place the window past their end). The word is 16.0 throughout them, so the ratio, enables and pump code that the logic presents do not change, and the analog blocks see nothing. The bench stops if the divider's first edge comes less than 0.2 ns after the pulses end. The model's runs start their comparisons after 400 ns (20 divider cycles). After this the divider counts 16 for seven cycles after the write in both runs and then the same sequence, and both cancel from the first fractional cycle.
