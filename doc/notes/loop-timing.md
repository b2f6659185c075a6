# Closed loop on transistors: run time

The whole loop on transistors (every analog block, 41 kit buffers between the logic and the analog inputs, the logic through d_cosim) was timed on short slices at tt before the full bench was written. Every figure here is CPU time of one ngspice thread on the schematic netlists, measured while other simulations shared the machine.

| Slice | Options | Time points | Newton iterations | CPU |
|---|---|---|---|---|
| 20 ns at tt, ring running from a preset control voltage | trap, default tolerances | 2382 | 8884 | 120 s (76 s in device evaluation) |
| 225 ns at tt, ten reference cycles in lock | trap, KLU, device bypass | not logged | not logged | 666 s |
| 25 ns at tt, ring start and first divider edges | trap, KLU, device bypass | not logged | not logged | 121 s |

Device evaluation dominates, at about 8 ms for each Newton iteration of the roughly 1,300 transistors. KLU with device bypass cut the evaluation time of a 200 ns slice of the settling run from 45 s to 13 s, so every loop deck uses them.

## Projection

With KLU and bypass, 100 ns of the whole loop at tt costs about 300 s of CPU, so the plain closed-loop sequence (phase step, word step and a measured last microsecond, about 3 µs) would take about 2.5 hours a corner. That is far beyond the 30 minutes that the specification allows a corner, so the loop bench runs the specification's two runs in its place (see the closed-loop bench guide). The ff_cold figures are in the same guide, from the bench's own log.
