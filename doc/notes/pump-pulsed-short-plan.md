# Short pulsed plan

The jitter budget and the logic bench take the pump and DAC charges from a pulsed run of the schematic at their own corner, as finding R17 of the review of the first loop asks. Benches share no results, so each of them runs its own copy of the pulsed pump and DAC deck (`benches/pumpdac.sp`) with a short plan. The plan, the steps file, the measurement of each cycle's charge and the fits are in `fnpll/pulsed.py`, which the pumpdac bench uses for its full plan as well (see the note Pulsed pump and DAC bench).

## Plan

Each transient of the short plan holds out at one level and runs 15 reference cycles for one pump code, or 23 for two, after the deck's probe.

| Cycles | Pump code | Phase error (ps) | DAC code |
|---|---|---|---|
| 0 to 2 | first code | 0 | 0 (settling, not used) |
| 3 to 9 | first code | 0, ±20, ±300, ±1000 | 0 |
| 10 to 13 | first code | 0 | −8, +8, +16, −16 |
| 14 | first code | 0 | 0, read for what code −16 leaves in the next cycle |
| 15 | second code | 0 | 0 (settling after the code change, not used) |
| 16 to 22 | second code | 0, ±20, ±300, ±1000 | 0 |

A plan with one pump code stops at cycle 14. The deck's probe reads the comparison of cycle 3, so the plan always starts its steps at zero error there.

The deck runs one transient for each level of out in its foreach line, each from its own operating point, after one shared probe. The transients share the divider, enable and clear sources. The pump code bits can differ between them, because the steps file writes each bit as a choice by the parameter `run`, which the deck's loop sets to the transient's index. The pumpdac bench writes plain bits, so its deck runs as before: `signoff sim signoff/pll.toml pumpdac --corner tt` printed the same 61 figures and the same log of every cycle before and after the change.

| Bench | Transients | Cycles |
|---|---|---|
| model_jitter | pump code 9 with out at vctrl of N.f = 10.02, pump code 14 with out at vctrl of N.f = 15.99 | 2 × 15 |
| logic | pump codes 9 and 15 with out at 0.9 V (vmid) | 23 |

Each fit takes the up and down slopes of every code, the charge at zero error, the DAC's unit charge, its charge at code 0 (the standing charge) and its memory of the code before, as in the full plan. A code without DAC steps takes the DAC line of the first code of its transient.

## Against the full plan

The cycles of the short plan are a subset of the full plan's, so the full plan's record can be fitted both ways. On the tt record of `signoff sim signoff/pll.toml pumpdac --corner tt` (schematic), the short subset gives the same slopes to four digits, a unit charge within 0.06 % and a residual after cancellation within 10 % of the full plan's at every level.

| out (V) | Residual, code 9, full and short (fC rms) | Residual, code 15, full and short (fC rms) | Unit, full and short (fC) |
|---|---|---|---|
| 0.5 | 1.711, 1.794 | 2.368, 2.446 | 36.935, 36.956 |
| 0.9 | 0.935, 0.976 | 1.503, 1.533 | 37.559, 37.566 |
| 1.3 | 0.473, 0.457 | 0.545, 0.597 | 37.523, 37.532 |

The residuals here are over the MASH 1-1-1 phase sequence of N.f = 10.02 (code 9) and 15.99 (code 15), as the pumpdac bench takes them.

## Run time

The deck costs about 6.6 s of CPU a reference cycle at tt with fewer runs beside it (726 s for the pumpdac bench's 105 cycles and its probe), most of it the tight tolerance. The jitter budget's two transients of 15 cycles and the probe took 231, 243 and 253 s of CPU in three runs, and the logic bench's 23 cycles and the probe 269 and 234 s, while the machine carried 6 to 20 runnable processes on its 8 cores. The full pumpdac bench took 937 s in the same period against those 726 s, so, scaled by that, the jitter budget's run should take about 190 s and the logic bench's about 200 s with fewer runs beside them.
