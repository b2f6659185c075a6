# Reference spur: net charge left by the lock search

## Problem

The first version of the reference spur bench searched the lock phase as the static phase error bench does, with a Newton step and then a secant through two blocks of cycles, and measured the ripple on vctrl as it was. Two trial runs of its integer deck at tt (N.f = 16.0, 16 measured cycles, a 0.1 pF capacitor in place of the ring's input, schematic, run by ngspice outside signoff), one with a 200 ps step limit and one with 50 ps, gave 65.8 and 76.7 µV at 50 MHz, −78.8 and −77.5 dBc. The first search had left 0.03 fC a cycle, the second −0.79 fC.

At 15.75 the secant came out at 280 µA where the pump delivers about 170 µA, and the record was left with −1.85 fC a cycle (run `signoff sim signoff/pll.toml refspur --corner tt`, schematic, first version of the bench).

## Cause

A net charge Q each cycle enters at the comparison and reaches vctrl through C2 before C1 takes it. At 50 MHz the transfer from out to vctrl is about 227 Ω (load run at tt), so Q gives 2 × Q × 50 MHz × 227 Ω, about 23 µV for 1 fC. The integer word's whole ripple is about 68 µV, so a search that leaves a femtocoulomb moves its figure by a decibel or more. The detrending line of the harmonic fit takes out the ramp of a net charge but not its steps.

At 15.75 the charge of single cycles carries the quantization residual, up to ±45 fC, in a pattern of 8 cycles. The units in force do not repeat exactly with the divider's phase, because the auxiliary modulator's state runs on, so two blocks of the same length hold different residuals. A secant through two such blocks is steep or flat by chance.

## Fix

- The first step of the search puts ref_pfd on the block's mean divider edge. This takes out the delay line's spread, which can reach several hundred picoseconds at the corners, without using the charge. The second step is a Newton step on the nominal pump current, from an error of the size of the static phase error only. A search block at 15.75 holds 8 cycles, one period of the divider's phase, so its mean divider edge carries no fractional phase.
- The bench measures the record's mean charge a cycle from the filter's nodes and takes its ripple out of each harmonic phasor, through the transfer of the load run at the lock voltage and the mean time of the comparison in the cycle (`fnpll.refspur.charge_ripple`). The loop would have driven that charge to zero.
- The bench fails if more than 5 fC a cycle is left, where the correction would be a large part of the fractional word's ripple.

## Check

Four runs of the bench at tt with the correction, through three versions of the search, are in the table. All come from `signoff sim signoff/pll.toml refspur --corner tt` on the schematic. The first two ran before the DAC window gate was added, and the last is the present bench.

| Search | Left at 16.0 (fC) | 50 MHz at 16.0, as simulated and corrected (µV) | Left at 15.75 (fC) | 50 MHz at 15.75, as simulated and corrected (µV) | spur_dbc |
|---|---|---|---|---|---|
| Newton and secant, 8-cycle blocks | −0.40 | 75.0, 70.8 | −1.85 | 651.1, 642.5 | −59.0 |
| two Newton steps, 4-cycle blocks | −0.22 | 71.8, 69.8 | +1.77 | 642.2, 648.7 | −58.9 |
| the same, with the window gate | −0.19 | 71.7, 69.9 | +1.80 | 642.4, 649.0 | −58.9 |
| mean edge, then Newton, 8-cycle blocks | +0.25 | 65.9, 67.7 | +0.30 | 644.3, 645.6 | −59.0 |

The correction brings the integer word's ripple from a spread of 9 µV to 3 µV, and the fractional word's from 9 µV to 7 µV. The tests of `charge_ripple` drive a charge a cycle into a parallel RC and compare the fitted phasors with the prediction, and move the charge in time to check the sign of its phase.
