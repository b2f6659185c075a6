# Short pulsed plan

The jitter budget, the logic bench and the peaking bench take the pump and DAC charges from a pulsed run of the schematic at their own corner, as finding R17 of the review of the first loop asks. Benches share no results, so each of them runs its own copy of the pulsed pump and DAC deck (`benches/pumpdac.sp`) with a short plan. The plan, the steps file, the measurement of each cycle's charge and the fits are in `fnpll/pulsed.py`, which the pumpdac bench uses for its full plan as well (see the note Pulsed pump and DAC bench).

## Plan

Each transient of the short plan holds out at one level and runs 21 reference cycles for one pump code, or 35 for two, after the deck's probe.

| Cycles | Pump code | Phase error (ps) | DAC code |
|---|---|---|---|
| 0 to 2 | first code | 0 | 0 (settling, not used) |
| 3 to 15 | first code | 0, ±10, ±20, ±50, ±100, ±300, ±1000 | 0 |
| 16 to 19 | first code | 0 | −8, +8, +16, −16 |
| 20 | first code | 0 | 0, read for what code −16 leaves in the next cycle |
| 21 | second code | 0 | 0 (settling after the code change, not used) |
| 22 to 34 | second code | 0, ±10, ±20, ±50, ±100, ±300, ±1000 | 0 |

A plan with one pump code stops at cycle 20. The deck's probe reads the comparison of cycle 3, so the plan always starts its steps at zero error there. The errors are dense near zero so that the curve that the budgets interpolate follows the measured charge through zero (see the note Pulsed charge through zero error, which compares it with the pumpdac bench's dense sweep).

By default every transient runs in one ngspice process after one shared probe. The transients share the divider, enable and clear sources. The pump code bits can differ between them, because the steps file writes each bit as a choice by the parameter `run`, which the deck's loop sets to the transient's index. `run_short` can also run each transient as an ngspice process of its own, with its own probe (about 4.5 reference cycles more), submitted to the bench runner's pool. A bench that calls `run_short` from a thread of that pool leaves this off, because the call would wait on the workers that its own task may hold.

| Bench | Transients | Cycles |
|---|---|---|
| model_jitter | pump code 9 with out at vctrl of N.f = 10.02, pump code 14 with out at vctrl of N.f = 15.99 | 2 × 21, one process |
| logic | pump codes 9 and 15 with out at 0.9 V (vmid) | 35 |
| model_peaking | pump codes 9 and 15 with out at 0.9 V (vmid) | 35 |

Each fit takes the up and down slopes of every code, the charge at zero error, the DAC's unit charge, its charge at code 0 (the standing charge) and its memory of the code before, as in the full plan. A code without DAC steps takes the DAC line of the first code of its transient. Each side's slope is a line through the steps of its sign and the zero-error step, and the charge at zero error comes from the steps planned at zero.

## Against the full plan

The short plan's steps are a subset of the pumpdac bench's plan, so the pumpdac bench's record can be fitted both ways. On the tt records of `signoff sim signoff/pll.toml pumpdac --corner tt` (schematic), the short subset gives the slopes within 0.3 % and the unit charge within 0.01 % of the full plan's at every level. Its residual after cancellation lies within 14 % of the full plan's with out at 0.5 and 0.9 V. With out at 1.3 V it is lower, because the dense curve's own scatter of a few tenths of a femtocoulomb adds to the full plan's residual there.

| out (V) | Residual, code 9, full and short (fC rms) | Residual, code 15, full and short (fC rms) | Unit, full and short (fC) |
|---|---|---|---|
| 0.5 | 1.579, 1.797 | 2.339, 2.424 | 36.943, 36.942 |
| 0.9 | 0.973, 1.067 | 1.456, 1.540 | 37.567, 37.563 |
| 1.3 | 0.373, 0.245 | 0.857, 0.662 | 37.525, 37.526 |

The residuals here are over the MASH 1-1-1 phase sequence of N.f = 10.02 (code 9) and 15.99 (code 15), as the pumpdac bench takes them.

## Run time

The deck costs about 6.6 s of CPU a reference cycle at tt with few runs beside it, and up to about 8 s on a busy machine, most of it the tight tolerance. The peaking bench's run of 35 cycles and the probe took 294 s of CPU at tt (`signoff sim signoff/pll.toml model_peaking --corner tt`). Before the plan was made dense near zero, the jitter budget's two transients of 15 cycles took 231 to 253 s and the logic bench's 23 cycles 234 to 274 s, so the present plan adds about 80 s of CPU to each of them.
