# Divider ratio out of range after a word change

## Problem

Writing N.f = 16.0 over 15.999 while the logic runs presented a ratio of 20 to the divider, outside the 7 to 19 that the divider and the frequency plan allow. In the testbench run of 200 alternating writes of 15.999 and 16.0 at gaps of 1 to 37 divider cycles, the first version presented 20 ten times. On 16.0 and on 10.0 the ratio also kept moving instead of settling on N (in 1236 and 1197 cycles of the two runs), and the phase error that the datapath formed no longer matched the phase of the ratios presented in 2383 of 3864 cycles (Icarus, `tests/test_rtl.py` testbench against the first version).

## Cause

Two faults added up.

- The integer part went to the divider at once (p = n_int + y delayed by three cycles), while the modulator outputs of the old fraction were still in the ratio pipeline. A y of +4 computed for 15.999 was added to N = 16. The same mismatch put the divider's phase and dphi apart by the integer step for every cycle of the pipeline, at each write that moved N.
- With a zero fraction the MASH's first stage holds its sum, but the second and third stages keep integrating that sum and dithering. An integer word therefore gave y from −3 to +4 around N for good.

The first fault cannot be mended in the phase error alone, and the second cannot be mended by clearing the modulator. The fraction of the divider's phase left at the write cannot be removed by integer ratios, so a cleared modulator would leave dphi at zero while the divider sits up to one VCO period away.

## Fix

- `rtl/mash111.sv` delays the integer part by the same three cycles as the first stage's carry and adds it to y, so each ratio is formed from one word. `rtl/datapath.sv` carries the whole five-bit ratio through the ratio pipeline, with a valid bit that presents the live n_int until the pipeline has filled after reset.
- On a word with f = 0 the second and third stages are cleared and stop carrying, so y flushes to 0 within two cycles and stays 0. The first stage keeps its sum.
- dphi is formed from the first stage and the carries instead of the third stage's residue. Summing y[n] − f[n−2] telescopes to

  dphi[n] = c2[n−1] + c3[n] − c3[n−1] − s1[n−2]

  with s1 the first stage's sum as a fraction of 2^20. This holds for any carries that the later stages produce, also while they are idled or restarted, so dphi stays equal to the phase of the presented ratios through every word change. On an integer word it stays at −s1, the fraction of a VCO period that the divider really is behind, and the DAC keeps cancelling it. The value lies within (−2, 2] and, as before, no sum is kept, so a wrong value stored by a late path is gone after two cycles.
- The register block refuses words outside 10.0 to 16.0 (see the Registers guide), so N = 16 always comes with f = 0, and N + y stays within 7 to 19.

For a constant word and for the loop bench's step from 15.99 to 15.97 the ratio and enable sequences are unchanged: 600 reference cycles of both versions under the same stimulus gave identical outputs.

## Verification

The datapath testbench alternates 15.999 and 16.0, 10.001 and 10.0, and 15.999 and 10.001, 200 writes each at gaps that step through 1 to 37 divider cycles. It keeps the phase of the presented ratios against the word that each ratio was formed from (sampled six divider edges before the ratio is latched) and checks every cycle for a ratio outside 7 to 19, dphi against that phase, and a ratio other than N once the word and the two after it are integer.

| Writes | Ratio | Outside 7 to 19 | dphi against the ratios' phase | Unsettled integer ratios |
|---|---|---|---|---|
| 15.999 and 16.0 | 13 to 19 | 0 | 0 mismatches | 0 |
| 10.001 and 10.0 | 7 to 13 | 0 | 0 mismatches | 0 |
| 15.999 and 10.001 | 7 to 18 | 0 | 0 mismatches | 0 |

Each row is 3864 divider cycles of the Icarus run of `tests/test_rtl.py` with the present RTL. Against the first version the same testbench fails the first row (ratio 12 to 20, ten ratios of 20, 2383 phase mismatches, 1236 unsettled ratios), the second (1197 unsettled ratios) and the third (2383 phase mismatches).
