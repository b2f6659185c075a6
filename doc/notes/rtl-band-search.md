# Band search

`rtl/band_search.sv` picks the oscillator band for a target ratio N.f by a binary search of the four band bits. Each trial holds the divider in reset while the band changes, releases it on a clk_ref edge and counts its edges for WINDOW_CYCLES reference cycles (32, 640 ns) with vctrl held at vmid. A trial band at or below the target keeps its bit, and a faster one drops it. Band 15 is the fastest. After the last bit the nearer of the two bands around the target is kept, and its count is checked against the control window.

While the search runs, `busy` is high, and with it `preset` (the filter ties out to vmid), `clear` (the detector holds up and dn low) and `window_off` (the DAC window is gated). The word is taken when `start` is high, and a `start` during a search begins it again from band 8 with the new word.

## Divider during the search

The search drives the divider itself. `hold_divider` holds it in reset while the band or the ratio changes, and `own_divider` hands the ratio output to `divider_ratio`, which the search changes only while the divider is held. The divider runs at half of N, at least 7: 7 for N = 10 to 15 and 8 for N = 16. Each trial releases the divider on a clk_ref edge, and the divider's first edge comes at the ring's next edge, so the count starts at a known phase. The count read WINDOW_CYCLES later is the window's ring cycles over the ratio plus a part between 0 and 1 edge, and twice the count less one, times the ratio, measures twice the ring cycles with an error of about half an edge either way. The target on the same scale is 2 × WINDOW_CYCLES × N.f, and both are kept in 1/16.

| Divider during the search | Counts for a band near 500 MHz | Error of one count |
|---|---|---|
| N, running free (the search before this one, over 512 cycles) | 512 | ±0.2 % |
| N, running free, 32 cycles | 32 | ±3 % |
| N, released on clk_ref, 32 cycles | 32 | ±1.6 % |
| half of N, at least 7, released on clk_ref, 32 cycles | 44 to 48 | ±1.1 % |

## Resolution against the bands

The binary trials only need to tell a band from the target where it lies a band step away, and the steps are 10.3 to 10.8 %, so any of the choices above serves them. The rounding needs more. A target 1 % from the point between two bands must end in the nearer band, and with the band table of the vco bench at tt (twin of the logic bench) the search resolves 0.8 %. Over band tables scaled from 0.85 to 1.15 of it, which moves every band past every count boundary, a target more than 1.05 % from the point between two bands is always rounded right when the divider's first edge comes within one ring period of the release, and more than 1.5 % when it comes within two (the divider needs half a ring period of set-up on rstb, so its first edge can slip by one). These figures come from a Python model of the count (the divider's edges in the window, each trial's release phase swept), not from a circuit run.

A target inside the overlap of two bands is held by either. The ring's bands overlap by 41 % of a span at tt, 22 % at ss_hot and 58 % at ff_cold (vco bench), which is 7 %, 3.4 % and about 10 % of the frequency, so the kept band holds every target at the three corners with room to spare. At the specification's least overlap, 10 % of a span or about 1.2 % of the frequency, a target within 1.5 % of the point between two bands can end in a band that does not quite hold it. Windows of 64 cycles resolve 0.55 to 0.65 % in the same model and cost 130 cycles (2.6 µs) more a search; WINDOW_CYCLES sets them.

## Rounding to the nearer band

A plain binary search ends on the fastest band that is not faster than the target, which can be one band short of the band that suits the target best. The last trial that kept its bit is the band below (b), and the last trial that dropped its bit is always b + 1, so both counts are already at hand. If no trial kept its bit, band 0 is measured once more. The upper band is kept when target² > count(b) × count(b + 1), that is, when the target is nearer to it on a ratio scale. Because the ring's gain is close to proportional to frequency, this is the band that leaves vctrl nearer the middle of the window. The two products are formed by shift and add over 19 cycles.

## Band fail

With the ring's gain near 0.22 × f per volt, a band holds the target inside the control window (0.5 to 1.3 V) when its count at vmid lies within 8.8 % of the target's. `fail` is set when the kept band's count lies further than HOLD_RANGE/256 from it. The default of 20 (7.8 %) leaves about 1 % for the count's own error. This covers the end bands, which are the only ones that can miss a target with the bands overlapping, and a kept band that a word written at the wrong moment might have chosen. `fail` stays set until the next `start`, and `band` holds the kept band in either case. `kept_measure` gives the kept band's count, and the logic top keeps it to tell whether a new word lies within the band's range by the same rule.

## Timing

The first trial waits until the filter has been preset for PRESET_CYCLES (192, 3.8 µs) in a row, counted through `preset_held` before the search and `busy` during it. That is 6.4 time constants of R1 and C1 with the preset switch (about 0.6 µs), enough to bring vctrl from a rail to within 2 mV of vmid. After reset the logic top holds the preset through the bias wait, so a cold start's search does not wait again. Every trial then takes SETTLE_CYCLES (4) with the divider held, the window, two cycles for the count to pass its synchroniser and one to decide.

| Search | Reference cycles |
|---|---|
| four trials and the rounding, filter already preset | 177 |
| the same with band 0 measured once more | 216 |
| filter not preset before, as after lock | 369 or 408 |

The module runs on clk_ref. Only a Gray-coded edge counter runs on clk_div, and clk_ref reads it through two flip-flops, so every value read is one that the counter held. During a search clk_div runs at the trial band's frequency over the search ratio, up to about 150 MHz (6.5 ns) for a band near 1 GHz, which is faster than the 13.5 ns at which the loop's clk_div logic is to be timed. Only the counters, synchronisers and the word crossing toggle then, because the datapath is held in reset, and the flow's constraints must time them at that period.

## Ports

| Signal | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | clk_ref |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | starts a search, or starts it again with the word now at n_int and frac |
| n_int, frac | in | 5, 20 | target ratio N.f, taken at start |
| preset_held | in | 1 | the caller's filter preset, counted towards the first trial's wait |
| release_divider | in | 1 | lets the divider go once the search has ended |
| clk_div | in | 1 | divider output |
| band | out | 4 | trial band during the search, kept band afterwards (8 after reset) |
| busy | out | 1 | search under way |
| done | out | 1 | high for one cycle when the band is kept |
| fail | out | 1 | the kept band cannot hold the target inside the control window |
| kept_measure | out | 18 | the kept band's count on the target's scale |
| hold_divider | out | 1 | divider held in reset, from start until release_divider after the end |
| own_divider, divider_ratio | out | 1, 5 | the search's ratio replaces the datapath's |
| preset, clear, window_off | out | 1 | equal to busy |

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW_CYCLES | 32 | count window in reference cycles |
| SETTLE_CYCLES | 4 | divider held after each band change |
| PRESET_CYCLES | 192 | preset before the first trial |
| HOLD_RANGE | 20 | largest distance of the kept band's count from the target, in 1/256 |
| RATIO_LEAST | 7 | least search ratio |

## Use in the modes

The logic top (`rtl/pll_logic.sv`) starts a search for N.f in each cold start, a search for N × 50 MHz before the trim, and a search from the running state when a new word lies outside the band's range (see the Operating modes guide). It holds the datapath in reset and the loop open while a search runs, passes `hold_divider` to the divider's rstb and `divider_ratio` to its ratio while `own_divider` is set, and takes `preset`, `clear` and `window_off` into its own loop controls on the falling clk_ref edge. After `done` the divider stays held until the top has released the detector on a falling edge, and the top then releases it on the next rising edge, so the loop closes with the divider's first edge next to the reference edge. A band override (MODE[2]) skips the searches.

## Testbench

`tb/band_search_tb.sv` drives the module with a behavioural ring and divider written in SystemVerilog. Each band has a middle frequency at vmid and a linear span of 12 to 14 % over the control window. The middle frequencies run from 354.8 to 1558.8 MHz at tt, and adjacent bands overlap by 10 to 40 % of the narrower span. A scale factor moves the whole table to stand for the corners (0.7 and 1.45 of typical). vctrl starts at 0 V, relaxes to vmid with a time constant of 0.6 µs while `preset` is high, and is left at 0.55 or 1.25 V after each search. The divider stops while held and starts at the ring's next edge after the release, placed from the ring's running phase, and divides by the search's ratio while the search owns it. The testbench sets HOLD_RANGE to 17 (6.6 %) to suit the 12 to 14 % span of its bands.

It checks the following:

- For each of the 15 boundaries at tt, a target 1 % below the decision point √(f_b × f_b+1) ends in band b and one 1 % above it in band b + 1, and targets 1 % beyond each edge of the overlap end in the one band that holds them.
- The product range (N.f = 10.0 to 16.0 in steps of 0.5) at 0.7 and 1.45 of typical.
- A target inside each end band ends there without `fail`, and targets 12 % beyond the middle of band 0 or band 15 set `fail`.
- Every band too slow (table at 0.45, N.f = 16.0) and every band too fast (table at 2.5, N.f = 10.0) set `fail`.
- A search for N = 12 followed by one for N.f = 12.9 ends in bands 5 and 6, where band 5 does not reach 645 MHz.
- A search for 625 MHz started again with 775 MHz in each of its four trials ends in band 8, and one for 775 MHz started again with 525 MHz ends in band 4.
- A search with the filter already preset takes 177 cycles.
- In every search without `fail` the kept band holds the target between 0.5 and 1.3 V, and `fail` is set whenever no band holds it.
- `preset`, `clear` and `window_off` follow `busy` in every cycle, the search ratio never changes while the divider runs, and no output is unknown after reset.
- No divider edge is counted while vctrl is more than 2 mV from vmid.

## Result

In the Icarus run of `tests/test_control.py` with the present RTL, all 402 checks pass over 106 searches, and the testbench takes about 1 s.

Synthesis with `yosys -p "read_slang rtl/band_search.sv; synth -top band_search"` gives 2342 generic cells (2686 for the search of 512-cycle windows).

## Failures met

- **Preset gap at the start.** The logic top first dropped its own preset in the cycle between entering a search state and the search's `busy`, so the band search's preset count started again and a cold start's first trial waited the whole 192 cycles. The logic bench's cold start at 10.98 ended its search 392 cycles after the bias wait and locked after 504, against 500 wanted. The top now holds the preset in its search states, and the same case ends its search after 200 cycles.
- **Search ratio below 7.** The first version ran the divider at half of N, at least 6, the least ratio whose output pulse the divider ends inside its cycle. The logic bench's word steps then saw ratio 6 presented in every search for N = 10 to 13, outside the 7 to 19 that the loop keeps to, and with it clk_div at 6 ring periods. The least search ratio is now 7, which costs 0.1 % of rounding resolution at N = 10 in the Python model of the count.

## Limit of the rounding rule

The rule keeps the nearer band on a ratio scale, but a band whose top edge lies below the decision point cannot hold a target between the two. This happens when a narrow band meets a wider one with a small overlap. In the testbench table, bands 5 and 14 (12 % span, 10 % overlap with the 14 % band above) leave a gap of 0.15 % below the decision point, which the testbench prints with the table. With the count's resolution of about 1 %, a target within about 1 % above such a decision point can end in the lower band, which misses it by up to a percent. The logic top's testbench met this at 612.5 MHz (0.09 % above the point between its bands 5 and 6) and now runs those cases at 605 MHz (see the note Logic top). The ring's overlap of 22 % or more of a span (vco bench) is far from this.
