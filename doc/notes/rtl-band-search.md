# Band search

`rtl/band_search.sv` picks the oscillator band for a target ratio by a binary search of the four band bits. For each trial band it counts divider edges over a window of 512 reference cycles (10.24 µs) with vctrl held at vmid, multiplies the count by N and compares the product with 512 × N.f, the number of oscillator cycles that the target frequency gives in the same window. A trial band at or below the target keeps its bit, and a faster one drops it. Band 15 is the fastest.

While the search runs, `busy` is high, and with it `preset` (the filter ties out to vmid), `clear` (the detector holds up and dn low) and `window_off` (the DAC window is gated). The first count window opens 512 reference cycles after `start`, so that vctrl has reached vmid through R1 and C1 (about 12 time constants of 0.84 µs), and every later window opens 16 cycles after the band changes. A search takes 2650 reference cycles (53 µs), or 3179 when band 0 must be measured as well.

The module runs on clk_ref. Only a Gray-coded edge counter runs on clk_div, and clk_ref reads it through two flip-flops, so every value read is one that the counter held.

## Rounding to the nearer band

A plain binary search ends on the fastest band that is not faster than the target, which can be one band short of the band that suits the target best. After the last bit the module therefore compares the two bands on either side of the target. The last trial that kept its bit is the band below (b), and the last trial that dropped its bit is always b + 1, so both counts are already at hand. If no trial kept its bit, band 0 is measured once more. The upper band is kept when target² > count(b) × count(b + 1), that is, when the target is nearer to it on a ratio scale. Because the ring's gain is close to proportional to frequency, this is the band that leaves vctrl nearer the middle of the window. The two products are formed by shift and add over 21 cycles.

## Fail flag

Adjacent bands overlap, so only the end bands can miss a target. `fail` is set when the kept band is 15 and its frequency at vmid is more than HOLD_RANGE/256 below the target, or when it is band 0 and more than HOLD_RANGE/256 above it. The default of 26 (10 %) is half of the smallest band span that the design allows (20 % over the control window). Set HOLD_RANGE to the half-span of the end bands measured by the vco bench once it is final. `fail` stays set until the next `start`, and `band` holds the kept band in either case.

## Ports

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_ref |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | starts a search when high for one cycle while idle |
| n_int, frac | in | 5, 20 | target ratio N.f, held for the whole search |
| clk_div | in | 1 | divider output |
| band | out | 4 | trial band during the search, kept band afterwards (8 after reset) |
| busy | out | 1 | search under way |
| done | out | 1 | high for one cycle when the band is kept |
| fail | out | 1 | no band holds the target |
| preset, clear, window_off | out | 1 | equal to busy |

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW_LOG2 | 9 | count window of 2^WINDOW_LOG2 reference cycles |
| PRESET_CYCLES | 512 | wait for vctrl to reach vmid |
| SETTLE_CYCLES | 16 | wait after each band change |
| HOLD_RANGE | 26 | half-span of an end band in 1/256 of the target |

## Use in the modes

The search measures a ratio of N, so the divider must run at the target's integer part throughout. The datapath presents n_int while it is held in reset, so hold the clk_div side of the logic in reset during the search and release the ring and divider before `start`. For the trim, start a search with frac = 0 (N × 50 MHz), and before fractional mode start a second one with the fractional word. The band for N × 50 MHz cannot always reach N.f (see the Operating modes guide, rule Band for the trim). In the logic top (`rtl/pll_logic.sv`) the sequencer does this. It starts the first search with frac = 0, holds the datapath in reset while either search runs, and takes `preset`, `clear` and `window_off` into its own loop controls on the falling clk_ref edge (see the note Logic top). A band override (MODE[2]) skips both searches.

## Testbench

`tb/band_search_tb.sv` drives the module with a behavioural ring and divider written in SystemVerilog. Each band has a middle frequency at vmid and a linear span of 12 to 14 % over the control window. The middle frequencies run from 354.8 to 1558.8 MHz at tt, and adjacent bands overlap by 10 to 40 % of the narrower span. A scale factor moves the whole table to stand for the corners (0.7 and 1.45 of typical). vctrl starts at 0 V, relaxes to vmid with a time constant of 0.84 µs while `preset` is high, and is left at 0.55 or 1.25 V after each search. The testbench overrides HOLD_RANGE with 15 (5.9 %) to suit the 14 % span of its end bands.

It checks the following:

- For each of the 15 boundaries at tt, a target 1 % below the decision point √(f_b × f_b+1) ends in band b and one 1 % above it in band b + 1, and targets 1 % beyond each edge of the overlap end in the one band that holds them.
- The product range (N.f = 10.0 to 16.0 in steps of 0.5) at 0.7 and 1.45 of typical.
- A target inside each end band ends there without `fail`, and targets 12 % beyond the middle of band 0 or band 15 set `fail`.
- Every band too slow (table at 0.45, N.f = 16.0) and every band too fast (table at 2.5, N.f = 10.0) set `fail`.
- A search for N = 12 followed by one for N.f = 12.9 ends in bands 5 and 6, where band 5 does not reach 645 MHz.
- In every search without `fail` the kept band holds the target between 0.5 and 1.3 V, and `fail` is set whenever no band holds it.
- `preset`, `clear` and `window_off` follow `busy` in every cycle, and no output is unknown after reset.
- No divider edge is counted while vctrl is more than 2 mV from vmid.

## Result

In the Icarus run of `tests/test_control.py` with the present RTL, all 381 checks pass over 97 searches, and the testbench takes about 8 s. The testbench fails a copy that never keeps the upper band (61 failed checks) and a copy that opens the first window after 4 cycles instead of 512 (the vctrl check).

Synthesis with `yosys -p "read_slang rtl/band_search.sv; synth -top band_search"` gives 2686 generic cells.

## Limit of the rounding rule

The rule keeps the nearer band on a ratio scale, but a band whose top edge lies below the decision point cannot hold a target between the two. This happens when a narrow band meets a wider one with a small overlap. In the testbench table, bands 5 and 14 (12 % span, 10 % overlap with the 14 % band above) leave a gap of 0.15 % below the decision point, which the testbench prints with the table. For spans of 12 and 14 % the gap closes above an overlap of 12.5 %, and for two equal spans of 12 % above 3.2 %. The oscillator's measured overlap of 42 % or more (vco bench) is far from either.
