# Trim of the cancellation gain

`rtl/trim.sv` sets the trim gain g at start-up from one bang-bang sampler, a kit flip-flop in the analog top that samples the divider output at ref_pfd. It runs on clk_div with the loop locked in integer mode, in two phases, and then holds g.

## Offset servo

The static phase error and the sampler's own offset put the lock point anywhere within a few hundred picoseconds of the sampler's threshold, and the second phase needs the two to coincide. The servo adds a constant offset to the DAC code ahead of the clip, in steps of 1/64 of a code (about 5 ps of lock point at N = 12), and moves it until the sampler toggles.

Each decision waits 32 cycles for the loop to settle and counts the early samples of the next 32. With more than 16 early samples the offset rises, because an early divider edge needs more sink charge, and otherwise it falls. The first step is 16 (a quarter code). A reversal of direction, or a count of exactly 16, halves the step, and one at a step of 1 ends the servo with the lock point within one step of the threshold. The offset is held within −256 to +255 (−4 to +4 codes). If it reaches an end and the samples still push outwards, or if 48 decisions pass, the trim ends with its fail flag set and g unchanged.

## Gain by sign-sign LMS

With the offset held and cancellation forced on, a 15-bit LFSR dithers the ratio by 0 or 1 VCO period each cycle. The dither enters the datapath as a modulator output does: the ratio carries the first difference of the dither bit and the phase error carries the bit, so the DAC cancels g/g* of the dithered phase. The mean residual charge then moves the lock point by half of (1 − g/g*) VCO periods, early when g is too small.

Over 4096 cycles the trim sums the samples of cycles whose divider edge and the following edge were both undithered (early +1, late −1). At the end of every block of 32 cycles g moves up on a positive sum and down on a negative one, by 4, 2, 1 and 1 in the four quarters of the run, within 128 to 255. The trim sets its fail flag when g ends at either end of that range. Cancellation stays forced for eight cycles after the dither stops, so that no dithered cycle is left uncancelled, and the offset is then cleared.

## Timing of the sample

The sampler's output changes on ref_pfd and is taken through two flip-flops on clk_div, because in lock the clk_div edge falls on ref_pfd. The sample in the second flip-flop belongs to the comparison of the divider edge whose dither bit is seven places down the dither history. A sample is used only when that bit and the next one are both 0. A late dithered edge can let the sampler's next result reach the first flip-flop before the edge itself, and the second condition makes sure that such a sample also comes from an undithered comparison.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| OFFSET_SETTLE | 32 | cycles waited after each offset step |
| OFFSET_COUNT | 32 | samples counted for each offset decision |
| OFFSET_BLOCKS | 48 | offset decisions before the servo gives up |
| OFFSET_STEP | 16 | first offset step in 1/64 of a code |
| GAIN_CYCLES | 4096 | length of the LMS run |
| GAIN_BLOCK | 32 | cycles summed for each step of g |
| GAIN_STEP | 4 | first step of g, halved each quarter down to 1 |
| SAMPLE_DELAY | 7 | place in the dither history of the sample's own edge |

## Testbench

`tb/trim_tb.sv` runs the trim with the datapath and the lock detector around the cycle loop model `tb/cycle_loop.sv`, in which the pump gives (code + 1) × 10 µA times the edge's distance from ref_pfd, each unit sinks 7.25 µA over the window, and a proportional and integral path acts on each cycle's charge. The sampler has a threshold offset and 3 ps of jitter. The fitted gain is g* = 10 µA × Tref / (8 × 7.25 µA × window), which is 176.6 at a 5 ns window. The testbench knows the dither of every edge from the ratios that the divider latched, and checks that the trim's dither bit of each sample matches the comparison that made it and that no dithered sample is used.

| Case | N | Window | Threshold, static charge | g (fitted) | Fail | Cycles |
|---|---|---|---|---|---|---|
| nominal | 12 | 5 ns | +100 ps, +20 fC | 177 (176.6) | no | 4822 |
| short window | 10 | 3.75 ns | +100 ps, −20 fC | 236 (235.4) | no | 4692 |
| long window | 16 | 6.25 ns | −100 ps, +10 fC | 142 (141.2) | no | 4627 |
| long window at N = 10 | 10 | 6.25 ns | +100 ps, 0 | 142 (141.2) | no | 4627 |
| g out of range | 12 | 3 ns | +100 ps, 0 | 255 (294.3) | yes | 4692 |
| static charge beyond the offset range | 12 | 5 ns | +100 ps, +250 fC | 177 (not trimmed) | yes | 1116 |

In the four trims that succeed g lands within 0.5 % of the fitted value and the servo leaves the lock point within 3.1 ps of the threshold. In every case the ratio stays within N − 1 to N + 1, the code within −16 to +16, the lock detector keeps lock, no dither bit is misaligned and no dithered sample is used. The figures come from the Icarus run of `tests/test_trim.py` with the present RTL and the cycle loop model, not from a transistor run. The testbench takes about 4 s. The model has no charge doublet, which biases a real trim by up to about 5 %.
